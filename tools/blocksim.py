#!/usr/bin/env python3
"""Runs a block bench (benches/blocks/*.sp) in ngspice at one corner, for design work.

The block benches are not sign-off: they size and check one block at a time. This script puts
the kit's model files for the corner in front of the deck, in the same order as the kit's own
sky130.lib.spice sections, sets .temp and .param vdd, and runs ngspice in a run folder of its
own, build/blocks/<bench>-<corner>[-<tag>], where the deck's relative paths (spice/...) resolve
through a link to the project's spice/ folder.

Usage: python3 tools/blocksim.py benches/blocks/bias_startup.sp [tt|ss_cold|ff_hot] [--seed N] [--mc]
       [--param name=value ...] [--tag TAG]
--mc turns on the kit's mismatch (MC_MM_SWITCH=1); --seed sets ngspice's seed (default 1).
Prints ngspice's output; exits non-zero when ngspice fails or prints an error.
"""
import argparse
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
# The three corners of the locked limits file and the project's fs_hot: process, VIN,
# temperature, resistor and MIM keys.
CORNERS = {
    "tt": ("tt", 3.0, 27, "nom", "nom"),
    "ss_cold": ("ss", 2.3, -40, "high", "high"),
    "ff_hot": ("ff", 3.6, 85, "low", "low"),
    "fs_hot": ("fs", 2.3, 85, "high", "high"),
}
RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def header(corner, mc, seed):
    process, vdd, temp, res, cap = CORNERS[corner]
    lines = [f"* blocksim: {corner} ({process}, {vdd} V, {temp} C, res {res}, cap {cap})",
             f".param MC_MM_SWITCH={1 if mc else 0}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    c = os.path.join(KIT, "continuous")
    lines += [f".include {c}/parameters_fet_{process}.spice",
              f".include {c}/parameters_res_{res}.spice",
              f".include {c}/parameters_cap_{cap}.spice"]
    for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {c}/models_{m}.spice")
    rc = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines += [f".include {KIT}/corners/{process}.spice",
              f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/{rc}.spice", f".include {KIT}/rescap/{rc}__lin.spice",
              f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def with_params(body, params):
    """The deck's body with the --param lines last before .end, so they win over the deck's
    own .param lines of the same name."""
    extra = "".join(f".param {p}\n" for p in params)
    head, sep, tail = body.rpartition("\n.end")
    if not sep:
        raise SystemExit("the deck has no .end line")
    return head + "\n" + extra.rstrip("\n") + sep + tail


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("corner", nargs="?", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--mc", action="store_true")
    ap.add_argument("--param", action="append", default=[])
    ap.add_argument("--tag", default="")
    a = ap.parse_args()
    with open(a.deck) as f:
        text = f.read()
    title, _, body = text.partition("\n")
    name = os.path.splitext(os.path.basename(a.deck))[0]
    run = os.path.join(ROOT, "build", "blocks", "-".join(x for x in (name, a.corner, a.tag) if x))
    os.makedirs(run, exist_ok=True)
    for link in ("spice", "benches"):
        p = os.path.join(run, link)
        if not os.path.islink(p):
            os.symlink(os.path.join(ROOT, link), p)
    # The kit wants BSIM's hsa compatibility (nf against W); one thread a run.
    with open(os.path.join(run, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n")
    with open(os.path.join(run, "run.sp"), "w") as f:
        f.write(title + "\n" + header(a.corner, a.mc, a.seed) + with_params(body, a.param))
    env = dict(os.environ, ROOT=ROOT)
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True,
                       env=env)
    out = r.stdout + r.stderr
    with open(os.path.join(run, "run.log"), "w") as f:
        f.write(out)
    sys.stdout.write(out)
    bad = r.returncode != 0 or any(w in out.lower() for w in ("error:", "fatal", "aborted"))
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
