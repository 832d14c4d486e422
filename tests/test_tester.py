# ------------------------------------------------------------------------------
# test_tester.py  Deck and pin reading of the ngspice tester
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from alctac import tester
from alctac.figures import ReadingError


def test_positive_interval_puts_hs_first():
    (hs, ls), = tester.edge_times([1.2])
    assert ls - hs == pytest.approx(1.2)
    (hs, ls), = tester.edge_times([-0.4])
    assert hs - ls == pytest.approx(0.4)


def test_pairs_on_the_period_grid():
    pairs = tester.edge_times([0.0, -2.4, 2.4])
    assert [min(pair) for pair in pairs] == pytest.approx([120.0, 370.0, 620.0])


def test_deck_sets_trim_bits_and_temperature():
    text = tester.deck([1.6, -1.6], 19, -3, "h.spice", "n.spice", 1.8, temp=27)
    assert ".temp 27" in text and ".param vdd=1.8" in text
    assert text.index('.include "h.spice"') < text.index(".temp 27") < text.index('.include "n.spice"')
    # 19 = 10011b in five bits, -3 = 111101b in six
    for bit, level in enumerate([1, 1, 0, 0, 1]):
        assert f"vtrim_cint{bit} trim_cint{bit}_src 0 {{{level} * vdd}}" in text
    for bit, level in enumerate([1, 0, 1, 1, 1, 1]):
        assert f"vtrim_offset{bit} trim_offset{bit}_src 0 {{{level} * vdd}}" in text
    assert "trim_offset4 trim_offset5 code0" in text


def test_deck_sets_the_offset_sign_bit():
    # +20 = 010100b and -20 = 101100b differ in the sign bit and below it
    positive = tester.deck([0.0], 12, 20, "h", "n", 1.8)
    negative = tester.deck([0.0], 12, -20, "h", "n", 1.8)
    for text, levels in ((positive, [0, 0, 1, 0, 1, 0]), (negative, [0, 0, 1, 1, 0, 1])):
        for bit, level in enumerate(levels):
            assert f"vtrim_offset{bit} trim_offset{bit}_src 0 {{{level} * vdd}}" in text


def test_deck_rejects_trim_out_of_range():
    with pytest.raises(ValueError):
        tester.deck([0.0], 32, 0, "h", "n", 1.8)
    with pytest.raises(ValueError):
        tester.deck([0.0], 0, 32, "h", "n", 1.8)
    with pytest.raises(ValueError):
        tester.deck([0.0], 0, -33, "h", "n", 1.8)
    tester.deck([0.0], 0, 31, "h", "n", 1.8)
    tester.deck([0.0], 0, -32, "h", "n", 1.8)


def write_pins(path, pulses, lost_at=None, vdd=1.8, columns=None):
    """Pin voltages with a valid pulse at each (time in ns, code)."""
    time = np.arange(0, 800e-9, 1e-9)
    levels = np.zeros((len(time), 10))
    for start, code in pulses:
        inside = (time >= start * 1e-9) & (time < (start + 20) * 1e-9)
        for bit in range(8):
            levels[inside, bit] = vdd * ((code >> bit) & 1)
        levels[inside, 8] = vdd
    if lost_at is not None:
        levels[(time >= lost_at * 1e-9) & (time < (lost_at + 20) * 1e-9), 9] = vdd
    table = np.column_stack([column for index in range(10) for column in (time, levels[:, index])])
    if columns:
        table = table[:, :columns]
    np.savetxt(path, table)
    return path


def test_codes_read_in_order(tmp_path):
    path = write_pins(tmp_path / "pins.txt", [(100, 8), (350, 128), (600, 248)])
    assert tester.read_pins(path, 3) == [8, 128, 248]


def test_single_bit_codes_are_not_swapped(tmp_path):
    path = write_pins(tmp_path / "pins.txt", [(100, 1), (350, 128)])
    assert tester.read_pins(path, 2) == [1, 128]


def test_lost_conversion_fails(tmp_path):
    path = write_pins(tmp_path / "pins.txt", [(100, 8)], lost_at=350)
    with pytest.raises(ReadingError, match="lost"):
        tester.read_pins(path, 2)


def test_missing_conversion_fails(tmp_path):
    path = write_pins(tmp_path / "pins.txt", [(100, 8)])
    with pytest.raises(ReadingError):
        tester.read_pins(path, 2)


