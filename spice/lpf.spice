* lpf: Keelo loop filter, second order, passive: R1 in series with C1 from VCTRL to VSS, C2 shunt.
* Zero 1/(2 pi R1 C1) = 383 kHz; pole at 1/(2 pi R1 C1 C2/(C1+C2)) = 12.6 MHz (architecture, "Loop design").
* R1 is rppd, the same kind as the bias block's V/R resistor, so Icp x R1 follows VDD alone (DR-2).
.subckt lpf VCTRL VSS
* R1 = 26 kohm: 100 squares of 260 ohm; 2 um wide so that width error (4 nm) and edge effects stay < 0.5 %
xr1 VCTRL VZ VSS rppd w=2u l=201u b=0
* C1 = 16 pF as four 4.0 pF cap_cmim plates of 51.6 um x 51.6 um (1.5 fF/um2), inside the kit's 75 um plate limit
xc1a VZ VSS cap_cmim w=51.6u l=51.6u
xc1b VZ VSS cap_cmim w=51.6u l=51.6u
xc1c VZ VSS cap_cmim w=51.6u l=51.6u
xc1d VZ VSS cap_cmim w=51.6u l=51.6u
* C2: the plan's 0.5 pF on VCTRL (ripple pole at 5 fc) less the pump's own 0.45 pF there (measured in scratch,
* AC at 10 and 250 MHz, 0.40 to 0.48 pF over corners and the window: amplifier inputs, steering and clamp
* devices), so 0.05 pF: 5.8 um x 5.8 um. The varactor's share on VCTRL is not counted here.
xc2 VCTRL VSS cap_cmim w=5.8u l=5.8u
.ends lpf
