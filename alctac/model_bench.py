# ------------------------------------------------------------------------------
# model_bench.py  Block simulations, model fit and agreement bench
# ------------------------------------------------------------------------------
"""The model bench. Run from the project root with the SIGNOFF_* variables set.

    python3 -m alctac.model_bench
"""

import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from . import LSB_PS, model, trim
from .figures import ReadingError
from .tester import ROOT, NgspiceTester, SimulationError, log_errors

COMPOSITION = ("integrator",)
INCLUDE = re.compile(r"^\.include\s+\.\./circuits/(\w+)\.sp\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\.param\s+(\w+)\s*=", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([a-z_][\w.]*)\s*=\s*({NUMBER})\s*(?:$|\s)", re.IGNORECASE)
SWEEP = re.compile(rf"^sweep_point code (\d+) interval ({NUMBER}) charge ({NUMBER}) held ({NUMBER})\s*$")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def deck_text(bench, header, netlist, vdd=None, temp=None, root=ROOT, params=None):
    """A block deck of benches/ on the signoff header and netlist, at an optional supply and temperature.

    params sets the value of the deck's own .param lines of those names.
    """
    body = (root / "benches" / bench).read_text().split("\n")
    title, lines = body[0], []
    params = dict(params or {})
    for line in body[1:]:
        match = INCLUDE.match(line)
        setting = PARAM.match(line)
        if setting and setting[1] in params:
            lines.append(f".param {setting[1]} = {params.pop(setting[1]):.6g}")
        elif not match:
            lines.append(line)
        elif match[1] in COMPOSITION:
            lines.append(f'.include "{root / "circuits" / (match[1] + ".sp")}"')
    settings = []
    if temp is not None:
        settings.append(f".temp {temp}")
    if vdd is not None:
        settings.append(f".param vdd={vdd}")
    if params:
        raise ReadingError(f"{bench} has no .param line for {', '.join(params)}")
    head = [title, f'.include "{header}"'] + settings + [f'.include "{netlist}"']
    return "\n".join(head + lines) + "\n"


def read_figures(text):
    """Every 'name = number' line of an ngspice log, the last one of each name."""
    values = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def read_sweep(text):
    """{(trim code, interval in ns): (charge, held output)} of the sweep_point lines of an ngspice log."""
    points = {}
    for line in text.split("\n"):
        if not line.startswith("sweep_point"):
            continue
        match = SWEEP.match(line.rstrip())
        if not match:
            raise ReadingError(f"garbled sweep line: {line.strip()}")
        key = (int(match[1]), round(float(match[2]), 6))
        if key in points:
            raise ReadingError(f"sweep point {key} appears twice")
        points[key] = (float(match[3]), float(match[4]))
    return points


def simulate(folder, text):
    """Runs one deck in its own folder. Returns (figures, CPU seconds)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    # Each run is waited for by its own pid, so that its CPU time is its own
    # when several run at once.
    with open(folder / "run.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / "run.log").read_text()
    failed, _ = log_errors(log)
    failed += [line.strip() for line in log.split("\n") if "failed" in line.lower() and "meas" in line.lower()]
    if process.returncode != 0 or failed:
        raise SimulationError(f"ngspice failed in {folder}: {failed[:2] or process.returncode}")
    figures = read_figures(log)
    sweep = read_sweep(log)
    if sweep:
        figures["sweep"] = sweep
    return figures, usage.ru_utime + usage.ru_stime


WORKERS = 4


def simulate_all(jobs, workers=WORKERS):
    """Runs {name: (folder, text)} on up to four cores. Returns ({name: figures}, CPU seconds)."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(simulate, folder, text) for name, (folder, text) in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}
    return {name: figures for name, (figures, _) in results.items()}, sum(seconds for _, seconds in results.values())


# ------------------------------------------------------------------------------
# Capacitors of the netlist, with and without the kit's mismatch
# ------------------------------------------------------------------------------
CAPACITOR_CELLS = ("cdac", "level_shifter")
SHOW_DEVICE = re.compile(r"^\s*device\s+(.*)$")
SHOW_VALUE = re.compile(r"^\s*capacitance\s+(.*)$")


def netlist_capacitors(netlist_text, cell):
    """[(name, node, node, value or None, parameters)] of the MIM and plain capacitors of one subcircuit."""
    found, inside = [], False
    for line in netlist_text.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if words[0][0].lower() == "x" and len(words) >= 4 and words[3].lower().startswith("sky130_fd_pr__cap_mim"):
            found.append((words[0].lower(), words[1].lower(), words[2].lower(), None, " ".join(words[3:])))
        elif words[0][0].lower() == "c" and len(words) >= 4:
            found.append((words[0].lower(), words[1].lower(), words[2].lower(), parse_value(words[3]), ""))
    if not found:
        raise ReadingError(f"no capacitors of {cell} in the netlist")
    return found


UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parse_value(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise ReadingError(f"cannot read the capacitor value {text}")
    return float(match[1]) * UNITS.get(match[2], 1.0)


def capacitor_deck(header, capacitors, dies, mismatch):
    """A deck that lists the values of the MIM capacitors, once for each die."""
    lines = ["* capacitor values", f'.include "{header}"']
    if mismatch:
        # The header sets MC_MM_SWITCH to 0 outside mismatch runs, and the last
        # .param wins, so each copy below gets its own draw from the header's seed.
        lines.append(".param MC_MM_SWITCH=1")
    for die in range(dies):
        for name, first, second, value, parameters in capacitors:
            if value is None:
                lines.append(f"{name}_d{die} d{die}_{first} d{die}_{second} {parameters}")
    lines += [".control", "show c : capacitance", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_capacitors(log, capacitors, dies):
    """[{name: value}] for each die from the show listing, plain capacitors at their netlist value."""
    listed = {}
    devices = []
    for line in log.split("\n"):
        match = SHOW_DEVICE.match(line)
        if match:
            devices = match[1].split()
            continue
        match = SHOW_VALUE.match(line)
        if match and devices:
            values = match[1].split()
            if len(values) != len(devices):
                raise ReadingError("garbled capacitor listing")
            for device, value in zip(devices, values):
                listed[device.lower()] = float(value)
            devices = []
    result = []
    for die in range(dies):
        values = {}
        for name, _, _, value, _ in capacitors:
            key = f"c.{name}_d{die}.c1"
            if value is None and key not in listed:
                raise ReadingError(f"capacitor {name} of die {die} is not in the listing")
            values[name] = listed[key] if value is None else value
        result.append(values)
    return result


# ------------------------------------------------------------------------------
# Parameters from the block simulations
# ------------------------------------------------------------------------------
BLOCKS = ("model_gm", "model_timing", "model_integrator", "model_cdac", "model_comparator")
WINDOW_CODES = (4, 28)
INTEGRATOR_CODE = 16
CINT_CODES = (4, 28)
CINT_NS = 1.6
INTEGRATOR_WINDOW_NS = 6.7
INTEGRATOR_GAP_NS = 0.7
INTEGRATOR_HOLD_NS = 20.0
LATE_NS = 2.4
HOLD_NS = 30.0

# Intervals of the integrator deck at the reference code. The line and edge
# charge of equation (1) come from those within LINE_NS, the rest of the
# charge and the output swing from all but HELD_OUT_NS. Those two are left
# out so that the agreement at -2 and +2 ns compares a prediction.
SWEEP_NS = (-2.4, -1.8, -1.2, -0.6, 0.0, 0.6, 1.2, 1.8, 2.4)
HELD_OUT_NS = (-2.0, 2.0)
LINE_NS = 1.2
CDAC_SWING_V = 0.4

# Noise that no block simulation here gives, from the budgets of the
# architecture (LSB rms): Gm cell with its loads and the OTA over the window,
# and the comparator.
CHARGE_NOISE_LSB = math.hypot(0.25, 0.15)
COMPARATOR_NOISE_LSB = 0.2


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ReadingError(f"missing figures: {', '.join(missing)}")
    return [figures[name] for name in names]


def cdac_weights(figures):
    """(weights of d0 to d7, weights of the offset bits from o0, sampling gain, sampling offset), in V at the top plates."""
    points = 2 + model.BITS + model.OFFSET_BITS
    top = need(figures, *[f"top_{index:02d}" for index in range(points)])
    if f"top_{points:02d}" in figures:
        raise ReadingError(f"the CDAC deck gives more than the {points} top-plate levels of {model.OFFSET_BITS} offset bits")
    steps = np.diff(top[:-1])
    # the top data and offset bits fall, every other bit rises, and setting a bit lowers the top plates
    changes = [-1] + [1] * (model.BITS - 1) + [-1] + [1] * (model.OFFSET_BITS - 1)
    weights = [-step / change for step, change in zip(steps, changes)]
    bits = weights[:model.BITS][::-1]
    offsets = weights[model.BITS:][::-1]
    return bits, offsets, (top[-1] - top[0]) / CDAC_SWING_V, top[0]


def side_weights(values, capacitors, side):
    """Coupling of each bit's capacitors to the top plate of one side, solving the top and bridge nodes."""
    top, bridge = f"top{side}", f"bridge{side}"
    c_top = c_bridge = c_link = 0.0
    bits = {}
    for name, first, second, _, _ in capacitors:
        nodes = {first, second}
        value = values[name]
        if nodes == {top, bridge}:
            c_link += value
            continue
        for node in (top, bridge):
            if node in nodes:
                other = (nodes - {node}).pop() if len(nodes) == 2 else node
                if node == top:
                    c_top += value
                else:
                    c_bridge += value
                if other.startswith("bot"):
                    bits.setdefault(other[len("bot") + 1:], []).append((node, value))
    matrix = np.array([[c_top + c_link, -c_link], [-c_link, c_bridge + c_link]])
    coupling = {}
    for bit, parts in bits.items():
        charge = np.zeros(2)
        for node, value in parts:
            charge[0 if node == top else 1] += value
        coupling[bit] = float(np.linalg.solve(matrix, charge)[0])
    series = c_link * c_bridge / (c_link + c_bridge) if c_link else 0.0
    return coupling, c_top + series


def mismatch_scale(values, nominal, capacitors):
    """Ratio of each bit's differential coupling on a drawn die to the nominal one: d0 to d7, o0 to o4."""
    scales = {}
    couplings = [side_weights(v, capacitors, side)[0] for v in (values, nominal) for side in ("p", "n")]
    for bit in couplings[0]:
        scales[bit] = (couplings[0][bit] + couplings[1][bit]) / (couplings[2][bit] + couplings[3][bit])
    data = [scales[f"d{bit}"] for bit in range(model.BITS)]
    offset = [scales[f"o{bit}"] for bit in range(model.OFFSET_BITS)]
    return data, offset


def fit_die(figures, capacitors, values, temp_c):
    """The model die of one condition from its block figures and the nominal capacitors."""
    gm, timing, integrator, cdac, comparator = (figures[name] for name in BLOCKS)
    i_init, i_plus, i_minus, i_hs, i_ls, va_hs, va_ls = need(gm, "i_init", "i_plus", "i_minus", "i_static_hs", "i_static_ls", "va_hs", "va_ls")
    i_static = 0.5 * (i_hs + i_ls)

    code_a, code_b = WINDOW_CODES
    release, step_hs, step_ls, window_a = need(timing, f"release_{code_a}", f"step_hs_{code_a}", f"step_ls_{code_a}", f"window_{code_a}")
    release_b, window_b = need(timing, f"release_{code_b}", f"window_{code_b}")
    gap_ns = (step_hs - release) * 1e9

    charge, held, c_ref, v_offset, swing = integrator_fit(integrator)
    cint = {INTEGRATOR_CODE: c_ref}
    for code in CINT_CODES:
        total, output = sweep_point(integrator, code, CINT_NS)
        ideal = model.piecewise(output - v_offset, swing[1], swing[0])
        if ideal <= 0 or total <= 0:
            raise ReadingError(f"the integrator does not follow the interval at trim code {code}")
        cint[code] = total / ideal
    gain_plus, gain_minus = i_plus - i_static, i_static - i_minus
    slope_plus, slope_minus, q_edge, residual = line_fit(charge)
    q_inject = charge[0.0] - (i_init * INTEGRATOR_GAP_NS + i_static * (INTEGRATOR_WINDOW_NS - INTEGRATOR_GAP_NS)) * 1e-9
    (v_late,) = need(integrator, "v_late")
    leak = (held[LATE_NS] - v_late) / (held[LATE_NS] - v_offset) / INTEGRATOR_HOLD_NS

    bits, offsets, sample_gain, sample_offset = cdac_weights(cdac)
    (threshold,) = need(comparator, "threshold")
    lsb = sum(bits) / 255
    c_top = np.mean([side_weights(values["cdac"], capacitors["cdac"], side)[1] for side in ("p", "n")])
    shifter = [values["level_shifter"][name] for name in values["level_shifter"]]
    c_shifter = sum(shifter) / 2

    die = model.Die(
        i_plus=i_plus, i_minus=i_minus, i_static=i_static, i_init=i_init,
        loop_share=slope_plus / gain_plus, loop_share_minus=slope_minus / gain_minus, q_edge=q_edge, q_inject=q_inject,
        va=0.5 * (va_hs + va_ls),
        gap_ns=gap_ns, skew_ns=(step_ls - step_hs) * 1e9, window_codes=WINDOW_CODES,
        window_ns=((window_a - release) * 1e9, (window_b - release_b) * 1e9),
        cint_codes=tuple(sorted(cint)), cint_values=tuple(cint[code] for code in sorted(cint)), leak_per_ns=leak, hold_ns=HOLD_NS, v_offset=v_offset,
        weights=tuple(bits), offset_weights=tuple(offsets), sample_gain=sample_gain, sample_offset=sample_offset,
        threshold=threshold, sigma_comparator=COMPARATOR_NOISE_LSB * lsb,
        sigma_charge=CHARGE_NOISE_LSB * lsb * c_ref / sample_gain, c_top=float(c_top), c_shifter=c_shifter, temp_c=temp_c,
        residual_ns=tuple(sorted(residual)), residual_charge=tuple(residual[point] for point in sorted(residual)),
        swing_ideal=swing[0], swing_held=swing[1])
    return die


def sweep_point(integrator, code, interval):
    points = integrator.get("sweep", {})
    key = (code, round(interval, 6))
    if key not in points:
        raise ReadingError(f"the integrator deck has no point at trim code {code} and {interval:+.1f} ns")
    return points[key]


def integrator_fit(integrator):
    """Charge and held output at each fitted interval of the reference code, the reference Cint, V_x and H."""
    charge, held = {}, {}
    for interval in SWEEP_NS:
        charge[interval], held[interval] = sweep_point(integrator, INTEGRATOR_CODE, interval)
    low, high = -LINE_NS, LINE_NS
    if held[high] <= held[low] or charge[high] <= charge[low]:
        raise ReadingError(f"the integrator does not follow the interval: {held[low]} V at {low} ns, {held[high]} V at {high} ns")
    c_ref = (charge[high] - charge[low]) / (held[high] - held[low])
    v_offset = held[0.0] - charge[0.0] / c_ref
    ideal = [charge[interval] / c_ref for interval in SWEEP_NS]
    output = [held[interval] - v_offset for interval in SWEEP_NS]
    if np.any(np.diff(ideal) <= 0) or np.any(np.diff(output) <= 0):
        raise ReadingError("the integrator's charge or held output does not rise with the interval")
    return charge, held, c_ref, v_offset, (tuple(ideal), tuple(output))


def line_fit(charge):
    """k_+ G_+ and k_- G_- (A), q_e (C) of equation (1) by least squares within LINE_NS, and R at every interval."""
    rows, values = [], []
    for interval, total in charge.items():
        if interval and abs(interval) <= LINE_NS + 1e-9:
            edge = float(model.edge_shape(interval))
            rows.append([interval * 1e-9 if interval > 0 else 0.0, interval * 1e-9 if interval < 0 else 0.0, -edge])
            values.append(total - charge[0.0])
    rows = np.array(rows)
    if len(rows) < 3 or not rows[:, 0].any() or not rows[:, 1].any():
        raise ReadingError("the line of equation (1) needs intervals of both signs")
    # columns scaled to one so that the charge and current terms weigh alike
    scale = np.max(np.abs(rows), axis=0)
    solution = np.linalg.lstsq(rows / scale, np.array(values), rcond=None)[0] / scale
    slope_plus, slope_minus, q_edge = (float(value) for value in solution)
    residual = {}
    for interval, total in charge.items():
        edge = float(model.edge_shape(interval))
        line = (slope_plus if interval >= 0 else slope_minus) * interval * 1e-9 - q_edge * edge
        residual[interval] = total - charge[0.0] - line
    return slope_plus, slope_minus, q_edge, residual


def held_out(die, integrator):
    """{interval: model less deck held output, in LSB at the top plates} at the intervals that the fit leaves out."""
    zero_charge, _ = sweep_point(integrator, INTEGRATOR_CODE, 0.0)
    errors = {}
    for interval in HELD_OUT_NS:
        _, held = sweep_point(integrator, INTEGRATOR_CODE, interval)
        charge = zero_charge + float(die.signal_charge(interval))
        predicted = die.v_offset + float(die.swing(charge / die.cint(INTEGRATOR_CODE)))
        errors[interval] = (predicted - held) * die.sample_gain / die.lsb_volts
    return errors


def drawn_die(die, values, nominal, capacitors):
    """The die with the CDAC capacitors of one mismatch draw."""
    data, offset = mismatch_scale(values, nominal, capacitors)
    return dataclasses.replace(die, weights=tuple(w * s for w, s in zip(die.weights, data)),
                               offset_weights=tuple(w * s for w, s in zip(die.offset_weights, offset)))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
TRIM_TEMP = 27

# The timing and the comparator only move the offset, by well under 0.2 LSB
# between 27 C and a corner, so the die for the trim takes them from the
# corner to save two decks.
CORNER_ONLY = ("model_timing", "model_comparator")
TRIM_VDD = 1.8
AGREEMENT_NS = [-2.0, 2.0]
DRAWS = 5


def capacitor_jobs(folder, header, netlist_text):
    capacitors = {cell: netlist_capacitors(netlist_text, cell) for cell in CAPACITOR_CELLS}
    every = [part for cell in CAPACITOR_CELLS for part in capacitors[cell]]
    jobs = {("caps_nominal", None): (folder / "caps_nominal", capacitor_deck(header, every, 1, False)),
            ("caps_drawn", None): (folder / "caps_drawn", capacitor_deck(header, capacitors["cdac"], DRAWS, True))}
    return capacitors, jobs


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/bench"))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    # Block simulations at the corner and at the trim condition
    conditions = {"corner": (None, None)}
    if (temp, vdd) != (TRIM_TEMP, TRIM_VDD):
        conditions["trim"] = (TRIM_VDD, TRIM_TEMP)
    capacitors, jobs = capacitor_jobs(folder, header, netlist.read_text())
    for condition, (supply, degrees) in conditions.items():
        for bench in ("model_gm", "model_timing", "model_integrator"):
            if condition == "corner" or bench not in CORNER_ONLY:
                jobs[(condition, bench)] = (folder / condition / bench, deck_text(bench + ".sp", header, netlist, supply, degrees))
    start = os.times()
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(simulate, *job) for name, job in jobs.items()}

        # The CDAC and the comparator sample at the output common mode that
        # the bias gives at the same condition.
        for condition, (supply, degrees) in conditions.items():
            v_cm = need(futures[(condition, "model_gm")].result()[0], "v_cm")[0]
            for bench in ("model_cdac", "model_comparator"):
                if condition != "corner" and bench in CORNER_ONLY:
                    continue
                job = (folder / condition / bench, deck_text(bench + ".sp", header, netlist, supply, degrees, params={"vcm": v_cm}))
                jobs[(condition, bench)] = job
                futures[(condition, bench)] = pool.submit(simulate, *job)
        done = {name: future.result() for name, future in futures.items()}
    results = {name: figures for name, (figures, _) in done.items()}
    block_seconds = sum(seconds for _, seconds in done.values())
    nominal = read_capacitors((folder / "caps_nominal" / "run.log").read_text(),
                              [part for cell in CAPACITOR_CELLS for part in capacitors[cell]], 1)[0]
    values = {cell: {name: nominal[name] for name, *_ in capacitors[cell]} for cell in CAPACITOR_CELLS}
    draws = read_capacitors((folder / "caps_drawn" / "run.log").read_text(), capacitors["cdac"], DRAWS)

    dies = {}
    for condition, (_, degrees) in conditions.items():
        figures = {bench: results[(condition if (condition, bench) in results else "corner", bench)] for bench in BLOCKS}
        dies[condition] = fit_die(figures, capacitors, values, temp if degrees is None else degrees)
        (folder / f"die_{condition}.json").write_text(dies[condition].to_json())
    die = dies["corner"]
    trim_die = dies.get("trim", die)
    print_die(die, corner)
    errors = held_out(die, results[("corner", "model_integrator")])
    print("  integrator deck, intervals left out of the fit: "
          + ", ".join(f"{error:+.3f} LSB at {interval:+.1f} ns" for interval, error in errors.items()) + " (model less deck)")

    # Production trim on the model die at 27 C and 1.8 V
    result = trim.run(model.ModelTester(trim_die))
    pretrim = trim_die.analog_code(0.0, trim.START_CODE, 0) - model.ZERO_CODE
    print(f"model trim at {TRIM_TEMP} C and {TRIM_VDD} V: trim_cint {result.trim_cint}, trim_offset {result.trim_offset}, "
          f"offset word {result.offset_word}, pre-trim LSB {result.pretrim_lsb_ps:.3f} ps")

    # Whole-circuit conversions at the same trim
    tester = NgspiceTester(folder / "transistors")
    transistor_codes = tester.convert(AGREEMENT_NS, result.trim_cint, result.trim_offset)
    model_codes = [int(code) for code in die.codes(np.array(AGREEMENT_NS), result.trim_cint, result.trim_offset)]
    for interval, mine, theirs in zip(AGREEMENT_NS, model_codes, transistor_codes):
        print(f"  interval {interval:+.3f} ns  model code {mine:3d}  transistor code {theirs:3d}")

    # Linearity over the nominal die and the drawn CDACs
    inl, dnl, lsb = model.inl_dnl(die, result.trim_cint, result.trim_offset)
    print(f"nominal CDAC: INL {inl:.3f} LSB, DNL {dnl:.3f} LSB, LSB {lsb:.3f} ps")
    worst_inl, worst_dnl = 0.0, 0.0
    for index, drawn in enumerate(draws):
        other = drawn_die(die, drawn, values["cdac"], capacitors["cdac"])
        draw_inl, draw_dnl, _ = model.inl_dnl(other, result.trim_cint, result.trim_offset)
        print(f"CDAC draw {index + 1}: INL {draw_inl:.3f} LSB, DNL {draw_dnl:.3f} LSB")
        worst_inl, worst_dnl = max(worst_inl, draw_inl), max(worst_dnl, draw_dnl)
        (folder / f"draw_{index + 1}.json").write_text(other.to_json())

    used = os.times()
    print(f"ngspice: {len(jobs)} block runs {block_seconds:.1f} CPU s, conversions {tester.cpu_seconds:.1f} CPU s, "
          f"python {used.user - start.user + used.system - start.system:.1f} CPU s")
    print(f"noise at u: {die.noise_volts(result.trim_cint) / die.lsb_volts:.3f} LSB rms (budget noise and kT/C, quantization excluded)")
    print(f"offset_pretrim_lsb = {pretrim:.4f}")
    print(f"trimmed_lsb_error_pct = {(lsb / LSB_PS - 1) * 100:.4f}")
    print(f"inl_nominal_lsb = {inl:.4f}")
    print(f"inl_lsb = {max(worst_inl, inl):.4f}")
    print(f"dnl_lsb = {max(worst_dnl, dnl):.4f}")
    print(f"agreement_lsb = {model.agreement(model_codes, transistor_codes)}")


def print_die(die, corner):
    print(f"model parameters at {corner}:")
    print(f"  Gm: I(+Va) {die.i_plus * 1e6:.3f} uA, I(-Va) {die.i_minus * 1e6:.3f} uA, I_s {die.i_static * 1e9:.2f} nA, "
          f"I_i {die.i_init * 1e9:.2f} nA, asymmetry {(die.gain_plus / die.gain_minus - 1) * 100:+.3f} %, Va {die.va * 1e3:.1f} mV")
    print(f"  loop: share {die.loop_share:.4f} (+) {die.loop_share_minus:.4f} (-), edge charge {die.q_edge * 1e15:.2f} fC, "
          f"injected {die.q_inject * 1e15:.2f} fC")
    print(f"  timing: gap {die.gap_ns:.3f} ns, skew {die.skew_ns * 1e3:.2f} ps, window {die.window_ns[0]:.3f} ns at code "
          f"{die.window_codes[0]} and {die.window_ns[1]:.3f} ns at code {die.window_codes[1]}")
    cints = ", ".join(f"{value * 1e15:.1f} fF at {code}" for code, value in zip(die.cint_codes, die.cint_values))
    print(f"  integrator: Cint {cints}, leakage {die.leak_per_ns * 1e6:.2f} ppm/ns, "
          f"offset {die.v_offset * 1e3:.3f} mV")
    print(f"  CDAC: LSB {die.lsb_volts * 1e3:.4f} mV, bits " + " ".join(f"{w / die.lsb_volts:.3f}" for w in die.weights)
          + ", offset units " + " ".join(f"{w / die.lsb_volts:.3f}" for w in die.offset_weights)
          + f", sampling gain {die.sample_gain:.4f}, offset {die.sample_offset * 1e3:.3f} mV")
    print(f"  comparator: threshold {die.threshold * 1e3:.3f} mV")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ReadingError, trim.TrimRejected, OSError, KeyError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
