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
