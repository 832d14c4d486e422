# ------------------------------------------------------------------------------
# wakeup.py  Power-up of the whole macro to its first good code
# ------------------------------------------------------------------------------
"""Wake-up bench. Run from the project root with the SIGNOFF_* variables set.

    python3 -m alctac.wakeup
"""

import bisect
import os
import pathlib
import sys

import numpy as np

from .figures import ReadingError
from .tester import FIRST_EDGE_NS, PERIOD_NS, RESET_NS, NgspiceTester, PowerUp, read_timed_events

# The controller is taken to hold rst_n low until its supply monitor sees
# 1.7 V and to release it RESET_NS later, with clk running from the start of
# the ramp. The die keeps the nominal trim, and its settled code in a run of
# its own is the reference.
INTERVAL_NS   = 1.6
TOLERANCE_LSB = 2
READY_V       = 1.7
RAMP_NS       = 1000.0
LATE_IBIAS_NS = 1000.0
TRIM_CINT     = 12
PRESENT_PAIRS = 5
LATE_PAIRS    = 7

# A run has woken only if its last two pairs are good, so a lone good code at
# the end does not count.
GOOD_TAIL = 2


def first_edges(ready_ns, skip, count):
    """First edges in ns of count pairs on the 4 MS/s grid from ready_ns, the first skip left out."""
    return [ready_ns + FIRST_EDGE_NS + index * PERIOD_NS for index in range(skip, skip + count)]


def by_pair(edges_ns, events):
    """Events before the first pair, and the events of each pair: those from its first edge to the next."""
    if not edges_ns or list(edges_ns) != sorted(edges_ns):
        raise ReadingError(f"first edges must be a rising list, got {edges_ns}")
    early, groups = [], [[] for _ in edges_ns]
    for event in events:
        if len(event) != 3:
            raise ReadingError(f"an event must be (time, kind, code), got {event!r}")
        index = bisect.bisect_right(edges_ns, event[0] * 1e9) - 1
        (early if index < 0 else groups[index]).append(event)
    return early, groups


def good(group, reference, tolerance=TOLERANCE_LSB):
    """One valid conversion within tolerance of the reference code."""
    return len(group) == 1 and group[0][1] == "valid" and abs(group[0][2] - reference) <= tolerance


def wake_index(edges_ns, events, reference, tolerance=TOLERANCE_LSB, tail=GOOD_TAIL):
    """Index of the first pair from which every later pair is good, or None unless the last tail pairs are."""
    _, groups = by_pair(edges_ns, events)
    flags = [good(group, reference, tolerance) for group in groups]
    index = len(flags)
    while index > 0 and flags[index - 1]:
        index -= 1
    return index if len(flags) - index >= tail else None


def supply_before(path, time_ns, span_ns=100.0):
    """Mean supply current in uA and the Gm tail bias in V over span_ns before time_ns, from supply.txt."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ReadingError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 4 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise ReadingError(f"{path} must hold 4 finite columns")
    time = data[:, 0] * 1e9
    window = (time >= time_ns - span_ns) & (time <= time_ns)
    if np.count_nonzero(window) < 2:
        raise ReadingError(f"{path} holds no samples from {time_ns - span_ns:.0f} to {time_ns:.0f} ns")
    return -float(np.mean(data[window, 1])) * 1e6, float(np.mean(data[window, 3]))


def report(name, ready_ns, edges_ns, events, reference):
    """Prints each pair's conversion and returns the wake-up time in us, or None."""
    early, groups = by_pair(edges_ns, events)
    for time, kind, code in early:
        print(f"  {name}: {kind} {'' if code is None else code} at {time * 1e6:.3f} us, before the first pair")
    for edge, group in zip(edges_ns, groups):
        text = ", ".join(f"{kind} {'' if code is None else code} at {time * 1e6:.3f} us" for time, kind, code in group)
        print(f"  {name}: pair at {edge / 1000:.3f} us: {text or 'no conversion'}"
              f"{'' if good(group, reference) else ' (not good)'}")
    index = wake_index(edges_ns, events, reference)
    if index is None:
        print(f"  {name}: the last {GOOD_TAIL} pairs are not all good, so the macro did not wake in this run")
        return None, None
    first = groups[index][0]
    wake = first[0] * 1e6 - ready_ns / 1000
    print(f"  {name}: first good code {first[2]} (reference {reference}) at {first[0] * 1e6:.3f} us, "
          f"{wake:.3f} us after vdd reached {READY_V} V")
    return wake, groups[-1][0][2]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/bench"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    ready_ns = RAMP_NS * min(READY_V, vdd) / vdd
    print(f"vdd ramps from 0 to {vdd} V in {RAMP_NS:g} ns and reaches {min(READY_V, vdd)} V at {ready_ns:.1f} ns; "
          f"rst_n is released {RESET_NS:g} ns later, and the clock runs from the start")
    tester = NgspiceTester(folder / "wakeup")

    # settled reference
    reference, = tester.convert([INTERVAL_NS], TRIM_CINT, 0)
    print(f"settled code for +{INTERVAL_NS} ns at trim_cint {TRIM_CINT}: {reference}")

    # ibias present from the start
    edges = first_edges(ready_ns, 0, PRESENT_PAIRS)
    pairs = [(edge, edge + INTERVAL_NS) for edge in edges]
    run = tester.power_up(pairs, TRIM_CINT, 0, PowerUp(RAMP_NS, ready_ns))
    wake, _ = report("ibias present", ready_ns, edges, read_timed_events(run / "pins.txt"), reference)

    # ibias late
    # The Gm tail bias is near zero until ibias arrives, as the run prints, so
    # no pair can convert before and the pairs start on the grid after it.
    ibias_ns = ready_ns + LATE_IBIAS_NS
    skip = int(np.ceil((ibias_ns - ready_ns - FIRST_EDGE_NS) / PERIOD_NS))
    late_edges = first_edges(ready_ns, skip, LATE_PAIRS)
    pairs = [(edge, edge + INTERVAL_NS) for edge in late_edges]
    run = tester.power_up(pairs, TRIM_CINT, 0, PowerUp(RAMP_NS, ready_ns, ibias_ns))
    current, tail_bias = supply_before(run / "supply.txt", ibias_ns)
    print(f"  ibias late: ibias arrives at {ibias_ns / 1000:.3f} us; over the 100 ns before, the supply draws "
          f"{current:.1f} uA and the Gm tail bias is {tail_bias * 1000:.1f} mV")
    late, last = report("ibias late", ready_ns, late_edges, read_timed_events(run / "pins.txt"), reference)
    if late is not None:
        print(f"  ibias late: woke {late - (ibias_ns - ready_ns) / 1000:.3f} us after ibias arrived")

    seconds = tester.cpu_seconds
    print(f"ngspice: {tester.runs} runs, {seconds:.1f} CPU s")
    if wake is not None:
        print(f"wakeup_us = {wake:.4f}")
    if late is not None:
        print(f"late_error_lsb = {last - reference}")
    return 0 if wake is not None and late is not None else 1


if __name__ == "__main__":
    sys.exit(main())
