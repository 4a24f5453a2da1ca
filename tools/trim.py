#!/usr/bin/env python3
"""trim: the trim code of one mismatch sample at the corner's process, found by binary search on
the whole regulator and checked over temperature, VIN and the code range."""
import collections
import os
import re
import sys

import spicerun

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "spice", "azocorereg.spice")
HARNESS = os.path.join(ROOT, "benches", "harness.inc")
DUT = "xdut vin 0 en vref sel t0 t1 t2 t3 t4 vout azocorereg"

TARGET = 1.8
CODES = range(-16, 16)
TEMP = 27
VIN = 3.0
ILOAD = 5e-3
CLOAD = 400e-12

# the chosen code's checks: name, temperature, VIN
CHECKS = [("cold", -40, VIN), ("hot", 85, VIN), ("vin_low", TEMP, 2.3), ("vin_high", TEMP, 3.6)]

# start-up at code 0, whose end state is every op's starting guess
RAMP = 10e-6
START = 200e-6

# running state
# VOUT clear of a dead output (near 0 V, or near VIN with the pass device on), and the bias
# unit's current as in the project's rows
VOUT_RUNNING = (1.4, 2.2)
IBIAS_RUNNING = (1.0, 4.0)
REPEAT_V = 2e-4

# steps of the walks from 27 C and 3.0 V to the checks
TEMP_STEPS = 10
VIN_STEP = 0.025
ITL2 = 50

# latch and ready nodes, and the side each is on while running
# with the select latch on the VREF side an op still reads about 1.8 V at every code
LATCHES = [
    ("xdut.xen.vgood", True),
    ("xdut.xen.vbad", False),
    ("xdut.xref.sel", False),
    ("xdut.xref.trip", True),
    ("xdut.xref.handoff", True),
    ("xdut.ssdone", True),
    ("xdut.rdyr", True),
]

# nodes that the code sets, left to their drivers: the start-up ran at code 0, and its trim
# inverters and tap tree held at another code made Newton's first step swing REFU and land the
# select latch on the VREF side (code -16 at ff_hot)
CODE_NODES = r"xdut\.xbg\.(t[0-4]b|s[1-4]_\d+)|xdut\.vbg"

Op = collections.namedtuple("Op", "name code vout vin ibias latches temp")


def search(vout_at, target=TARGET):
    """The code whose VOUT is nearest target, for VOUT rising with the code.

    Five halvings find the highest code at or under target (the lowest code when none is). That
    code and the next one up are then measured, and a tie goes to the lower code.
    """
    low = CODES[0]
    for bit in (16, 8, 4, 2, 1):
        if vout_at(low + bit) <= target:
            low += bit
    below = vout_at(low)
    if low == CODES[-1]:
        return low
    above = vout_at(low + 1)
    return low if abs(below - target) <= abs(above - target) else low + 1


def worst_error_mv(vouts, target=TARGET):
    """Largest |VOUT - target| in mV."""
    if not vouts:
        raise ValueError("no VOUT to judge")
    return max(abs(v - target) for v in vouts) * 1e3


def min_step_mv(vouts):
    """Least step of VOUT from each code to the next, in mV, negative where VOUT falls."""
    if len(vouts) < 2:
        raise ValueError("a step needs two codes")
    return min(b - a for a, b in zip(vouts, vouts[1:])) * 1e3


def tag(code):
    return "c" + str(code).replace("-", "m")


def sources(vin, load=f"iload vout 0 {ILOAD}"):
    # bit k of the code's two's complement, from the code plus 32
    bits = [f"(floor((v(code) + 32.5) / {2 ** k}) - 2 * floor((v(code) + 32.5) / {2 ** (k + 1)}))"
            for k in range(5)]
    pins = "\n".join(f"bt{k} t{k}_src 0 v = v(vin) * {b}\nrt{k} t{k}_src t{k} 1k" for k, b in enumerate(bits))
    return f"""vvin vin_src 0 {vin}
rvin vin_src vin 0.5
ren vin en 1k

* reference select low, the bandgap
vsel sel_src 0 0
rsel sel_src sel 1k

* trim pins, 0 or VIN, set by the code source
vcode code 0 0
{pins}

{DUT}
cl vout 0 {CLOAD}
{load}
"""


