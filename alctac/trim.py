# ------------------------------------------------------------------------------
# trim.py  Production trim of Cint and offset at 27 C
# ------------------------------------------------------------------------------
"""The production trim.

A tester is any object with convert(intervals_ns, trim_cint, trim_offset), which
returns one code for each interval, in order. The same procedure drives the
ngspice tester and a production tester.
"""

import dataclasses
import math

from . import LSB_PS, ZERO_CODE
from .figures import ReadingError

TRIM_INTERVAL_NS = 1.6
START_CODE = 16
CODES = range(32)
OFFSET_RANGE = range(-32, 32)
OFFSET_BITS = (len(OFFSET_RANGE) - 1).bit_length()
LSB_TOLERANCE = 0.02

# Trim bank: fixed part and unit step, as fractions of the nominal Cint
CINT_FIXED = 0.673
CINT_STEP = 0.0202


class TrimRejected(Exception):
    """The die cannot be trimmed within range."""


@dataclasses.dataclass
class TrimResult:
    trim_cint: int
    trim_offset: int
    offset_word: int
    pretrim_lsb_ps: float
    trimmed_lsb_ps: float
    readings: list


def cint(code):
    """Nominal Cint of a trim code, relative to the nominal Cint."""
    return CINT_FIXED + CINT_STEP * code


def round_half_up(value):
    return int(math.floor(value + 0.5))


def _pair(tester, trim_cint, trim_offset, repeats, readings):
    intervals = [TRIM_INTERVAL_NS] * repeats + [-TRIM_INTERVAL_NS] * repeats
    codes = list(tester.convert(intervals, trim_cint, trim_offset))
    if len(codes) != len(intervals):
        raise ReadingError(f"asked for {len(intervals)} conversions, got {len(codes)} codes")
    for code in codes:
        if not isinstance(code, int) or isinstance(code, bool) or not 0 < code < 255:
            raise ReadingError(f"trim reading {code!r} at trim_cint {trim_cint} is not an unclipped code")
    high = sum(codes[:repeats]) / repeats
    low = sum(codes[repeats:]) / repeats
    if high <= low:
        raise ReadingError(f"code at +{TRIM_INTERVAL_NS} ns ({high}) is not above the one at -{TRIM_INTERVAL_NS} ns ({low})")
    readings.append({"trim_cint": trim_cint, "trim_offset": trim_offset, "high": high, "low": low})
    return high, low


def lsb_from_pair(high, low):
    """LSB in ps from the mean codes at plus and minus the trim interval."""
    return 2 * TRIM_INTERVAL_NS * 1000.0 / (high - low)


def run(tester, repeats=1):
    """Trim one die. Raises TrimRejected when the offset is out of range or the
    trimmed LSB, read in the last step, is more than 2 % from 20 ps."""
    if repeats < 1:
        raise ValueError("repeats must be 1 or more")
    readings = []

    # LSB at the middle code
    high, low = _pair(tester, START_CODE, 0, repeats, readings)
    pretrim = lsb_from_pair(high, low)

    # Nearest nominal code, then its neighbour on the side of the error
    first = min(CODES, key=lambda code: abs(pretrim * cint(code) / cint(START_CODE) - LSB_PS))
    measured = {START_CODE: (high, low)}
    if first not in measured:
        measured[first] = _pair(tester, first, 0, repeats, readings)
    error = lsb_from_pair(*measured[first]) - LSB_PS
    neighbour = first - 1 if error > 0 else first + 1
    if neighbour not in CODES:
        neighbour = first + 1 if error > 0 else first - 1
    if neighbour not in measured:
        measured[neighbour] = _pair(tester, neighbour, 0, repeats, readings)

    # Fit the LSB against the code
    lsb_first, lsb_neighbour = (lsb_from_pair(*measured[code]) for code in (first, neighbour))
    slope = (lsb_neighbour - lsb_first) / (neighbour - first)
    if slope <= 0:
        raise ReadingError(f"LSB does not grow with the trim code: {lsb_first:.3f} ps at {first}, {lsb_neighbour:.3f} ps at {neighbour}")
    chosen = min(CODES, key=lambda code: abs(lsb_first + slope * (code - first) - LSB_PS))
    if chosen not in measured:
        measured[chosen] = _pair(tester, chosen, 0, repeats, readings)

    # Offset trim
    high, low = measured[chosen]
    trim_offset = -round_half_up((high + low) / 2 - ZERO_CODE)
    if trim_offset not in OFFSET_RANGE:
        raise TrimRejected(f"offset trim {trim_offset} LSB is outside {OFFSET_RANGE.start} to {OFFSET_RANGE.stop - 1}")

    # Offset word for the controller
    high, low = _pair(tester, chosen, trim_offset, repeats, readings)
    offset_word = round_half_up((high + low) / 2 - ZERO_CODE)
    trimmed = lsb_from_pair(high, low)
    if abs(trimmed / LSB_PS - 1) > LSB_TOLERANCE:
        raise TrimRejected(f"trimmed LSB {trimmed:.3f} ps at trim_cint {chosen} is more than "
                           f"{LSB_TOLERANCE:.0%} from {LSB_PS} ps")
    return TrimResult(chosen, trim_offset, offset_word, pretrim, trimmed, readings)
