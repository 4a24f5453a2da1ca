#!/usr/bin/env python3
"""model: the regulator's output error and noise, from block runs at the corner.

A command bench (signoff/azocorereg.toml, bench "model"). Each block run is a deck that
includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the drawn ea and divider are their
extracted layouts; every quantity is read at a net or a source, never a device probe.

    S_out(f) = |T/(1 + T)|^2 / |beta|^2 (S_ea + S_ref + S_div)
    vn_out   = sqrt(integral of S_out from 10 Hz to 100 kHz)

S_ea is the ea's input-referred density fitted as Sw + K/f^alpha, S_ref the noise at REF of the
reference path in its settled state (the selected reference, the selector and the filter, into
the ea's REF gates), S_div the divider's at FB with VOUT held, beta(f) the divider's ratio and
T(f) the loop gain at 5 mA (tools/loopgain.py). The regulator's own .noise at 5 mA gives
noise_err_pct, with the bench's 1.2 V through 10 kOhm selected, and noise_err_bg_pct with the
bandgap selected. Output error is in model/error.py, with gm1 and gm3 from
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
# VREF selected (the specification's rows), then the bandgap
REFSELS = (1, 0)
# start-ups: VIN ramp, RUN's rise in the reference path's run, end
START_RAMP, RUN_AT, START_END = 10e-6, 40e-6, 150e-6
# current injected into the bandgap's C2 for its sensitivity, about 1 % of the branch
INJECT = 10e-9
REF_NODES = ("xref.", "xbg.", "xbias.", "nb", "ref", "refu", "vbg", "rdyr", "refok", "bgenb",
             "ssdone")
BOLTZMANN = 1.380649e-23


def read_columns(path, ncols):
    """wrdata output: x then y for each vector; returns x and the y columns."""
    if not os.path.exists(path):
        raise spicerun.SpiceError(f"{path} was not written")
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] != 2 * ncols or d.shape[0] < 10 or not np.all(np.isfinite(d)):
        raise spicerun.SpiceError(f"{path}: unexpected data, shape {d.shape}")
    return d[:, 0], d[:, 1::2]


def on_same_grid(run, name, f):
    """The one column of a block run's wrdata file, which must be on the frequency grid f."""
    g, y = read_columns(os.path.join(run, name), 1)
    if g.shape != f.shape or not np.allclose(g, f):
        raise spicerun.SpiceError(f"{name}: its frequency grid differs from the ea run's")
    return y[:, 0]


def started(run, name, prefixes):
    """Nodesets from a start-up's end state, so that each op lands in the running state: a DC
    solution can hold the latches either way, and gmin stepping drops plain nodesets."""
    return spicerun.nodesets_from(os.path.join(run, name), prefixes)


def settled(log, refsel, where, name):
    """The printed value `name` of a run whose reference path must be settled with the reference
    that refsel selects; a latch in the other state, or the soft start not over, fails."""
    sel = spicerun.value(log, "sel", where)
    if abs(sel - refsel) > 0.1:
        raise spicerun.SpiceError(f"{where}: the selector reads {sel:.3g} of VIN, not {refsel}")
    if spicerun.value(log, "ssdone", where) < 0.9:
        raise spicerun.SpiceError(f"{where}: the soft start is not over")
    return spicerun.value(log, name, where)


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
    """The divider with VOUT held: its thermal noise at FB and its ratio."""
    return f"""model: divider noise and ratio
{includes(env)}vout vout 0 dc 1.8 ac 1
xdiv vout fb 0 divider
.control
op
let idiv = -i(vout)
echo "idiv = $&idiv"
noise v(fb) vout {NOISE_SWEEP}
setplot previous
wrdata div_noise.txt onoise_spectrum
ac {NOISE_SWEEP}
wrdata div_ratio.txt mag(v(fb))
.endc
.end
"""


def ref_circuit(env, refsel, gates, run_source):
    """The reference path: the bias, the bandgap at code 0, and the ref block feeding the ea's REF
    gates. VREF is the bench's 1.2 V through 10 kOhm; refsel 1 selects it, 0 the bandgap."""
    vdd = env["vdd"]
    loads = "\n".join(
        f"xg{k} 0 ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l} ad={0.29 * w:.4g} "
        f"as={0.29 * w:.4g} pd={2 * w + 0.58:.4g} ps={2 * w + 0.58:.4g}"
        for k, (w, l) in enumerate(gates))
    return f"""{includes(env)}vin vin 0 {run_source[0]}
venb enb 0 0
xbias vin 0 enb nb bias
xbg vin 0 bgenb 0 0 0 0 0 vbg rdyr bandgap
vrs rs 0 dc 1.2 ac 1
rref rs vref 10k
esel refsel 0 vin 0 {refsel}
vrun run 0 {run_source[1]}
xref vin 0 enb refsel vref vbg rdyr run nb ref refu refok bgenb ssdone ref
{loads}
"""