def record_lines(name, point=None, temp=False):
    """Lines that print one op's values, or those of one point of a sweep."""
    at = "" if point is None else f"[{point}]"
    probes = [("code", "v(code)"), ("vout", "v(vout)"), ("vin", "v(vin)"), ("ibias", "-i(vnbp)")]
    probes += [(f"latch{k}", f"v({node})") for k, (node, _) in enumerate(LATCHES)]
    if temp:
        probes.append(("temp", '"temp-sweep"'))
    out = [f"let {name}_{q} = {probe}{at}" for q, probe in probes]
    out.append(f"let {name}_ibias = {name}_ibias * 1e6")
    return out + ["print " + " ".join(f"{name}_{q}" for q, _ in probes)]


def sweep_lines():
    """Every code, by a dc sweep from code 0 both ways, and again by an op where the sweep's
    point is not running.

    A sweep point continues from the last, which is fast, but a point that Newton missed
    restarts from scratch and can find the select latch or the VIN-good latch in its other
    state, with every later code following it there. An op for that code alone, from the
    start-up's nodesets, puts it back (code -16 at ff_hot, 4 seeds of 40).
    """
    out = [f"dc vcode 0 {CODES[-1]} 1", "set up = $curplot"]
    for k in range(CODES[-1] + 1):
        out += record_lines(tag(k), k)
    out += [f"dc vcode 0 {CODES[0]} -1", "set down = $curplot"]
    for k in range(1, -CODES[0] + 1):
        out += record_lines(tag(-k), k)
    # every_vout in the const plot, which every later plot sees
    out += ["setplot const", f"let every_vout = vector({len(CODES)})"]
    for k in CODES:
        name, plot = tag(k), "{$up}." if k >= 0 else "{$down}."
        out += [f"let every_vout[{k - CODES[0]}] = {plot}{name}_vout", f"let stray = {stray(plot + name)}",
                "if stray", f"alter vcode dc = {k}", "op", "set retry = $curplot"] + record_lines(name + "r")
        out += ["setplot const", f"let every_vout[{k - CODES[0]}] = {{$retry}}.{name}r_vout", "end"]
    return out


def stray(name):
    """A control-language test that op `name` is not running, as check_running() judges it."""
    tests = [f"({name}_vout lt {VOUT_RUNNING[0]})", f"({name}_vout gt {VOUT_RUNNING[1]})"]
    for k, (_, high) in enumerate(LATCHES):
        tests.append(f"({name}_latch{k} {'lt' if high else 'gt'} {name}_vin / 2)")
    return " | ".join(tests)


def lookup_lines(name, code):
    """Lines that set vector name to VOUT at the code in vector code."""
    return [f"let {name} = every_vout[{code} - ({CODES[0]})]"]


def search_lines():
    """search() in ngspice's control language, on the sweep, so that the checks can follow."""
    out = [f"let low = {CODES[0]}", "foreach bit 16 8 4 2 1", "let trial = low + $bit"]
    out += lookup_lines("trial_vout", "trial")
    out += [f"let under = trial_vout le {TARGET}", "if under", "let low = trial", "end", "end"]
    out += lookup_lines("below", "low") + ["let chosen = low", f"let inside = low lt {CODES[-1]}", "if inside",
                                            "let upper = low + 1"]
    out += lookup_lines("above", "upper")
    out += [f"let nearer = abs(above - {TARGET}) lt abs(below - {TARGET})", "if nearer", "let chosen = upper",
            "end", "end", 'set code = "$&chosen"', 'echo "chosen = $code"']
    return out


