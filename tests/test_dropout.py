"""Tests of the dropout bench's measurement (tools/dropout.py), DR5."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import dropout  # noqa: E402

VIN = np.linspace(2.3, 1.5, 161)


def regulator(vdo_hard, vout=1.8):
    """A regulator that holds vout down to vout + vdo_hard, then follows VIN down."""
    return np.minimum(vout, VIN - vdo_hard)


def test_known_crossing():
    # VOUT = VIN - 0.15 below 1.95 V: it reaches 0.98 * 1.8 = 1.764 V at VIN = 1.914 V
    vdo, _ = dropout.crossing(VIN, regulator(0.15))
    assert abs(vdo - 0.150) < 1e-3


def test_crossing_reads_the_extra_column_there():
    ib = np.linspace(2e-6, 1e-6, VIN.size)
    vdo, x = dropout.crossing(VIN, regulator(0.15), ib)
    k = np.argmin(abs(VIN - 1.914))
    assert abs(x - ib[k]) < 0.02e-6


def test_two_dropouts_in_both_orders():
    # the larger dropout reads larger, whichever is given first
    a, _ = dropout.crossing(VIN, regulator(0.10))
    b, _ = dropout.crossing(VIN, regulator(0.20))
    assert abs(a - 0.100) < 1e-3 and abs(b - 0.200) < 1e-3
    b2, _ = dropout.crossing(VIN, regulator(0.20))
    a2, _ = dropout.crossing(VIN, regulator(0.10))
    assert b2 > a2


def test_first_fall_is_taken():
    # a dip to 1.70 V at VIN = 2.0 V, recovering, then a later fall: the dip is the crossing
    vout = regulator(0.10)
    vout[np.argmin(abs(VIN - 2.0))] = 1.70
    vdo, _ = dropout.crossing(VIN, vout)
    assert 0.2 < vdo < 0.3


def test_missing_crossing_gives_no_figure():
    assert dropout.crossing(VIN, regulator(-1.0)) is None


def test_stuck_on_pass_device_gives_no_figure():
    # VOUT follows VIN less 0.1 V from the start: 2.2 V at the top, outside the window
    assert dropout.crossing(VIN, VIN - 0.1) is None


def test_dead_loop_gives_no_figure():
    assert dropout.crossing(VIN, np.zeros_like(VIN)) is None


def test_rising_sweep_fails():
    with pytest.raises(ValueError):
        dropout.crossing(VIN[::-1], regulator(0.15)[::-1])


def test_garbled_input_fails():
    v = regulator(0.15)
    v[10] = np.nan
    with pytest.raises(ValueError):
        dropout.crossing(VIN, v)
    with pytest.raises(ValueError):
        dropout.crossing(VIN, v[:-1])


def test_read_rejects_a_wrong_file(tmp_path):
    p = tmp_path / "dropout.txt"
    p.write_text("2.3 2.3 2.3 1.8\n2.2 2.2 2.2 1.8\n")
    with pytest.raises(ValueError):
        dropout.read(str(p))
    with pytest.raises(OSError):
        dropout.read(str(tmp_path / "missing.txt"))


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    d = np.column_stack([VIN, VIN, VIN, regulator(0.15), VIN, np.full(VIN.size, 2e-6)])
    np.savetxt(tmp_path / "dropout.txt", d)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    dropout.main()
    out = capsys.readouterr().out
    assert "vdo_mv = 150" in out
