#!/usr/bin/env python3
"""Known-answer inputs of the tests."""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(os.path.dirname(HERE)))
from lectrimladder.prototype import ideal_response  # noqa: E402

# the trim bench's sweep, ac dec 200 1e4 6e6
SWEEP_HZ = np.logspace(4, np.log10(6e6), int(round(200 * np.log10(6e6 / 1e4))) + 1)
# two tones of 0.1 V at 300 and 330 kHz, products at 270 and 360 kHz
TONE_V, PRODUCT_V = 0.1, 0.1 * 10 ** (-50 / 20)


def ac_text(f, h):
    """wrdata of a complex vector: frequency, real, imaginary."""
    return "".join(f"{x:.9e} {z.real:.9e} {z.imag:.9e}\n" for x, z in zip(f, h))


def two_tone_text(span_s, step_s=50e-9):
    """wrdata of a differential output: time, value, the upper product at half the lower's level."""
    t = np.arange(0.0, span_s + step_s / 2, step_s)
    w = 2 * np.pi * t
    v = (TONE_V * (np.sin(w * 300e3) + np.sin(w * 330e3 + 0.4))
         + PRODUCT_V * np.sin(w * 270e3 + 1.1) + 0.5 * PRODUCT_V * np.sin(w * 360e3 - 0.7))
    return "".join(f"{x:.9e} {y:.9e}\n" for x, y in zip(t, v))


# ---- a small drawn macro and its schematic (tests/test_drawn.py) ----------

# The schematic: the ladder's eleven otas (three drive node 1, two each other
# node) and five cmfbs, one unit cap_cmim a node side, a second smaller one on
# node 1, and C2's floating pair.
OTAS = (("g_in", "inp inn n1p n1n", 1), ("g_s", "n1n n1p n1p n1n", 1), ("g_21", "n2n n2p n1p n1n", 1),
        ("g_12", "n1p n1n n2p n2n", 2), ("g_32", "n3n n3p n2p n2n", 2), ("g_23", "n2p n2n n3p n3n", 3),
        ("g_43", "n4n n4p n3p n3n", 3), ("g_34", "n3p n3n n4p n4n", 4), ("g_54", "n5n n5p n4p n4n", 4),
        ("g_45", "n4p n4n n5p n5n", 5), ("g_l", "n5n n5p n5p n5n", 5))
SINK = "w=13.125u l=4u"
# (plate net, bottom net, side in um) of each unit
UNITS = tuple((f"m{k}{s}", "vss", 20.0) for k in range(1, 6) for s in "pn") + (
    ("m1p", "vss", 13.09), ("m1n", "vss", 13.09), ("mc2p", "n3p", 20.0), ("mc2n", "n3n", 20.0))

DRAWN_CELLS = {
    "drawn/cells/ota.sp": """* ota: the sinks of cells/ota.sp, for the tests
.subckt ota inp inn outp outn cmc nb pc2 nc2 ncas pcas vdd vss
XM1 x1 inp s1 vss sg13_hv_nmos w=24u l=0.5u ng=4
XM2 x2 inn s2 vss sg13_hv_nmos w=24u l=0.5u ng=4
XMF1 outp nc2 vss vss sg13_hv_nmos w=1.875u l=4u ng=1
XMF2 outn nc2 vss vss sg13_hv_nmos w=1.875u l=4u ng=1
XMK1 outp cmc vss vss sg13_hv_nmos w=13.125u l=4u ng=1
XMK2 outn cmc vss vss sg13_hv_nmos w=13.125u l=4u ng=1
.ends ota
""",
    "drawn/cells/cmfb.sp": """* cmfb: its output diode, for the tests
.subckt cmfb np nn vcm cmc pc2 vsu vdd vss
XMA2 cmc vcm ta vdd sg13_hv_pmos w=8u l=2u ng=1
XMD cmc cmc vss vss sg13_hv_nmos w=7.5u l=4u ng=1
.ends cmfb
""",
    "drawn/cells/bias.sp": """* bias: one mirror, for the tests
.subckt bias iref nb iu ncas pcas pb vcm vsu rng vdd vss
XMN0 nb nb vss vss sg13_hv_nmos w=10u l=8u ng=1
.ends bias
""",
    "drawn/cells/dac.sp": """* dac: one copy, for the tests
.subckt dac d4 d3 d2 d1 d0 iu ncas pc2 nc2 vdd vss
XMP pc2 pc2 vdd vdd sg13_hv_pmos w=40u l=4u ng=4
.ends dac
""",
    "drawn/cells/buffer.sp": """* buffer: its followers, for the tests
.subckt buffer inp inn outp outn pb vdd vss
XMSP vss inp outp outp sg13_hv_pmos w=10u l=1u ng=1
XMSN vss inn outn outn sg13_hv_pmos w=10u l=1u ng=1
.ends buffer
""",
    "drawn/top/lectrimladder.sp": """* lectrimladder: the macro's top level, for the tests
.include top/ladder.sp
.subckt lectrimladder inp inn outp outn vcm iref d4 d3 d2 d1 d0 rng vdd vss
Xbias iref nb iu ncas pcas pb vcm vsu rng vdd vss bias
Xdac d4 d3 d2 d1 d0 iu ncas pc2 nc2 vdd vss dac
Xladder inp inn n1p n1n n2p n2n n3p n3n n4p n4n n5p n5n vcm vsu
+ cmc1 cmc1 cmc2 cmc2 cmc3 cmc3 cmc4 cmc4 cmc5 cmc5 nb pc2 nc2 ncas pcas vdd vss ladder
Xbuffer n5p n5n outp outn pb vdd vss buffer
.ends lectrimladder
""",
}