def check_lines():
    """The chosen code, walked from 27 C and 3.0 V to each check in steps."""
    out = ["alter vcode dc = $code"]
    for name, temp, vin in CHECKS:
        if temp != TEMP:
            out.append(f"dc temp {TEMP} {temp} {(temp - TEMP) / TEMP_STEPS:.6g}")
        else:
            out.append(f"dc vvin {VIN} {vin} {VIN_STEP if vin > VIN else -VIN_STEP}")
        if name == CHECKS[0][0]:
            out += record_lines("point", 0)
        out += ["let last = length(v(vout)) - 1"] + record_lines(name, "last", temp != TEMP)
        if temp != TEMP:
            # the walk itself, for the datasheet's curve of trimmed VOUT against temperature
            out.append(f"wrdata trim_{name}.txt v(vout)")
        out.append(f"option temp={TEMP}")
    return out


def saves():
    return "save " + " ".join(["code", "vout", "vin", "i(vnbp)"] + [node for node, _ in LATCHES])


def includes(header, netlist):
    return f".include {header}\n.include {netlist}\n.include {TOP}\n.include {HARNESS}\n"


def start_deck(header, netlist):
    """Start-up from a VIN ramp at code 0; its end state is written to start.ic. The load is
    resistive, because an ideal sink on an output that is not yet up pulls it to -30 V."""
    lines = ["set num_threads=1", saves(), f"option temp={TEMP}", f"tran 0.1u {START} 0 0.5u",
             "let last = length(v(vout)) - 1"] + record_lines("start", "last") + ["wrnodev start.ic"]
    return f"""* trim: start-up at code 0
{includes(header, netlist)}
{sources(f"pwl(0 0 {RAMP} {VIN})", f"rl vout 0 {TARGET / ILOAD:.6g}")}
.control
{chr(10).join(lines)}
.endc
.end
"""


def deck(header, netlist, start):
    """The sweep, the search and the checks, each analysis starting from the start-up's nodes.

    An op otherwise starts from the devices' default voltages: it took hundreds to thousands of
    iterations through gmin stepping, and on the whole regulator it left the select latch on the
    VREF side at every code. In the kit's HSPICE mode every point of a dc sweep is such an op
    unless the circuit holds an event-driven instance, so an idle one lets each point start from
    the last.
    """
    # itl2 down from the project's 500: a point that does not follow the last in 50 iterations
    # did not in 500 either on the whole regulator, and its op was then slower and less sure
    lines = ["set num_threads=1", saves(), f"option temp={TEMP} itl2={ITL2}", "", "* every code"] + sweep_lines()
    lines += ["", "* search"] + search_lines() + ["", "* chosen code over temperature and VIN"] + check_lines()
    return f"""* trim: code search and checks
{includes(header, netlist)}
{sources(VIN)}
* idle digital inverter, see deck()
aidle idle_in idle_out idle
.model idle d_inverter

* start-up state
{start}

.control
{chr(10).join(lines)}
.endc
.end
"""


def read_op(log, name, temp=False):
    code = spicerun.value(log, f"{name}_code", name)
    if abs(code - round(code)) > 1e-6 or round(code) not in CODES:
        raise spicerun.SpiceError(f"{name}: code {code} is not in {CODES[0]}..{CODES[-1]}")
    latches = tuple(spicerun.value(log, f"{name}_latch{k}", name) for k in range(len(LATCHES)))
    return Op(name, round(code), spicerun.value(log, f"{name}_vout", name), spicerun.value(log, f"{name}_vin", name),
              spicerun.value(log, f"{name}_ibias", name), latches,
              spicerun.value(log, f"{name}_temp", name) if temp else TEMP)


