# ------------------------------------------------------------------------------
# test_trim.py  Production trim against a model die
# ------------------------------------------------------------------------------
import math

import pytest

from alctac import trim
from alctac.figures import ReadingError


class ModelDie:
    """Codes of a die whose R * C is off by rc and whose offset is offset LSB."""

    def __init__(self, rc=1.0, offset=0.0, gain_sign=1):
        self.rc, self.offset, self.gain_sign = rc, offset, gain_sign
        self.calls = []

    def lsb_ps(self, trim_cint):
        return 20.0 * self.rc * trim.cint(trim_cint)

    def convert(self, intervals_ns, trim_cint, trim_offset):
        self.calls.append((tuple(intervals_ns), trim_cint, trim_offset))
        lsb = self.lsb_ps(trim_cint)
        return [min(255, max(0, int(math.floor(128 + self.offset + trim_offset + self.gain_sign * t * 1000 / lsb + 0.5))))
                for t in intervals_ns]


# The bank covers R * C from 0.77 to 1.49 of nominal. The fast die sits at
# about 0.84 and the slow die at 1.34.
@pytest.mark.parametrize("rc", [0.8, 0.9, 1.0, 1.1, 1.27, 1.34, 1.45])
def test_trimmed_lsb_within_two_percent(rc):
    die = ModelDie(rc=rc)
    result = trim.run(die)
    assert abs(die.lsb_ps(result.trim_cint) / 20.0 - 1) < 0.02
    assert abs(result.trimmed_lsb_ps / 20.0 - 1) < 0.02


def test_die_beyond_the_bank_rejected():
    die = ModelDie(rc=0.75)
    with pytest.raises(trim.TrimRejected, match="trim_cint 31"):
        trim.run(die)
    assert die.calls[-1][1] == 31


def test_die_beyond_the_low_end_rejected():
    die = ModelDie(rc=1.6)
    with pytest.raises(trim.TrimRejected, match="trim_cint 0"):
        trim.run(die)


def test_die_just_inside_the_bank_passes_at_the_top_code():
    die = ModelDie(rc=0.77)
    result = trim.run(die)
    assert result.trim_cint == 31
    assert abs(result.trimmed_lsb_ps / 20.0 - 1) <= 0.02


def test_pretrim_lsb_reported_at_start_code():
    result = trim.run(ModelDie(rc=1.2))
    assert result.pretrim_lsb_ps == pytest.approx(20.0 * 1.2 * trim.cint(16), rel=0.01)


def test_high_rc_picks_lower_code():
    low = trim.run(ModelDie(rc=1.2)).trim_cint
    high = trim.run(ModelDie(rc=0.8)).trim_cint
    assert low < 12 < high


@pytest.mark.parametrize("offset", [5.3, -7.6, 0.2, 12.0, 24.7, -29.2])
def test_offset_trim_and_word(offset):
    result = trim.run(ModelDie(offset=offset))
    # Both codes are quantized, so the trim lands within one step of -offset.
    assert abs(result.trim_offset + offset) <= 1.0
    high, low = result.readings[-1]["high"], result.readings[-1]["low"]
    assert abs((high + low) / 2 - 128 - result.offset_word) <= 0.5
    assert abs(result.offset_word) <= 1


def test_out_of_range_offset_rejected():
    with pytest.raises(trim.TrimRejected):
        trim.run(ModelDie(offset=32.6))
    with pytest.raises(trim.TrimRejected):
        trim.run(ModelDie(offset=-32.3))


@pytest.mark.parametrize("offset, expected", [(31.8, -32), (-31.4, 31)])
def test_offset_at_the_ends_of_the_range_kept(offset, expected):
    assert trim.run(ModelDie(offset=offset)).trim_offset == expected


def test_swapped_edges_fail():
    with pytest.raises(ReadingError):
        trim.run(ModelDie(gain_sign=-1))


def test_first_step_runs_at_code_16_without_offset():
    die = ModelDie()
    trim.run(die)
    intervals, trim_cint, trim_offset = die.calls[0]
    assert (trim_cint, trim_offset) == (16, 0)
    assert intervals == (1.6, -1.6)


class Garbled(ModelDie):
    def __init__(self, damage):
        super().__init__()
        self.damage = damage

    def convert(self, intervals_ns, trim_cint, trim_offset):
        return self.damage(super().convert(intervals_ns, trim_cint, trim_offset))


@pytest.mark.parametrize("damage", [lambda codes: codes[:-1], lambda codes: [None] * len(codes),
                                    lambda codes: [str(code) for code in codes], lambda codes: [255] * len(codes),
                                    lambda codes: [float(code) for code in codes]])
def test_missing_or_garbled_reading_fails(damage):
    with pytest.raises(ReadingError):
        trim.run(Garbled(damage))


def test_averaging_repeats_each_interval():
    die = ModelDie()
    trim.run(die, repeats=3)
    assert die.calls[0][0] == (1.6, 1.6, 1.6, -1.6, -1.6, -1.6)
