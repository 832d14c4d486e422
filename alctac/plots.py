# ------------------------------------------------------------------------------
# plots.py  Transfer plot from a convert bench log
# ------------------------------------------------------------------------------
"""Draws codes against interval from the log of a convert bench run.

    python3 -m alctac.plots LOG PNG LABEL
"""

import re
import sys

from .figures import ReadingError

LINE = re.compile(r"^\s*interval\s+([-+]?\d+\.\d+) ns\s+code\s+(\d+)(?:\s+error\s+([-+]\d+\.\d+) LSB)?\s*$")


def read_log(text):
    """(interval ns, code, error LSB or None) for each conversion line of a convert log."""
    points = []
    for line in text.split("\n"):
        match = LINE.match(line)
        if match:
            points.append((float(match[1]), int(match[2]), float(match[3]) if match[3] else None))
    if len([point for point in points if point[2] is not None]) < 2:
        raise ReadingError("the log holds fewer than two conversions with errors")
    return points


def draw(points, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    measured = [(interval, code, error) for interval, code, error in points if error is not None]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 5), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    intervals = [interval for interval, _, _ in measured]
    upper.plot([-2.4, 2.4], [8, 248], color="0.6", label="ideal, 20 ps per LSB")
    upper.plot(intervals, [code for _, code, _ in measured], "o", label="code")
    upper.set_ylabel("code")
    upper.legend(loc="upper left")
    upper.set_title(label, fontsize=9)
    lower.axhspan(-2, 2, color="0.9")
    lower.set_ylim(-3, 3)
    lower.plot(intervals, [error for _, _, error in measured], "o-")
    lower.set_ylabel("error from trimmed line (LSB)")
    lower.set_xlabel("t_ls - t_hs (ns)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m alctac.plots LOG PNG LABEL", file=sys.stderr)
        return 2
    with open(argv[1]) as log:
        draw(read_log(log.read()), argv[2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
