# ------------------------------------------------------------------------------
# model_mc.py  Fixed-seed Monte Carlo of the error model
# ------------------------------------------------------------------------------
"""Offset, clipping yield and precision of the model over many dies.

    python3 -m alctac.model_mc RUN_FOLDER [RUN_FOLDER ...]

Each run folder is that of one model bench (signoff sim ... model --corner C),
which holds the fitted dies (die_corner.json, die_trim.json) and the header
and netlist of its simulations. The first folder's header and netlist run the
offset deck (the zero interval through the timing block, level shifters, Gm
cell, integrator and bias, with the CDAC and comparator as load), the CDAC
deck and the comparator deck at 27 C and 1.8 V, without mismatch and with
the kit's mismatch at fixed seeds. The spread of the held output and of the
top-plate offset (comparator threshold less the CDAC's sampling offset)
against the run without mismatch sets the offset of each die. Each deck
draws its own mismatch, so a seed is not one die across the decks and only
the spreads are used. The CDAC units get the kit's MIM mismatch, 0.47 % over
sqrt(area in um2).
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
# 2 um x 2 um units
MIM_SIGMA = 4.7e-3 / 2.0
UNITS = (1, 2, 4, 1, 2, 4, 8, 16)
# o0 to o4 behind the bridge, o5 four units on the top plates
OFFSET_UNITS = (1, 2, 4, 8, 16, 4)
MISMATCH_BENCHES = ("model_offset", "model_cdac", "model_comparator")
EDGE_NS = 2.4
NOISE_DRAWS = 2000
WORKERS = 2


def unit_scale(rng, units):
    """Relative weight of each bit from its own unit draws on both sides, for its count of units per side."""
    return np.array([1 + rng.normal(0, MIM_SIGMA / math.sqrt(2 * count)) for count in units])


def draw(die, rng, front, comparator):
    """A die with its own offsets (V at the held output, V at the top plates) and CDAC draw."""
    return dataclasses.replace(
        die, v_offset=die.v_offset + front, threshold=die.threshold + comparator,
        weights=tuple(np.array(die.weights) * unit_scale(rng, UNITS)),
        offset_weights=tuple(np.array(die.offset_weights) * unit_scale(rng, OFFSET_UNITS)))


def seeded_header(header_text, seed):
    """The signoff header with mismatch on and its own seed."""
    switch = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", header_text)
    seeded = re.subn(r"(?m)^(\.option.*\bseed=)\d+", lambda match: f"{match[1]}{seed}", switch[0])
    if switch[1] != 1 or seeded[1] != 1:
        raise ReadingError("the header has no MC_MM_SWITCH=0 line or no seed option")
    return seeded[0]


def mismatch_offsets(folder, seeds=SEEDS):
    """Offsets at 27 C and 1.8 V against the run without mismatch, one for each seed.

    Returns the held output at the zero interval (V) and the top-plate
    offset (V) as arrays, and the CPU seconds.
    """
    folder = pathlib.Path(folder).resolve()
    header_text, netlist = (folder / "header.spice").read_text(), folder / "cells.spice"

    # the CDAC and the comparator sample at the common mode of the bench's own bias run at 27 C
    bias = folder / ("trim" if (folder / "trim").is_dir() else "corner") / "model_gm" / "run.log"
    (v_cm,) = model_bench.need(model_bench.read_figures(bias.read_text()), "v_cm")

    # ngspice needs the settings that signoff gave the bench (the kit's models
    # fail without its compatibility mode), which it keeps above the run folder.
    settings = next((parent / "spice" / ".spiceinit" for parent in folder.parents if (parent / "spice" / ".spiceinit").exists()), None)
    if settings is None:
        raise ReadingError(f"no spice/.spiceinit above {folder}")
    jobs = {}
    for seed in [None, *seeds]:
        header = folder / "mismatch" / f"header_{seed or 'nominal'}.spice"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text(header_text if seed is None else seeded_header(header_text, seed))
        for bench in MISMATCH_BENCHES:
            run = folder / "mismatch" / f"{bench}_{seed or 'nominal'}"
            run.mkdir(parents=True, exist_ok=True)
            shutil.copy(settings, run / ".spiceinit")
            params = {"vcm": v_cm} if bench in ("model_cdac", "model_comparator") else None
            text = model_bench.deck_text(bench + ".sp", header, netlist, 1.8, 27, params=params)
            jobs[(bench, seed)] = (run, text)
    results, seconds = model_bench.simulate_all(jobs, workers=WORKERS)
    offsets = {seed: read_offsets(results, seed) for seed in [None, *seeds]}
    nominal = np.array(offsets[None])
    front, comparator = (np.array([offsets[seed] for seed in seeds]) - nominal).T
    return front, comparator, seconds


def read_offsets(results, seed):
    """(held output at zero in V, top-plate offset in V) of one seed's runs."""
    sweep = results[("model_offset", seed)].get("sweep", {})
    if list(sweep) != [(model_bench.INTEGRATOR_CODE, 0.0)]:
        raise ReadingError(f"the offset run of seed {seed} gave {sorted(sweep)}")
    (threshold,) = model_bench.need(results[("model_comparator", seed)], "threshold")
    (sample,) = model_bench.need(results[("model_cdac", seed)], "top_00")
    return sweep[(model_bench.INTEGRATOR_CODE, 0.0)][1], threshold - sample


