# ------------------------------------------------------------------------------
# test_wakeup.py  Wake-up time from the conversions of a power-up
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from alctac import tester, wakeup
from alctac.figures import ReadingError

EDGES = wakeup.first_edges(1000.0, 0, 5)


def valid(index, code, delay_ns=200.0):
    return ((1120.0 + index * 250.0 + delay_ns) * 1e-9, "valid", code)


def test_pairs_on_the_grid_after_ready():
    assert EDGES == pytest.approx([1120.0, 1370.0, 1620.0, 1870.0, 2120.0])
    assert wakeup.first_edges(1000.0, 8, 2) == pytest.approx([3120.0, 3370.0])


def test_wakes_at_the_first_of_the_good_tail():
    events = [valid(0, 40), valid(1, 203), valid(2, 207), valid(3, 208), valid(4, 206)]
    assert wakeup.wake_index(EDGES, events, 208) == 2
    # a code 3 LSB off after good ones moves the wake-up past it
    edges = wakeup.first_edges(1000.0, 0, 6)
    events = [valid(0, 40), valid(1, 208), valid(2, 211), valid(3, 208), valid(4, 206), valid(5, 209)]
    assert wakeup.wake_index(edges, events, 208) == 3


def test_tolerance_is_two_lsb_either_side():
    events = [valid(index, 210) for index in range(5)]
    assert wakeup.wake_index(EDGES, events, 208) == 0
    events = [valid(index, 206) for index in range(5)]
    assert wakeup.wake_index(EDGES, events, 208) == 0
    events[0] = valid(0, 205)
    assert wakeup.wake_index(EDGES, events, 208) == 1
    events[1] = valid(1, 211)
    assert wakeup.wake_index(EDGES, events, 208) == 2


def test_order_of_bad_and_good_decides():
    early_bad = [valid(0, 100)] + [valid(index, 208) for index in range(1, 5)]
    late_bad = [valid(index, 208) for index in range(4)] + [valid(4, 100)]
    assert wakeup.wake_index(EDGES, early_bad, 208) == 1
    assert wakeup.wake_index(EDGES, late_bad, 208) is None


def test_missing_lost_or_double_conversion_is_not_good():
    good = [valid(index, 208) for index in range(5)]
    missing = good[:2] + good[3:]
    assert wakeup.wake_index(EDGES, missing, 208) == 3
    lost = good[:2] + [((EDGES[2] + 200) * 1e-9, "lost", None)] + good[3:]
    assert wakeup.wake_index(EDGES, lost, 208) == 3
    double = good[:2] + [valid(2, 208, 100.0)] + good[2:]
    assert wakeup.wake_index(EDGES, double, 208) == 3


def test_a_short_good_tail_has_not_woken():
    events = [valid(index, 100) for index in range(4)] + [valid(4, 208)]
    assert wakeup.wake_index(EDGES, events, 208) is None
    assert wakeup.wake_index(EDGES, [], 208) is None


def test_events_before_the_first_pair_are_kept_apart():
    events = [(100e-9, "valid", 12)] + [valid(index, 208) for index in range(5)]
    early, groups = wakeup.by_pair(EDGES, events)
    assert early == [(100e-9, "valid", 12)] and all(len(group) == 1 for group in groups)
    assert wakeup.wake_index(EDGES, events, 208) == 0


def test_garbled_inputs_fail():
    with pytest.raises(ReadingError):
        wakeup.by_pair([], [])
    with pytest.raises(ReadingError):
        wakeup.by_pair([2000.0, 1000.0], [])
    with pytest.raises(ReadingError):
        wakeup.by_pair(EDGES, [("valid", 208)])


def test_supply_before_reads_the_window(tmp_path):
    time = np.linspace(0, 4e-6, 401)
    current = np.where(time < 3e-6, -2e-6, -1.2e-3)
    bias = np.where(time < 3e-6, 0.01, 0.7)
    path = tmp_path / "supply.txt"
    np.savetxt(path, np.column_stack([time, current, time, bias]))
    amps, volts = wakeup.supply_before(path, 3000.0 - 1.0)
    assert amps == pytest.approx(2.0) and volts == pytest.approx(0.01)
    amps, volts = wakeup.supply_before(path, 4000.0)
    assert amps == pytest.approx(1200.0) and volts == pytest.approx(0.7)