def drawn_ladder():
    """The small schematic ladder, as tools/gen_ladder.py writes one."""
    lines = ["* ladder: eleven otas, five cmfbs and a few cap_cmim units, for the tests",
             ".subckt ladder inp inn n1p n1n n2p n2n n3p n3n n4p n4n n5p n5n vcm vsu",
             "+ cf1 co1 cf2 co2 cf3 co3 cf4 co4 cf5 co5 nb pc2 nc2 ncas pcas vdd vss"]
    lines += [f"X{name} {nodes} co{k} nb pc2 nc2 ncas pcas vdd vss ota" for name, nodes, k in OTAS]
    lines += [f"Xcmfb{k} n{k}p n{k}n vcm cf{k} pc2 vsu vdd vss cmfb" for k in range(1, 6)]
    for k in range(1, 6):
        for s in "pn":
            lines.append(f"XS{k}{s} n{k}{s} m{k}{s} vss rsil w=1u l=10u b=0")
    lines.append("XSc2p n1p mc2p vss rsil w=1u l=90u b=0")
    lines.append("XSc2n n1n mc2n vss rsil w=1u l=90u b=0")
    count = {}
    for plate, bottom, side in UNITS:
        count[plate] = count.get(plate, 0) + 1
        lines.append(f"XC{plate[1:]}_{count[plate]} {plate} {bottom} cap_cmim w={side:.3f}u l={side:.3f}u")
    return "\n".join(lines + [".ends ladder", ""])


def drawn_flat(five_on_node_1=False, sink_w=None, units=UNITS):
    """The small macro drawn and extracted, flat and renumbered as signoff writes it."""
    lines = ["* lectrimladder, extracted by Magic",
             ".subckt lectrimladder inp inn outp outn vcm iref d4 d3 d2 d1 d0 rng vdd vss"]
    devices = ["nb nb vss vss sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=8u pre_layout=0",
               "pc2 pc2 vdd vdd sg13_hv_pmos ad=12p pd=60u as=12p ps=60u w=40u l=4u pre_layout=0",
               "vss n5p outp outp sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0",
               "vss n5n outn outn sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0"]
    for n, (name, nodes, k) in enumerate(OTAS):
        inp, inn, outp, outn = nodes.split()
        # the sinks, one with drain and source exchanged, and a dummy of their size
        sink = f"w={sink_w}u l=4u" if sink_w and k == 2 and name == "g_12" else SINK
        nmos = "sg13_hv_nmos ad=1p pd=6u as=1p ps=6u"
        devices += [f"{outp} cmc{k} vss vss {nmos} {sink} pre_layout=0",
                    f"vss cmc{k} {outn} vss {nmos} {SINK} pre_layout=0",
                    f"vss vss vss vss {nmos} {SINK} pre_layout=0",
                    f"{outp} nc2 vss vss {nmos} w=1.875u l=4u pre_layout=0",
                    f"xladder_x{name}_x1 {inp} xladder_x{name}_s1 vss {nmos} w=6u l=0.5u pre_layout=0"]
        if five_on_node_1 and name == "g_s":
            del devices[-4]
    devices += [f"cmc{k} cmc{k} vss vss sg13_hv_nmos ad=2.55p pd=15.68u as=2.55p ps=15.68u w=7.5u l=4u pre_layout=0"
                for k in range(1, 6)]
    devices += [f"n{k}{s} m{k}{s} vss rsil w=1u l=10u" for k in range(1, 6) for s in "pn"]
    devices += [f"n1{s} mc2{s} vss rsil w=1u l=90u" for s in "pn"]
    devices += [f"{plate} {bottom} cap_cmim w={side:g}u l={side:g}u" for plate, bottom, side in units]
    lines += [f"X{n} {text}" for n, text in enumerate(devices)]
    wires = [("cmc1", "vss", "1.28083e-14"), ("n1p", "vss", "5.1e-14"), ("n1n", "vss", "5.1e-14"),
             ("n1p", "n1n", "2.2e-15"), ("cmc2", "nc2", "6.24e-18")]
    lines += [f"Cw{n} {a} {b} {farads}" for n, (a, b, farads) in enumerate(wires)]
    return "\n".join(lines + [".ends lectrimladder", ""])


