"""Tests of the stability bench's measurement (tools/loopgain.py): the FB split, the
double-injection loop gain and the phase margin over every unity-gain crossing."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import loopgain  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
EA_PORTS = ["VIN", "VSS", "FB", "REF", "NB", "PG"]


def read_case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# --- the split (DR4) ---------------------------------------------------------------------

def test_split_renames_exactly_the_ea_fb_pin():
    out = loopgain.split_fb(read_case("top_one_ea.spice"), EA_PORTS)
    assert ".subckt azocorereg_lg VIN VSS EN VREF VOUT FB FB_EA" in out
    assert "xea VIN VSS FB_EA VREF NB PG ea" in out
    # the divider keeps FB: the probe sits between the divider and the amplifier
    assert "xdiv VOUT FB VSS divider" in out


def test_split_reads_the_ports_of_the_real_ea():
    ports = loopgain.subckt_ports(".subckt ea VIN VSS FB REF NB PG\n.ends\n", "ea")
    assert ports == EA_PORTS
    # a reordered ea moves the pin that is renamed
    ports = loopgain.subckt_ports(".subckt ea FB VIN VSS\n+ REF NB PG\n.ends\n", "ea")
    assert ports == ["FB", "VIN", "VSS", "REF", "NB", "PG"]


def test_split_fails_with_no_ea_on_fb():
    with pytest.raises(ValueError, match="found 0"):
        loopgain.split_fb(read_case("top_no_ea.spice"), EA_PORTS)


def test_split_fails_with_two_ea_fb_pins():
    with pytest.raises(ValueError, match="found 2"):
        loopgain.split_fb(read_case("top_two_ea.spice"), EA_PORTS)


def test_split_fails_on_a_garbled_instance():
    top = read_case("top_one_ea.spice").replace("xea VIN VSS FB VREF NB PG ea", "xea VIN FB ea")
    with pytest.raises(ValueError):
        loopgain.split_fb(top, EA_PORTS)


def test_subckt_ports_missing():
    with pytest.raises(ValueError):
        loopgain.subckt_ports("* nothing here\n", "ea")


# --- the double injection ------------------------------------------------------------------

def probe_runs(a, zo, zi):
    """The two runs of the probe on a loop whose return side is a Thevenin source a*V(y)
    behind zo and whose forward side loads y with zi: exact circuit algebra."""
    # voltage injection: V(y) - V(x) = 1, V(x) = a*V(y) - zo*V(y)/zi
    vy = 1.0 / (1.0 - a + zo / zi)
    vx = vy - 1.0
    # current injection of 1 into x, V(y) = V(x): (a - 1)*V/zo + 1 = V/zi
    v = 1.0 / (1.0 / zi - (a - 1.0) / zo)
    return vx, vy, v / zi


def test_loop_gain_recovers_a_known_loop():
    s = 2j * np.pi * np.logspace(0, 8, 50)
    a = -1000.0 / (1 + s / (2 * np.pi * 1e3))      # inverting forward path: negative feedback
    zo = 67e3 / (1 + s * 67e3 * 0.4e-12)
    zi = 1.0 / (s * 0.3e-12)
    vx, vy, ifwd = probe_runs(a, zo, zi)
    t = loopgain.loop_gain(vx, vy, ifwd)
    want = -a * zi / (zi + zo)
    assert np.allclose(t, want, rtol=1e-9)
    # positive at DC for negative feedback (a swapped sign would read -1000)
    assert t[0].real > 900


def test_loop_gain_rejects_nan():
    with pytest.raises(ValueError):
        loopgain.loop_gain([1.0, np.nan], [1.0, 1.0], [1.0, 1.0])


# --- margins ----------------------------------------------------------------------------------

def two_pole(f, a0, p1, p2):
    s = 1j * f
    return a0 / ((1 + s / p1) * (1 + s / p2))


def test_two_pole_margin_matches_the_analytic_one():
    f = np.logspace(0, 9, 900)
    a0, p1, p2 = 1000.0, 1e3, 1e6
    pm, ugf, n = loopgain.margins(f, two_pole(f, a0, p1, p2))
    # analytic: |T(fc)| = 1 solved by bisection, PM = 180 - atan(fc/p1) - atan(fc/p2)
    lo, hi = 1e3, 1e8
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(two_pole(mid, a0, p1, p2)) > 1 else (lo, mid)
    want = 180 - math.degrees(math.atan(lo / p1) + math.atan(lo / p2))
    assert n == 1
    assert abs(pm - want) < 0.5          # about 52 deg; a factor of 2 in p2 moves it by 13
    assert abs(ugf / lo - 1) < 0.02


def resonant(f, fz, f0, q, a0=1e4, p1=100.0):
    """Loop gain with a plateau past a zero and a resonance: crosses unity three times."""
    s = 1j * f
    return a0 * (1 + s / fz) / ((1 + s / p1) * (1 + s / (q * f0) + (s / f0) ** 2))


def test_resonance_past_the_zero_gives_three_crossings():
    # plateau of 0.8 past the zero, lifted above 1 by a Q = 4 resonance at 6 MHz
    f = np.logspace(0, 9, 4000)
    t = resonant(f, fz=5e4, f0=6e6, q=4.0, a0=2e3, p1=20.0)
    cr = loopgain.crossings(f, t)
    assert len(cr) == 3
    pms = [pm for _, pm in cr]
    assert pms[0] > 60 and pms[-1] < 45
    assert loopgain.margins(f, t)[0] == min(pms)
    assert loopgain.margins(f, t)[1] == cr[0][0]


def synthetic(f, phases):
    """|T| crosses 1 at 1 kHz (down), 100 kHz (up) and 1 MHz (down); the phase of T steps
    from one given value to the next between them."""
    lf = np.log10(f)
    mag = np.interp(lf, [0, 3, 4, 5, 6, 9], [4, 0, -0.5, 0, 0.5, -6])
    mag = np.where(lf > 5.5, np.interp(lf, [5.5, 6, 9], [0.25, 0, -6]), mag)
    ph = np.interp(lf, [0, 2.5, 3.5, 5.5, 6.5, 9], [0, phases[0], phases[0], phases[1],
                                                    phases[1], phases[1]])
    return 10 ** mag * np.exp(1j * np.radians(ph))


@pytest.mark.parametrize("phases,want", [((-150.0, -100.0), 30.0), ((-100.0, -150.0), 30.0)])
def test_least_margin_in_both_orders(phases, want):
    f = np.logspace(0, 9, 3000)
    pm, ugf, n = loopgain.margins(f, synthetic(f, phases))
    assert n == 3
    assert abs(pm - want) < 1.0
    assert abs(ugf / 1e3 - 1) < 0.02


def test_worse_first_crossing_is_taken():
    # a low-Q resonance near the first crossing: one crossing, poor margin
    f = np.logspace(0, 9, 2000)
    t = two_pole(f, 1e4, 100.0, 3e4)
    pm, _, n = loopgain.margins(f, t)
    assert n == 1 and pm < 15


def test_positive_feedback_reads_minus_180():
    f = np.logspace(0, 9, 200)
    pm, _, _ = loopgain.margins(f, -two_pole(f, 1000.0, 1e3, 1e6))
    assert pm == -180.0


def test_no_crossing_fails():
    f = np.logspace(0, 9, 200)
    with pytest.raises(ValueError, match="never crosses"):
        loopgain.margins(f, two_pole(f, 0.5, 1e3, 1e6))


def test_open_top_of_sweep_fails():
    f = np.logspace(0, 3, 100)
    with pytest.raises(ValueError, match="top of the sweep"):
        loopgain.margins(f, two_pole(f, 1e6, 1e6, 1e7))


def test_garbled_frequency_fails():
    f = np.logspace(0, 9, 200)[::-1]
    with pytest.raises(ValueError):
        loopgain.margins(f, two_pole(f, 1000.0, 1e3, 1e6))


def test_read_runs_rejects_a_short_file(tmp_path):
    p = tmp_path / "lg.txt"
    p.write_text("1 2 3\n")
    with pytest.raises(ValueError):
        loopgain.read_runs(str(p))


# --- gain margin and sensitivity peak -----------------------------------------------------------

def three_pole(f, a0, p):
    return a0 / (1 + 1j * f / p) ** 3


def test_gain_margin_of_three_equal_poles():
    # the phase reaches 180 deg at sqrt(3) p, where |T| = a0 / 8: 6.02 dB for a0 = 4
    f = np.logspace(0, 9, 3000)
    gm = loopgain.gain_margin(f, three_pole(f, 4.0, 1e5))
    assert abs(gm - 20 * math.log10(2.0)) < 0.05
    assert abs(loopgain.gain_margin(f, three_pole(f, 2.0, 1e5)) - 20 * math.log10(4.0)) < 0.05


@pytest.mark.parametrize("first,second", [(4.0, 1.0), (1.0, 4.0)])
def test_least_gain_margin_in_both_orders(first, second):
    # two separate loops spliced: two phase crossings with 6 dB and 18 dB of margin
    f = np.logspace(0, 9, 4000)
    t = np.where(f < 1e5, three_pole(f, first, 1e3), three_pole(f / 1e4, second, 1e3))
    want = 20 * math.log10(8.0 / max(first, second))
    assert abs(loopgain.gain_margin(f, t) - want) < 0.1


def test_no_phase_crossing_gives_none():
    f = np.logspace(0, 9, 200)
    assert loopgain.gain_margin(f, two_pole(f, 1000.0, 1e3, 1e6)) is None


def test_gain_margin_rejects_nan():
    with pytest.raises(ValueError):
        loopgain.gain_margin([1.0, 2.0], [1.0, np.nan])


def test_sensitivity_peak_of_an_integrator_and_a_peaked_loop():
    f = np.logspace(0, 9, 2000)
    # T = f0 / (j f): |S| rises to 1 (0 dB) and never above
    assert abs(loopgain.sensitivity_peak(1e5 / (1j * f))) < 0.01
    # T = -0.5 at one point: |S| = 2, 6.02 dB (a swapped sign would read -3.5 dB)
    assert abs(loopgain.sensitivity_peak([10.0, -0.5, 0.01]) - 20 * math.log10(2.0)) < 1e-9


def test_sensitivity_peak_rejects_empty():
    with pytest.raises(ValueError):
        loopgain.sensitivity_peak([])
