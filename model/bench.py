#!/usr/bin/env python3
"""model: the regulator's output error and noise, from block runs at the corner.

A command bench (signoff/azocorereg.toml, bench "model"). Each block run is a deck that
includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the drawn ea and divider are their
extracted layouts; every quantity is read at a net or a source, never a device probe.

    S_out(f) = |T/(1 + T)|^2 / |beta|^2 (S_ea + S_ref + S_div)
    vn_out   = sqrt(integral of S_out from 10 Hz to 100 kHz)

S_ea is the ea's input-referred density fitted as Sw + K/f^alpha, S_ref the 10 kOhm
reference resistor's thermal noise at REF, S_div the divider's at FB with VOUT held, beta(f)
the divider's ratio and T(f) the loop gain at 5 mA (tools/loopgain.py). The regulator's own
.noise at 5 mA gives noise_err_pct. Output error is in model/error.py, with gm1 and gm3 from
a gm/ID sweep of one pair unit and one mirror unit (|VDS| = 1 V, VSB = 0) read at the tail
current measured in the ea's VSS lead.

Prints "name = value" lines, writes noise.txt (f, model and .noise densities) in
$SIGNOFF_DIR, and exits non-zero when a run fails or gives no answer.
"""
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import loopgain  # noqa: E402
import spicerun  # noqa: E402
from model import error, noise  # noqa: E402

F1, F2 = 10.0, 100e3
ILOAD = 5e-3
CLOAD = 400e-12
VNOM = 1.8
LIMIT = 24e-3
SAMPLES = 20000
NOISE_SWEEP = "dec 20 1 1meg"
BOLTZMANN = 1.380649e-23


def read_columns(path, ncols):
    """wrdata output: x then y for each vector; returns x and the y columns."""
    if not os.path.exists(path):
        raise spicerun.SpiceError(f"{path} was not written")
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] != 2 * ncols or d.shape[0] < 10 or not np.all(np.isfinite(d)):
        raise spicerun.SpiceError(f"{path}: unexpected data, shape {d.shape}")
    return d[:, 0], d[:, 1::2]


def includes(env):
    return f".include {env['header']}\n.include {env['netlist']}\n"


def ea_deck(env):
    """The ea with its own bias at the regulator's 5 mA point: the pass device with VOUT held
    at 1.8 V, FB set where it draws 5 mA. The tail current is read in the ea's VSS lead."""
    return f"""model: ea input-referred noise and tail current at 5 mA
{includes(env)}vin vin 0 {env['vdd']}
venb enb 0 0
xbias vin 0 enb nb bias
vref ref 0 1.2
vfb fb 0 dc 1.2 ac 1
xea vin ssea fb ref nb pg ea
vssea ssea 0 0
xpass vin pg vout pass
vout vout 0 1.8
xnbp nbp nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
vnbp nbp 0 1.5
.control
dc vfb 1.17 1.23 0.0005
meas dc fbc when i(vout)={ILOAD}
let lo = fbc - 0.001
let hi = fbc + 0.001
dc vfb $&lo $&hi 0.000002
meas dc fbset when i(vout)={ILOAD}
alter vfb dc = fbset
op
let itail = i(vssea)
let iout = i(vout)
let ibias = -i(vnbp)
let fbv = v(fb)
echo "itail = $&itail"
echo "iout = $&iout"
echo "ibias = $&ibias"
echo "fb = $&fbv"
noise v(pg) vfb {NOISE_SWEEP}
setplot previous
wrdata ea_noise.txt inoise_spectrum
.endc
.end
"""


def divider_deck(env):
    """The divider with VOUT held: its thermal noise at FB and its ratio; the bench's 10 kOhm
    reference resistor into the ea's REF gate."""
    return f"""model: divider and reference resistor noise
{includes(env)}vout vout 0 dc 1.8 ac 1
xdiv vout fb 0 divider
vrs rs 0 dc 1.2 ac 1
rref rs ref 10k
.control
op
let idiv = -i(vout)
echo "idiv = $&idiv"
noise v(fb) vout {NOISE_SWEEP}
setplot previous
wrdata div_noise.txt onoise_spectrum
noise v(ref) vrs {NOISE_SWEEP}
setplot previous
wrdata ref_noise.txt onoise_spectrum
ac {NOISE_SWEEP}
wrdata div_ratio.txt mag(v(fb))
.endc
.end
"""


def gmid_deck(env, nunit, punit):
    """gm/ID of one pair unit and one mirror unit against their drain current, |VDS| = 1 V."""
    (wn, ln), (wp, lp) = nunit, punit
    return f"""model: gm/ID of the ea's units
{includes(env)}vg g 0 0
vdn dn 0 1
xn dn g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={ln} ad={0.29 * wn:.4g} as={0.29 * wn:.4g} pd={2 * wn + 0.58:.4g} ps={2 * wn + 0.58:.4g}
vsp sp 0 2
vgp gp sp 0
vdp dp 0 1
xp dp gp sp sp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lp} ad={0.29 * wp:.4g} as={0.29 * wp:.4g} pd={2 * wp + 0.58:.4g} ps={2 * wp + 0.58:.4g}
.control
dc vg 0.2 2 0.002
wrdata gmid_n.txt i(vdn)
dc vgp -0.2 -2 -0.002
wrdata gmid_p.txt i(vdp)
.endc
.end
"""


