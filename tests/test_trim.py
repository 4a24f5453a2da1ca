"""Tests of the trim bench's search, figures and log reading (tools/trim.py)."""
import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import spicerun  # noqa: E402
import trim  # noqa: E402

STEP = 5e-3


def linear(offset, step=STEP):
    """VOUT rising with the code, at 1.8 V where the code equals offset."""
    return lambda code: 1.8 + step * (code - offset)


def nearest(vout_at):
    return min(trim.CODES, key=lambda c: (abs(vout_at(c) - 1.8), c))


def recorded(vout_at):
    asked = []

    def measure(code):
        asked.append(code)
        return vout_at(code)

    return measure, asked


# search

@pytest.mark.parametrize("offset", [-15.2, -7.6, -0.4, 0.3, 3.3, 6.7, 11.4, 14.6])
def test_a_linear_vout_gives_its_nearest_code(offset):
    measure, asked = recorded(linear(offset))
    assert trim.search(measure) == round(offset)
    assert len(asked) == 7


@pytest.mark.parametrize("offset, code", [(-30.0, -16), (-16.4, -16), (15.4, 15), (40.0, 15)])
def test_the_nearest_code_at_an_end_of_the_range(offset, code):
    measure, asked = recorded(linear(offset))
    assert trim.search(measure) == code
    assert all(c in trim.CODES for c in asked)


def test_every_offset_agrees_with_the_nearest_of_all_codes():
    for k in range(-200, 200):
        vout_at = linear(k / 10 + 0.01)
        assert trim.search(vout_at) == nearest(vout_at)


def test_a_tie_goes_to_the_lower_code():
    # integer VOUT and target, so the two distances are exactly equal
    assert trim.search(lambda c: 10 * c - 25, target=0) == 2
    assert trim.search(lambda c: 10 * c + 25, target=0) == -3


def test_a_code_exactly_on_target():
    assert trim.search(lambda c: 10 * c - 40, target=0) == 4


def test_a_non_monotonic_vout_still_gives_a_measured_code():
    # a fall of 12 mV between codes 3 and 4
    vout_at = lambda c: 1.8 + STEP * (c - 4.4) - (0.012 if c >= 4 else 0)  # noqa: E731
    measure, asked = recorded(vout_at)
    chosen = trim.search(measure)
    assert chosen in asked[-2:]
    vouts = [vout_at(c) for c in trim.CODES]
    assert trim.min_step_mv(vouts) == pytest.approx(-7.0)


# figures

def test_min_step_of_a_monotonic_sweep():
    vouts = [1.8 + STEP * c for c in trim.CODES]
    assert trim.min_step_mv(vouts) == pytest.approx(5.0)


def test_min_step_reports_a_fall_as_negative():
    assert trim.min_step_mv([1.790, 1.795, 1.793, 1.800]) == pytest.approx(-2.0)
    assert trim.min_step_mv([1.800, 1.793, 1.795]) == pytest.approx(-7.0)


def test_the_worst_error_in_either_order():
    vouts = [1.8 + 3e-3, 1.8 - 7e-3, 1.8 + 1e-3]
    assert trim.worst_error_mv(vouts) == pytest.approx(7.0)
    assert trim.worst_error_mv(vouts[::-1]) == pytest.approx(7.0)
    assert trim.worst_error_mv([1.8 - 5e-3, 1.8 + 5e-3]) == pytest.approx(5.0)
    assert trim.worst_error_mv([1.8 + 5e-3, 1.8 - 5e-3]) == pytest.approx(5.0)


def test_no_vout_or_one_code_is_an_error():
    with pytest.raises(ValueError):
        trim.worst_error_mv([])
    with pytest.raises(ValueError):
        trim.min_step_mv([1.8])


