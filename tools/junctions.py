#!/usr/bin/env python3
"""Junction areas of the sg13_hv devices."""
import argparse
import re

# source/drain lengths (um) of sg13g2_moshv_mod.lib: z1 at an outer finger, z2 between fingers
Z1, Z2 = 0.34, 0.38
UNIT = {"u": 1.0, "n": 1e-3}


def um(text):
    m = re.fullmatch(r"([0-9.]+)([un]?)", text)
    if not m:
        raise ValueError(f"junctions: cannot read a length '{text}'")
    return float(m.group(1)) * UNIT.get(m.group(2) or "u", 1.0)


# as, ad, ps, pd by the formula of the kit's model subcircuit
def areas(w, ng):
    wf = w / ng
    if ng % 2:
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return a, a, p, p
    a_s = wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2)
    a_d = wf * Z2 / 2 * ng
    p_s = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2)
    p_d = (wf + Z2) * ng
    return a_s, a_d, p_s, p_d


def fix(line):
    if not re.search(r"\bsg13_hv_[np]mos\b", line) or line.lstrip().startswith("*"):
        return line
    w = um(re.search(r"\bw=(\S+)", line).group(1))
    ng = int(re.search(r"\bng=(\d+)", line).group(1))
    a_s, a_d, p_s, p_d = areas(w, ng)
    line = re.sub(r"\s+(as|ad|ps|pd)=\S+", "", line.rstrip("\n"))
    return line + f" as={a_s:.4g}p ad={a_d:.4g}p ps={p_s:.4g}u pd={p_d:.4g}u\n"


def main(paths):
    """Rewrite each netlist in place."""
    for path in paths:
        with open(path) as f:
            lines = f.readlines()
        with open(path, "w") as f:
            f.writelines(fix(l) for l in lines)


if __name__ == "__main__":
    ap = argparse.ArgumentParser(
        description="Write as, ad, ps and pd on every sg13_hv MOS of the given netlists, in place. "
                    "ngspice's default junction area is zero, and the kit's subcircuit computes "
                    "them only when as=0, so every device states them.")
    ap.add_argument("netlists", nargs="*", help="cells/*.sp")
    main(ap.parse_args().netlists)
