"""Tests of the model's measurements (model/noise.py, model/error.py, model/bench.py): the
band integral, the flicker fit, the tangent rule, offset and ratio sigma, the Monte Carlo and
the readers of the block runs."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))
from model import bench, error, noise  # noqa: E402
import spicerun  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# band integral

def test_single_pole_white_noise_has_noise_bandwidth_pi_over_2_f0():
    f0, vw2 = 2e3, 4e-16
    f = np.logspace(-1, 9, 1001)
    s = vw2 / (1 + (f / f0) ** 2)
    assert noise.band(f, s, f[0], f[-1]) == pytest.approx(vw2 * math.pi / 2 * f0, rel=2e-3)


def test_band_of_white_noise_is_density_times_width():
    f = np.logspace(0, 6, 121)
    assert noise.band(f, np.full(f.size, 1e-16), 10, 1e5) == pytest.approx(1e-16 * 99990, rel=1e-9)


def test_band_of_1_over_f_is_equal_per_decade():
    f = np.logspace(0, 6, 61)
    s = 1e-12 / f
    assert noise.band(f, s, 10, 100) == pytest.approx(1e-12 * math.log(10), rel=1e-9)
    assert noise.band(f, s, 1e4, 1e5) == pytest.approx(1e-12 * math.log(10), rel=1e-9)


@pytest.mark.parametrize("f, s, f1, f2", [
    ([1, 10, 100], [1e-16, 1e-16], 1, 100),                 # unequal lengths
    ([100, 10, 1], [1e-16] * 3, 1, 100),                    # falling frequency
    ([1, 10, 100], [1e-16, float("nan"), 1e-16], 1, 100),   # garbled value
    ([1, 10, 100], [1e-16, -1e-16, 1e-16], 1, 100),         # negative density
    ([1, 10, 100], [1e-16] * 3, 0.5, 100),                  # band outside the data
    ([1, 10, 100], [1e-16] * 3, 100, 10),                   # band upside down
    ([], [], 1, 100),                                       # nothing
])
def test_band_refuses_bad_input(f, s, f1, f2):
    with pytest.raises(ValueError):
        noise.band(f, s, f1, f2)


# flicker fit

def test_fit_recovers_alpha_0p89_and_the_band_power():
    f = np.logspace(0, 6, 121)
    s = noise.white_flicker(f, 4e-16, 4e-12, 0.89)
    white, k, alpha = noise.fit_white_flicker(f, s)
    assert alpha == pytest.approx(0.89, abs=0.005)
    assert k == pytest.approx(4e-12, rel=0.02)
    assert white == pytest.approx(4e-16, rel=0.02)
    fitted = noise.white_flicker(f, white, k, alpha)
    assert noise.band(f, fitted, 10, 1e5) == pytest.approx(noise.band(f, s, 10, 1e5), rel=0.01)


def test_fit_tells_0p89_from_1():
    f = np.logspace(0, 6, 121)
    _, _, alpha = noise.fit_white_flicker(f, noise.white_flicker(f, 1e-17, 1e-12, 1.0))
    assert alpha == pytest.approx(1.0, abs=0.005)


@pytest.mark.parametrize("f, s", [
    (np.logspace(0, 1, 20), np.full(20, 1e-16)),            # under two decades
    (np.logspace(0, 6, 4), np.full(4, 1e-16)),              # too few points
    (np.logspace(0, 6, 20), np.r_[np.full(19, 1e-16), 0.0]),  # a zero density
])
def test_fit_refuses_bad_input(f, s):
    with pytest.raises(ValueError):
        noise.fit_white_flicker(f, s)


# tangent rule

@pytest.mark.parametrize("fp, decade", [(3e3, 1e3), (3e4, 1e4)])
def test_tangent_touches_at_a_known_corner(fp, decade):
    f = np.logspace(0, 6, 241)
    s = 1e-16 / (1 + (f / fp) ** 2)
    touch, lower = noise.tangent(f, s, 10, 1e5)
    assert touch == pytest.approx(fp, rel=0.06)
    assert lower == decade


def test_tangent_of_white_noise_is_the_top_decade():
    f = np.logspace(0, 6, 61)
    touch, lower = noise.tangent(f, 1e-12 / f + 1e-16, 10, 1e5)
    assert touch == pytest.approx(1e5)
    assert lower == 1e4


def test_tangent_refuses_an_empty_band():
    f = np.logspace(0, 6, 7)
    with pytest.raises(ValueError):
        noise.tangent(f, np.full(7, 1e-16), 20, 30)


# offset and ratio sigma

def test_offset_sigma_by_pelgrom():
    sides = error.ea_sides(case("ea_two_units.spice"))
    assert sides["m1"] == [(20, 7), (20, 7)] and sides["m4"] == [(10, 10)]
    # two 140 um^2 units a side average to one of 280 um^2
    expect = math.sqrt(2 * 8.2e-3 ** 2 / 280 + 0.5 ** 2 * 2 * 12e-3 ** 2 / 100)
    assert error.offset_sigma(sides, 8.2e-3, 12e-3, 0.5) == pytest.approx(expect, rel=1e-9)


def test_ea_without_loads_fails():
    with pytest.raises(ValueError):
        error.ea_sides(case("ea_no_loads.spice"))


def test_bandgap_mirror_and_its_sigma():
    mirror = error.bandgap_mirror(case("bandgap_mirror.spice"))
    assert mirror == ((40, 5), (20, 5))
    # 1 mV/uA, 20 uS and 12 mV um over 200 and 100 um^2
    expect = 1e3 * 20e-6 * 12e-3 * math.sqrt(1 / 200 + 1 / 100)
    assert error.reference_sigma(1e3, 20e-6, 12e-3, mirror) == pytest.approx(expect, rel=1e-9)
    assert error.reference_sigma(-1e3, 20e-6, 12e-3, mirror) == pytest.approx(expect, rel=1e-9)


def test_bandgap_mirror_that_is_not_one_copy_fails():
    with pytest.raises(ValueError):
        error.bandgap_mirror(case("bandgap_two_copies.spice"))
    with pytest.raises(ValueError):
        error.bandgap_mirror(case("ea_two_units.spice"))


def test_ratio_sigma_of_one_over_two_units():
    top, bottom = error.divider_chain(case("divider_1_2.spice"))
    assert (len(top), len(bottom)) == (1, 2)
    sigma, beta = error.ratio_sigma(top, bottom, 0.02)
    unit = 0.02 / 10
    assert beta == pytest.approx(2 / 3)
    assert sigma == pytest.approx(unit / 3 * math.sqrt(1 + 1 / 2), rel=1e-9)


def test_divider_that_is_not_a_chain_fails():
    with pytest.raises(ValueError):
        error.divider_chain(case("divider_branch.spice"))


def test_kit_values():
    text = case("kit_bins.spice")
    assert error.kit_ef("nhv_model", text) == 0.89
    assert error.kit_coefficient("sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5", text) == 8.2e-3
    for bad in ("phv_model", "xhv_model", "nomodel"):
        with pytest.raises(ValueError):
            error.kit_ef(bad, text)
    with pytest.raises(ValueError):
        error.kit_coefficient("sw_mm_vth0_nokit", text)


# Monte Carlo and yield

def test_monte_carlo_matches_the_analytic_sigma():
    sides = error.ea_sides(case("ea_two_units.spice"))
    top, bottom = error.divider_chain(case("divider_1_2.spice"))
    e = error.monte_carlo(1.802, 2 / 3, sides, top, bottom, 8.2e-3, 12e-3, 0.02, 0.5, 1.8,
                          40000, 3)
    sigma_os = error.offset_sigma(sides, 8.2e-3, 12e-3, 0.5)
    sigma_ratio, _ = error.ratio_sigma(top, bottom, 0.02)
    expect = math.hypot(1.5 * sigma_os, 1.802 * sigma_ratio)
    assert np.std(e) == pytest.approx(expect, rel=0.02)
    assert np.mean(e) == pytest.approx(2e-3, abs=4 * expect / 200)


def test_monte_carlo_is_seeded():
    sides = error.ea_sides(case("ea_two_units.spice"))
    top, bottom = error.divider_chain(case("divider_1_2.spice"))
    args = (1.8, 2 / 3, sides, top, bottom, 8.2e-3, 12e-3, 0.02, 0.5, 1.8, 100)
    assert np.array_equal(error.monte_carlo(*args, 7), error.monte_carlo(*args, 7))
    assert not np.array_equal(error.monte_carlo(*args, 7), error.monte_carlo(*args, 8))


def test_yield_counts_both_signs():
    assert error.yield_fraction([-30e-3, -10e-3, 0, 10e-3, 30e-3], 24e-3) == pytest.approx(0.6)
    assert error.yield_fraction([30e-3, 10e-3], 24e-3) == pytest.approx(0.5)
    for bad in ([], [float("nan")]):
        with pytest.raises(ValueError):
            error.yield_fraction(bad, 24e-3)


# readers of the block runs

def test_gm_over_id_of_weak_and_strong_inversion():
    v = np.linspace(0.2, 2, 901)
    weak = 1e-12 * np.exp(v / 0.04)                       # gm/ID = 25 /V everywhere
    assert bench.gm_over_id(v, weak, 1e-9) == pytest.approx(25, rel=0.01)
    strong = 1e-4 * np.clip(v - 0.7, 0, None) ** 2        # gm/ID = 2/(VGS - VT)
    assert bench.gm_over_id(v, strong, 1e-4 * 0.25) == pytest.approx(4.0, rel=0.02)
    with pytest.raises(spicerun.SpiceError):
        bench.gm_over_id(v, weak, 1e-15)


def test_gm_at_a_gate_voltage():
    v = np.linspace(0.2, 2, 901)
    square = 1e-4 * np.clip(v - 0.7, 0, None) ** 2         # gm = 2e-4 (VGS - 0.7)
    assert bench.gm_at(v, square, 1.2) == pytest.approx(1e-4, rel=0.01)
    assert bench.gm_at(v, square, 1.7) == pytest.approx(2e-4, rel=0.01)
    # a pfet sweep reads negative drain current and a falling gate voltage
    assert bench.gm_at(v[::-1], -square[::-1], 1.2) == pytest.approx(1e-4, rel=0.01)
    with pytest.raises(spicerun.SpiceError):
        bench.gm_at(v, square, 2.5)


def test_value_reads_one_printed_number():
    assert spicerun.value("x = 1\nitail = 1.2E-05\n", "itail") == 1.2e-5
    for log in ("", "itail = 1\nitail = 2\n", "itail = nan-ish\n"):
        with pytest.raises(spicerun.SpiceError):
            spicerun.value(log, "itail")


def test_read_columns(tmp_path):
    good = tmp_path / "good.txt"
    f = np.logspace(0, 6, 13)
    np.savetxt(good, np.column_stack([f, 1e-8 * np.ones(13)]))
    x, y = bench.read_columns(str(good), 1)
    assert np.allclose(x, f) and np.allclose(y[:, 0], 1e-8)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2\n3\n")
    for path in (str(garbled), str(tmp_path / "missing.txt")):
        with pytest.raises((spicerun.SpiceError, ValueError)):
            bench.read_columns(path, 1)


def test_loop_gain_moves_between_grids():
    fa, fb = np.logspace(0, 9, 361), np.logspace(1, 6, 101)
    t = 1e3 / (1 + 1j * fa / 100)
    moved = bench.on_grid(fb, fa, t)
    assert np.allclose(moved, 1e3 / (1 + 1j * fb / 100), rtol=0.01)