def test_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(ReadingError):
        tester.read_pins(tmp_path / "absent.txt", 1)
    (tmp_path / "bad.txt").write_text("0 x y\n")
    with pytest.raises(ReadingError):
        tester.read_pins(tmp_path / "bad.txt", 1)
    with pytest.raises(ReadingError):
        tester.read_pins(write_pins(tmp_path / "short.txt", [(100, 8)], columns=12), 1)


def test_events_in_time_order(tmp_path):
    path = write_pins(tmp_path / "pins.txt", [(100, 130), (600, 90)], lost_at=350)
    assert tester.read_events(path) == [("valid", 130), ("lost", None), ("valid", 90)]


def test_deck_leaves_out_a_missing_edge():
    text = tester.deck([], 12, 0, "h", "n", 1.8, pairs=[(120.0, None), (370.0, 370.0)])
    hs = next(line for line in text.split("\n") if line.startswith("vhs"))
    ls = next(line for line in text.split("\n") if line.startswith("vls"))
    assert hs.count("120.000000n") == 1 and "370.000000n" in hs
    assert "120.000000n" not in ls and "370.000000n" in ls


def test_small_shim_reversal_is_counted_not_failed():
    text = "x\nError: time reversal (9.67139e-07->9.671379002e-07) in Icarus Shim VPI!\ny\n"
    failed, reversals = tester.log_errors(text)
    assert failed == []
    assert reversals == [pytest.approx(1.0998e-12, rel=1e-3)]


def test_large_or_forward_shim_reversal_fails():
    large = "Error: time reversal (9.67139e-07->9.67089e-07) in Icarus Shim VPI!"
    backwards = "Error: time reversal (9.67000e-07->9.67139e-07) in Icarus Shim VPI!"
    assert tester.log_errors(large)[0] == [large]
    assert tester.log_errors(backwards)[0] == [backwards]


def test_other_errors_fail():
    failed, _ = tester.log_errors("Error: unknown subckt: x1\nTimestep too small; time = 1e-9\nok\n")
    assert len(failed) == 2


def test_unloaded_logic_fails():
    line = "Instance: asar   Message: Warning: mismatched XSPICE/co-simulator input counts: 11/0."
    assert tester.log_errors(line)[0] == [line.strip()]


def test_deck_step_limit_options_and_held_outputs():
    plain = tester.deck([1.0], 12, 0, "h", "n", 1.8)
    assert f"0 {tester.TMAX_NS}n" in plain and "held.txt" not in plain and ".options reltol" not in plain
    fine = tester.deck([1.0], 12, 0, "h", "n", 1.8, tmax_ns=0.02, options="reltol=1e-4", held=True)
    assert "0 0.02n" in fine and ".options reltol=1e-4" in fine
    assert "wrdata held.txt v(xdut.outp) v(xdut.outn)" in fine


def write_held(path, first_edges_ns, levels_mv, after_ns=30.0):
    """outp and outn that hold +-level/2 from 10 ns after each first edge."""
    time = np.arange(0, 900e-9, 0.1e-9)
    difference = np.zeros(len(time))
    for edge, level in zip(first_edges_ns, levels_mv):
        difference[(time >= (edge + 10) * 1e-9) & (time < (edge + 100) * 1e-9)] = level * 1e-3
    outp, outn = 0.9 + difference / 2, 0.9 - difference / 2
    np.savetxt(path, np.column_stack([time, outp, time, outn]))
    return path


def test_held_outputs_read_after_each_first_edge(tmp_path):
    edges = [120.0, 370.0, 620.0]
    path = write_held(tmp_path / "held.txt", edges, [-300.0, 5.0, 420.0])
    assert tester.read_held(path, edges) == pytest.approx([-0.300, 0.005, 0.420])


def test_held_outputs_short_or_garbled_raise(tmp_path):
    path = write_held(tmp_path / "held.txt", [120.0], [100.0])
    with pytest.raises(ReadingError):
        tester.read_held(path, [120.0, 900.0])
    (tmp_path / "bad.txt").write_text("0 0.9 0 0.9\n1e-9 x 1e-9 0.9\n")
    with pytest.raises(ReadingError):
        tester.read_held(tmp_path / "bad.txt", [0.0], after_ns=0.5)
    np.savetxt(tmp_path / "narrow.txt", np.column_stack([np.arange(10) * 1e-9, np.zeros(10)]))
    with pytest.raises(ReadingError):
        tester.read_held(tmp_path / "narrow.txt", [0.0], after_ns=1.0)
    with pytest.raises(ReadingError):
        tester.read_held(tmp_path / "missing.txt", [0.0])