def regulator_deck(env):
    """The whole regulator at 5 mA, its own .noise at VOUT."""
    harness = os.path.join(ROOT, "benches", "harness.inc")
    top = os.path.join(ROOT, "spice", "azocorereg.spice")
    return f"""model: the regulator's own output noise at 5 mA
{includes(env)}.include {top}
.include {harness}
vvin vin_src 0 dc {env['vdd']} ac 1
rvin vin_src vin 0.5
ren vin en 1k
xdut vin 0 en vref vout azocorereg
cl vout 0 {CLOAD}
iload vout 0 {ILOAD}
.control
op
let ibias = -i(vnbp)
let vo = v(vout)
echo "ibias = $&ibias"
echo "vout = $&vo"
noise v(vout) vvin {NOISE_SWEEP}
setplot previous
wrdata reg_noise.txt onoise_spectrum
.endc
.end
"""


def gm_over_id(vgs, current, at):
    """gm/ID = d ln(ID)/dVGS from a gate sweep, read at drain current `at`."""
    i = np.abs(current)
    keep = i > 1e-12
    vgs, i = vgs[keep], i[keep]
    if vgs.size < 10:
        raise spicerun.SpiceError("the gate sweep carries no current")
    slope = np.gradient(np.log(i), vgs)
    if not (i.min() < at < i.max()):
        raise spicerun.SpiceError(f"{at:.3g} A lies outside the sweep, {i.min():.3g} to {i.max():.3g} A")
    order = np.argsort(i)
    return float(np.interp(np.log(at), np.log(i[order]), np.abs(slope[order])))


def loop_gain_5ma(env, run):
    with open(os.path.join(ROOT, "spice", "azocorereg.spice")) as f:
        top = f.read()
    with open(os.path.join(ROOT, "spice", "ea.spice")) as f:
        ports = loopgain.subckt_ports(f.read(), "ea")
    out = os.path.join(run, "lg.txt")
    text = loopgain.deck(loopgain.split_fb(top, ports), env["header"], env["netlist"],
                         env["vdd"], ILOAD, CLOAD, out)
    spicerun.run(run, "loop", text)
    if not os.path.exists(out):
        raise spicerun.SpiceError("loop: lg.txt was not written")
    f, vx, vy, ifwd = loopgain.read_runs(out)
    return f, loopgain.loop_gain(vx, vy, ifwd)


def on_grid(f_to, f_from, t):
    """Complex T from its own grid onto another, interpolating log magnitude and phase."""
    mag = np.interp(np.log(f_to), np.log(f_from), np.log(np.abs(t)))
    ph = np.interp(np.log(f_to), np.log(f_from), np.unwrap(np.angle(t)))
    return np.exp(mag + 1j * ph)


