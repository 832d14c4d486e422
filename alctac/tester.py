# ------------------------------------------------------------------------------
# tester.py  Whole-circuit conversions in ngspice
# ------------------------------------------------------------------------------
"""An ngspice tester: conversions of the whole macro on transistors.

Each call to convert runs one transient with one conversion per interval, at
4 MS/s, and reads code, valid and lost at the macro pins.
"""

import dataclasses
import os
import pathlib
import re
import subprocess

import numpy as np

from . import trim
from .figures import ReadingError

ROOT = pathlib.Path(__file__).resolve().parent.parent
COMPOSITION = ["circuits/integrator.sp", "circuits/alctac.sp"]
COSIM = "build/rtl/sar_ctrl"

PERIOD_NS = 250.0
FIRST_EDGE_NS = 120.0
EDGE_PS = 50.0
PULSE_NS = 60.0
RESET_NS = 30.0
CLK_NS = 20.0
THRESHOLD = 0.5
CODE_BITS = 8
TSTEP_NS = 0.1
TMAX_NS = 0.5


# The Icarus shim of d_cosim reports a backtrack of ngspice behind the
# Verilog time as an error, then waits for ngspice to catch up. A few ps are
# far below the 20 ps bridge delays and the 20 ns clock, so up to 10 ps is
# counted and reported, and anything larger fails the run.
REVERSAL = re.compile(r"Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!")
REVERSAL_LIMIT_S = 10e-12


class SimulationError(RuntimeError):
    """ngspice failed, so there are no codes."""


def log_errors(text):
    """(lines that void a run, time reversals in seconds that do not)."""
    failed, reversals = [], []
    for line in text.split("\n"):
        match = REVERSAL.search(line)
        if match:
            step = float(match[1]) - float(match[2])
            if 0 <= step <= REVERSAL_LIMIT_S:
                reversals.append(step)
                continue
            failed.append(line.strip())
        elif (line.lstrip().lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
              or "Timestep too small" in line or "mismatched XSPICE/co-simulator" in line):
            failed.append(line.strip())
    return failed, reversals


def edge_times(intervals_ns):
    """Rise times (hs, ls) in ns of each pair, the first edge on the period grid."""
    pairs = []
    for index, interval in enumerate(intervals_ns):
        start = FIRST_EDGE_NS + index * PERIOD_NS
        pairs.append((start, start + interval) if interval >= 0 else (start - interval, start))
    return pairs


def pwl(rises_ns, vdd):
    """A PWL source text with 50 ps edges: high from each rise for PULSE_NS."""
    ramp = EDGE_PS / 1000.0
    points = ["0 0"]
    for rise in rises_ns:
        points += [f"{rise:.6f}n 0", f"{rise + ramp:.6f}n {vdd}", f"{rise + PULSE_NS:.6f}n {vdd}", f"{rise + PULSE_NS + ramp:.6f}n 0"]
    return "pwl(" + " ".join(points) + ")"


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


@dataclasses.dataclass
class PowerUp:
    """A supply ramp from zero over ramp_ns, with rst_n released RESET_NS after ready_ns and ibias
    arriving in 10 ns at ibias_ns (None for present from the start)."""
    ramp_ns: float
    ready_ns: float
    ibias_ns: float = None


SUPPLY_NODES = ("i(vdd)", "v(xdut.vbn_gm)")
HELD_NODES = ("xdut.outp", "xdut.outn")
HELD_AFTER_NS = 30.0


