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


def test_missing_log_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "convert" / "slow_cold" / "command.log").unlink()
    with pytest.raises(ReadingError):
        datasheet_plots.draw_transfer(run, tmp_path / "transfer.png", "test")


def test_plots_written(tmp_path):
    run = make_run(tmp_path / "run")
    assert datasheet_plots.main(["x", str(run), str(tmp_path / "out"), "test"]) == 0
    assert (tmp_path / "out" / "transfer_corners.png").stat().st_size > 1000
    assert (tmp_path / "out" / "lsb_temperature.png").stat().st_size > 1000
