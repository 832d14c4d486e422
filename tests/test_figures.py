# ------------------------------------------------------------------------------
# test_figures.py  Transfer-line figures on known codes
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from alctac import figures

NINE = np.linspace(-2.4, 2.4, 9)


def ideal(intervals, lsb_ps=20.0, offset=0.0):
    return [int(round(128 + offset + t * 1000 / lsb_ps)) for t in intervals]


def test_ideal_line_has_no_error():
    codes = ideal(NINE)
    assert codes[0] == 8 and codes[-1] == 248
    assert figures.fit_residual_lsb(NINE, codes) == pytest.approx(0, abs=1e-9)
    assert figures.lsb_error_pct(NINE, codes) == pytest.approx(0, abs=1e-9)
    assert figures.line_error_lsb(NINE, codes, 0) == pytest.approx(0, abs=1e-9)


def test_lsb_error_sign_and_size():
    long_lsb = ideal(NINE, lsb_ps=21.0)
    short_lsb = ideal(NINE, lsb_ps=19.0)
    assert figures.lsb_error_pct(NINE, long_lsb) == pytest.approx(5.0, abs=0.3)
    assert figures.lsb_error_pct(NINE, short_lsb) == pytest.approx(-5.0, abs=0.3)
    assert figures.lsb_ps(NINE, ideal(NINE, lsb_ps=40.0)) == pytest.approx(40.0, rel=0.01)


def test_swapped_edges_fail():
    with pytest.raises(figures.ReadingError):
        figures.lsb_ps(NINE, ideal(-NINE))


def test_line_error_uses_offset_word():
    codes = ideal(NINE, offset=3)
    assert figures.line_error_lsb(NINE, codes, 3) == pytest.approx(0, abs=1e-9)
    assert figures.line_error_lsb(NINE, codes, 0) == pytest.approx(3, abs=1e-9)
    assert figures.line_error_lsb(NINE, codes, -3) == pytest.approx(6, abs=1e-9)


def test_residual_of_one_bent_code():
    codes = ideal(NINE)
    codes[4] += 4
    residual = figures.fit_residual_lsb(NINE, codes)
    assert residual == pytest.approx(4 * 8 / 9, abs=1e-6)


def test_zero_error_signed():
    assert figures.zero_error_lsb(131, 1) == 2
    assert figures.zero_error_lsb(125, -1) == -2


@pytest.mark.parametrize("values, expected", [([0.5, -3.0, 2.0], -3.0), ([-3.0, 0.5, 3.5], 3.5), ([3.5, -3.0], 3.5)])
def test_worst_keeps_sign_in_any_order(values, expected):
    assert figures.worst(values) == expected
    assert figures.worst(list(reversed(values))) == expected


@pytest.mark.parametrize("codes", [[], [10, 20], [1.5] * 9, [300] * 9, [-1] * 9, [float("nan")] * 9])
def test_garbled_codes_fail(codes):
    with pytest.raises(figures.ReadingError):
        figures.fit_residual_lsb(NINE, codes)


def test_missing_values_fail():
    with pytest.raises(figures.ReadingError):
        figures.worst([])
    with pytest.raises(figures.ReadingError):
        figures.zero_error_lsb("128", 0)


def test_convert_log_is_read():
    from alctac import plots
    text = """conversions at tt:
  interval  0.000 ns  code 128
  interval -2.400 ns  code   8  error +0.00 LSB
  interval +2.400 ns  code 246  error -2.00 LSB
"""
    points = plots.read_log(text)
    assert points == [(0.0, 128, None), (-2.4, 8, 0.0), (2.4, 246, -2.0)]


def test_convert_log_without_conversions_fails():
    from alctac import plots
    with pytest.raises(figures.ReadingError):
        plots.read_log("ngspice: 5 runs\ninterval garbled\n")


def test_held_difference_in_lsb_of_the_reference_line():
    intervals = [-2.4, -1.2, 0.0, 1.2, 2.4]
    # 6.25 mV per 20 ps is 312.5 mV per ns
    reference = [0.3125 * value for value in intervals]
    other = [value + 0.003125 for value in reference]
    assert figures.held_difference_lsb(intervals, reference, other) == pytest.approx([0.5] * 5)
    assert figures.held_difference_lsb(intervals, other, reference) == pytest.approx([-0.5] * 5)
    doubled = [2 * value for value in reference]
    assert figures.held_difference_lsb(intervals, doubled, [value + 0.003125 for value in doubled]) == pytest.approx([0.25] * 5)


def test_held_difference_falling_or_garbled_raise():
    intervals = [-1.0, 0.0, 1.0]
    with pytest.raises(figures.ReadingError):
        figures.held_difference_lsb(intervals, [0.3, 0.0, -0.3], [0.3, 0.0, -0.3])
    with pytest.raises(figures.ReadingError):
        figures.held_difference_lsb(intervals, [-0.3, 0.0, 0.3], [-0.3, float("nan"), 0.3])
    with pytest.raises(figures.ReadingError):
        figures.held_difference_lsb(intervals, [-0.3, 0.0], [-0.3, 0.0, 0.3])


def test_falling_steps_counted_in_interval_order():
    intervals = [-0.2, -0.02, 0.0, 0.02, 0.2]
    assert figures.falling_steps(intervals, [118, 127, 128, 129, 138]) == 0
    assert figures.falling_steps(intervals, [118, 127, 127, 129, 138]) == 0
    assert figures.falling_steps(intervals, [118, 128, 127, 129, 138]) == 1
    assert figures.falling_steps(intervals[::-1], [138, 129, 128, 127, 118]) == 0
    assert figures.falling_steps(intervals, [138, 129, 128, 127, 118]) == 4
    with pytest.raises(figures.ReadingError):
        figures.falling_steps(intervals, [118, 127, 128, 129])
    with pytest.raises(figures.ReadingError):
        figures.falling_steps(intervals, [118, 127, 300, 129, 138])
