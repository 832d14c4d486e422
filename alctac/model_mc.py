# ------------------------------------------------------------------------------
# model_mc.py  Fixed-seed Monte Carlo of the error model
# ------------------------------------------------------------------------------
"""Offset, clipping yield and precision of the model over many dies.

    python3 -m alctac.model_mc RUN_FOLDER [RUN_FOLDER ...]

Each run folder is that of one model bench (signoff sim ... model --corner C),
which holds the fitted dies (die_corner.json, die_trim.json) and the header
and netlist of its simulations. The first folder's header and netlist run the
Gm cell and comparator decks at 27 C and 1.8 V with the kit's mismatch at
fixed seeds, and the spread of their offsets in LSB, with the budget of the
architecture for the blocks not drawn here (OTA, CMFB, preset kT/C and
charge injection, 0.5 LSB), sets the offset of each die. The CDAC units get
the kit's MIM mismatch, 0.47 % over sqrt(area in um2).
"""

import dataclasses
import math
import pathlib
import re
import shutil
import sys

import numpy as np

from . import LSB_PS, model, model_bench, trim
from .figures import ReadingError

DIES = 1000
SEED = 20261222
SEEDS = range(1, 21)
UNDRAWN_LSB = 0.5
# 2 um x 2 um units
MIM_SIGMA = 4.7e-3 / 2.0
UNITS = (1, 2, 4, 1, 2, 4, 8, 16)
OFFSET_UNITS = tuple(2 ** bit for bit in range(model.OFFSET_BITS))
EDGE_NS = 2.4
NOISE_DRAWS = 2000


def unit_scale(rng, units):
    """Relative weight of each bit from its own unit draws on both sides, for its count of units per side."""
    return np.array([1 + rng.normal(0, MIM_SIGMA / math.sqrt(2 * count)) for count in units])


def draw(die, rng, front, comparator):
    """A die with its own offset and CDAC draw, the same on every corner."""
    signal = 0.5 * (die.gain_plus + die.gain_minus) * die.loop_share
    window = die.window(16) - die.gap_ns
    # an offset of x LSB at 20 ps is a static current of x * 20 ps / window of the signal
    static = front * LSB_PS * 1e-3 / window * signal
    return dataclasses.replace(
        die, i_static=die.i_static + static, i_plus=die.i_plus + static, i_minus=die.i_minus + static,
        threshold=die.threshold + comparator * die.lsb_volts,
        weights=tuple(np.array(die.weights) * unit_scale(rng, UNITS)),
        offset_weights=tuple(np.array(die.offset_weights) * unit_scale(rng, OFFSET_UNITS)))


def seeded_header(header_text, seed):
    """The signoff header with mismatch on and its own seed."""
    switch = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", header_text)
    seeded = re.subn(r"(?m)^(\.option.*\bseed=)\d+", lambda match: f"{match[1]}{seed}", switch[0])
    if switch[1] != 1 or seeded[1] != 1:
        raise ReadingError("the header has no MC_MM_SWITCH=0 line or no seed option")
    return seeded[0]


def mismatch_offsets(folder, die, seeds=SEEDS):
    """Offsets in LSB at 27 C and 1.8 V of the Gm cell and of the comparator, one for each seed."""
    folder = pathlib.Path(folder).resolve()
    header_text, netlist = (folder / "header.spice").read_text(), folder / "cells.spice"

    # ngspice needs the settings that signoff gave the bench (the kit's models
    # fail without its compatibility mode), which it keeps above the run folder.
    settings = next((parent / "spice" / ".spiceinit" for parent in folder.parents if (parent / "spice" / ".spiceinit").exists()), None)
    if settings is None:
        raise ReadingError(f"no spice/.spiceinit above {folder}")
    jobs = {}
    for seed in seeds:
        header = folder / "mismatch" / f"header_{seed}.spice"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text(seeded_header(header_text, seed))
        for bench in ("model_gm", "model_comparator"):
            run = folder / "mismatch" / f"{bench}_{seed}"
            run.mkdir(parents=True, exist_ok=True)
            shutil.copy(settings, run / ".spiceinit")
            jobs[(bench, seed)] = (run, model_bench.deck_text(bench + ".sp", header, netlist, 1.8, 27))
    results, seconds = model_bench.simulate_all(jobs)
    window = die.window(trim.START_CODE) - die.gap_ns
    front, comparator = [], []
    for seed in seeds:
        gm = results[("model_gm", seed)]
        i_plus, i_minus, i_hs, i_ls = model_bench.need(gm, "i_plus", "i_minus", "i_static_hs", "i_static_ls")
        signal = 0.5 * (i_plus - i_minus)
        # the static current over the window, in LSB of 20 ps
        front.append(0.5 * (i_hs + i_ls) / signal * window * 1000.0 / LSB_PS)
        comparator.append(model_bench.need(results[("model_comparator", seed)], "threshold")[0] / die.lsb_volts)
    return np.array(front), np.array(comparator), seconds


