#!/usr/bin/env python3
"""Node wiring bench of the drawn macros."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from lectrimladder import wiring  # noqa: E402

LEAVES = ("ota", "cmfb", "buffer")
# each macro's cores: (figure's name, prefix of its node nets, its ladder instance's prefix)
MACROS = {
    "lectrimladder": [("pn_wiring_pct", "", "xladder_")],
    "lectrimladder_iq": [("pn_wiring_i_pct", "i", "xladderi_"), ("pn_wiring_q_pct", "q", "xladderq_")],
}


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        sys.exit("wiring: SIGNOFF_NETLIST is not set (run under signoff)")

    # read the extracted macros and leaves
    try:
        found = wiring.subcircuits(netlist)
    except (OSError, ValueError) as e:
        sys.exit(f"wiring: {e}")
    missing = [leaf for leaf in LEAVES if leaf not in found]
    macros = [name for name in MACROS if name in found]
    if missing or not macros:
        sys.exit(f"wiring: {netlist} holds no {', '.join(missing) or 'drawn macro'}")
    leaves = {leaf: found[leaf] for leaf in LEAVES}

    # each core's node sides, p against n
    for name in macros:
        for figure, prefix, inner in MACROS[name]:
            try:
                extra = wiring.side_extra(found[name], leaves, prefix, inner)
                balance = wiring.balance_pct(extra)
            except ValueError as e:
                sys.exit(f"wiring: {name}: {e}")
            for k in range(1, 6):
                print(f"wiring: {name} {prefix}n{k}: p {extra[f'n{k}p'] * 1e15:.1f} fF, "
                      f"n {extra[f'n{k}n'] * 1e15:.1f} fF beyond the cells, {balance[k]:.2f} % apart")
            print(f"{figure} = {max(balance.values()):.4f}")


if __name__ == "__main__":
    main()
