"""Tests of the enable bench's start-up time (tools/ready.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import ready  # noqa: E402

T = np.linspace(0, 400e-6, 8001)        # 50 ns steps


def ramp_to(t_reach, vfinal=1.8):
    """VOUT rising linearly from 0 at EN (50.5 us) to vfinal at t_reach, then flat."""
    return np.clip((T - 50.5e-6) / (t_reach - 50.5e-6), 0, 1) * vfinal


def test_known_settling_time():
    # enters 1.77 V at 50.5 + 0.98333 * 20 us = 70.17 us
    r = ready.t_ready(T, ramp_to(70.5e-6))
    assert abs(r - 19.667e-6) < 0.05e-6


def test_last_exit_counts_in_both_orders():
    v = ramp_to(60.5e-6)
    big_first = v.copy()
    big_first[(T > 100e-6) & (T < 110e-6)] = 1.70      # out until 110 us
    big_first[(T > 200e-6) & (T < 201e-6)] = 1.84      # out again until 201 us
    small_first = v.copy()
    small_first[(T > 100e-6) & (T < 101e-6)] = 1.84
    small_first[(T > 200e-6) & (T < 210e-6)] = 1.70
    assert abs(ready.t_ready(T, big_first) - (201e-6 - 50.5e-6)) < 0.1e-6
    assert abs(ready.t_ready(T, small_first) - (210e-6 - 50.5e-6)) < 0.1e-6


def test_overshoot_above_the_band_counts():
    v = ramp_to(60.5e-6)
    v[(T > 60e-6) & (T < 90e-6)] = 1.9
    assert abs(ready.t_ready(T, v) - (90e-6 - 50.5e-6)) < 0.1e-6


def test_already_in_band_at_en_fails():
    # a stuck-on pass device, or a constant read in place of the waveform
    with pytest.raises(ValueError, match="already"):
        ready.t_ready(T, np.full(T.size, 1.8))


def test_never_settles_gives_no_figure():
    assert ready.t_ready(T, ramp_to(70.5e-6, vfinal=1.7)) is None
    assert ready.t_ready(T, np.zeros_like(T)) is None


def test_garbled_input_fails():
    v = ramp_to(70.5e-6)
    with pytest.raises(ValueError):
        ready.t_ready(T[::-1], v)
    with pytest.raises(ValueError):
        ready.t_ready(T, v[:-1])
    bad = v.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        ready.t_ready(T, bad)
    with pytest.raises(ValueError):
        ready.t_ready(T[:100], v[:100])          # the run ends before EN rises


def test_read_and_main(tmp_path, monkeypatch, capsys):
    np.savetxt(tmp_path / "ready.txt", np.column_stack([T, ramp_to(70.5e-6)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ready.main()
    assert "t_ready_us = 19.67" in capsys.readouterr().out
    (tmp_path / "ready.txt").write_text("1 2 3\n4 5 6\n")
    with pytest.raises(ValueError):
        ready.main()


def test_t_en_is_the_enable_bench_edge():
    # the bench's EN source rises from 50 to 51 us; ready times from the middle of that edge
    deck = open(os.path.join(os.path.dirname(__file__), "..", "benches", "enable.sp")).read()
    line = next(x for x in deck.splitlines() if x.lower().startswith("ven "))
    points = line[line.index("(") + 1:line.index(")")].split()
    times = [float(p.rstrip("u")) * 1e-6 for p in points[0::2]]
    assert times[-2:] == pytest.approx([50e-6, 51e-6])
    assert ready.T_EN == pytest.approx(sum(times[-2:]) / 2)
