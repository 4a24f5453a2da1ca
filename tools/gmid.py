#!/usr/bin/env python3
"""gm/ID sizing tables for sky130_fd_pr__nfet_g5v0d10v5 and pfet_g5v0d10v5.

One ngspice run a corner: every channel length is a separate device on one shared gate
sweep, VDS = 1 V (|VDS| for the PMOS), VSB = 0, W = 20 um (the widest model bin).
Writes build/gmid/<corner>.csv with one row a (device, L, VGS) point:

    dev, l_um, vgs, id_per_w (A/um), gm_id (1/V), gm_gds (intrinsic gain), vdsat (V)

and prints a short table at a few gm/ID targets, which the device comments in spice/ cite as
"gmid <corner> <dev> L=<l>: gm/ID=<x> -> ID/W=<y>".

Usage: python3 tools/gmid.py [tt ss_cold ff_hot ...]      (default: all three corners)
"""
import csv
import os
import subprocess
import sys
import tempfile

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
# Corner name -> (process section, temperature); the same three as the locked limits file.
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 85)}
LENGTHS = [0.5, 1.0, 2.0, 4.0, 8.0, 16.0]
W_UM = 20.0
VDS = 1.0
TARGETS = [8, 12, 16, 20]


def deck(process, temp, outfile):
    lines = [f"* gm/ID sweep {process} {temp} C",
             f'.lib "{LIB}" {process}',
             f".temp {temp}",
             ".option savecurrents",
             "vg g 0 0", f"vd d 0 {VDS}", "vsup sup 0 3.0",
             "vgp gp 0 3.0", f"vdp dp 0 {3.0 - VDS}"]
    saves = []
    for i, l in enumerate(LENGTHS):
        ad = W_UM * 0.29
        lines.append(f"xn{i} d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={W_UM} l={l} "
                     f"ad={ad} as={ad} pd={2 * W_UM + 0.58} ps={2 * W_UM + 0.58}")
        lines.append(f"xp{i} dp gp sup sup sky130_fd_pr__pfet_g5v0d10v5 w={W_UM} l={l} "
                     f"ad={ad} as={ad} pd={2 * W_UM + 0.58} ps={2 * W_UM + 0.58}")
        for dev in ("n", "p"):
            m = f"@m.x{dev}{i}.msky130_fd_pr__{dev}fet_g5v0d10v5"
            saves += [f"{m}[id]", f"{m}[gm]", f"{m}[gds]", f"{m}[vdsat]"]
    lines += [".control", "set num_threads=1", "save g gp " + " ".join(saves),
              "dc vg 0 2.5 0.01"]
    cols = []
    for i, l in enumerate(LENGTHS):
        m = f"@m.xn{i}.msky130_fd_pr__nfet_g5v0d10v5"
        cols += [f"{m}[id]", f"{m}[gm]", f"{m}[gds]", f"{m}[vdsat]"]
    lines.append(f"wrdata {outfile}.n v(g) " + " ".join(cols))
    # PMOS: sweep its gate from 3 V down; VSG = 3 - VG
    lines += ["dc vgp 3.0 0.5 -0.01"]
    cols = []
    for i, l in enumerate(LENGTHS):
        m = f"@m.xp{i}.msky130_fd_pr__pfet_g5v0d10v5"
        cols += [f"{m}[id]", f"{m}[gm]", f"{m}[gds]", f"{m}[vdsat]"]
    lines.append(f"wrdata {outfile}.p v(gp) " + " ".join(cols))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_wrdata(path, nl):
    """wrdata writes (x, y) pairs for every vector; keep x once and the y columns."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * (1 + 4 * nl):
        raise ValueError(f"{path}: unexpected shape {data.shape}")
    return data[:, 0], data[:, 3::2]


def sweep(corner):
    process, temp = CORNERS[corner]
    rows = []
    with tempfile.TemporaryDirectory() as tmp:
        out = os.path.join(tmp, "gmid")
        path = os.path.join(tmp, "gmid.sp")
        with open(path, "w") as f:
            f.write(deck(process, temp, out))
        # the kit wants BSIM's hsa compatibility (nf against W); one thread a run
        with open(os.path.join(tmp, ".spiceinit"), "w") as f:
            f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        r = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=tmp)
        if r.returncode != 0 or not os.path.exists(out + ".n") or not os.path.exists(out + ".p"):
            sys.stderr.write(r.stdout[-3000:] + r.stderr[-3000:])
            raise RuntimeError(f"ngspice failed at {corner}")
        for dev, suffix in (("nfet", ".n"), ("pfet", ".p")):
            x, y = read_wrdata(out + suffix, len(LENGTHS))
            vgs = x if dev == "nfet" else 3.0 - x
            for i, l in enumerate(LENGTHS):
                idd, gm, gds, vdsat = (np.abs(y[:, 4 * i + k]) for k in range(4))
                for j in range(len(vgs)):
                    if idd[j] <= 0:
                        continue
                    rows.append((dev, l, round(vgs[j], 4), idd[j] / W_UM, gm[j] / idd[j],
                                 gm[j] / gds[j] if gds[j] > 0 else float("inf"), vdsat[j]))
    return rows


def summary(corner, rows):
    print(f"# gmid {corner}: W = {W_UM} um, |VDS| = {VDS} V")
    print(f"{'dev':5} {'L':>5} {'gm/ID':>6} {'ID/W uA/um':>11} {'VGS':>6} {'gm/gds':>7}")
    for dev in ("nfet", "pfet"):
        for l in LENGTHS:
            # below 0.1 nA/um the sweep reads leakage, not the channel
            pts = [r for r in rows if r[0] == dev and r[1] == l and r[3] > 1e-10]
            pts.sort(key=lambda r: r[2])
            gmid = np.array([r[4] for r in pts])
            peak = int(np.argmax(gmid))
            for t in TARGETS:
                # the strong-inversion side of the curve: the first VGS where gm/ID falls to t
                if gmid[peak] < t:
                    continue
                k = next((k for k in range(peak, len(pts)) if gmid[k] <= t), None)
                if k is None:
                    continue
                r = pts[k]
                print(f"{dev:5} {l:5.1f} {t:6.0f} {r[3] * 1e6:11.4f} {r[2]:6.3f} {r[5]:7.0f}")


def main(argv):
    corners = argv or list(CORNERS)
    os.makedirs("build/gmid", exist_ok=True)
    for corner in corners:
        if corner not in CORNERS:
            raise SystemExit(f"unknown corner {corner}; known: {', '.join(CORNERS)}")
        rows = sweep(corner)
        with open(f"build/gmid/{corner}.csv", "w", newline="") as f:
            w = csv.writer(f)
            w.writerow(["dev", "l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "vdsat"])
            w.writerows(rows)
        summary(corner, rows)


if __name__ == "__main__":
    main(sys.argv[1:])
