# ------------------------------------------------------------------------------
# test_datasheet_plots.py  Datasheet plots from a made-up run folder
# ------------------------------------------------------------------------------
import pytest

from alctac import datasheet_plots
from alctac.figures import ReadingError

HEADER = "row,where,value,unit,netlist\n"
DRIFT = {"tt": -0.77, "slow_hot": 6.07, "slow_cold": -1.48, "fast_cold": -2.76}


def convert_log(offset):
    lines = ["conversions at this corner:", "  interval  0.000 ns  code 128"]
    for step in range(9):
        interval = -2.4 + 0.6 * step
        lines.append(f"  interval {interval:+.3f} ns  code {128 + round(interval * 50) + offset:3d}  error {offset:+.2f} LSB")
    return "\n".join(lines) + "\n"


def make_run(root, drift=DRIFT, extra=""):
    spec = root / "spec"
    spec.mkdir(parents=True)
    lines = [f"lsb_drift,{corner},{value},%,extracted" for corner, value in drift.items()]
    (spec / "values.csv").write_text(HEADER + "\n".join(lines) + "\n" + extra)
    for index, corner in enumerate(datasheet_plots.CORNERS):
        (spec / "convert" / corner).mkdir(parents=True)
        (spec / "convert" / corner / "command.log").write_text(convert_log(index - 1))
    return root


def test_lsb_points_follow_their_corners(tmp_path):
    rows = datasheet_plots.read_values(make_run(tmp_path))
    points = datasheet_plots.lsb_points(rows, {"tt": 27, "slow_hot": 125, "slow_cold": -40, "fast_cold": -40})
    assert points[1] == ("slow_hot", 125, 6.07)
    assert points[2] == ("slow_cold", -40, -1.48)


def test_corner_temperatures_from_the_limits():
    temperatures = datasheet_plots.corner_temperatures()
    assert temperatures["slow_hot"] == 125 and temperatures["slow_cold"] == -40 and temperatures["tt"] == 27


def test_missing_or_repeated_value_fails(tmp_path):
    rows = datasheet_plots.read_values(make_run(tmp_path / "a", drift={"tt": 1.0}))
    with pytest.raises(ReadingError):
        datasheet_plots.value_at(rows, "lsb_drift", "slow_hot")
    rows = datasheet_plots.read_values(make_run(tmp_path / "b", extra="lsb_drift,tt,2.0,%,extracted\n"))
    with pytest.raises(ReadingError):
        datasheet_plots.value_at(rows, "lsb_drift", "tt")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ReadingError):
        datasheet_plots.read_values(make_run(tmp_path, extra="lsb_drift,tt,six,%,extracted\n"))


def test_fault_copies_are_not_read(tmp_path):
    run = make_run(tmp_path)
    copy = make_run(run / "faults" / "slip" / "run", drift={"tt": 99.0})
    rows = datasheet_plots.read_values(run)
    assert datasheet_plots.value_at(rows, "lsb_drift", "tt") == -0.77
    assert datasheet_plots.command_log(run, "convert", "tt") == run / "spec" / "convert" / "tt" / "command.log"
    assert copy != run


def test_missing_log_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "convert" / "slow_cold" / "command.log").unlink()
    with pytest.raises(ReadingError):
        datasheet_plots.draw_transfer(run, tmp_path / "transfer.png", "test")




# ------------------------------------------------------------------------------
# Model plots
# ------------------------------------------------------------------------------
from test_model import LSB_V, ideal_die  # noqa: E402


def add_model(run, corner, die, trim_line="model trim at 27 C and 1.8 V: trim_cint 13, trim_offset -2, offset word 0"):
    folder = run / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"model parameters at {corner}:\n{trim_line}\ninl_lsb = 0.3\n")
    if die is not None:
        (folder / "die_corner.json").write_text(die.to_json())
    return folder


def test_model_die_and_its_trim(tmp_path):
    add_model(tmp_path, "tt", ideal_die())
    die, trim_cint, trim_offset = datasheet_plots.model_die(tmp_path, "tt")
    assert (trim_cint, trim_offset) == (13, -2)
    assert die.lsb_volts == pytest.approx(LSB_V)


def test_model_die_without_trim_or_parameters_fails(tmp_path):
    add_model(tmp_path / "a", "tt", ideal_die(), trim_line="model trim failed")
    with pytest.raises(ReadingError):
        datasheet_plots.model_die(tmp_path / "a", "tt")
    add_model(tmp_path / "b", "tt", None)
    with pytest.raises(ReadingError):
        datasheet_plots.model_die(tmp_path / "b", "tt")


def test_code_spread_without_noise_is_zero():
    analog, spread = datasheet_plots.code_spread(ideal_die(), 16, 0, [-1.0, 0.013, 2.0])
    assert list(analog) == [0, 0, 0] and list(spread) == [0, 0, 0]


def test_code_spread_of_half_an_lsb():
    die = ideal_die(sigma_comparator=0.5 * LSB_V)
    intervals = [-2.0, -0.51, 0.0, 0.37, 1.99]
    analog, spread = datasheet_plots.code_spread(die, 16, 0, intervals)
    assert analog == pytest.approx([0.5] * 5)
    # noise of 0.5 LSB and the quantization's 0.29 LSB add in power, 0.58 LSB
    assert 0.5 < spread.mean() < 0.66


def test_plots_written(tmp_path):
    run = make_run(tmp_path / "run")
    for corner in datasheet_plots.CORNERS:
        add_model(run, corner, ideal_die(sigma_comparator=0.3 * LSB_V))
    assert datasheet_plots.main(["x", str(run), str(tmp_path / "out"), "test"]) == 0
    for name in ("transfer_corners", "lsb_temperature", "model_linearity", "model_precision"):
        assert (tmp_path / "out" / f"{name}.png").stat().st_size > 1000
