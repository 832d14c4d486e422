# ------------------------------------------------------------------------------
# flow.py  Stock OpenROAD flow and OpenSTA slack of sar_ctrl
# ------------------------------------------------------------------------------
"""Runs the flow up to its final report, then OpenSTA at each Liberty corner.

    python3 -m alctac.flow

The flow's own lvs target is never run, because it fails as installed.
"""

import json
import os
import pathlib
import shutil
import subprocess
import sys
import time

from .figures import ReadingError, named_number

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "sar_ctrl.sdc"
STA_SCRIPT = FLOW_DIR / "sta.tcl"
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "sta", "klayout")
NUM_CORES = 3
ROUTE_METRIC = "detailedroute__route__drc_errors"


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def read_slacks(text):
    """Setup and hold slack in ns from the lines that sta.tcl prints."""
    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        value = named_number(text, name, "the STA log")
        if abs(value) > 1e6:
            raise ReadingError(f"{name} is not a finite slack: {value}")
        slacks[name] = value
    return slacks


def worst_slacks(by_corner):
    """Least setup and hold slack over the slow and fast corners."""
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise ReadingError(f"no slack at corner {', '.join(missing)}")
    return {name: min(by_corner[corner][name] for corner in CORNERS) for name in ("setup_slack_ns", "hold_slack_ns")}


def read_route_violations(path):
    """Violations left by the detailed router, from the flow's route metrics."""
    try:
        metrics = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReadingError(f"cannot read the route metrics {path}: {error}") from None
    value = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReadingError(f"{path} holds no count {ROUTE_METRIC}: {value!r}")
    return value


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
def folder():
    return pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()


def check_tools():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not pathlib.Path(os.environ[name]).is_dir():
            raise ReadingError(f"{name} is not set to a folder")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise ReadingError(f"missing tool: {', '.join(missing)}")


def make(work, *targets, log=None):
    command = ["make", "-f", str(pathlib.Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work / 'orfs'}", f"NUM_CORES={NUM_CORES}", *targets]
    if log is None:
        done = subprocess.run(command, cwd=work, capture_output=True, text=True)
        output = done.stdout
    else:
        with open(log, "w") as stream:
            done = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT, text=True)
        output = ""
    if done.returncode != 0:
        raise ReadingError(f"make {' '.join(targets)} failed with {done.returncode}, see {log or 'its output'}")
    return output


def flow_variables(work, names):
    output = make(work, *(f"print-{name}" for name in names))
    values = {}
    for line in output.split("\n"):
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    if set(values) != set(names) or not all(values.values()):
        raise ReadingError(f"the flow did not print {', '.join(names)}")
    return values


def sta(work, corner, liberty, results):
    environment = dict(os.environ, FLOW_LIBERTY=liberty, FLOW_NETLIST=str(results / "6_final.v"),
                       FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(SDC))
    for name in ("FLOW_LIBERTY", "FLOW_NETLIST", "FLOW_SPEF"):
        if not pathlib.Path(environment[name]).is_file():
            raise ReadingError(f"missing {environment[name]}")
    log = work / f"sta_{corner}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], cwd=work, env=environment,
                              stdout=stream, stderr=subprocess.STDOUT, text=True)
    text = log.read_text()
    if done.returncode != 0 or "Error" in text:
        raise ReadingError(f"sta failed at the {corner} corner, see {log}")
    return read_slacks(text)


def run():
    check_tools()
    work = folder()
    work.mkdir(parents=True, exist_ok=True)
    shutil.rmtree(work / "orfs", ignore_errors=True)
    start = time.monotonic()

    make(work, "finish", log=work / "flow.log")
    paths = flow_variables(work, ["RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    results = pathlib.Path(paths["RESULTS_DIR"])

    by_corner = {}
    for corner in CORNERS:
        liberty = paths[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise ReadingError(f"expected one Liberty file at the {corner} corner, got {liberty}")
        by_corner[corner] = sta(work, corner, liberty[0], results)
        print(f"{corner}: setup {by_corner[corner]['setup_slack_ns']:.3f} ns, "
              f"hold {by_corner[corner]['hold_slack_ns']:.3f} ns ({pathlib.Path(liberty[0]).name})")

    worst = worst_slacks(by_corner)
    violations = read_route_violations(pathlib.Path(paths["LOG_DIR"]) / "5_2_route.json")
    print(f"flow wall time {time.monotonic() - start:.0f} s")
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
    print(f"route_violations = {violations}")


def main():
    try:
        run()
    except ReadingError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
