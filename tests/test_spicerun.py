"""Tests of the command benches' ngspice runner (tools/spicerun.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import spicerun  # noqa: E402

DIVIDER = """divider of two
v1 a 0 3
r1 a b 1k
r2 b 0 2k
.control
op
let vb = v(b)
echo "vb = $&vb"
.endc
.end
"""


def test_a_deck_runs_and_its_figure_reads_back(tmp_path):
    log = spicerun.run(str(tmp_path), "divider", DIVIDER)
    assert spicerun.value(log, "vb", "divider") == pytest.approx(2.0, rel=1e-6)
    assert (tmp_path / "divider.log").exists() and (tmp_path / ".spiceinit").exists()


def test_a_broken_deck_fails(tmp_path):
    with pytest.raises(spicerun.SpiceError):
        spicerun.run(str(tmp_path), "broken", DIVIDER.replace("r2 b 0 2k", "x2 b 0 nosuch"))


IC = """.ic v(vin) = 3.0
.ic v(vout) = 1.8
.ic v(xdut.sel) = 2.9e-09
.ic v(xdut.xref.trip) = 3
"""


def test_nodesets_keep_only_the_named_prefixes():
    lines = spicerun.nodesets(IC, ("vout", "xdut.")).splitlines()
    assert lines == [".nodeset v(vout)=1.8", ".nodeset v(xdut.sel)=2.9e-09",
                     ".nodeset v(xdut.xref.trip)=3"]


def test_nodesets_leave_out_what_skip_matches_whole():
    lines = spicerun.nodesets(IC, ("vout", "xdut."), r"xdut\.sel|vout").splitlines()
    assert lines == [".nodeset v(xdut.xref.trip)=3"]
    # a pattern must match the whole name, so xdut.s does not drop xdut.sel
    lines = spicerun.nodesets(IC, ("xdut.",), r"xdut\.s").splitlines()
    assert lines == [".nodeset v(xdut.sel)=2.9e-09", ".nodeset v(xdut.xref.trip)=3"]


def test_nodesets_fail_on_none_found():
    with pytest.raises(spicerun.SpiceError):
        spicerun.nodesets(IC, ("xref.",))
    with pytest.raises(spicerun.SpiceError):
        spicerun.nodesets("garbled", ("xdut.",))


def test_nodesets_from_a_file_and_a_missing_one(tmp_path):
    path = tmp_path / "start.ic"
    path.write_text(IC)
    assert spicerun.nodesets_from(str(path), ("xdut.",), r"xdut\.sel") == ".nodeset v(xdut.xref.trip)=3"
    with pytest.raises(spicerun.SpiceError):
        spicerun.nodesets_from(str(tmp_path / "none.ic"), ("xdut.",))