def main():
    try:
        env = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
               "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
        run = os.environ["SIGNOFF_DIR"]
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    except (KeyError, ValueError) as e:
        sys.exit(f"model: missing or bad environment: {e}")
    kt4 = 4 * BOLTZMANN * (env["temp"] + 273.15)
    try:
        with open(os.path.join(ROOT, "spice", "ea.spice")) as f:
            sides = error.ea_sides(f.read())
        with open(os.path.join(ROOT, "spice", "divider.spice")) as f:
            top, bottom = error.divider_chain(f.read())
        with open(os.path.join(error.KIT, "models_global.spice")) as f:
            kit = f.read()
        with open(os.path.join(error.KIT, "models_fet.spice")) as f:
            fets = f.read()
        a_n = error.kit_coefficient("sw_mm_vth0_" + error.NFET, kit)
        a_p = error.kit_coefficient("sw_mm_vth0_" + error.PFET, kit)
        a_r = error.kit_coefficient("sw_mm_" + error.RES, kit)
        ef_n = error.kit_ef("nhv_model", fets)

        # ea: tail current and input-referred density
        log = spicerun.run(run, "ea", ea_deck(env))
        itail = spicerun.value(log, "itail", "ea")
        ibias_ea = spicerun.value(log, "ibias", "ea")
        if not 0.9 * ILOAD < spicerun.value(log, "iout", "ea") < 1.1 * ILOAD:
            raise spicerun.SpiceError("ea: the pass device is not at 5 mA")
        f, s = read_columns(os.path.join(run, "ea_noise.txt"), 1)
        s_ea_data = s[:, 0] ** 2
        sw, kf, alpha = noise.fit_white_flicker(f, s_ea_data)

        # gm1 and gm3 at the measured tail current
        spicerun.run(run, "gmid", gmid_deck(env, sides["m1"][0], sides["m3"][0]))
        vg, i_n = read_columns(os.path.join(run, "gmid_n.txt"), 1)
        vgp, i_p = read_columns(os.path.join(run, "gmid_p.txt"), 1)
        half = itail / 2
        gm1 = gm_over_id(vg, i_n[:, 0], half / len(sides["m1"])) * half
        gm3 = gm_over_id(-vgp, i_p[:, 0], half / len(sides["m3"])) * half

        # divider and reference resistor
        log = spicerun.run(run, "divider", divider_deck(env))
        fd, sd = read_columns(os.path.join(run, "div_noise.txt"), 1)
        fr, sr = read_columns(os.path.join(run, "ref_noise.txt"), 1)
        fb_, ratio = read_columns(os.path.join(run, "div_ratio.txt"), 1)
        for g in (fd, fr, fb_):
            if g.shape != f.shape or not np.allclose(g, f):
                raise spicerun.SpiceError("the block runs' frequency grids differ")
        s_div = sd[:, 0] ** 2
        s_ref = sr[:, 0] ** 2
        beta = np.abs(ratio[:, 0])
        r_all = VNOM / spicerun.value(log, "idiv", "divider")

        # loop gain and the regulator's own noise
        flg, t = loop_gain_5ma(env, run)
        t = on_grid(f, flg, t)
        log = spicerun.run(run, "regulator", regulator_deck(env))
        vout = spicerun.value(log, "vout", "regulator")
        ibias = spicerun.value(log, "ibias", "regulator")
        fs, ss = read_columns(os.path.join(run, "reg_noise.txt"), 1)
        if fs.shape != f.shape or not np.allclose(fs, f):
            raise spicerun.SpiceError("the regulator's noise grid differs")
        s_sim = ss[:, 0] ** 2
    except (spicerun.SpiceError, ValueError, OSError) as e:
        sys.exit(f"model: {e}")

    # output noise
    gain2 = np.abs(t / (1 + t)) ** 2 / beta ** 2
    s_ea = noise.white_flicker(f, sw, kf, alpha)
    s_out = gain2 * (s_ea + s_ref + s_div)
    vn = noise.rms(f, s_out, F1, F2)
    vn_sim = noise.rms(f, s_sim, F1, F2)
    f_touch, decade = noise.tangent(f, s_out, F1, F2)
    with open(os.path.join(run, "noise.txt"), "w") as fo:
        fo.write("# f_hz model_v2_per_hz sim_v2_per_hz\n")
        for row in zip(f, s_out, s_sim):
            fo.write(" ".join(f"{x:.6e}" for x in row) + "\n")

    # output error
    gm3_gm1 = gm3 / gm1
    sigma_os = error.offset_sigma(sides, a_n, a_p, gm3_gm1)
    sigma_ratio, beta_dc = error.ratio_sigma(top, bottom, a_r)
    errors = error.monte_carlo(vout, beta_dc, sides, top, bottom, a_n, a_p, a_r, gm3_gm1,
                               VNOM, SAMPLES, seed)
    mean, sigma = float(np.mean(errors)), float(np.std(errors))

    print(f"vout = {vout:.6g}")
    print(f"ibias_ua = {ibias * 1e6:.4g}")
    print(f"ibias_ea_ua = {ibias_ea * 1e6:.4g}")
    print(f"itail_ua = {itail * 1e6:.4g}")
    print(f"gm1_us = {gm1 * 1e6:.4g}")
    print(f"gm3_gm1 = {gm3_gm1:.4g}")
    print(f"vos_sigma_mv = {sigma_os * 1e3:.4g}")
    print(f"ratio_sigma_pct = {sigma_ratio * 100:.4g}")
    print(f"err_mean_mv = {mean * 1e3:.4g}")
    print(f"err_sigma_mv = {sigma * 1e3:.4g}")
    print(f"err_3s_mv = {(abs(mean) + 3 * sigma) * 1e3:.4g}")
    print(f"yield_pct = {100 * error.yield_fraction(errors, LIMIT):.5g}")
    print(f"alpha = {alpha:.4g}")
    print(f"ef_kit = {ef_n:.4g}")
    print(f"ea_white_nv = {math.sqrt(sw) * 1e9:.4g}")
    print(f"ea_corner_hz = {(kf / sw) ** (1 / alpha):.4g}")
    print(f"vn_ea_uv = {noise.rms(f, gain2 * s_ea, F1, F2) * 1e6:.4g}")
    print(f"vn_ref_uv = {noise.rms(f, gain2 * s_ref, F1, F2) * 1e6:.4g}")
    print(f"vn_div_uv = {noise.rms(f, gain2 * s_div, F1, F2) * 1e6:.4g}")
    r_par = beta[0] * (1 - beta[0]) * r_all
    print(f"div_4ktr_ratio = {float(np.median(s_div[f < 1e3])) / (kt4 * r_par):.4g}")
    print(f"vn_out_uv = {vn * 1e6:.4g}")
    print(f"vn_sim_uv = {vn_sim * 1e6:.4g}")
    print(f"noise_err_pct = {100 * (vn - vn_sim) / vn_sim:.4g}")
    print(f"tangent_hz = {f_touch:.4g}")
    print(f"dominant_decade_hz = {decade:.4g}")
    share = noise.band(f, s_out, decade, min(10 * decade, F2)) / vn ** 2
    print(f"decade_share_pct = {100 * share:.4g}")


if __name__ == "__main__":
    main()
