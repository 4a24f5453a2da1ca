#!/usr/bin/env python3
"""Writes the bandgap's trim string and tap tree into spice/bandgap.spice.

The trim string is TRIM_UNITS equal res_high_po units from VSS to the core output VB and
carries no other current, so its taps are exact fractions of VB. Code 0 is unit ZERO, and the
32 taps ZERO-16 .. ZERO+15 go through a binary tree of PMOS switches to VBG: code c picks leaf
c + 16 with T0..T3 and T4 inverted (two's complement). The tree ends at a gate, so no switch
carries DC current.

Usage: python3 tools/bandgap_trim.py [spice/bandgap.spice]
The lines between the two marker comments are replaced; the rest of the file is kept.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEGIN = "* trim string and tap tree, written by tools/bandgap_trim.py"
END = "* end of tools/bandgap_trim.py output"

TRIM_UNITS = 366
ZERO = 348
TRIM_UNIT = "w=0.69 l=5.5"
SWITCH = "w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58"


def node(n):
    if n == 0:
        return "VSS"
    if n == TRIM_UNITS:
        return "VB"
    return f"d{n}"


def divider():
    lines = ["* trim string"]
    for n in range(1, TRIM_UNITS + 1):
        lines.append(f"xrd{n} {node(n)} {node(n - 1)} VSS sky130_fd_pr__res_high_po {TRIM_UNIT}")
    return lines


def tree():
    lines = ["", "* tap tree, pmos bodies on VB"]
    level = [node(ZERO - 16 + k) for k in range(32)]
    gates = [("T0", "T0B"), ("T1", "T1B"), ("T2", "T2B"), ("T3", "T3B"), ("T4B", "T4")]
    for depth, (low, high) in enumerate(gates):
        nxt = []
        for j in range(len(level) // 2):
            out = "VBG" if len(level) == 2 else f"s{depth + 1}_{j}"
            lines.append(f"xs{depth}_{2 * j} {out} {low} {level[2 * j]} VB "
                         f"sky130_fd_pr__pfet_g5v0d10v5 {SWITCH}")
            lines.append(f"xs{depth}_{2 * j + 1} {out} {high} {level[2 * j + 1]} VB "
                         f"sky130_fd_pr__pfet_g5v0d10v5 {SWITCH}")
            nxt.append(out)
        level = nxt
    return lines


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "spice", "bandgap.spice")
    with open(path) as f:
        text = f.read()
    head, sep, rest = text.partition(BEGIN + "\n")
    _, sep2, tail = rest.partition(END + "\n")
    if not sep or not sep2:
        raise SystemExit(f"{path}: marker comments not found")
    body = "\n".join(divider() + tree())
    with open(path, "w") as f:
        f.write(head + BEGIN + "\n" + body + "\n" + END + "\n" + tail)


if __name__ == "__main__":
    main()