@pytest.mark.parametrize("text", ["", "0 1 2\n1 2 3\n", "0 1 0 nan\n1 1 1 1\n"])
def test_supply_file_garbled_fails(tmp_path, text):
    path = tmp_path / "supply.txt"
    path.write_text(text)
    with pytest.raises(ReadingError):
        wakeup.supply_before(path, 1.0)
    with pytest.raises(ReadingError):
        wakeup.supply_before(tmp_path / "missing.txt", 1.0)


# ------------------------------------------------------------------------------
# Power-up deck and timed events of the tester
# ------------------------------------------------------------------------------
def lines_of(text, start):
    return [line for line in text.split("\n") if line.startswith(start)]


def test_plain_deck_keeps_steady_supplies():
    text = tester.deck([1.6], 12, 0, "h", "n", 1.8)
    assert lines_of(text, "vdd ") == ["vdd      vdd_src 0 {vdd}"]
    assert lines_of(text, "iibias") == ["iibias   vdd ibias_src {ibias}"]
    assert "pwl(0 0 30.0n 0 30.05n {vdd})" in lines_of(text, "vrst")[0]
    assert "supply.txt" not in text and "pwl" not in lines_of(text, "vtrim_cint2")[0]


def test_power_up_ramps_supply_and_ties_and_releases_reset_after_ready():
    pairs = [(1064.0, 1065.6)]
    text = tester.deck([], 12, -3, "h", "n", 1.8, pairs=pairs, power_up=tester.PowerUp(1000.0, 944.0))
    assert lines_of(text, "vdd ") == ["vdd      vdd_src 0 pwl(0 0 1000.0n {vdd})"]
    assert lines_of(text, "iibias") == ["iibias   vdd ibias_src {ibias}"]
    assert "pwl(0 0 974.0n 0 974.05n {vdd})" in lines_of(text, "vrst")[0]
    # 12 = 01100b, -3 = 11101b
    assert lines_of(text, "vtrim_cint2")[0].endswith("pwl(0 0 1000.0n {1 * vdd})")
    assert lines_of(text, "vtrim_cint0")[0].endswith("pwl(0 0 1000.0n {0 * vdd})")
    assert lines_of(text, "vtrim_offset1")[0].endswith("pwl(0 0 1000.0n {0 * vdd})")
    assert "wrdata supply.txt i(vdd) v(xdut.vbn_gm)" in text


def test_late_ibias_arrives_in_10_ns():
    text = tester.deck([], 12, 0, "h", "n", 1.7, pairs=[(3120.0, 3121.6)], power_up=tester.PowerUp(1000.0, 1000.0, 3000.0))
    assert lines_of(text, "iibias") == ["iibias   vdd ibias_src pwl(0 0 3000.0n 0 3010.0n {ibias})"]
    assert "pwl(0 0 1030.0n 0 1030.05n {vdd})" in lines_of(text, "vrst")[0]


def test_timed_events_keep_their_rise_times(tmp_path):
    time = np.arange(0, 800e-9, 1e-9)
    levels = np.zeros((len(time), 10))
    for start, code in ((300, 208), (100, 5)):
        inside = (time >= start * 1e-9) & (time < (start + 20) * 1e-9)
        for bit in range(8):
            levels[inside, bit] = 1.8 * ((code >> bit) & 1)
        levels[inside, 8] = 1.8
    levels[(time >= 550e-9) & (time < 570e-9), 9] = 1.8
    np.savetxt(tmp_path / "pins.txt", np.column_stack([column for index in range(10) for column in (time, levels[:, index])]))
    events = tester.read_timed_events(tmp_path / "pins.txt")
    assert [(round(t * 1e9), kind, code) for t, kind, code in events] == [(100, "valid", 5), (300, "valid", 208), (550, "lost", None)]
