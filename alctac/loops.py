# ------------------------------------------------------------------------------
# loops.py  Loop bench with the local loops opened
# ------------------------------------------------------------------------------
"""Loop bench. Run from the project root with the SIGNOFF_* variables set.

    python3 -m alctac.loops

The OTA and common-mode loops break at block ports, but the Gm cell's drain
hold loop and the v_cm follower close inside their blocks. The block netlists
that signoff supplies are copied with the gates on those nodes moved to a node
of their own, which benches/loop.sp reaches by its flattened name to inject in
series and in shunt. Nothing else in the netlist changes.
"""

import os
import pathlib
import re
import subprocess
import sys

from .figures import ReadingError
from .fingers import logical_lines
from .tester import ROOT, log_errors

DECK = ROOT / "benches" / "loop.sp"

# (block, node driving the loop, node that the opened gates move to)
OPENINGS = [("gm_cell", "vbp", "vbp_gate"), ("bias", "ycm", "ycm_gate")]

INCLUDE = re.compile(r"^\.include\s+\.\./circuits/", re.IGNORECASE)


def open_gates(text, block, node, opened):
    """The netlist text with every MOSFET gate on node inside .subckt block moved to opened.

    Returns (text, moved). A missing block, or a block with no gate on node, raises ReadingError.
    """
    lines, inside, found, moved = logical_lines(text), False, False, 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == block:
            if found:
                raise ReadingError(f"the netlist holds .subckt {block} twice")
            inside = found = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x" and len(words) > 5 and "fet" in words[5].lower() and words[2] == node:
            words[2] = opened
            lines[index] = " ".join(words)
            moved += 1
        elif inside and opened in words:
            raise ReadingError(f".subckt {block} already holds a node {opened}")
    if not found:
        raise ReadingError(f"the netlist holds no .subckt {block}")
    if not moved:
        raise ReadingError(f"no MOSFET gate of .subckt {block} is on {node}")
    return "\n".join(lines), moved


def deck_text(deck, header, netlist):
    """The loop deck with its block includes replaced by the header and the opened netlist."""
    body = [line for line in deck.split("\n") if not INCLUDE.match(line)]
    title, rest = body[0], body[1:]
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"'] + rest) + "\n"


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/bench"))
    folder.mkdir(parents=True, exist_ok=True)
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    for block, node, opened in OPENINGS:
        text, moved = open_gates(text, block, node, opened)
        print(f"{block}: {moved} gates moved from {node} to {opened}")
    (folder / "cells_open.spice").write_text(text)
    (folder / "loop.sp").write_text(deck_text(DECK.read_text(), os.environ["SIGNOFF_HEADER"], "cells_open.spice"))
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True, timeout=30 * 60)
    output = done.stdout + done.stderr
    (folder / "loop.log").write_text(output)
    print(done.stdout)
    failed, _ = log_errors(output)
    if done.returncode != 0 or failed:
        print(f"ngspice failed in {folder}: {failed[:2] or done.returncode}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
