#!/usr/bin/env python3
"""stability: the regulator's loop gain and phase margin, by Middlebrook's double injection.

A command bench (signoff/azocorereg.toml, bench "stability"). It reads the real top,
spice/azocorereg.spice, splits its FB net by name between the divider (x, the return side,
keeping the name FB) and the ea's FB pin (y, the forward side, renamed FB_EA), brings both
out as ports, and inserts the probe in the deck: a zero-volt source from x to y and a current
source into x. Two AC runs, one with each injection, give

    Tv = -V(x)/V(y)                  voltage injection
    Ti = -I_ret/I_fwd                current injection (I_ret = I_fwd - 1 returns from x's side)
    T  = (Tv*Ti - 1)/(Tv + Ti + 2)   exact for a bilateral loop (Middlebrook)

T is positive at DC for negative feedback. The phase margin at a unity-gain crossing is
180 deg + the phase of T, unwrapped from the lowest frequency. A loop that crosses unity gain
more than once (a resonance past the nulling resistor's zero) has a margin at each crossing;
pm_deg is the least of them, and ugf_khz is the first crossing, n_cross the count.

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_ILOAD
set (SIGNOFF_CLOAD, the load capacitance in farads, defaults to 400 pF); gm_db is the least
gain margin where T is real and negative, ms_db the peak of the sensitivity 1/(1 + T). It
prints "name = value" lines and exits non-zero when a simulation fails or gives no answer.
"""
import math
import os
import re
import sys

import numpy as np

import spicerun

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FSTART, FSTOP, PPD = 1.0, 1e9, 40


def subckt_ports(text, name):
    """Port names of `.subckt name ...` in a SPICE text (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == name.lower():
            return [p for p in w[2:] if "=" not in p]
    raise ValueError(f"no .subckt {name}")


def split_fb(top, ea_ports, net="FB", probe="FB_EA", top_name="azocorereg"):
    """The top with the ea's `net` pin renamed to `probe`, and both brought out as ports.

    Exactly one instance of subckt ea must connect `net` at its FB pin; anything else fails.
    """
    if "FB" not in [p.upper() for p in ea_ports]:
        raise ValueError("the ea has no FB port")
    k_fb = [p.upper() for p in ea_ports].index("FB")
    lines = re.sub(r"\n\+", " ", top).splitlines()
    hits, out, in_top = 0, [], False
    for line in lines:
        w = line.split()
        if w and w[0].lower() == ".subckt" and len(w) > 1 and w[1].lower() == top_name.lower():
            in_top = True
            out.append(" ".join([w[0], top_name + "_lg"] + w[2:] + [net, probe]))
            continue
        if w and w[0].lower().startswith(".ends"):
            in_top = False
        if in_top and w and w[0][0].lower() == "x" and w[-1].lower() == "ea":
            nodes = w[1:-1]
            if len(nodes) != len(ea_ports):
                raise ValueError(f"ea instance {w[0]} has {len(nodes)} nodes, ea has {len(ea_ports)}")
            if nodes[k_fb].upper() == net.upper():
                nodes[k_fb] = probe
                hits += 1
                out.append(" ".join([w[0]] + nodes + [w[-1]]))
                continue
        out.append(line)
    if hits != 1:
        raise ValueError(f"found {hits} ea FB pins on net {net}; the split needs exactly one")
    return "\n".join(out) + "\n"


def loop_gain(vx_v, vy_v, ifwd_i):
    """T from the two runs: vx_v, vy_v from voltage injection; ifwd_i (the current from x
    to y) from a unit current injected into x."""
    vx_v, vy_v, ifwd_i = (np.asarray(a, dtype=complex) for a in (vx_v, vy_v, ifwd_i))
    if not (np.all(np.isfinite(vx_v)) and np.all(np.isfinite(vy_v)) and np.all(np.isfinite(ifwd_i))):
        raise ValueError("non-finite probe data")
    tv = -vx_v / vy_v
    ti = -(ifwd_i - 1.0) / ifwd_i
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def crossings(f, t):
    """Unity-gain crossings of T: a list of (frequency, phase margin in degrees)."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.size < 2 or f.size != t.size or np.any(np.diff(f) <= 0):
        raise ValueError("frequency must rise and match the data")
    if not np.all(np.isfinite(t)) or np.any(t == 0):
        raise ValueError("non-finite or zero loop gain")
    mag = np.log10(np.abs(t))
    ph = np.degrees(np.unwrap(np.angle(t)))
    if abs(ph[0]) > 90.0:
        # positive feedback at the lowest frequency: no margin to speak of
        return [(f[0], -180.0)]
    out = []
    for k in range(f.size - 1):
        if (mag[k] > 0) != (mag[k + 1] > 0):
            a = mag[k] / (mag[k] - mag[k + 1])
            lf = math.log10(f[k]) + a * (math.log10(f[k + 1]) - math.log10(f[k]))
            out.append((10 ** lf, 180.0 + ph[k] + a * (ph[k + 1] - ph[k])))
    if mag[-1] > 0:
        raise ValueError("loop gain is above 1 at the top of the sweep")
    if not out:
        raise ValueError("loop gain never crosses 1")
    return out


