"""Writes circuits/trim_dac.spice, whose unit arrays are too regular to type by hand."""

from pathlib import Path

PMOS_UNIT = "sky130_fd_pr__pfet_01v8_lvt w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58"


def instances(prefix, terminals, cell, count, reason=""):
    lines = []
    for index in range(count):
        note = f" $ {reason}" if reason and index == 0 else ""
        lines.append(f"{prefix}{index} {terminals} {cell}{note}")
    return lines


def units(prefix, drain, gate, count, reason=""):
    return instances(prefix, f"{drain} {gate} vss", "trim_dac_sink", count, reason)


def sources(prefix, drain, gate, count, reason=""):
    return instances(prefix, f"{drain} {gate} vdd vdd", PMOS_UNIT, count, reason)


def netlist():
    lines = [
        "* written by circuits/trim_dac.py",
        "",
        "* sink unit",
        "* Three cells in series give 30 um2 of gate for the msb step. Each unit is an",
        "* instance of its own, so every cell keeps its own mismatch draw.",
        ".subckt trim_dac_sink drain gate vss",
        "xa drain gate a vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ l=20 is the longest that the models accept, low gm for noise",
        "xb a gate b vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        "xc b gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        ".ends trim_dac_sink",
        "",
        ".subckt trim_dac pd t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb ib zero ib_dump dump dump_sense vdd vss",
        "",
        "* reference diode",
    ]
    lines += units("xmd", "ib", "ib", 50, "50 sink units in parallel take the 10 uA")
    lines += [
        "",
        "* gate filter",
        "xrn ib ng vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm against about 29 pF of sink gates, corner near 110 kHz and settled 10 us after power-up",
        "",
        "* binary sinks",
    ]
    for bit in range(6):
        lines += units(f"xm{bit}_", f"c{bit}", "ng", 2 ** bit, "one unit, 0.2 uA" if bit == 0 else "")
    lines += [
        "",
        "* half cell",
        "xmh0 ch ng h trim_dac_sink $ two units in series, 0.1 uA",
        "xmh1 h ng vss trim_dac_sink",
        "",
        "* steering switches",
        "xs0 pd t0 c0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small for low charge into pd",
        "xd0 dump t0b c0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        "xs1 pd t1 c1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        "xd1 dump t1b c1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        "xs2 pd t2 c2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        "xd2 dump t2b c2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        "xs3 pd t3 c3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        "xd3 dump t3b c3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        "xs4 pd t4 c4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider so c4 sits near c5",
        "xd4 dump t4b c4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xs5 pd t5 c5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sized so c5 sits near the small bits, keeps the msb step",
        "xd5 dump t5b c5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xsh pd half ch vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        "xdh dump halfb ch vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        "",
        "* dump buffer",
        "* The dump node follows the zero tap, where pd sits, so the drain of a bit's",
        "* units keeps its level when the bit is steered.",
        "xbd ib_dump ib_dump vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for the 10 uA from the bias block",
        "xbt tail ib_dump vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the diode, 2.5 uA tail",
        "xb1 a1 dump_sense tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair near weak inversion for gain, sensing dump through a pin of its own that the channel ties to dump, so a bench can break the loop",
        "xb2 a2 zero tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xb3 a1 a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, a1 and a2 stay above the pair at ss_cold",
        "xb4 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xbo dump a2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sources the dumped units, up to 12.7 uA, near the density of xb3",
        "xbs dump ib_dump vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the diode, 5 uA keeps xbo on at code 63",
        "xbr dump bz vss sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kohm, puts the zero of xbc in the left half-plane",
        "xbc bz a2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF, loop crossing at 11 to 20 MHz",
        "",
        "* pmos bias sinks",
    ]
    lines += units("xmr", "vbp", "ng", 16, "16 units, 3.2 uA, so the source gate line settles within a few us of power-up")
    lines.append("xmb0 vbc ng vss trim_dac_sink $ one unit, 0.2 uA")
    lines += ["", "* source replica"]
    lines += sources("xpr", "xr", "vbp", 16, "16 source units, half the source")
    lines += [
        "xcr vbp vbc xr vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ the source cascode scaled to 3.2 uA",
        "",
        "* cascode bias",
        f"xpb0 vb1 vbc vdd vdd {PMOS_UNIT} $ four source cells in series put vbc about twice the unit overdrive below vbp",
        f"xpb1 vb2 vbc vb1 vdd {PMOS_UNIT}",
        f"xpb2 vb3 vbc vb2 vdd {PMOS_UNIT}",
        f"xpb3 vbc vbc vb3 vdd {PMOS_UNIT}",
        "xcb vdd vbc vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ filters the bias sink noise on vbc",
        "",
        "* source gate filter",
        "xrp vbp pg vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm against the source gates and xcp, corner near 150 kHz",
        "xcp vdd pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate capacitor",
        "",
        "* source units",
    ]
    lines += sources("xp", "xs", "pg", 32, "28 um2 for matching, lvt keeps vbp above 0.7 V for the bias sinks at ss_cold")
    lines += [
        "",
        "* cascode",
        "xc pd vbc xs vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ weak inversion at 6.4 uA, l=1 so its vt tracks the bias cells",
        "",
        "* wire estimates",
        "cwc5 c5 vss 10f",
        "cwdump dump vss 20f",
        "cwxs xs vss 10f",
        "cwng ng vss 20f",
        ".ends trim_dac",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_suffix(".spice").write_text(netlist())