def offset_lsb(die, front):
    """A held-output offset in codes at the reference trim code, before trim."""
    return front * (1 - die.leak_per_ns * die.hold_ns) * die.sample_gain / die.lsb_volts


def run(folder, front_sigma, comparator_sigma, dies=DIES, seed=SEED):
    """Figures of the Monte Carlo. The sigmas are in V at the held output and at the top plates."""
    folder = pathlib.Path(folder)
    corner = model.load_die((folder / "die_corner.json").read_text())
    trim_path = folder / "die_trim.json"
    at_trim = model.load_die(trim_path.read_text()) if trim_path.exists() else corner
    rng = np.random.default_rng(seed)
    offsets, trims, clipped, rejected, lsb_errors, precision = [], [], 0, 0, [], []
    for _ in range(dies):
        front, comparator = rng.normal(0, front_sigma), rng.normal(0, comparator_sigma)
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
        trims.append(result.trim_offset)
        ends = hot.codes(np.array([-EDGE_NS, EDGE_NS]), result.trim_cint, result.trim_offset)
        clipped += int(ends[0] <= 0 or ends[1] >= 255)
        slope = (hot.analog_code(2.0, result.trim_cint, result.trim_offset) - hot.analog_code(-2.0, result.trim_cint, result.trim_offset)) / 4.0
        lsb_errors.append((1000.0 / slope / LSB_PS - 1) * 100)
        noise = rng.normal(0, hot.noise_volts(result.trim_cint), NOISE_DRAWS)
        analog = hot.drive(2.0, result.trim_cint, result.trim_offset, noise) / hot.lsb_volts
        precision.append(float(np.std(analog)))
    return {
        "dies": dies, "offset_sigma_lsb": float(np.std(offsets)), "offset_mean_lsb": float(np.mean(offsets)),
        "trim_offset_sigma": float(np.std(trims)) if trims else float("nan"),
        "trim_offset_range": (min(trims), max(trims)) if trims else (0, 0),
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
    front, comparator, seconds = mismatch_offsets(first)
    front_lsb = offset_lsb(die, front)
    print(f"mismatch at 27 C and 1.8 V, seeds {SEEDS.start} to {SEEDS.stop - 1} against no mismatch ({seconds:.0f} CPU s):")
    print(f"  front end held output at zero: sigma {front.std(ddof=1) * 1e3:.3f} mV, {front_lsb.std(ddof=1):.2f} LSB "
          f"(mean {front_lsb.mean():+.2f}, {front_lsb.min():+.2f} to {front_lsb.max():+.2f} LSB)")
    print("  per seed (LSB): " + " ".join(f"{value:+.2f}" for value in front_lsb))
    top = comparator / die.lsb_volts
    print(f"  comparator threshold less CDAC sampling offset: sigma {top.std(ddof=1):.3f} LSB, mean {top.mean():+.3f} LSB")
    sigmas = front.std(ddof=1), comparator.std(ddof=1)
    for folder in argv[1:]:
        figures = run(folder, *sigmas)
        print(f"{folder}: {figures['dies']} dies, seed {SEED}")
        print(f"  offset before trim at 27 C: mean {figures['offset_mean_lsb']:+.2f} LSB, sigma {figures['offset_sigma_lsb']:.2f} LSB")
        print(f"  trim_offset of the dies that trim: sigma {figures['trim_offset_sigma']:.2f}, "
              f"{figures['trim_offset_range'][0]:+d} to {figures['trim_offset_range'][1]:+d}")
        print(f"  rejected by the trim {figures['rejected']}, clipped at +-{EDGE_NS} ns {figures['clipped']}, "
              f"yield {figures['yield_pct']:.1f} %")
        print(f"  trimmed LSB error {figures['lsb_error_pct'][0]:+.2f} to {figures['lsb_error_pct'][1]:+.2f} %")
        print(f"  precision at 2 ns {figures['precision_lsb'][0]:.3f} LSB rms mean, {figures['precision_lsb'][1]:.3f} worst")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
