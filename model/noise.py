"""Noise densities: band integrals, the white + K/f^alpha fit and the 1/f tangent rule.

A density is a pair of arrays, frequency in Hz (rising) and power density in V^2/Hz.
"""
import numpy as np
from scipy.optimize import least_squares


def _checked(f, s):
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or f.size < 2 or f.shape != s.shape:
        raise ValueError("frequency and density must be equal 1-D series of two points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise ValueError("non-finite frequency or density")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("frequency must be positive and rising")
    if np.any(s <= 0):
        raise ValueError("a noise density must be positive")
    return f, s


def band(f, s, f1, f2):
    """Mean-square noise from f1 to f2, V^2.

    Between grid points the density is taken as a power law, S = S1 (f/f1)^m, and integrated
    exactly, so a 1/f or f^-0.89 segment costs nothing in accuracy at 10 to 20 points a decade.
    """
    f, s = _checked(f, s)
    if not (f[0] <= f1 < f2 <= f[-1]):
        raise ValueError(f"band {f1:g} to {f2:g} Hz lies outside the data, {f[0]:g} to {f[-1]:g} Hz")
    lf, ls = np.log(f), np.log(s)
    edges = np.log([f1, f2])
    inside = (lf > edges[0]) & (lf < edges[1])
    lx = np.concatenate([[edges[0]], lf[inside], [edges[1]]])
    ly = np.interp(lx, lf, ls)
    x1, x2 = np.exp(lx[:-1]), np.exp(lx[1:])
    y1 = np.exp(ly[:-1])
    m = np.diff(ly) / np.diff(lx)
    ratio = x2 / x1
    with np.errstate(divide="ignore", invalid="ignore"):
        power = np.where(np.abs(m + 1) < 1e-9, y1 * x1 * np.log(ratio),
                         y1 * x1 / (m + 1) * (ratio ** (m + 1) - 1))
    return float(np.sum(power))


def rms(f, s, f1, f2):
    """RMS noise from f1 to f2, V."""
    return float(np.sqrt(band(f, s, f1, f2)))


def white_flicker(f, white, k, alpha):
    """S(f) = Sw + K / f^alpha."""
    return white + k / np.asarray(f, dtype=float) ** alpha


def fit_white_flicker(f, s):
    """Fit S = Sw + K/f^alpha with alpha free, on log S so that every decade counts alike.

    Returns (Sw, K, alpha). A fixed alpha = 1 would misread a kit whose exponent is 0.89.
    """
    f, s = _checked(f, s)
    if f.size < 6 or f[-1] / f[0] < 100:
        raise ValueError("the fit needs six points or more over two decades or more")
    ls = np.log(s)

    def resid(p):
        return np.log(np.exp(p[0]) + np.exp(p[1]) * f ** -p[2]) - ls

    p0 = [np.log(s[-1]), np.log(s[0] * f[0]), 1.0]
    sol = least_squares(resid, p0, bounds=([-np.inf, -np.inf, 0.2], [np.inf, np.inf, 2.0]))
    if not sol.success:
        raise ValueError("the white + K/f^alpha fit did not converge")
    return float(np.exp(sol.x[0])), float(np.exp(sol.x[1])), float(sol.x[2])


def tangent(f, s, f1, f2):
    """The 1/f tangent rule: lower a line of constant f*S until it touches the density.

    The touching point, the greatest f*S within f1 to f2, marks the frequencies that carry
    most of the noise power. Returns (touching frequency, lower edge of its decade).
    """
    f, s = _checked(f, s)
    inside = (f >= f1) & (f <= f2)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points between {f1:g} and {f2:g} Hz")
    fi, si = f[inside], s[inside]
    k = int(np.argmax(fi * si))
    ft = float(fi[k])
    n = np.floor(np.log10(ft) + 1e-9)
    n = min(max(n, np.floor(np.log10(f1) + 1e-9)), np.ceil(np.log10(f2) - 1e-9) - 1)
    return ft, float(10 ** n)