def drawn_cases():
    """{file name: text} of the small drawn macro, its schematic and its faulty netlists."""
    flat = drawn_flat()
    files = dict(DRAWN_CELLS)
    files["drawn/top/ladder.sp"] = drawn_ladder()
    files["drawn/flat.spice"] = flat
    files["drawn/hierarchical.spice"] = ("* lectrimladder\n" + files["drawn/top/ladder.sp"]
                                         + files["drawn/top/lectrimladder.sp"].split("\n", 2)[2])
    files["drawn/cw_line.spice"] = flat.replace(".ends lectrimladder", "CW1p n1p vss 6e-14\n.ends lectrimladder")
    files["drawn/missing_unit.spice"] = drawn_flat(units=UNITS[1:])
    files["drawn/twice.spice"] = flat + flat
    files["drawn/sinks_five.spice"] = drawn_flat(five_on_node_1=True)
    files["drawn/sink_size.spice"] = drawn_flat(sink_w=12.5)
    files["drawn/with_leaves.spice"] = ("* The cells of bench model\n" + flat + "* ota, extracted by Magic\n"
                                        + DRAWN_CELLS["drawn/cells/ota.sp"].split("\n", 1)[1]
                                        + DRAWN_CELLS["drawn/cells/cmfb.sp"])
    return files


def wiring_macro(skip=None, garble=False):
    """A flat extracted macro's wiring with a known answer on every node side (tests/test_wiring.py)."""
    lines = [".subckt lectrimladder inp inn outp outn vcm iref d4 d3 d2 d1 d0 rng vdd vss"]
    caps = []
    for k in range(1, 6):
        for s in "pn":
            caps += [(f"n{k}{s}", "vss", 100), (f"xladder_m{k}{s}", "vss", 50)]
    for s in "pn":
        caps += [(f"xladder_mc2{s}", "vss", 20), (f"xladder_mc4{s}", "vss", 30)]
    caps += [("n1p", "n1n", 5), ("n1p", "xladder_m1p", 7), ("n3p", "xladder_mc2p", 3),
             ("xladder_xg_in_z1", "n1p", 2)]
    caps = [c for c in caps if skip not in c[:2]]
    lines += [f"Cw{n} {a} {b} {f}e-15" for n, (a, b, f) in enumerate(caps)]
    if garble:
        lines.append("Cw99 n2p vss")
    return "\n".join(["* lectrimladder, extracted by Magic"] + lines + [".ends lectrimladder", ""])


WIRING_LEAVES = """* ota, extracted by Magic
.subckt ota inp inn outp outn cmc nb pc2 nc2 ncas pcas vdd vss
Cw0 outp outn 1e-15
.ends ota
* cmfb, extracted by Magic
.subckt cmfb np nn vcm cmc pc2 vsu vdd vss
Cw0 np vss 2e-15
.ends cmfb
* buffer, extracted by Magic
.subckt buffer inp inn outp outn pb vdd vss
.ends buffer
"""


def wiring_cases():
    """{file name: text} of the node wiring's known answer and its faulty inputs."""
    return {
        "wiring/macro.spice": wiring_macro() + WIRING_LEAVES,
        "wiring/no_n3n.spice": wiring_macro(skip="n3n") + WIRING_LEAVES,
        "wiring/garbled.spice": wiring_macro(garble=True) + WIRING_LEAVES,
        "wiring/no_leaves.spice": wiring_macro(),
    }


# ---- a loop of known gain (tests/test_cmloop.py) ----------------------------

# Opened between src, a driver with the output resistance rs of a diode, and
# load, the gates cl: T = g1 g2 r1/(1 + s r1 c1) rs/(1 + s rs (cs + cl)).
KNOWN_LOOP = """* known_loop: a two-pole loop of known gain, for the tests
.subckt known_loop src load g1=1 g2=1 r1=1 c1=1 rs=1 cs=1 cl=1
* the load: gates and the amplifier behind them
CL load 0 {cl}
G1 mid 0 load 0 {g1}
R1 mid 0 {r1}
C1 mid 0 {c1}
* the driver into its diode
G2 0 src mid 0 {g2}
RS src 0 {rs}
CS src 0 {cs}
.ends known_loop
"""


def cases():
    """{file name: text}."""
    ideal = ac_text(SWEEP_HZ, ideal_response(SWEEP_HZ, 1.0e6))
    lines = ideal.splitlines(keepends=True)
    lines[300] = lines[300].replace("e", "x", 1)
    return {
        "ideal_edge_1p000mhz.ac": ideal,
        "ideal_edge_0p950mhz.ac": ac_text(SWEEP_HZ, ideal_response(SWEEP_HZ, 0.95e6)),
        "garbled_line_301.ac": "".join(lines),
        "two_tone_im3_m50dbc.txt": two_tone_text(70e-6),
        "two_tone_short.txt": two_tone_text(50e-6),
        **drawn_cases(),
        **wiring_cases(),
        "cmloop/known_loop.sp": KNOWN_LOOP,
    }


def main():
    for name, text in cases().items():
        os.makedirs(os.path.dirname(os.path.join(HERE, name)), exist_ok=True)
        with open(os.path.join(HERE, name), "w") as f:
            f.write(text)
        print(f"make_cases: wrote tests/cases/{name}, {len(text)} bytes")


if __name__ == "__main__":
    main()
