# ------------------------------------------------------------------------------
# benches.py  Convert and trim benches on the simulated die
# ------------------------------------------------------------------------------
"""Command benches. Run from the project root with the SIGNOFF_* variables set.

    python3 -m alctac.benches convert
    python3 -m alctac.benches trim
"""

import os
import pathlib
import sys

import numpy as np

from . import LSB_PS, ZERO_CODE, figures, logic_power, trim
from .figures import ReadingError
from .tester import FIRST_EDGE_NS, HELD_AFTER_NS, PERIOD_NS, ROOT, TMAX_NS, NgspiceTester, read_events

TRIM_TEMP = 27
TRIM_VDD = 1.8
NINE_NS = [round(value, 3) for value in np.linspace(-2.4, 2.4, 9)]


def folder():
    return pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/bench"))


def trim_die():
    tester = NgspiceTester(folder() / "trim", vdd=TRIM_VDD, temp=TRIM_TEMP)
    result = trim.run(tester)
    print(f"trim at {TRIM_TEMP} C and {TRIM_VDD} V: trim_cint {result.trim_cint}, trim_offset {result.trim_offset}, "
          f"offset word {result.offset_word}, pre-trim LSB {result.pretrim_lsb_ps:.3f} ps, "
          f"trimmed LSB {result.trimmed_lsb_ps:.3f} ps")
    for reading in result.readings:
        print("  reading: trim_cint {trim_cint:2d} trim_offset {trim_offset:3d} codes {high:g} and {low:g}".format(**reading))
    return result, tester


def report_time(testers, conversions):
    seconds = sum(tester.cpu_seconds for tester in testers)
    runs = sum(tester.runs for tester in testers)
    print(f"ngspice: {runs} runs, {conversions} conversions, {seconds:.1f} CPU s, {seconds / conversions:.1f} CPU s per conversion")
    reversals = [step for tester in testers for step in tester.reversals]
    if reversals:
        print(f"note: the d_cosim shim reported {len(reversals)} time reversals of at most {max(reversals) * 1e12:.2f} ps")


def convert():
    result, trim_tester = trim_die()
    tester = NgspiceTester(folder() / "convert")
    intervals = [0.0] + NINE_NS
    codes = tester.convert(intervals, result.trim_cint, result.trim_offset)
    zero, nine = codes[0], codes[1:]
    errors = figures.line_errors_lsb(NINE_NS, nine, result.offset_word)
    print(f"conversions at {os.environ.get('SIGNOFF_CORNER', 'this corner')}:")
    print(f"  interval  0.000 ns  code {zero:3d}")
    for interval, code, error in zip(NINE_NS, nine, errors):
        print(f"  interval {interval:+.3f} ns  code {code:3d}  error {error:+.2f} LSB")
    report_time([trim_tester, tester], 2 * len(result.readings) + len(intervals))
    print(f"line_error_lsb = {figures.line_error_lsb(NINE_NS, nine, result.offset_word):.4f}")
    print(f"fit_residual_lsb = {figures.fit_residual_lsb(NINE_NS, nine):.4f}")
    print(f"lsb_error_pct = {figures.lsb_error_pct(NINE_NS, nine):.4f}")
    print(f"zero_error_lsb = {figures.zero_error_lsb(zero, result.offset_word):.4f}")


def trim_bench():
    """The trim at 27 C, then a zero interval at the corner with the trim and offset word held."""
    result, trim_tester = trim_die()
    tester = NgspiceTester(folder() / "zero")
    zero = tester.convert([0.0], result.trim_cint, result.trim_offset)[0]
    print(f"zero interval at {os.environ.get('SIGNOFF_CORNER', 'this corner')}: code {zero:3d}")
    report_time([trim_tester, tester], 2 * len(result.readings) + 1)
    print(f"lsb_error_pct = {(result.trimmed_lsb_ps / LSB_PS - 1) * 100:.4f}")
    print(f"pretrim_lsb_ps = {result.pretrim_lsb_ps:.4f}")
    print(f"zero_error_lsb = {figures.zero_error_lsb(zero, result.offset_word):.4f}")


NOMINAL_CINT = 12
# The window ends 6.7 ns after the first edge at tt (timing bench), so this
# second edge comes 3 ns after it.
LATE_NS = 9.7


def show_events(pairs, events):
    for (hs, ls), event in zip(pairs + [(None, None)] * len(events), events):
        print(f"  hs {hs if hs is None else f'{hs:.1f} ns'}, ls {ls if ls is None else f'{ls:.1f} ns'}: {event[0]} {event[1] if event[1] is not None else ''}")


