# ------------------------------------------------------------------------------
# logic_bench.py  Icarus runs of the sar_ctrl benches
# ------------------------------------------------------------------------------
"""Compiles and runs the self-checking bench and the reset test of sar_ctrl.

    python3 -m alctac.logic_bench
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

from .figures import ReadingError

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TB = ROOT / "tb"

BENCHES = {
    "failures":       [TB / "sar_reference.sv", TB / "sar_ctrl_tb.sv", RTL / "sar_ctrl.sv"],
    "reset_unknowns": [TB / "sar_ctrl_reset_tb.sv", RTL / "sar_ctrl.sv", RTL / "sar_ctrl_cosim.sv"],
}
FINISHED = re.compile(r"\$finish called at")


def read_count(text, name):
    """The count on the one line 'NAME = N' of a bench log; the run must have reached $finish."""
    values = [line.split("=", 1)[1].strip() for line in text.split("\n")
              if line.split("=", 1)[0].strip() == name and "=" in line]
    if len(values) != 1:
        raise ReadingError(f"the log must hold one line '{name} = N', found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise ReadingError(f"{name} is not a count: {values[0]!r}")
    if not FINISHED.search(text):
        raise ReadingError(f"the simulation that printed {name} did not reach $finish")
    return int(values[0])


def folder():
    return pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()


def run_bench(work, name, sources):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ReadingError(f"missing tool: {tool}")
    image = work / f"{name}.vvp"
    log = work / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ReadingError(f"iverilog failed on the {name} bench:\n{compiled.stdout}{compiled.stderr}")

    start_wall, start_cpu = time.monotonic(), os.times()
    done = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True)
    end_cpu = os.times()
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ReadingError(f"vvp exited with {done.returncode} on the {name} bench, see {log}")
    count = read_count(done.stdout, name)

    # Bench lines go to stderr, so that only the figures reach signoff
    for line in done.stdout.split("\n"):
        if line.startswith(("case ", "FAIL", "UNKNOWN", "reset checks")):
            print(line, file=sys.stderr)
    cpu = (end_cpu.children_user + end_cpu.children_system) - (start_cpu.children_user + start_cpu.children_system)
    print(f"{name} bench: wall {time.monotonic() - start_wall:.2f} s, CPU {cpu:.2f} s", file=sys.stderr)
    return count


def main():
    work = folder()
    work.mkdir(parents=True, exist_ok=True)
    try:
        counts = {name: run_bench(work, name, sources) for name, sources in BENCHES.items()}
    except ReadingError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, count in counts.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
