"""Tests of the crossings table (tools/crossings.py): margins to a limit, the least margin over
the sign-off corners and at each crossing, and the values file it reads."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import crossings  # noqa: E402

LOCKED = ["tt", "ss_cold", "ff_hot"]
BOUNDS = {"psrr": (35.0, None), "undershoot": (None, 250.0), "function": (-30.0, 30.0)}


def test_margin_to_each_kind_of_bound():
    assert crossings.margin(36.5, 35.0, None) == pytest.approx(1.5)
    assert crossings.margin(200.0, None, 250.0) == pytest.approx(50.0)
    # the nearer bound counts: +25 mV is 5 mV from +30, not 55 from -30
    assert crossings.margin(25.0, -30.0, 30.0) == pytest.approx(5.0)
    assert crossings.margin(-28.0, -30.0, 30.0) == pytest.approx(2.0)
    assert crossings.margin(34.0, 35.0, None) == pytest.approx(-1.0)


def test_margin_needs_a_bound():
    with pytest.raises(ValueError):
        crossings.margin(1.0, None, None)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_both_orders(order):
    values = [("psrr", "tt", 38.8), ("psrr", "ss_cold", 36.8), ("psrr", "ff_hot", 40.9),
              ("psrr", "fs_hot_lo", 36.1), ("psrr", "fs_hot_lo", 37.0),
              ("psrr", "ff_cold_hi", 41.0)][::order]
    table = crossings.summarise(values, BOUNDS, LOCKED)
    assert table["psrr"]["locked"] == (pytest.approx(1.8), 36.8, "ss_cold")
    assert table["psrr"]["crossings"]["fs_hot_lo"] == (pytest.approx(1.1), 36.1)
    text = crossings.markdown(table, BOUNDS)
    assert "36.8 (ss_cold)" in text and "fs_hot_lo 36.1" in text and "ff_cold_hi" not in text


def test_a_miss_is_listed():
    values = [("function", "tt", 1.0), ("function", "ff_cold_hi", 31.0)]
    text = crossings.markdown(crossings.summarise(values, BOUNDS, LOCKED), BOUNDS)
    row = [line for line in text.splitlines() if line.startswith("| function")][0]
    assert row.rstrip(" |").endswith("ff_cold_hi")


def test_rows_without_bounds_are_left_out():
    table = crossings.summarise([("ugf", "tt", 800.0)], BOUNDS, LOCKED)
    assert table == {}


def test_read_values(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\n"
                 "psrr,ss_hot_lo,37.54,dB,schematic\n"
                 "phase_margin,ff_hot iload=0.0001,52.1,deg,schematic\n")
    assert crossings.read_values(str(p)) == [("psrr", "ss_hot_lo", 37.54),
                                             ("phase_margin", "ff_hot", 52.1)]


def test_read_values_rejects_garbled_and_empty(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        crossings.read_values(str(p))
    p.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        crossings.read_values(str(p))
    p.write_text("row,where,value,unit,netlist\npsrr,tt,abc,dB,schematic\n")
    with pytest.raises(ValueError):
        crossings.read_values(str(p))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(OSError):
        crossings.read_values(str(tmp_path / "none.csv"))


def test_a_tie_within_one_percent_is_not_listed():
    values = [("undershoot", "tt", 7.8), ("undershoot", "ss_hot_lo", 8.0),
              ("undershoot", "ff_cold_hi", 12.0)]
    text = crossings.markdown(crossings.summarise(values, BOUNDS, LOCKED), BOUNDS)
    row = [line for line in text.splitlines() if line.startswith("| undershoot")][0]
    assert "ss_hot_lo" not in row and "ff_cold_hi 12" in row


def test_corners_of_the_configuration(tmp_path):
    p = tmp_path / "c.toml"
    p.write_text('[[corner]]\nname = "tt"\n\n[[corner]]\nname = "fs_hot"\n')
    assert crossings.corners([str(p)]) == ["tt", "fs_hot"]
    p.write_text('kind = "models"\n')
    with pytest.raises(ValueError):
        crossings.corners([str(p)])