def abnormal():
    """Simultaneous edges, a lone hs edge, a lone ls edge and a normal pair, at 4 MS/s.
    Then, in a run of their own, two pairs whose second edge comes after the window end."""
    starts = [FIRST_EDGE_NS + index * PERIOD_NS for index in range(4)]
    pairs = [(starts[0], starts[0]), (starts[1], None), (None, starts[2]), (starts[3], starts[3] + 1.0)]
    tester = NgspiceTester(folder() / "abnormal")
    events = tester.events(pairs, NOMINAL_CINT, 0)
    show_events(pairs, events)
    late_pairs = [(starts[0], starts[0] + LATE_NS), (starts[1] + LATE_NS, starts[1])]
    late_events = tester.events(late_pairs, NOMINAL_CINT, 0)
    show_events(late_pairs, late_events)
    report_time([tester], len(pairs) + len(late_pairs))
    kinds = print_counts(events)
    print(f"order_errors = {sum(a != b for a, b in zip(kinds, ['valid', 'lost', 'lost', 'valid'])) + abs(len(kinds) - 4)}")
    if events and events[0][0] == "valid":
        print(f"simultaneous_offset_lsb = {events[0][1] - ZERO_CODE}")
    late_kinds = [kind for kind, _ in late_events]
    print(f"late_valid_count = {late_kinds.count('valid')}")
    print(f"late_lost_count = {late_kinds.count('lost')}")


def print_counts(events):
    """Prints the valid and lost counts of the events and returns their kinds in order."""
    kinds = [kind for kind, _ in events]
    print(f"valid_count = {kinds.count('valid')}")
    print(f"lost_count = {kinds.count('lost')}")
    return kinds


def pins():
    """Counts of valid and lost pulses written by a deck to pins.txt in its run folder."""
    events = read_events(folder() / "pins.txt")
    print("codes: " + " ".join(str(code) if kind == "valid" else "lost" for kind, code in events))
    print_counts(events)


def power():
    """The power deck's pins, and its analog power with the logic's estimate added."""
    pins()
    analog = read_named(folder() / "power.txt", "analog_power_mw")
    flops = logic_power.synthesise([ROOT / "rtl" / "sar_ctrl.sv"], "sar_ctrl")
    logic = logic_power.power_mw(flops)
    print(f"sar_ctrl: {flops} flip-flops, estimated {logic:.3f} mW at {logic_power.CLOCK_HZ / 1e6:g} MHz")
    print(f"logic_power_mw = {logic:.4f}")
    print(f"power_mw = {analog + logic:.4f}")


def read_named(path, name):
    """The number after name on a line of its own in a file that a deck wrote."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ReadingError(f"cannot read {path}: {error}") from None
    return figures.named_number(text, name, path)


SMALL_NS = [-0.2, -0.1, -0.04, -0.02, 0.0, 0.02, 0.04, 0.1, 0.2]


def small():
    """Intervals around zero at the nominal trim, whose codes must rise with the interval."""
    tester = NgspiceTester(folder() / "small")
    codes = tester.convert(SMALL_NS, NOMINAL_CINT, 0)
    for interval, code in zip(SMALL_NS, codes):
        print(f"  interval {interval:+.3f} ns  code {code:3d}")
    report_time([tester], len(SMALL_NS))
    print(f"falling_steps = {figures.falling_steps(SMALL_NS, codes)}")


FINE_TMAX_NS = 0.02
FINE_OPTIONS = "reltol=1e-4"


def converge():
    """Nine intervals at the nominal trim, at the CI settings and at a 20 ps step with reltol 1e-4."""
    tester = NgspiceTester(folder() / "converge")
    codes, held = tester.held(NINE_NS, NOMINAL_CINT, 0)
    fine_codes, fine_held = tester.held(NINE_NS, NOMINAL_CINT, 0, tmax_ns=FINE_TMAX_NS, options=FINE_OPTIONS)
    differences = figures.held_difference_lsb(NINE_NS, held, fine_held)
    print(f"held outp - outn {HELD_AFTER_NS:g} ns after the first edge, trim_cint {NOMINAL_CINT}, "
          f"CI settings (maximum step {TMAX_NS} ns) against {FINE_TMAX_NS} ns and {FINE_OPTIONS}:")
    for interval, code, fine_code, coarse, accurate, difference in zip(NINE_NS, codes, fine_codes, held, fine_held, differences):
        print(f"  interval {interval:+.3f} ns  codes {code:3d} {fine_code:3d}  held {coarse * 1e3:+9.3f} mV {accurate * 1e3:+9.3f} mV"
              f"  difference {difference:+.3f} LSB")
    report_time([tester], 2 * len(NINE_NS))
    print(f"converge_max_lsb = {max(abs(value) for value in differences):.4f}")


def main(argv):
    commands = {"convert": convert, "trim": trim_bench, "abnormal": abnormal, "pins": pins, "power": power,
                "converge": converge, "small": small}
    if len(argv) != 2 or argv[1] not in commands:
        print(f"usage: python3 -m alctac.benches {'|'.join(commands)}", file=sys.stderr)
        return 2
    commands[argv[1]]()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
