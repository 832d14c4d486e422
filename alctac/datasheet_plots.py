# ------------------------------------------------------------------------------
# datasheet_plots.py  Datasheet plots from a signoff run
# ------------------------------------------------------------------------------
"""Draws the datasheet's plots from the folder that a signoff run or sim left.

    python3 -m alctac.datasheet_plots RUN OUTDIR LABEL

RUN holds spec/values.csv and the command logs under spec/BENCH/CORNER/. The
copies that planted faults leave deeper in RUN are not read.
"""

import csv
import pathlib
import re
import sys
import tomllib

import numpy as np

from . import model, plots
from .figures import ReadingError

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
LIMITS = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "alctac.limits.toml"


def corner_temperatures(path=LIMITS):
    """Temperature in C of each corner of the locked limits."""
    try:
        corners = tomllib.loads(pathlib.Path(path).read_text())["corner"]
        return {corner["name"]: float(corner["temp"]) for corner in corners}
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise ReadingError(f"cannot read the corners of {path}: {error}") from None


def command_log(run, bench, corner):
    """The one command log of a bench at a corner, under RUN/spec."""
    log = pathlib.Path(run) / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise ReadingError(f"no {bench} log at {corner}: {log}")
    return log


def read_values(run):
    """Rows of spec/values.csv as (row, where, value)."""
    path = pathlib.Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise ReadingError(f"no values table: {path}")
    rows = []
    with open(path, newline="") as table:
        for record in csv.DictReader(table):
            try:
                rows.append((record["row"], record["where"], float(record["value"])))
            except (KeyError, TypeError, ValueError):
                raise ReadingError(f"{path}: unreadable line {record}") from None
    return rows


def value_at(rows, row, corner):
    """The one value of a row at a corner without samples."""
    values = [value for name, where, value in rows if name == row and where == corner]
    if len(values) != 1:
        raise ReadingError(f"expected one value of {row} at {corner}, found {len(values)}")
    return values[0]


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Transfer at every corner
# ------------------------------------------------------------------------------
def draw_transfer(run, path, label):
    plt = _pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 5), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    upper.plot([-2.4, 2.4], [8, 248], color="0.6", label="ideal, 20 ps per LSB")
    lower.axhspan(-2, 2, color="0.9")
    for corner in CORNERS:
        points = [point for point in plots.read_log(command_log(run, "convert", corner).read_text()) if point[2] is not None]
        intervals = [interval for interval, _, _ in points]
        upper.plot(intervals, [code for _, code, _ in points], "o", markersize=4, label=corner)
        lower.plot(intervals, [error for _, _, error in points], "o-", markersize=3)
    upper.set_ylabel("code")
    upper.legend(loc="upper left", fontsize=8)
    upper.set_title(label, fontsize=9)
    lower.set_ylim(-9, 9)
    lower.set_ylabel("from the 27 C line (LSB)")
    lower.set_xlabel("t_ls - t_hs (ns)")
    save(plt, figure, path)


# ------------------------------------------------------------------------------
# Trimmed LSB against temperature
# ------------------------------------------------------------------------------
def lsb_points(rows, temperatures):
    """(corner, temperature C, trimmed LSB error %) of the lsb_drift row."""
    return [(corner, temperatures[corner], value_at(rows, "lsb_drift", corner)) for corner in CORNERS]


def draw_lsb(run, path, label):
    plt = _pyplot()
    points = lsb_points(read_values(run), corner_temperatures())
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    axes.axhspan(-8, 8, color="0.93", label="limit")
    axes.axhspan(-4, 4, color="0.85", label="stretch")
    for corner, temperature, error in points:
        axes.plot(temperature, error, "o")
        axes.annotate(corner, (temperature, error), textcoords="offset points", xytext=(6, -3), fontsize=8)
    axes.set_xlim(-60, 150)
    axes.set_ylim(-10, 10)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("trimmed LSB error (%)")
    axes.set_title(label, fontsize=9)
    axes.legend(loc="lower right", fontsize=8)
    save(plt, figure, path)


