# ------------------------------------------------------------------------------
# figures.py  Transfer-line figures from measured codes
# ------------------------------------------------------------------------------
"""Figures of a measured transfer: best-fit line, residuals, LSB and offset errors.

Intervals are in ns and signed as t_ls - t_hs. Codes are offset binary.
"""

import math

import numpy as np

from . import LSB_PS, ZERO_CODE


class ReadingError(ValueError):
    """A reading is missing, garbled or out of the code range."""


def named_number(text, name, source):
    """The finite number after name on the one line 'NAME NUMBER' of text; source names the text in errors."""
    values = [line.split()[1:] for line in text.split("\n") if line.split()[:1] == [name]]
    if len(values) != 1 or len(values[0]) != 1:
        raise ReadingError(f"{source} must hold one line '{name} NUMBER'")
    try:
        value = float(values[0][0])
    except ValueError:
        raise ReadingError(f"{source}: {name} is not a number: {values[0][0]}") from None
    if not math.isfinite(value):
        raise ReadingError(f"{source}: {name} is not finite")
    return value


def check_codes(intervals_ns, codes):
    intervals = np.asarray(intervals_ns, dtype=float)
    values = np.asarray(codes, dtype=float)
    if intervals.ndim != 1 or intervals.shape != values.shape or len(intervals) < 2:
        raise ReadingError(f"need matching lists of two or more intervals and codes, got {len(intervals)} and {len(values)}")
    if not np.all(np.isfinite(values)) or np.any(values < 0) or np.any(values > 255) or np.any(values != np.round(values)):
        raise ReadingError(f"codes must be whole numbers from 0 to 255: {list(codes)}")
    if len(set(intervals.tolist())) < 2:
        raise ReadingError("the intervals must not all be equal")
    return intervals, values


def best_fit(intervals_ns, codes):
    """Least-squares line code = offset + slope * interval. Returns (slope per ns, offset)."""
    intervals, values = check_codes(intervals_ns, codes)
    slope, offset = np.polyfit(intervals, values, 1)
    return float(slope), float(offset)


def fit_residual_lsb(intervals_ns, codes):
    """Largest distance of a code from the best-fit line, in LSB."""
    intervals, values = check_codes(intervals_ns, codes)
    slope, offset = best_fit(intervals, values)
    return float(np.max(np.abs(values - (offset + slope * intervals))))


def lsb_ps(intervals_ns, codes):
    """LSB of the best-fit line, in ps."""
    slope, _ = best_fit(intervals_ns, codes)
    if slope <= 0:
        raise ReadingError(f"the codes fall as the interval grows (slope {slope:.4g} per ns)")
    return 1000.0 / slope


def lsb_error_pct(intervals_ns, codes):
    """Signed error of the best-fit LSB against 20 ps, in percent."""
    return (lsb_ps(intervals_ns, codes) / LSB_PS - 1.0) * 100.0


def line_errors_lsb(intervals_ns, codes, offset_word):
    """Signed error of each code, less the offset word, from the ideal 20 ps line."""
    intervals, values = check_codes(intervals_ns, codes)
    ideal = ZERO_CODE + intervals * 1000.0 / LSB_PS
    return values - offset_word - ideal


def line_error_lsb(intervals_ns, codes, offset_word):
    """Largest distance from the trimmed line, in LSB."""
    return float(np.max(np.abs(line_errors_lsb(intervals_ns, codes, offset_word))))


def zero_error_lsb(code, offset_word):
    """Signed error of the zero-interval code after the offset word, in LSB."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code <= 255:
        raise ReadingError(f"zero-interval code must be a whole number from 0 to 255, got {code!r}")
    return float(code - offset_word - ZERO_CODE)


def held_difference_lsb(intervals_ns, reference, other):
    """Difference other - reference of held outputs, in LSB of the reference's own line.

    The LSB in volts is the slope of the reference against the interval times 20 ps.
    """
    intervals = np.asarray(intervals_ns, dtype=float)
    first, second = np.asarray(reference, dtype=float), np.asarray(other, dtype=float)
    if not (intervals.shape == first.shape == second.shape) or len(intervals) < 2 or len(set(intervals.tolist())) < 2:
        raise ReadingError(f"need matching lists of two or more intervals and held outputs, got {len(intervals)}, {len(first)} and {len(second)}")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ReadingError("a held output is not a number")
    slope, _ = np.polyfit(intervals, first, 1)
    volts_per_lsb = slope * LSB_PS / 1000.0
    if volts_per_lsb <= 0:
        raise ReadingError(f"the held output falls as the interval grows ({slope:.4g} V per ns)")
    return list((second - first) / volts_per_lsb)


def falling_steps(intervals_ns, codes):
    """How many times the code falls from one interval to the next larger one."""
    intervals, values = check_codes(intervals_ns, codes)
    ordered = values[np.argsort(intervals, kind="stable")]
    return int(np.sum(np.diff(ordered) < 0))


def worst(values):
    """The value farthest from zero, keeping its sign."""
    values = list(values)
    if not values or any(not math.isfinite(value) for value in values):
        raise ReadingError(f"no finite values to pick from: {values}")
    return max(values, key=abs)