def test_twos_complement_on_the_pins():
    # the deck's bit expression, evaluated here for every code
    for code in trim.CODES:
        x = code + 32.5
        bits = [int(x // 2 ** k - 2 * (x // 2 ** (k + 1))) for k in range(5)]
        assert bits == [(code >> k) & 1 for k in range(5)]
    assert [(-1 >> k) & 1 for k in range(5)] == [1, 1, 1, 1, 1]


# reading a run's log

def op_text(name, code, vout, vin=3.0, ibias=2.07, temp=None):
    values = [("code", code), ("vout", vout), ("vin", vin - 0.0025), ("ibias", ibias)]
    values += [(f"latch{k}", vin - 0.0025 if high else 3e-8) for k, (_, high) in enumerate(trim.LATCHES)]
    if temp is not None:
        values.append(("temp", temp))
    return "".join(f"{name}_{q} = {float(v):.10e}\n" for q, v in values)


def fake_log(vout_at, temp_slope=0.0, vin_slope=0.0, chosen=None):
    """A main run's log, as ngspice prints it, for VOUT(code) at 27 C and 3.0 V."""
    def at(code, temp=27, vin=3.0):
        return vout_at(code) + temp_slope * (temp - 27) + vin_slope * (vin - 3.0)

    start = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    text = start + "".join(op_text(trim.tag(c), c, at(c)) for c in range(16))
    text += start + "".join(op_text(trim.tag(c), c, at(c)) for c in range(-1, -17, -1))
    chosen = trim.search(at) if chosen is None else chosen
    text += f"chosen = {chosen}\n"
    for name, temp, vin in trim.CHECKS:
        text += start
        if name == "cold":
            text += op_text("point", chosen, at(chosen))
        text += op_text(name, chosen, at(chosen, temp, vin), vin, temp=temp if temp != 27 else None)
    return text


def figures(log):
    return {name: float(text) for name, text in trim.judge(log)}


def test_a_whole_log_gives_its_figures():
    got = figures(fake_log(linear(3.3), temp_slope=20e-6, vin_slope=1e-3))
    assert got["code"] == 3
    # the worst of the five is -40 C: -1.5 mV - 67 * 20 uV
    assert got["trim_err_mv"] == pytest.approx(2.84)
    assert got["untrim_err_mv"] == pytest.approx(-16.5)
    assert got["min_step_mv"] == pytest.approx(5.0)
    assert got["vout"] == pytest.approx(1.7985)
    assert got["ibias_ua"] == pytest.approx(2.07)


def test_the_top_code():
    assert figures(fake_log(linear(25.0)))["code"] == 15
    assert figures(fake_log(linear(-25.0)))["code"] == -16


@pytest.mark.parametrize("line", ["c7_vout", "cm16_latch0", "chosen", "point_vout", "cold_vout", "cold_temp",
                                  "hot_ibias", "vin_high_vin"])
def test_a_missing_line_fails(line):
    log = "".join(x for x in fake_log(linear(3.3)).splitlines(True) if not x.startswith(line + " "))
    with pytest.raises(spicerun.SpiceError):
        trim.judge(log)


@pytest.mark.parametrize("line", ["c0_vout", "point_code", "vin_low_code"])
def test_a_repeated_line_fails(line):
    log = fake_log(linear(3.3))
    extra = [x for x in log.splitlines(True) if x.startswith(line + " ")][0]
    with pytest.raises(spicerun.SpiceError):
        trim.judge(log + extra)


@pytest.mark.parametrize("old, new", [
    ("c4_vout = 1.", "c4_vout = 1.x"),
    ("cm3_vout = 1.", "cm3_vout = nan 1."),
    ("hot_vout = ", "hot_vout = garbled "),
    ("c2_code = 2.", "c2_code = 2.5"),
    ("cold_temp = -4", "cold_temp = x-4"),
])
def test_a_garbled_value_fails(old, new):
    log = fake_log(linear(3.3))
    assert old in log
    with pytest.raises(spicerun.SpiceError):
        trim.judge(log.replace(old, new, 1))


def test_an_empty_log_fails():
    with pytest.raises(spicerun.SpiceError):
        trim.judge("")


def test_a_choice_that_search_does_not_make_fails():
    log = fake_log(linear(3.3), chosen=4)
    with pytest.raises(spicerun.SpiceError, match="search"):
        trim.judge(log)


def test_a_check_at_another_code_fails():
    log = fake_log(linear(3.3)).replace("hot_code = 3.", "hot_code = 2.")
    with pytest.raises(spicerun.SpiceError):
        trim.judge(log)


def test_the_chosen_code_reading_otherwise_from_an_op_fails():
    log = fake_log(linear(3.3))
    line = [x for x in log.splitlines() if x.startswith("point_vout ")][0]
    with pytest.raises(spicerun.SpiceError, match="from an op"):
        trim.judge(log.replace(line, "point_vout = 1.7990000000e+00"))


@pytest.mark.parametrize("old, new", [
    ("cold_temp = -4.0000000000e+01", "cold_temp = 2.7000000000e+01"),
    ("hot_temp = 8.5000000000e+01", "hot_temp = 8.4000000000e+01"),
    ("Doing analysis at TEMP = 27.000000", "Doing analysis at TEMP = -40.000000"),
])
def test_a_temperature_that_was_not_applied_fails(old, new):
    log = fake_log(linear(3.3))
    assert old in log
    with pytest.raises(spicerun.SpiceError):
        trim.judge(log.replace(old, new, 1))


@pytest.mark.parametrize("name, field, value", [
    ("c1", "vout", 0.0),
    ("hot", "vout", 2.9),
    ("cm5", "ibias", 0.0),
    ("point", "ibias", 9.0),
    ("cold", "latch0", 1e-8),
    ("vin_high", "latch1", 3.59),
    ("vin_low", "vin", 3.0),
])
def test_an_op_that_is_not_running_fails(name, field, value):
    log = fake_log(linear(3.3))
    line = [x for x in log.splitlines() if x.startswith(f"{name}_{field} ")][0]
    with pytest.raises(spicerun.SpiceError, match="not running"):
        trim.judge(log.replace(line, f"{name}_{field} = {value:.10e}"))


def test_every_latch_is_checked():
    for k, (node, high) in enumerate(trim.LATCHES):
        log = fake_log(linear(3.3))
        line = [x for x in log.splitlines() if x.startswith(f"c0_latch{k} ")][0]
        wrong = 3e-8 if high else 2.9975
        with pytest.raises(spicerun.SpiceError, match=re.escape(node)):
            trim.judge(log.replace(line, f"c0_latch{k} = {wrong:.10e}"))


# the engine in ngspice, on a behavioural regulator

def regulator(vout):
    """A behavioural regulator: VOUT is the given expression of v(code), temper and v(VIN), and
    every node of trim.LATCHES sits on its running side through 1 kOhm."""
    lines = [".subckt azocorereg VIN VSS EN VREF REFSEL T0 T1 T2 T3 T4 VOUT",
             "bcode code VSS v = u(v(T0) - 0.5*v(VIN)) + 2*u(v(T1) - 0.5*v(VIN)) + 4*u(v(T2) - 0.5*v(VIN))",
             "+ + 8*u(v(T3) - 0.5*v(VIN)) - 16*u(v(T4) - 0.5*v(VIN))",
             f"bout VOUT VSS v = {vout}"]
    inner = {}
    for k, (node, high) in enumerate(trim.LATCHES):
        path = node.split(".")[1:]
        rail = "VIN" if high else "VSS"
        if len(path) == 1:
            lines.append(f"rlatch{k} {path[0]} {rail} 1k")
        else:
            inner.setdefault(path[0], []).append(f"rlatch{k} {path[1]} {rail} 1k")
    lines += [f"{name} VIN VSS held_{name}" for name in inner] + [".ends azocorereg"]
    for name, body in inner.items():
        lines += [f".subckt held_{name} VIN VSS"] + body + [f".ends held_{name}"]
    return "\n".join(lines) + "\n"


HARNESS = """vref vref 0 1.2
vnbp nbp 0 1.5
rnbp nbp 0 750k
"""


def engine(tmp_path, vout):
    """trim.run() on a regulator whose VOUT is the given expression of code, temper and v(VIN)."""
    header = tmp_path / "header.spice"
    header.write_text(".temp 60\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    top = tmp_path / "top.spice"
    top.write_text(regulator(vout))
    harness = tmp_path / "harness.inc"
    harness.write_text(HARNESS)
    saved = trim.TOP, trim.HARNESS
    trim.TOP, trim.HARNESS = str(top), str(harness)
    try:
        return {name: float(text) for name, text in trim.run(str(tmp_path), str(header), str(netlist))}
    finally:
        trim.TOP, trim.HARNESS = saved


def vout_expression(offset, dip=0.0):
    # 5 mV a code, 20 uV/K and 1 mV/V; a fall of dip volts from code 4 up
    return (f"1.8 + {STEP} * (v(code) - {offset}) - {dip} * u(v(code) - 3.5)"
            f" + 20e-6 * (temper - 27) + 1e-3 * (v(VIN) - 3)")


@pytest.mark.parametrize("offset", [3.3, -6.8, -20.0, 19.0])
def test_the_engine_finds_the_nearest_code(tmp_path, offset):
    got = engine(tmp_path, vout_expression(offset))
    code = min(max(round(offset), -16), 15)
    assert got["code"] == code
    assert got["min_step_mv"] == pytest.approx(5.0, abs=1e-3)
    assert got["untrim_err_mv"] == pytest.approx(-STEP * offset * 1e3, abs=1e-3)
    # the search point and its moves at -40 and 85 C, 2.3 and 3.6 V
    point = STEP * (code - offset) * 1e3
    worst = max(abs(point + move) for move in (0, -1.34, 1.16, -0.7, 0.6))
    assert got["trim_err_mv"] == pytest.approx(worst, abs=2e-3)
    assert got["ibias_ua"] == pytest.approx(2.0, rel=1e-3)


def test_the_engine_agrees_with_search_on_a_non_monotonic_vout(tmp_path):
    got = engine(tmp_path, vout_expression(5.2, dip=0.012))
    expected = trim.search(lambda c: 1.8 + STEP * (c - 5.2) - (0.012 if c >= 4 else 0))
    assert got["code"] == expected
    assert got["min_step_mv"] == pytest.approx(-7.0, abs=1e-3)


def test_the_engine_fails_on_a_dead_output(tmp_path):
    with pytest.raises(spicerun.SpiceError, match="start: not running"):
        engine(tmp_path, "0.05 * v(VIN)")