def margins(f, t):
    """(least phase margin, first crossing frequency, number of crossings)."""
    cr = crossings(f, t)
    return min(pm for _, pm in cr), cr[0][0], len(cr)


def gain_margin(f, t):
    """Least gain margin in dB over the frequencies where T is real and negative (its phase
    passes 180 deg), or None where it never is within the sweep."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.size < 2 or f.size != t.size or not np.all(np.isfinite(t)):
        raise ValueError("frequency and loop gain must be equal finite series")
    out = []
    for k in range(f.size - 1):
        a, b = t[k], t[k + 1]
        if (a.imag > 0) != (b.imag > 0) and min(a.real, b.real) < 0:
            w = a.imag / (a.imag - b.imag)
            if (a.real + w * (b.real - a.real)) < 0:
                mag = abs(a) + w * (abs(b) - abs(a))
                out.append(-20.0 * math.log10(mag))
    return min(out) if out else None


def sensitivity_peak(t):
    """Highest |1 / (1 + T)| over the sweep, in dB."""
    t = np.asarray(t, dtype=complex)
    if t.size == 0 or not np.all(np.isfinite(t)):
        raise ValueError("non-finite or empty loop gain")
    return 20.0 * math.log10(float(np.max(np.abs(1.0 / (1.0 + t)))))


def deck(top_lg, header, netlist, vdd, iload, cload, outfile):
    harness = os.path.join(ROOT, "benches", "harness.inc")
    return f"""* stability: loop gain at iload = {iload} A, cload = {cload} F
.include {header}
.include {netlist}
.include {harness}
{top_lg}
vvin vin_src 0 {vdd}
rvin vin_src vin 0.5
ren vin en 1k
iload vout 0 {iload}
cl vout 0 {cload}
xdut vin 0 en vref refsel 0 0 0 0 0 vout fb fb_ea azocorereg_lg
.param lgv=1 lgi=0
vlg fb_ea fb dc 0 ac {{lgv}}
ilg 0 fb dc 0 ac {{lgi}}
.control
set num_threads=1
op
let ibias_ua = -i(vnbp) * 1e6
print v(vout) ibias_ua
ac dec {PPD} {FSTART} {FSTOP}
alterparam lgv=0
alterparam lgi=1
reset
ac dec {PPD} {FSTART} {FSTOP}
wrdata {outfile} ac1.v(fb) ac1.v(fb_ea) ac2.i(vlg)
quit
.endc
.end
"""


def read_runs(path):
    """wrdata columns: for each vector, frequency then real and imaginary parts."""
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != 9 or d.shape[0] < 10:
        raise ValueError(f"{path}: unexpected shape {d.shape}")
    f = d[:, 0]
    vx = d[:, 1] + 1j * d[:, 2]
    vy = d[:, 4] + 1j * d[:, 5]
    i_vlg = d[:, 7] + 1j * d[:, 8]
    # ngspice's i(vlg) flows from fb_ea through vlg into fb: the current from x to y is minus it
    return f, vx, vy, -i_vlg


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        iload = float(os.environ["SIGNOFF_ILOAD"])
        cload = float(os.environ.get("SIGNOFF_CLOAD", "400e-12"))
    except (KeyError, ValueError) as e:
        sys.exit(f"stability: missing or bad environment: {e}")
    with open(os.path.join(ROOT, "spice", "azocorereg.spice")) as f:
        top = f.read()
    with open(os.path.join(ROOT, "spice", "ea.spice")) as f:
        ea_ports = subckt_ports(f.read(), "ea")
    top_lg = split_fb(top, ea_ports)
    out = os.path.join(run, "lg.txt")
    if os.path.exists(out):
        os.remove(out)
    try:
        log = spicerun.run(run, "stability", deck(top_lg, header, netlist, vdd, iload, cload, out))
        vout = spicerun.value(log, "v(vout)", "stability")
        ibias = spicerun.value(log, "ibias_ua", "stability")
    except spicerun.SpiceError as e:
        sys.exit(f"stability: {e}")
    if not os.path.exists(out):
        sys.exit("stability: ngspice wrote no lg.txt; see stability.log")
    f, vx, vy, ifwd = read_runs(out)
    t = loop_gain(vx, vy, ifwd)
    pm, ugf, n = margins(f, t)
    print(f"vout = {vout:.6g}")
    print(f"ibias_ua = {ibias:.4g}")
    print(f"dc_gain_db = {20 * math.log10(abs(t[0])):.4g}")
    print(f"ugf_khz = {ugf / 1e3:.4g}")
    print(f"n_cross = {n}")
    print(f"pm_deg = {pm:.4g}")
    gm = gain_margin(f, t)
    if gm is None:
        print("stability: the phase of T never reaches 180 deg below 1 GHz", file=sys.stderr)
    else:
        print(f"gm_db = {gm:.4g}")
    print(f"ms_db = {sensitivity_peak(t):.4g}")


if __name__ == "__main__":
    main()