def deck(intervals_ns, trim_cint, trim_offset, header, netlist, vdd, temp=None, root=ROOT, pairs=None,
         tmax_ns=TMAX_NS, options=None, held=False, power_up=None):
    """The text of one conversion run. pairs, if given, holds (hs, ls) rise times in ns, None for no edge.

    options adds a .options line, and held also writes the integrator outputs to held.txt. power_up
    ramps the supply and the static inputs with it, and writes the supply current and the Gm tail
    bias to supply.txt.
    """
    if trim_cint not in trim.CODES or trim_offset not in trim.OFFSET_RANGE:
        raise ValueError(f"trim_cint {trim_cint} or trim_offset {trim_offset} out of range")
    pairs = pairs if pairs is not None else edge_times(intervals_ns)
    last = max(time for pair in pairs for time in pair if time is not None)
    stop = last + PERIOD_NS + 20.0
    # KLU factors this circuit about 12 % faster than the default sparse solver.
    lines = ["* alctac conversions", f'.include "{header}"', ".options klu"] + ([f".options {options}"] if options else [])
    if temp is not None:
        lines += [f".temp {temp}", f".param vdd={vdd}"]
    lines += [f'.include "{netlist}"'] + [f'.include "{root / part}"' for part in COMPOSITION]
    # ngspice lowers the case of sim_args, so the run folder holds a link to the build.
    lines += ['.model sar_cosim d_cosim simulation="ivlng" sim_args=["./sar_ctrl.vvp"] delay=20p']
    # static inputs follow a ramped supply, as tie-offs on it would
    def supply(level):
        return f"pwl(0 0 {power_up.ramp_ns}n {level})" if power_up else level

    release = RESET_NS + (power_up.ready_ns if power_up else 0.0)
    bias = "{ibias}"
    if power_up and power_up.ibias_ns is not None:
        bias = f"pwl(0 0 {power_up.ibias_ns}n 0 {power_up.ibias_ns + 10.0}n {{ibias}})"
    lines += [
        "",
        "* Supplies and references",
        f"vdd      vdd_src 0 {supply('{vdd}')}",
        "rvdd     vdd_src vdd 0.1",
        "vref     vref_src 0 {vref}",
        "rvref    vref_src vref 20",
        f"iibias   vdd ibias_src {bias}",
        "ribias   ibias_src ibias 1k",
        "",
        "* Clock, reset and edges through 50 ohm",
        f"vclk     clk_src 0 pulse(0 {{vdd}} 7n {EDGE_PS}p {EDGE_PS}p {CLK_NS / 2 - EDGE_PS / 1000}n {CLK_NS}n)",
        "rclk     clk_src clk 50",
        f"vrst     rst_src 0 pwl(0 0 {release}n 0 {release + 0.05}n {{vdd}})",
        "rrst     rst_src rst_n 50",
        f"vhs      hs_src 0 {pwl([hs for hs, _ in pairs if hs is not None], '{vdd}')}",
        "rhs      hs_src hs_edge 50",
        f"vls      ls_src 0 {pwl([ls for _, ls in pairs if ls is not None], '{vdd}')}",
        "rls      ls_src ls_edge 50",
        "",
        "* Static trim inputs through 50 ohm",
    ]
    offset_bits = trim.OFFSET_BITS
    for name, value, width in (("trim_cint", trim_cint, 5), ("trim_offset", trim_offset % (1 << offset_bits), offset_bits)):
        for bit, level in enumerate(bits(value, width)):
            lines += [f"v{name}{bit} {name}{bit}_src 0 {supply(f'{{{level} * vdd}}')}", f"r{name}{bit} {name}{bit}_src {name}{bit} 50"]
    pins = " ".join([f"trim_cint{bit}" for bit in range(5)] + [f"trim_offset{bit}" for bit in range(offset_bits)])
    outputs = " ".join([f"code{bit}" for bit in range(CODE_BITS)] + ["valid", "lost"])
    lines += [
        "",
        "* Macro",
        f"xdut vdd 0 vref ibias clk rst_n hs_edge ls_edge {pins} {outputs} alctac",
        "",
        "* Output loads",
    ]
    for index, node in enumerate(outputs.split()):
        lines.append(f"xload{index} {node} 0 0 vdd vdd load{index} sky130_fd_sc_hd__inv_1")
    saved = " ".join(f"v({node})" for node in outputs.split())
    probes = " ".join(f"v({node})" for node in HELD_NODES) if held else ""
    probes += " " + " ".join(SUPPLY_NODES) if power_up else ""
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"save {saved} {probes}".rstrip(),
        f"tran {TSTEP_NS}n {stop:.3f}n 0 {tmax_ns}n",
        f"linearize {saved} {probes}".rstrip(),
        f"wrdata pins.txt {saved}",
    ] + ([f"wrdata held.txt {probes}"] if held else []) + ([f"wrdata supply.txt {' '.join(SUPPLY_NODES)}"] if power_up else []) + [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_events(path):
    """Conversions at the pins in time order: ("valid", code) or ("lost", None)."""
    return [(kind, code) for _, kind, code in read_timed_events(path)]


def read_timed_events(path):
    """Conversions at the pins in time order: (rise of valid or lost in s, kind, code or None)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ReadingError(f"cannot read {path}: {error}") from None
    # wrdata writes a time column before each vector
    if data.shape[1] != 2 * (CODE_BITS + 2) or len(data) < 2:
        raise ReadingError(f"{path} holds {data.shape[1]} columns in {len(data)} rows, not {2 * (CODE_BITS + 2)} columns")
    time = data[:, 0]
    levels = data[:, 1::2]
    vdd = np.max(levels)
    if not np.isfinite(vdd) or vdd <= 0:
        raise ReadingError(f"{path} holds no logic levels")
    high = levels > THRESHOLD * vdd
    events = []
    for column, kind in ((CODE_BITS, "valid"), (CODE_BITS + 1, "lost")):
        pulse = high[:, column]
        rises = np.flatnonzero(pulse[1:] & ~pulse[:-1]) + 1
        falls = np.flatnonzero(~pulse[1:] & pulse[:-1]) + 1
        for rise in rises:
            after = falls[falls > rise]
            if not len(after):
                raise ReadingError(f"{kind} rose at {time[rise] * 1e9:.1f} ns and never fell")
            middle = (rise + after[0]) // 2
            code = int(sum(int(high[middle, bit]) << bit for bit in range(CODE_BITS))) if kind == "valid" else None
            events.append((time[rise], kind, code))
    return sorted(events, key=lambda event: event[0])


def read_held(path, first_edges_ns, after_ns=HELD_AFTER_NS):
    """Differential integrator output outp - outn in V, after_ns after each first edge."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ReadingError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * len(HELD_NODES) or len(data) < 2 or not np.all(np.isfinite(data)):
        raise ReadingError(f"{path} holds {data.shape[1]} columns in {len(data)} rows, not {2 * len(HELD_NODES)} finite columns")
    time = data[:, 0]
    times = np.asarray(first_edges_ns, dtype=float) * 1e-9 + after_ns * 1e-9
    if np.any(times > time[-1]) or np.any(times < time[0]):
        raise ReadingError(f"{path} ends at {time[-1] * 1e9:.1f} ns, before a sample time")
    return list(np.interp(times, time, data[:, 1]) - np.interp(times, time, data[:, 3]))


def read_pins(path, count):
    """Codes of the conversions, one per valid pulse. A lost pulse fails."""
    events = read_events(path)
    if any(kind == "lost" for kind, _ in events):
        raise ReadingError(f"lost raised in {sum(kind == 'lost' for kind, _ in events)} of {len(events)} conversions")
    if len(events) != count:
        raise ReadingError(f"{len(events)} valid conversions for {count} intervals")
    return [code for _, code in events]


class NgspiceTester:
    """Converts intervals on the simulated die. One transient for each call."""

    def __init__(self, folder, header=None, netlist=None, vdd=None, temp=None, minutes=20):
        self.folder = pathlib.Path(folder)
        self.header = pathlib.Path(header or os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(netlist or os.environ["SIGNOFF_NETLIST"])
        self.vdd = vdd if vdd is not None else float(os.environ["SIGNOFF_VDD"])
        self.temp = temp
        self.minutes = minutes
        self.runs = 0
        self.cpu_seconds = 0.0
        self.reversals = []

    def convert(self, intervals_ns, trim_cint, trim_offset):
        folder = self._simulate(list(intervals_ns), trim_cint, trim_offset, None)
        return read_pins(folder / "pins.txt", len(intervals_ns))

    def held(self, intervals_ns, trim_cint, trim_offset, tmax_ns=TMAX_NS, options=None):
        """Codes and held differential outputs in V, with the given step limit and options."""
        folder = self._simulate(list(intervals_ns), trim_cint, trim_offset, None, tmax_ns=tmax_ns, options=options, held=True)
        first = [min(pair) for pair in edge_times(intervals_ns)]
        return read_pins(folder / "pins.txt", len(intervals_ns)), read_held(folder / "held.txt", first)

    def events(self, pairs, trim_cint, trim_offset):
        """Events at the pins for explicit (hs, ls) rise times in ns, None for a missing edge."""
        folder = self._simulate([], trim_cint, trim_offset, pairs)
        return read_events(folder / "pins.txt")

    def power_up(self, pairs, trim_cint, trim_offset, power_up):
        """The run folder of a power-up with explicit (hs, ls) rise times in ns."""
        return self._simulate([], trim_cint, trim_offset, pairs, power_up=power_up)

    def _simulate(self, intervals_ns, trim_cint, trim_offset, pairs, **settings):
        self.runs += 1
        folder = self.folder / f"run{self.runs:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        link = folder / "sar_ctrl.vvp"
        if not link.exists():
            link.symlink_to(ROOT / (COSIM + ".vvp"))
        text = deck(intervals_ns, trim_cint, trim_offset, self.header, self.netlist, self.vdd, self.temp, pairs=pairs, **settings)
        (folder / "run.sp").write_text(text)
        before = os.times()
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=self.minutes * 60)
        after = os.times()
        self.cpu_seconds += after.children_user - before.children_user + after.children_system - before.children_system
        (folder / "run.log").write_text(done.stdout + done.stderr)
        failed, reversals = log_errors(done.stdout + done.stderr)
        self.reversals += reversals
        if done.returncode != 0 or failed:
            raise SimulationError(f"ngspice failed in {folder}: {failed[:2] or done.returncode}")
        return folder