# ------------------------------------------------------------------------------
# Model: INL, DNL and precision
# ------------------------------------------------------------------------------
TRIM_LINE = re.compile(r"^model trim at .*: trim_cint (\d+), trim_offset (-?\d+),", re.MULTILINE)
NOISE_SEED = 20261222
NOISE_DRAWS = 400


def model_die(run, corner):
    """The model die that the model bench fitted at a corner, with its trim codes."""
    log = command_log(run, "model", corner)
    trims = TRIM_LINE.findall(log.read_text())
    if len(trims) != 1:
        raise ReadingError(f"{log}: expected one model trim line, found {len(trims)}")
    try:
        text = (log.parent / "die_corner.json").read_text()
    except OSError as error:
        raise ReadingError(f"cannot read the model die at {corner}: {error}") from None
    return model.load_die(text), int(trims[0][0]), int(trims[0][1])


def code_spread(die, trim_cint, trim_offset, intervals, draws=NOISE_DRAWS, seed=NOISE_SEED):
    """(analog precision, standard deviation of the codes) in LSB at each interval, from draws of the noise of
    equation (5) of the model."""
    rng = np.random.default_rng(seed)
    sigma = die.noise_volts(trim_cint)
    analog = np.full(len(intervals), sigma / die.lsb_volts)
    spread = []
    for interval in intervals:
        noise = rng.normal(0.0, sigma, draws)
        codes = die.codes(np.full(draws, interval), trim_cint, trim_offset, noise)
        spread.append(float(np.std(codes)))
    return analog, np.array(spread)


def draw_linearity(run, path, label):
    plt = _pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 5), sharex=True)
    for corner in CORNERS:
        die, trim_cint, trim_offset = model_die(run, corner)
        inl, dnl, _, _ = model.linearity(*model.transfer(die, trim_cint, trim_offset))
        upper.plot(list(inl), list(inl.values()), linewidth=0.8, label=corner)
        lower.plot(list(dnl), list(dnl.values()), linewidth=0.8)
    upper.axhspan(-2, 2, color="0.93")
    upper.set_ylim(-2.5, 2.5)
    upper.set_ylabel("INL (LSB)")
    upper.legend(loc="upper left", fontsize=8, ncol=2)
    upper.set_title(label, fontsize=9)
    lower.axhspan(-0.5, 0.5, color="0.93")
    lower.set_ylim(-0.6, 0.6)
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code")
    save(plt, figure, path)


def draw_precision(run, path, label):
    plt = _pyplot()
    intervals = np.linspace(-2.4, 2.4, 97)
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        die, trim_cint, trim_offset = model_die(run, corner)
        analog, spread = code_spread(die, trim_cint, trim_offset, intervals)
        line, = axes.plot(intervals, analog, linewidth=1.2, label=f"{corner}, analog")
        axes.plot(intervals, spread, ".", markersize=3, color=line.get_color())
    axes.axhline(0.6, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_ylim(0, 0.8)
    axes.set_xlabel("t_ls - t_hs (ns)")
    axes.set_ylabel("standard deviation (LSB)")
    axes.set_title(label, fontsize=9)
    axes.legend(loc="lower right", fontsize=7, ncol=2)
    save(plt, figure, path)


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m alctac.datasheet_plots RUN OUTDIR LABEL", file=sys.stderr)
        return 2
    run, out, label = argv[1], pathlib.Path(argv[2]), argv[3]
    out.mkdir(parents=True, exist_ok=True)
    draw_transfer(run, out / "transfer_corners.png", f"Transfer after the trim at 27 C, {label}")
    draw_lsb(run, out / "lsb_temperature.png", f"Trimmed LSB at each corner, {label}")
    draw_linearity(run, out / "model_linearity.png", f"INL and DNL of the model at each corner, {label}")
    draw_precision(run, out / "model_precision.png", f"Model precision, lines analog, dots of the codes, {label}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