def ref_start_deck(env, refsel, gates):
    """Start-up of the reference path: VIN ramps, RUN rises once the bandgap is ready, and the
    soft start runs to its end. The end state is written to ref_start_REFSEL.ic."""
    vdd = env["vdd"]
    sources = (f"pwl(0 0 {START_RAMP} {vdd})", f"pwl(0 0 {RUN_AT} 0 {RUN_AT + 1e-6} {vdd})")
    return f"""model: start-up of the reference path, refsel {refsel}
{ref_circuit(env, refsel, gates, sources)}.control
tran 0.1u {START_END} 0 0.5u
wrnodev ref_start_{refsel}.ic
.endc
.end
"""


def ref_deck(env, refsel, gates, start):
    """The reference path settled, from its start-up's end state; its noise at REF is the
    reference's term."""
    vdd = env["vdd"]
    return f"""model: reference noise at REF, refsel {refsel}
{ref_circuit(env, refsel, gates, (vdd, vdd))}{start}
.control
op
let refv = v(ref)
let refu = v(refu)
let vbgv = v(vbg)
let selv = v(xref.sel) / v(vin)
let done = v(ssdone) / v(vin)
echo "ref = $&refv"
echo "refu = $&refu"
echo "vbg = $&vbgv"
echo "sel = $&selv"
echo "ssdone = $&done"
noise v(ref) vrs {NOISE_SWEEP}
setplot previous
wrdata ref_noise_{refsel}.txt onoise_spectrum
.endc
.end
"""


def bandgap_circuit(env, vin):
    return f"""{includes(env)}vin vin 0 {vin}
xbg vin 0 0 0 0 0 0 0 vbg rdyr bandgap
iinj 0 xbg.c2 dc 0
"""


def bandgap_start_deck(env):
    """Start-up of the bandgap alone at code 0; the end state is written to bg_start.ic."""
    return f"""model: start-up of the bandgap
{bandgap_circuit(env, f"pwl(0 0 {START_RAMP} {env['vdd']})")}.control
tran 0.1u {START_END} 0 0.5u
wrnodev bg_start.ic
.endc
.end
"""


def bandgap_deck(env, start):
    """VBG's sensitivity to a current injected into C2, from the settled point, and the mirror's
    gate voltage, VIN - V(D)."""
    return f"""model: the bandgap's sensitivity to its mirror
{bandgap_circuit(env, env['vdd'])}{start}
* idle digital inverter, so that each point of the dc sweep starts from the last
aidle idle_in idle_out idle
.model idle d_inverter
.control
op
let vsg = v(vin) - v(xbg.d)
let vbgv = v(vbg)
let ready = v(rdyr) / v(vin)
echo "vsg = $&vsg"
echo "vbg = $&vbgv"
echo "rdyr = $&ready"
dc iinj {-INJECT} {INJECT} {INJECT}
let dvdi = (v(vbg)[2] - v(vbg)[0]) / {2 * INJECT}
echo "dvbg_di = $&dvdi"
.endc
.end
"""


def gmid_deck(env, nunit, punit, tag=""):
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
wrdata gmid_n{tag}.txt i(vdn)
dc vgp -0.2 -2 -0.002
wrdata gmid_p{tag}.txt i(vdp)
.endc
.end
"""


def regulator_circuit(env, refsel, load):
    harness = os.path.join(ROOT, "benches", "harness.inc")
    top = os.path.join(ROOT, "spice", "azocorereg.spice")
    return f"""{includes(env)}.include {top}
