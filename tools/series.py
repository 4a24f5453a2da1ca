"""Input checks shared by the project's measurements on simulated series."""
import numpy as np


def sweep(x, y, least, direction, what):
    """x and y as float arrays, checked: equal 1-D series of at least `least` points, all
    finite, with x strictly rising (direction = +1) or falling (-1)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.size < least or x.size != y.size:
        raise ValueError(f"{what}: equal 1-D series of at least {least} points are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{what}: non-finite data")
    if np.any(direction * np.diff(x) <= 0):
        raise ValueError(f"{what}: the sweep must {'rise' if direction > 0 else 'fall'}")
    return x, y
