# ------------------------------------------------------------------------------
# test_logic_bench.py  Counts of the sar_ctrl benches in Icarus
# ------------------------------------------------------------------------------
import pathlib
import subprocess

import pytest

from alctac import logic_bench
from alctac.figures import ReadingError

CASES = pathlib.Path(__file__).parent / "cases"
FINISH = "tb.sv:1: $finish called at 100 (1ps)\n"


# ------------------------------------------------------------------------------
# Summary lines
# ------------------------------------------------------------------------------
def test_count_read_from_its_line():
    assert logic_bench.read_count("case lone_hs 3 failures\nfailures = 12\n" + FINISH, "failures") == 12
    assert logic_bench.read_count("reset_unknowns = 0\n" + FINISH, "reset_unknowns") == 0


@pytest.mark.parametrize("text", [
    FINISH,
    "failures = 3\n",
    "failures =\n" + FINISH,
    "failures = x\n" + FINISH,
    "failures = -1\n" + FINISH,
    "failures = 2.5\n" + FINISH,
    "failures = 1\nfailures = 0\n" + FINISH,
    "reset_unknowns = 0\n" + FINISH,
])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(ReadingError):
        logic_bench.read_count(text, "failures")


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def test_benches_pass_on_the_design(tmp_path):
    for name, sources in logic_bench.BENCHES.items():
        assert logic_bench.run_bench(tmp_path, name, sources) == 0


def test_planted_fault_is_caught(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    (copy / "rtl" / "sar_ctrl.sv").write_text((logic_bench.RTL / "sar_ctrl.sv").read_text())
    subprocess.run(["patch", "-s", "-p1", "-i", str(CASES / "sar_ctrl_valid_slip.patch")], cwd=copy, check=True)
    sources = [logic_bench.TB / "sar_reference.sv", logic_bench.TB / "sar_ctrl_tb.sv", copy / "rtl" / "sar_ctrl.sv"]
    assert logic_bench.run_bench(tmp_path, "failures", sources) > 100


def test_reset_test_counts_an_unreset_register(tmp_path):
    source = (logic_bench.RTL / "sar_ctrl.sv").read_text()
    line = "            code       <= 8'd128;\n"
    assert line in source
    unreset = tmp_path / "sar_ctrl.sv"
    unreset.write_text(source.replace(line, "", 1))
    sources = [logic_bench.TB / "sar_ctrl_reset_tb.sv", unreset, logic_bench.RTL / "sar_ctrl_cosim.sv"]
    assert logic_bench.run_bench(tmp_path, "reset_unknowns", sources) == 8


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "sar_ctrl.sv"
    broken.write_text("module sar_ctrl (input logic clk;\n")
    with pytest.raises(ReadingError, match="iverilog"):
        logic_bench.run_bench(tmp_path, "failures", [logic_bench.TB / "sar_ctrl_tb.sv", broken])


def test_bench_without_summary_fails(tmp_path):
    silent = tmp_path / "silent.sv"
    silent.write_text("module silent; initial $finish; endmodule\n")
    with pytest.raises(ReadingError):
        logic_bench.run_bench(tmp_path, "failures", [silent])
