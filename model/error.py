"""Untrimmed output error: offset sigma by Pelgrom, the divider's ratio and a seeded Monte Carlo.

    sigma_os^2 = A_n^2 (1/(W1 L1 n1) + 1/(W2 L2 n2)) + (gm3/gm1)^2 A_p^2 (1/(W3 L3 n3) + 1/(W4 L4 n4))
    VOUT = (VREF + vos) / beta,  beta = Rbot / (Rtop + Rbot)
    sigma(beta)/beta = (1 - beta) sigma_u sqrt(1/n_top + 1/n_bot),  sigma_u = A_R / sqrt(w l)

The kit draws one threshold shift for each instance, A/sqrt(w l mult) with w and l in um, so a
side of n separate units averages n draws.

With the bandgap selected, its collector mirror sets the reference's spread:

    sigma(VBG) = |dVBG/dI_C2| gm2 A_p sqrt(1/(W1 L1) + 1/(W2 L2))

where a threshold shift of the copy on C2 adds gm2 times it to C2's current, and dVBG/dI_C2 is
read from a current injected into C2 at the settled point.
"""
import os
import re

import numpy as np

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined",
                   "continuous")
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
RES = "sky130_fd_pr__res_high_po"


def kit_coefficient(name, text):
    """A .param value of the kit's models_global.spice, e.g. sw_mm_vth0_<device>."""
    m = re.search(rf"(?m)^\+?\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not m:
        raise ValueError(f"{name} is not in the kit's global parameters")
    return float(m.group(1))


def kit_ef(model, text):
    """The flicker exponent EF of every bin of a kit model (e.g. nhv_model); one value or fail."""
    text = re.sub(r"\n\+", " ", text)
    values = set()
    for m in re.finditer(rf"(?im)^\.model\s+{re.escape(model)}\.\d+\s+\w+\s+(.*)$", text):
        ef = re.search(r"(?i)\bef\s*=\s*([-+0-9.eE]+)", m.group(1))
        if not ef:
            raise ValueError(f"a bin of {model} has no ef")
        values.add(float(ef.group(1)))
    if len(values) != 1:
        raise ValueError(f"{model}: expected one ef over its bins, found {sorted(values)}")
    return values.pop()


def instances(text, subckt):
    """(name, nodes, model, params) for each x-line of `.subckt subckt`."""
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"(?ims)^\.subckt\s+{re.escape(subckt)}\b[^\n]*\n(.*?)^\.ends", text)
    if not m:
        raise ValueError(f"no .subckt {subckt}")
    out = []
    for line in m.group(1).splitlines():
        w = line.split("*", 1)[0].split() if not line.lstrip().startswith("*") else []
        if not w or not w[0].lower().startswith("x"):
            continue
        params = dict(p.lower().split("=", 1) for p in w if "=" in p)
        words = [p for p in w[1:] if "=" not in p]
        if not words:
            raise ValueError(f"unreadable instance: {line}")
        out.append((w[0], words[:-1], words[-1], {k: float(v) for k, v in params.items()}))
    return out


def ea_sides(text):
    """The ea's matched groups from its schematic: for the input pair (drains on dn and PG,
    gates on FB and REF) and the mirror (drains on dn and PG, sources on VIN), a list of
    (w, l) per unit for each side. Every unit must have w and l."""
    groups = {"m1": [], "m2": [], "m3": [], "m4": []}
    for name, nodes, model, p in instances(text, "ea"):
        if len(nodes) != 4 or "w" not in p or "l" not in p:
            continue
        d, g, s, _ = (n.upper() for n in nodes)
        if model == NFET and g == "FB" and d == "DN":
            groups["m1"].append((p["w"], p["l"]))
        elif model == NFET and g == "REF" and d == "PG":
            groups["m2"].append((p["w"], p["l"]))
        elif model == PFET and s == "VIN" and d == "DN":
            groups["m3"].append((p["w"], p["l"]))
        elif model == PFET and s == "VIN" and d == "PG":
            groups["m4"].append((p["w"], p["l"]))
    for k, v in groups.items():
        if not v:
            raise ValueError(f"the ea has no {k} devices")
    return groups