.include {harness}
.param refsel={refsel}
rvin vin_src vin 0.5
ren vin en 1k
xdut vin 0 en vref refsel 0 0 0 0 0 vout azocorereg
cl vout 0 {CLOAD}
{load}
"""


def regulator_start_deck(env, refsel):
    """Start-up of the whole regulator on a VIN ramp, EN tied to VIN, into 5 mA of resistive
    load; the end state is written to reg_start_REFSEL.ic."""
    return f"""model: start-up of the regulator, refsel {refsel}
{regulator_circuit(env, refsel, f"rl vout 0 {VNOM / ILOAD:.6g}")}vvin vin_src 0 pwl(0 0 {START_RAMP} {env['vdd']})
.control
tran 0.1u {START_END} 0 0.5u
wrnodev reg_start_{refsel}.ic
.endc
.end
"""


def regulator_deck(env, refsel, start):
    """The whole regulator at 5 mA from its start-up's end state, its own .noise at VOUT."""
    return f"""model: the regulator's own output noise at 5 mA, refsel {refsel}
{regulator_circuit(env, refsel, f"iload vout 0 {ILOAD}")}vvin vin_src 0 dc {env['vdd']} ac 1
{start}
.control
op
let ibias = -i(vnbp)
let vo = v(vout)
let selv = v(xdut.xref.sel) / v(vin)
let done = v(xdut.ssdone) / v(vin)
echo "ibias = $&ibias"
echo "vout = $&vo"
echo "sel = $&selv"
echo "ssdone = $&done"
noise v(vout) vvin {NOISE_SWEEP}
setplot previous
wrdata reg_noise_{refsel}.txt onoise_spectrum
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


def gm_at(vgs, current, at):
    """gm = dID/dVGS of a gate sweep, read at gate voltage `at`."""
    vgs = np.asarray(vgs, dtype=float)
    i = np.abs(np.asarray(current, dtype=float))
    order = np.argsort(vgs)
    vgs, i = vgs[order], i[order]
    if not vgs[0] <= at <= vgs[-1]:
        raise spicerun.SpiceError(f"{at:.3g} V lies outside the sweep, {vgs[0]:.3g} to {vgs[-1]:.3g} V")
    return float(np.interp(at, vgs, np.gradient(i, vgs)))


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
        with open(os.path.join(ROOT, "spice", "bandgap.spice")) as f:
            mirror = error.bandgap_mirror(f.read())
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

        # divider
        log = spicerun.run(run, "divider", divider_deck(env))
        r_all = VNOM / spicerun.value(log, "idiv", "divider")
        s_div = on_same_grid(run, "div_noise.txt", f) ** 2
        beta = np.abs(on_same_grid(run, "div_ratio.txt", f))

        # reference path, with each reference selected
        s_ref, vref_at = {}, {}
        for refsel in REFSELS:
            spicerun.run(run, f"ref_start{refsel}", ref_start_deck(env, refsel, sides["m2"]))
            start = started(run, f"ref_start_{refsel}.ic", REF_NODES)
            log = spicerun.run(run, f"ref{refsel}", ref_deck(env, refsel, sides["m2"], start))
            vref_at[refsel] = settled(log, refsel, f"ref{refsel}", "ref")
            s_ref[refsel] = on_same_grid(run, f"ref_noise_{refsel}.txt", f) ** 2

        # the bandgap's spread, from its mirror
        spicerun.run(run, "bandgap_start", bandgap_start_deck(env))
        log = spicerun.run(run, "bandgap", bandgap_deck(env, started(run, "bg_start.ic",
                                                                     ("xbg.", "vbg", "rdyr"))))
        if spicerun.value(log, "rdyr", "bandgap") < 0.9:
            raise spicerun.SpiceError("bandgap: not ready at its settled point")
        vbg = spicerun.value(log, "vbg", "bandgap")
        dvbg_di = spicerun.value(log, "dvbg_di", "bandgap")
        spicerun.run(run, "gmid_mirror", gmid_deck(env, sides["m1"][0], mirror[1], "_mirror"))
        vgp_m, i_m = read_columns(os.path.join(run, "gmid_p_mirror.txt"), 1)
        gm_mirror = gm_at(-vgp_m, i_m[:, 0], spicerun.value(log, "vsg", "bandgap"))

        # loop gain and the regulator's own noise
        flg, t = loop_gain_5ma(env, run)
        t = on_grid(f, flg, t)
        vout, ibias, s_sim = {}, {}, {}
        for refsel in REFSELS:
            where = f"regulator{refsel}"
            spicerun.run(run, f"regulator_start{refsel}", regulator_start_deck(env, refsel))
            start = started(run, f"reg_start_{refsel}.ic", ("vout", "xdut."))
            log = spicerun.run(run, where, regulator_deck(env, refsel, start))
            vout[refsel] = settled(log, refsel, where, "vout")
            ibias[refsel] = spicerun.value(log, "ibias", where)
            s_sim[refsel] = on_same_grid(run, f"reg_noise_{refsel}.txt", f) ** 2
    except (spicerun.SpiceError, ValueError, OSError) as e:
        sys.exit(f"model: {e}")

    # output noise
    gain2 = np.abs(t / (1 + t)) ** 2 / beta ** 2
    s_ea = noise.white_flicker(f, sw, kf, alpha)
    s_out = {k: gain2 * (s_ea + s_ref[k] + s_div) for k in REFSELS}
    vn = {k: noise.rms(f, s_out[k], F1, F2) for k in REFSELS}
    vn_sim = {k: noise.rms(f, s_sim[k], F1, F2) for k in REFSELS}
    f_touch, decade = noise.tangent(f, s_out[1], F1, F2)
    for k, name in ((1, "noise.txt"), (0, "noise_bandgap.txt")):
        with open(os.path.join(run, name), "w") as fo:
            fo.write("# f_hz model_v2_per_hz sim_v2_per_hz\n")
            for row in zip(f, s_out[k], s_sim[k]):
                fo.write(" ".join(f"{x:.6e}" for x in row) + "\n")

    # output error
    gm3_gm1 = gm3 / gm1
    sigma_os = error.offset_sigma(sides, a_n, a_p, gm3_gm1)
    sigma_ratio, beta_dc = error.ratio_sigma(top, bottom, a_r)
    errors = error.monte_carlo(vout[1], beta_dc, sides, top, bottom, a_n, a_p, a_r, gm3_gm1,
                               VNOM, SAMPLES, seed)
    mean, sigma = float(np.mean(errors)), float(np.std(errors))
    sigma_vbg = error.reference_sigma(dvbg_di, gm_mirror, a_p, mirror)
    sigma_bg = float(np.hypot(sigma, vout[0] / vbg * sigma_vbg))

    print(f"vout = {vout[1]:.6g}")
    print(f"ibias_ua = {ibias[1] * 1e6:.4g}")
    print(f"vout_bg = {vout[0]:.6g}")
    print(f"ibias_bg_ua = {ibias[0] * 1e6:.4g}")
    print(f"ref_mv = {vref_at[1] * 1e3:.5g}")
    print(f"ref_bg_mv = {vref_at[0] * 1e3:.5g}")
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
    print(f"vbg_mv = {vbg * 1e3:.5g}")
    print(f"dvbg_di_mv_per_ua = {dvbg_di * 1e-3:.4g}")
    print(f"gm_mirror_us = {gm_mirror * 1e6:.4g}")
    print(f"vbg_sigma_mv = {sigma_vbg * 1e3:.4g}")
    print(f"err_bg_sigma_mv = {sigma_bg * 1e3:.4g}")
    print(f"err_bg_3s_mv = {3 * sigma_bg * 1e3:.4g}")
    print(f"alpha = {alpha:.4g}")
    print(f"ef_kit = {ef_n:.4g}")
    print(f"ea_white_nv = {math.sqrt(sw) * 1e9:.4g}")
    print(f"ea_corner_hz = {(kf / sw) ** (1 / alpha):.4g}")
    print(f"vn_ea_uv = {noise.rms(f, gain2 * s_ea, F1, F2) * 1e6:.4g}")
    print(f"vn_ref_uv = {noise.rms(f, gain2 * s_ref[1], F1, F2) * 1e6:.4g}")
    print(f"vn_ref_bg_uv = {noise.rms(f, gain2 * s_ref[0], F1, F2) * 1e6:.4g}")
    print(f"vn_at_ref_bg_uv = {noise.rms(f, s_ref[0], F1, F2) * 1e6:.4g}")
    print(f"vn_div_uv = {noise.rms(f, gain2 * s_div, F1, F2) * 1e6:.4g}")
    r_par = beta[0] * (1 - beta[0]) * r_all
    print(f"div_4ktr_ratio = {float(np.median(s_div[f < 1e3])) / (kt4 * r_par):.4g}")
    for k, tag in ((1, ""), (0, "_bg")):
        print(f"vn_out{tag}_uv = {vn[k] * 1e6:.4g}")
        print(f"vn_sim{tag}_uv = {vn_sim[k] * 1e6:.4g}")
        print(f"noise_err{tag}_pct = {100 * (vn[k] - vn_sim[k]) / vn_sim[k]:.4g}")
    print(f"tangent_hz = {f_touch:.4g}")
    print(f"dominant_decade_hz = {decade:.4g}")
    share = noise.band(f, s_out[1], decade, min(10 * decade, F2)) / vn[1] ** 2
    print(f"decade_share_pct = {100 * share:.4g}")


if __name__ == "__main__":
    main()
