"""Tests of the modes benches' figures (tools/modes.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import modes  # noqa: E402

T = np.linspace(0, 400e-6, 8001)        # 50 ns steps


def ramp(t0, t1, v0, v1):
    return v0 + (v1 - v0) * np.clip((T - t0) / (t1 - t0), 0, 1)


def vin_ramp(tramp=100e-6, vdd=3.0):
    return ramp(0, tramp, 0, vdd)


def vout_start(t_on, t_reach):
    """VOUT held at 0 until t_on, then rising linearly to 1.8 V at t_reach."""
    return ramp(t_on, t_reach, 0, 1.8)


def en_pulse(t_fall, t_rise, vdd=3.0):
    en = ramp(0, 20e-6, 0, vdd)
    en[(T > t_fall) & (T < t_rise)] = 0
    return en


def test_ramp_ready_known_answer():
    # VIN passes 2.299 V at 76.63 us; VOUT enters 1.77 V at 90 + 10 * 1.77 / 1.8 = 99.83 us
    t_ref = modes.vin_reference(T, vin_ramp())
    assert abs(t_ref - 76.633e-6) < 0.01e-6
    r = modes.ready(T, vout_start(90e-6, 100e-6), t_ref)
    assert abs(r - 23.20e-6) < 0.02e-6


def test_ready_is_zero_when_already_in_the_window():
    v = vout_start(20e-6, 30e-6)
    assert modes.ready(T, v, modes.vin_reference(T, vin_ramp())) == 0.0


def test_ready_counts_a_later_exit():
    v = vout_start(20e-6, 30e-6)
    v[(T > 150e-6) & (T < 160e-6)] = 1.9
    r = modes.ready(T, v, modes.vin_reference(T, vin_ramp()))
    assert abs(r - (160e-6 - 76.633e-6)) < 0.1e-6


def test_ready_ends_outside_gives_none():
    assert modes.ready(T, np.zeros_like(T), 50e-6) is None
    assert modes.ready(T, vout_start(20e-6, 30e-6) * 1.05, 50e-6) is None


def test_vin_reference_takes_the_last_rise_and_a_2v3_supply():
    # a brown-out: VIN up to 3 V, down to 1.4 V, and back up to 3 V from 200 to 220 us
    vin = np.minimum(vin_ramp(20e-6), 3.0 - ramp(150e-6, 170e-6, 0, 1.6) + ramp(200e-6, 220e-6, 0, 1.6))
    assert abs(modes.vin_reference(T, vin) - (200e-6 + 20e-6 * 0.9 / 1.6)) < 0.05e-6
    # a 2.3 V supply reaches 2.3 V at the end of its ramp
    assert abs(modes.vin_reference(T, vin_ramp(100e-6, 2.3)) - 100e-6) < 0.1e-6
    with pytest.raises(ValueError, match="2.3"):
        modes.vin_reference(T, vin_ramp(100e-6, 2.2))


def test_en_reference_is_the_rise_not_the_fall():
    en = en_pulse(100e-6, 105e-6)
    v = vout_start(20e-6, 30e-6)
    v[(T > 101e-6) & (T < 115e-6)] = 0.0
    f = modes.figures("en", T, vin_ramp(20e-6), en, v)
    assert abs(f["t_ready_us"] - 10.0) < 0.1


def test_glitch_and_low_known_answer():
    v = vout_start(20e-6, 30e-6)
    v[(T > 101e-6) & (T < 102e-6)] = 1.81
    move, low = modes.glitch(T, en_pulse(100e-6, 100.2e-6), v)
    assert abs(move - 0.010) < 1e-6 and abs(low - 1.8) < 1e-6


def test_worst_values_in_both_orders():
    base = vout_start(20e-6, 30e-6)
    first_up = base.copy()
    first_up[(T > 101e-6) & (T < 102e-6)] = 1.85
    first_up[(T > 110e-6) & (T < 111e-6)] = 1.72
    first_down = base.copy()
    first_down[(T > 101e-6) & (T < 102e-6)] = 1.72
    first_down[(T > 110e-6) & (T < 111e-6)] = 1.85
    en = en_pulse(100e-6, 100.2e-6)
    for v in (first_up, first_down):
        f = modes.figures("en", T, vin_ramp(20e-6), en, v)
        assert abs(f["vout_peak_mv"] - 1850) < 1e-6
        assert abs(f["glitch_mv"] - 80) < 1e-6
        assert abs(f["vout_low_mv"] - 1800) < 1e-6
    for a, b in ((1.81, 1.78), (1.78, 1.81)):
        v = base.copy()
        v[T > 399.5e-6] = a
        v[T > 399.8e-6] = b
        assert abs(modes.end_deviation(T, v) - 0.020) < 1e-9


def test_garbled_input_fails():
    v = vout_start(20e-6, 30e-6)
    with pytest.raises(ValueError):
        modes.ready(T[::-1], v, 50e-6)
    with pytest.raises(ValueError):
        modes.ready(T, v[:-1], 50e-6)
    bad = v.copy()
    bad[7] = np.nan
    with pytest.raises(ValueError):
        modes.ready(T, bad, 50e-6)
    with pytest.raises(ValueError):
        modes.ready(T, v, 500e-6)
    with pytest.raises(ValueError, match="switch"):
        modes.en_edges(T, np.full(T.size, 3.0))
    with pytest.raises(ValueError, match="pulse"):
        modes.en_edges(T, ramp(0, 20e-6, 0, 3.0))
    with pytest.raises(ValueError, match="mode"):
        modes.figures("pulse", T, vin_ramp(), vin_ramp(), v)


def test_read_and_main(tmp_path, monkeypatch, capsys):
    vin = vin_ramp()
    v = vout_start(90e-6, 100e-6)
    np.savetxt(tmp_path / "modes.txt", np.column_stack([T, vin, T, vin, T, v]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["modes.py", "ramp"])
    modes.main()
    out = capsys.readouterr().out
    assert "t_ready_us = 23.2\n" in out and "vout_peak_mv = 1800" in out

    np.savetxt(tmp_path / "modes.txt", np.column_stack([T, vin, T, vin, T, v * 0.5]))
    modes.main()
    captured = capsys.readouterr()
    assert "t_ready_us" not in captured.out and "outside" in captured.err

    np.savetxt(tmp_path / "modes.txt", np.column_stack([T, vin, T + 1e-9, vin, T, v]))
    with pytest.raises(ValueError, match="time columns"):
        modes.main()
    (tmp_path / "modes.txt").write_text("1 2 3\n4 5 6\n")
    with pytest.raises(ValueError):
        modes.main()
