"""The bandgap's trim string and tap tree are generated: the committed netlist must be what
tools/bandgap_trim.py writes."""
import os
import shutil
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")
NETLIST = os.path.join(ROOT, "spice", "bandgap.spice")
SCRIPT = os.path.join(ROOT, "tools", "bandgap_trim.py")


def test_committed_tree_is_the_generators(tmp_path):
    copy = tmp_path / "bandgap.spice"
    shutil.copy(NETLIST, copy)
    subprocess.run([sys.executable, SCRIPT, str(copy)], check=True)
    with open(NETLIST) as a, open(copy) as b:
        assert a.read() == b.read()


def test_a_netlist_without_markers_fails(tmp_path):
    copy = tmp_path / "bandgap.spice"
    with open(NETLIST) as f:
        copy.write_text(f.read().replace("* end of tools/bandgap_trim.py output", "* end"))
    r = subprocess.run([sys.executable, SCRIPT, str(copy)], capture_output=True)
    assert r.returncode != 0
