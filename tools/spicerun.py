"""One ngspice deck in a run folder, and the figures its log prints, for the command benches."""
import os
import re
import subprocess

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n"


class SpiceError(Exception):
    pass


def run(folder, name, text):
    """Writes NAME.sp and the kit's .spiceinit in folder, runs ngspice there and keeps NAME.log.
    Returns the log; a non-zero exit or an error line raises SpiceError."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    r = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(log)
    if r.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise SpiceError(f"{name}: ngspice failed; see {name}.log")
    return log


def value(log, name, where=""):
    """A value printed as `name = number`; exactly one, or SpiceError."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise SpiceError(f"{where}: {name} printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise SpiceError(f"{where}: {name} = {found[0]} is not a number") from None


def nodesets(ic, prefixes, skip=None):
    """.nodeset lines from the .ic lines that wrnodev writes, for the nodes whose names start
    with one of prefixes, less those that the regular expression skip matches whole.

    A bench's own nodes are left to their sources: a nodeset that disagrees with the source on
    its node (a trim pin at another code, VIN at 2.3 V) sends the op into gmin stepping, which on
    the whole regulator ended with the select latch on the VREF side.
    """
    found = re.findall(r"(?m)^\.ic\s+v\((\S+)\)\s*=\s*(\S+)\s*$", ic)
    lines = [f".nodeset v({node})={value}" for node, value in found
             if node.startswith(tuple(prefixes)) and not (skip and re.fullmatch(skip, node))]
    if not lines:
        raise SpiceError("the start-up wrote none of the circuit's node voltages")
    return "\n".join(lines)


def nodesets_from(path, prefixes, skip=None):
    """nodesets() from the file that a start-up's wrnodev wrote; a missing file fails."""
    if not os.path.exists(path):
        raise SpiceError(f"{os.path.basename(path)} was not written")
    with open(path) as f:
        return nodesets(f.read(), prefixes, skip)