def read_run(log):
    """The sweep, the chosen code, and the checks by name with the chosen code's own op."""
    # a code that the sweep missed has its own op, printed under the name with an r
    sweep = [read_op(log, tag(code) + "r") if re.search(rf"(?m)^{tag(code)}r_code\s*=", log)
             else read_op(log, tag(code)) for code in CODES]
    for code, op in zip(CODES, sweep):
        if op.code != code:
            raise spicerun.SpiceError(f"{op.name}: run at code {op.code}")
    chosen = spicerun.value(log, "chosen", "search")
    if chosen not in CODES:
        raise spicerun.SpiceError(f"search: chosen code {chosen:g} is not in {CODES[0]}..{CODES[-1]}")
    chosen = round(chosen)
    checks = {name: read_op(log, name, temp != TEMP) for name, temp, _ in CHECKS}
    checks["point"] = read_op(log, "point")
    for op in checks.values():
        if op.code != chosen:
            raise spicerun.SpiceError(f"{op.name}: run at code {op.code}, not the chosen {chosen}")
    return sweep, chosen, checks


def check_running(op, vin):
    """Raises unless the op shows a running regulator at this VIN."""
    problems = []
    if not VOUT_RUNNING[0] <= op.vout <= VOUT_RUNNING[1]:
        problems.append(f"VOUT {op.vout:.4g} V")
    if not IBIAS_RUNNING[0] <= op.ibias <= IBIAS_RUNNING[1]:
        problems.append(f"bias unit {op.ibias:.4g} uA")
    if abs(op.vin - vin) > 0.05:
        problems.append(f"VIN {op.vin:.4g} V, not {vin} V")
    for (node, high), v in zip(LATCHES, op.latches):
        if (v > op.vin / 2) != high:
            problems.append(f"{node} at {v:.3g} V")
    if problems:
        raise spicerun.SpiceError(f"{op.name}: not running ({', '.join(problems)})")


def judge(log):
    """The run's figures, as (name, text) pairs, or SpiceError."""
    sweep, chosen, checks = read_run(log)
    for op in sweep + [checks["point"]]:
        check_running(op, VIN)
    for name, temp, vin in CHECKS:
        check_running(checks[name], vin)
        if abs(checks[name].temp - temp) > 0.01:
            raise spicerun.SpiceError(f"{name}: ran at {checks[name].temp:g} C, not {temp} C")
    started = {float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if started != {TEMP}:
        raise spicerun.SpiceError(f"analyses started at {sorted(started)} C, not {TEMP} C")

    # the chosen code's op against the sweep, since the sample's mismatch is drawn once a run
    point = sweep[CODES.index(chosen)]
    if abs(checks["point"].vout - point.vout) > REPEAT_V:
        raise spicerun.SpiceError(f"code {chosen} read {point.vout:.6g} V in the sweep and "
                                  f"{checks['point'].vout:.6g} V from an op")

    vouts = [op.vout for op in sweep]
    if search(lambda code: vouts[CODES.index(code)]) != chosen:
        raise spicerun.SpiceError(f"the run chose code {chosen}, and search() on its sweep does not")
    return [
        ("code", f"{chosen}"),
        ("trim_err_mv", f"{worst_error_mv([point.vout] + [checks[name].vout for name, _, _ in CHECKS]):.4g}"),
        ("untrim_err_mv", f"{(vouts[CODES.index(0)] - TARGET) * 1e3:.4g}"),
        ("min_step_mv", f"{min_step_mv(vouts):.4g}"),
        ("vout", f"{point.vout:.6g}"),
        ("ibias_ua", f"{point.ibias:.4g}"),
    ]


def run(folder, header, netlist):
    ic = os.path.join(folder, "start.ic")
    if os.path.exists(ic):
        os.remove(ic)
    log = spicerun.run(folder, "start", start_deck(header, netlist))
    check_running(read_op(log, "start"), VIN)
    start = spicerun.nodesets_from(ic, ("vout", "xdut."), CODE_NODES)
    return judge(spicerun.run(folder, "trim", deck(header, netlist, start)))


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as e:
        sys.exit(f"trim: missing environment: {e}")
    try:
        figures = run(folder, header, netlist)
    except spicerun.SpiceError as e:
        sys.exit(f"trim: {e}")
    for name, text in figures:
        print(f"{name} = {text}")


if __name__ == "__main__":
    main()
