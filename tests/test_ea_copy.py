"""benches/blocks/ea_noise_l3.sp holds a copy of the ea with its load size taken from
parameters (the L3 comparison that spice/ea.spice cites). With the chosen loads put back, the
copy must equal the block, so that the comparison cannot drift from the circuit it sized."""
import os
import re

ROOT = os.path.join(os.path.dirname(__file__), "..")
CHOSEN = {"w3": "12", "l3": "5", "0.29*w3": "3.48", "2*w3+0.58": "24.58"}


def subckt_body(path, name):
    text = open(os.path.join(ROOT, path)).read()
    m = re.search(rf"(?ms)^\.subckt {name} .*?\n(.*?)^\.ends", text)
    assert m, f"no .subckt {name} in {path}"
    return [line for line in m.group(1).splitlines() if line and not line.startswith("*")]


def with_chosen_loads(line):
    return re.sub(r"\{([^}]*)\}", lambda m: CHOSEN[m.group(1)], line)


def test_l3_copy_equals_the_ea_at_the_chosen_loads():
    block = subckt_body("spice/ea.spice", "ea")
    copy = [with_chosen_loads(x) for x in subckt_body("benches/blocks/ea_noise_l3.sp", "ea_l3")]
    assert copy == block


def test_a_changed_device_would_show():
    block = subckt_body("spice/ea.spice", "ea")
    changed = [x.replace("w=35 l=3.5", "w=36 l=3.5", 1) for x in block]
    assert changed != block