def run(folder, front_sigma, comparator_sigma, dies=DIES, seed=SEED):
    folder = pathlib.Path(folder)
    corner = model.load_die((folder / "die_corner.json").read_text())
    trim_path = folder / "die_trim.json"
    at_trim = model.load_die(trim_path.read_text()) if trim_path.exists() else corner
    rng = np.random.default_rng(seed)
    offsets, clipped, rejected, lsb_errors, precision = [], 0, 0, [], []
    for _ in range(dies):
        front, comparator = rng.normal(0, math.hypot(front_sigma, UNDRAWN_LSB)), rng.normal(0, comparator_sigma)
        state = rng.bit_generator.state
        hot = draw(corner, rng, front, comparator)
        rng.bit_generator.state = state
        cold = draw(at_trim, rng, front, comparator)
        offsets.append(cold.analog_code(0.0, trim.START_CODE, 0) - model.ZERO_CODE)
        try:
            result = trim.run(model.ModelTester(cold))
        except (trim.TrimRejected, ReadingError):
            rejected += 1
            continue
        ends = hot.codes(np.array([-EDGE_NS, EDGE_NS]), result.trim_cint, result.trim_offset)
        clipped += int(ends[0] <= 0 or ends[1] >= 255)
        slope = (hot.analog_code(2.0, result.trim_cint, result.trim_offset) - hot.analog_code(-2.0, result.trim_cint, result.trim_offset)) / 4.0
        lsb_errors.append((1000.0 / slope / LSB_PS - 1) * 100)
        noise = rng.normal(0, hot.noise_volts(result.trim_cint), NOISE_DRAWS)
        analog = hot.drive(2.0, result.trim_cint, result.trim_offset, noise) / hot.lsb_volts
        precision.append(float(np.std(analog)))
    return {
        "dies": dies, "offset_sigma_lsb": float(np.std(offsets)), "offset_mean_lsb": float(np.mean(offsets)),
        "rejected": rejected, "clipped": clipped, "yield_pct": 100.0 * (dies - rejected - clipped) / dies,
        "lsb_error_pct": (float(np.min(lsb_errors)), float(np.max(lsb_errors))),
        "precision_lsb": (float(np.mean(precision)), float(np.max(precision))),
    }


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m alctac.model_mc RUN_FOLDER [RUN_FOLDER ...]", file=sys.stderr)
        return 2
    first = pathlib.Path(argv[1])
    die = model.load_die(((first / "die_trim.json") if (first / "die_trim.json").exists() else (first / "die_corner.json")).read_text())
    front, comparator, seconds = mismatch_offsets(first, die)
    print(f"mismatch at 27 C and 1.8 V, seeds {SEEDS.start} to {SEEDS.stop - 1} ({seconds:.0f} CPU s):")
    print(f"  Gm cell static current over the window: mean {front.mean():+.2f} LSB, sigma {front.std(ddof=1):.2f} LSB, "
          f"{front.min():+.2f} to {front.max():+.2f} LSB")
    print(f"  comparator threshold: mean {comparator.mean():+.3f} LSB, sigma {comparator.std(ddof=1):.3f} LSB")
    front_sigma, comparator_sigma = front.std(ddof=1), comparator.std(ddof=1)
    print(f"  offset sigma used: {math.hypot(front_sigma, UNDRAWN_LSB):.2f} LSB front end (with {UNDRAWN_LSB} LSB undrawn), "
          f"{comparator_sigma:.2f} LSB comparator")
    for folder in argv[1:]:
        figures = run(folder, front_sigma, comparator_sigma)
        print(f"{folder}: {figures['dies']} dies, seed {SEED}")
        print(f"  offset before trim at 27 C: mean {figures['offset_mean_lsb']:+.2f} LSB, sigma {figures['offset_sigma_lsb']:.2f} LSB")
        print(f"  rejected by the trim {figures['rejected']}, clipped at +-{EDGE_NS} ns {figures['clipped']}, "
              f"yield {figures['yield_pct']:.1f} %")
        print(f"  trimmed LSB error {figures['lsb_error_pct'][0]:+.2f} to {figures['lsb_error_pct'][1]:+.2f} %")
        print(f"  precision at 2 ns {figures['precision_lsb'][0]:.3f} LSB rms mean, {figures['precision_lsb'][1]:.3f} worst")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
