"""Keelo's oscillator deck: the one set of lines that the loop bench (bench/loop.py) and the pfdcp bench
(bench/pfdcp.py) run, each with its own run lengths and measures.

The circuit is the oscillator as the loop sees it: the real bias block (its other outputs into resistors
in place of their blocks), the vco with its coil, and cmldiv2 A, the tank's only load. The tank
starts at its running common mode (and any other node the caller presets, e.g. the tail node or the
slow rppd nodes of a settled run) by .ic, released after the operating point, and a 0.4 pC current kick
across the tank starts the swing (a differential .ic would force a current through the coil in the
operating point). Nodes of the vco are named xvco.NODE in the presets.
"""

KICK = "pulse(0 4m 0 10p 10p 100p 1)"   # 4 mA x 100 ps = 0.4 pC across the tank, near its running amplitude


def bits(code, n=4):
    return [(code >> i) & 1 for i in range(n)]


def circuit(vdd, band, vctrl, ic):
    """The oscillator deck's lines (no analysis): VDD from the header's {vdd} (vdd, a number, sets the band
    pins' levels), band code `band` on B0..B3, VCTRL on a source `vctl` at `vctrl`, and the presets `ic`
    ({node: volts}). The sources vctl and vb0..vb3 may be altered between runs of one deck."""
    lines = [
        "vdd vdd 0 {vdd}", "vpd pd 0 0", "ven en 0 {vdd}", f"vctl vctrl 0 {vctrl:.6f}",
        *(f"vb{i} b{i} 0 {b * vdd}" for i, b in enumerate(bits(band))),
        "xbias vdd 0 pd ibcp ibvco ibda ibdb ibdrv bias",
        "* the bias block's other outputs into resistors, in place of their blocks",
        "rl1 ibcp 0 20k", "rl2 ibdb 0 8k", "rl3 ibdrv 0 4k",
        "xvco vcop vcon vctrl b0 b1 b2 b3 ibvco en vdd 0 vco",
        "xcoil vcop vcon 0 coil",
        "* the tank's only load: the first CML divide-by-two",
        "xdiva vcop vcon q4p q4n ibda vdd 0 cmldiv2",
        "* start: the presets below and a 0.4 pC current kick across the tank",
        f"ikick vcop vcon {KICK}",
    ]
    lines += [f".ic v({node})={value:.6f}" for node, value in ic.items()]
    lines.append(".options method=trap")
    return lines
