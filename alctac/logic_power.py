# ------------------------------------------------------------------------------
# logic_power.py  Estimated power of sar_ctrl from its flip-flops
# ------------------------------------------------------------------------------
"""d_cosim draws no current, so the power bench adds the logic as an estimate.

Each flip-flop takes the clock energy of a kit sky130_fd_sc_hd__dfrtp_1 on
every clk cycle: the internal energy of its CLK pin (0.0160 pJ rising and
0.0245 pJ falling, tt at 25 C and 1.8 V) and its pin capacitance of 1.87 fF
charged to 1.8 V. The data path and the gates around the flip-flops toggle at
most once a bit cycle, and an equal amount is allowed for them.
"""

import re
import subprocess

from .figures import ReadingError

CLOCK_HZ = 50e6
FLOP_CLOCK_PJ = 0.0160 + 0.0245 + 1.87e-3 * 1.8**2
GATE_ALLOWANCE = 1.0
STORAGE_CELL = re.compile(r"^\s*(\d+)\s+\$_(?:S?DFF\w*|DLATCH\w*)_\s*$")


def flip_flops(stat_text):
    """Flip-flops and latches counted in the last 'stat' report of a Yosys log."""
    start = stat_text.rfind("Printing statistics")
    if start < 0:
        raise ReadingError("the Yosys log holds no statistics")
    count = sum(int(match[1]) for line in stat_text[start:].split("\n") if (match := STORAGE_CELL.match(line)))
    if count == 0:
        raise ReadingError("the Yosys statistics list no flip-flop")
    return count


def synthesise(sources, top):
    """Flip-flop count of a generic Yosys synthesis of the SystemVerilog sources."""
    script = f"read_slang {' '.join(str(source) for source in sources)}; synth -top {top}; stat"
    try:
        done = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=300)
    except OSError as error:
        raise ReadingError(f"cannot run yosys: {error}") from None
    if done.returncode != 0:
        raise ReadingError(f"yosys failed: {done.stderr.strip()[-300:] or done.returncode}")
    return flip_flops(done.stdout)


def power_mw(flops, clock_hz=CLOCK_HZ):
    """Estimated logic power in mW for a number of flip-flops on one clock."""
    if flops < 1 or clock_hz <= 0:
        raise ReadingError(f"need one or more flip-flops and a positive clock, got {flops} and {clock_hz} Hz")
    return flops * FLOP_CLOCK_PJ * 1e-12 * (1.0 + GATE_ALLOWANCE) * clock_hz * 1e3