def divider_chain(text):
    """(top, bottom) lists of (w, l) of the res_high_po units in series from VOUT to FB and
    from FB to VSS in the divider's schematic."""
    edges = [(n[0].upper(), n[1].upper(), (p.get("w"), p.get("l")))
             for _, n, model, p in instances(text, "divider") if model == RES]
    if not edges or any(None in size for _, _, size in edges):
        raise ValueError("the divider has no res_high_po units with w and l")

    used = set()

    def walk(start, stop):
        chain, node = [], start
        while node != stop:
            step = [k for k, (a, b, _) in enumerate(edges) if k not in used and node in (a, b)]
            if len(step) != 1:
                raise ValueError(f"the chain from {start} to {stop} is not a plain series at {node}")
            a, b, size = edges[step[0]]
            used.add(step[0])
            chain.append(size)
            node = b if node == a else a
        return chain

    top = walk("VOUT", "FB")
    bottom = walk("FB", "VSS")
    if len(used) != len(edges):
        raise ValueError("the divider has units outside its two chains")
    return top, bottom


def bandgap_mirror(text):
    """(w, l) of the bandgap's collector mirror: the pfet diode on D and its copy on C2, each one
    device with its source on VIN and its gate on D."""
    found = {"D": [], "C2": []}
    for name, nodes, model, p in instances(text, "bandgap"):
        if model != PFET or len(nodes) != 4 or "w" not in p or "l" not in p:
            continue
        d, g, s, _ = (n.upper() for n in nodes)
        if g == "D" and s == "VIN" and d in found:
            found[d].append((p["w"], p["l"]))
    if len(found["D"]) != 1 or len(found["C2"]) != 1:
        raise ValueError(f"the bandgap's mirror is not one diode on D and one copy on C2: {found}")
    return found["D"][0], found["C2"][0]


def reference_sigma(dvbg_di, gm2, a_p, mirror):
    """sigma(VBG), V, from the collector mirror's threshold mismatch."""
    (w1, l1), (w2, l2) = mirror
    return float(abs(dvbg_di) * gm2 * a_p * np.sqrt(1 / (w1 * l1) + 1 / (w2 * l2)))


def side_variance(a_vt, units):
    """Variance of a side's mean threshold shift: units in parallel average their draws."""
    n = len(units)
    return sum(a_vt ** 2 / (w * l) for w, l in units) / n ** 2


def offset_sigma(sides, a_n, a_p, gm3_gm1):
    """Input-referred offset sigma, V, of the pair plus the mirror referred by gm3/gm1."""
    pair = side_variance(a_n, sides["m1"]) + side_variance(a_n, sides["m2"])
    load = side_variance(a_p, sides["m3"]) + side_variance(a_p, sides["m4"])
    return float(np.sqrt(pair + gm3_gm1 ** 2 * load))


def ratio_sigma(top, bottom, a_r):
    """Relative sigma of beta = Rbot/(Rtop + Rbot) from equal series units."""
    r_top, r_bot = sum(l / w for w, l in top), sum(l / w for w, l in bottom)
    beta = r_bot / (r_top + r_bot)
    su_top = np.sqrt(sum((a_r / np.sqrt(w * l) * l / w) ** 2 for w, l in top)) / r_top
    su_bot = np.sqrt(sum((a_r / np.sqrt(w * l) * l / w) ** 2 for w, l in bottom)) / r_bot
    return float((1 - beta) * np.hypot(su_top, su_bot)), beta


def monte_carlo(vout, beta, sides, top, bottom, a_n, a_p, a_r, gm3_gm1, vnom, n, seed):
    """Seeded Monte Carlo of VOUT - vnom, V: every unit of the pair, the mirror and the divider
    draws its own shift; vout is the regulator's output without mismatch."""
    rng = np.random.default_rng(seed)

    def side(a, units):
        return sum(rng.standard_normal(n) * a / np.sqrt(w * l) for w, l in units) / len(units)

    vos = (side(a_n, sides["m1"]) - side(a_n, sides["m2"])
           + gm3_gm1 * (side(a_p, sides["m3"]) - side(a_p, sides["m4"])))
    r_top = sum((1 + rng.standard_normal(n) * a_r / np.sqrt(w * l)) * l / w for w, l in top)
    r_bot = sum((1 + rng.standard_normal(n) * a_r / np.sqrt(w * l)) * l / w for w, l in bottom)
    b = r_bot / (r_top + r_bot)
    return vout * beta / b + vos / b - vnom


def yield_fraction(errors, limit):
    """Share of samples with |error| <= limit."""
    e = np.asarray(errors, dtype=float)
    if e.size == 0 or not np.all(np.isfinite(e)):
        raise ValueError("no finite samples")
    return float(np.mean(np.abs(e) <= limit))
