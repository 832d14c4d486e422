# ------------------------------------------------------------------------------
# test_power.py  Logic power estimate and the power deck's figure
# ------------------------------------------------------------------------------
import pathlib

import pytest

from alctac import benches, logic_power
from alctac.figures import ReadingError

CASES = pathlib.Path(__file__).parent / "cases"


def test_flip_flops_counted_from_the_statistics():
    assert logic_power.flip_flops((CASES / "yosys_stat.txt").read_text()) == 43


def test_only_the_last_statistics_count():
    text = (CASES / "yosys_stat.txt").read_text()
    earlier = text.replace("24   $_DFFE_PN0P_", "99   $_DFFE_PN0P_")
    assert logic_power.flip_flops(earlier + "\n" + text) == 43


@pytest.mark.parametrize("text", ["", "3. Printing statistics.\n\n      9   $_AND_\n", "no statistics here\n 24   $_DFF_PN0_\n"])
def test_no_flip_flops_raise(text):
    with pytest.raises(ReadingError):
        logic_power.flip_flops(text)


def test_power_scales_with_flops_and_clock():
    one = logic_power.power_mw(1)
    assert one == pytest.approx(2 * 0.04656 * 50e6 * 1e-12 * 1e3, rel=1e-3)
    assert logic_power.power_mw(43) == pytest.approx(43 * one)
    assert logic_power.power_mw(43, clock_hz=25e6) == pytest.approx(43 * one / 2)
    with pytest.raises(ReadingError):
        logic_power.power_mw(0)


def test_sar_ctrl_synthesises_to_flip_flops():
    flops = logic_power.synthesise([benches.ROOT / "rtl" / "sar_ctrl.sv"], "sar_ctrl")
    assert 20 <= flops <= 100


def test_named_value_read_once(tmp_path):
    path = tmp_path / "power.txt"
    path.write_text("analog_power_mw 3.25\n")
    assert benches.read_named(path, "analog_power_mw") == pytest.approx(3.25)


@pytest.mark.parametrize("text", ["", "analog_power_mw\n", "analog_power_mw abc\n", "analog_power_mw nan\n",
                                  "analog_power_mw 1\nanalog_power_mw 2\n", "power_mw 3.2\n"])
def test_named_value_missing_or_garbled_raise(tmp_path, text):
    path = tmp_path / "power.txt"
    path.write_text(text)
    with pytest.raises(ReadingError):
        benches.read_named(path, "analog_power_mw")


def test_named_value_file_missing_raises(tmp_path):
    with pytest.raises(ReadingError):
        benches.read_named(tmp_path / "power.txt", "analog_power_mw")
