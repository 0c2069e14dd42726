* bias: Keelo's bias block. A beta multiplier (with start-up) biases one amplifier; the amplifier
* forces VDD/2, taken from an rppd divider, across an rppd resistor RR; the resulting current
* I = (VDD/2)/RR (20 uA at tt) is mirrored by PMOS units (10 uA each) and SOURCED into each output
* port, so every output follows VDD and rppd alone, like the loop filter's R1 and the CML loads
* (DR-2, DR-9). The beta multiplier's own current only biases the amplifier.
* Outputs: IBCP 20 uA (2 units), IBVCO, IBDA, IBDB 50 uA (5 units), IBDRV 100 uA (10 units).
* PD = 1: every branch off (beta multiplier, start-up, divider, amplifier, mirror), outputs off.
* Start-up: SU is a weak inverter of NB; while the beta multiplier carries no current, NB is low, SU
* rises and XS4 pulls PB down, which starts the loop; once NB is up, SU falls and XS4 is off.
.subckt bias VDD VSS PD IBCP IBVCO IBDA IBDB IBDRV
* power-down control
XI0N PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ PD inverter; drives only switch gates
XI0P PDB PD VDD VDD sg13_lv_pmos w=1u l=0.13u $ PD inverter, 2:1
* beta multiplier: about 5 uA a branch; long devices, its accuracy does not matter
XB1 NB NB VSS VSS sg13_lv_nmos w=2u l=2u $ diode; NB biases the amplifier's tail
XB2 PB NB BS VSS sg13_lv_nmos w=2u l=2u m=4 $ K = 4, with RB in its source
XRB BS VSS VSS rppd w=0.5u l=35u b=0 $ sets about 5 uA at tt (I ~ 1/RB^2)
XB3 PB PB VDD VDD sg13_lv_pmos w=2u l=2u $ 1:1 PMOS mirror, diode side
XB4 NB PB VDD VDD sg13_lv_pmos w=2u l=2u $ 1:1 PMOS mirror, output side
* start-up
XS1 SU PD VDD VDD sg13_lv_pmos w=0.15u l=20u $ weak pull-up (well under 1 uA), off when PD = 1
XS2 SU NB VSS VSS sg13_lv_nmos w=4u l=0.13u $ NB up -> SU low; wide so SU is low even at ff -40 C
XS3 SU PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds SU low in power-down
XS4 PB SU VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ start-up kick: pulls PB down while SU is high
* power-down switches
XP1 PB PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ PD: beta multiplier's PMOS off
XP2 NB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ PD: NB to VSS, amplifier's tail off
XP3 PG PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ PD: mirror gate to VDD, every output off
* VDD/2 divider (about 5 uA), cut at both ends in PD; VH = 0.4993 VDD at tt (the switches cost 0.15 %)
XP4 DT PD VDD VDD sg13_lv_pmos w=4u l=0.13u $ top switch, a few hundred ohm against 60 kohm
XRD1 DT VH VSS rppd w=0.5u l=115u b=0 $ upper half, 60 kohm
XRD2 VH DB VSS rppd w=0.5u l=115u b=0 $ lower half, same as the upper
XP5 DB PDB VSS VSS sg13_lv_nmos w=2u l=0.13u $ bottom switch, a few hundred ohm against 60 kohm
* amplifier: 5-transistor OTA, NMOS pair (inputs near 0.6 V leave the tail 0.2 V)
XA1 AD X AT VSS sg13_lv_nmos w=4u l=1u $ X on the diode side: non-inverting, X up -> PG up
XA2 PG VH AT VSS sg13_lv_nmos w=4u l=1u $ VH (VDD/2) on the output side
XA3 AD AD VDD VDD sg13_lv_pmos w=4u l=1u $ load at the mirror unit's current density: AD ~ PG, no systematic offset
XA4 PG AD VDD VDD sg13_lv_pmos w=4u l=1u $ load, output side
XA5 AT NB VSS VSS sg13_lv_nmos w=2u l=2u m=2 $ tail, twice the beta multiplier's current
* V/R core: loop gain 40 dB, unity gain 27-46 MHz, phase margin 64-71 deg (PG's gate load is the dominant pole)
XM0 X PG VDD VDD sg13_lv_pmos w=8u l=1u m=2 $ reference, 2 units; VSD = VDD/2, like the outputs'
XRR X VSS VSS rppd w=1u l=117.6u b=0 $ 30 kohm: (VDD/2)/RR = 20 uA at tt
* output mirror units: 10 uA each, 8u/1u (VSD down to 0.35 V at ss; 2 % from 0.4 to 0.7 V)
XO1 IBCP PG VDD VDD sg13_lv_pmos w=8u l=1u m=2 $ 20 uA
XO2 IBVCO PG VDD VDD sg13_lv_pmos w=8u l=1u m=5 $ 50 uA
XO3 IBDA PG VDD VDD sg13_lv_pmos w=8u l=1u m=5 $ 50 uA
XO4 IBDB PG VDD VDD sg13_lv_pmos w=8u l=1u m=5 $ 50 uA
XO5 IBDRV PG VDD VDD sg13_lv_pmos w=8u l=1u m=10 $ 100 uA
.ends bias
