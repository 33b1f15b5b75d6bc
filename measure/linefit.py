"""Least-squares straight line and the largest distance from it."""

import numpy as np


def fit_line(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 3:
        raise ValueError("a line fit needs at least three points of equal count")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a line fit needs finite points")
    slope, offset = np.polyfit(x, y, 1)
    return slope, offset


def line_error(x, y, full_scale):
    """Largest distance of y from its fitted line, in percent of full_scale."""
    if not full_scale > 0:
        raise ValueError("full scale must be positive")
    slope, offset = fit_line(x, y)
    residual = np.asarray(y, dtype=float) - (slope * np.asarray(x, dtype=float) + offset)
    return 100.0 * float(np.max(np.abs(residual))) / full_scale
