# ------------------------------------------------------------------------------
# test_fingers.py  Merging of extracted transistor fingers
# ------------------------------------------------------------------------------
import pathlib

import pytest

from alctac import fingers
from alctac.figures import ReadingError

CASES = pathlib.Path(__file__).parent / "cases"


def devices(text):
    return {line.split()[0]: line for line in text.split("\n") if line.startswith("X")}


def parameters(line):
    return {word.split("=")[0]: float(word.split("=")[1]) for word in line.split() if "=" in word}


def test_parallel_fingers_merge_with_their_geometry():
    merged, (before, after) = fingers.merge((CASES / "fingers.spice").read_text())
    found = devices(merged)
    assert (before, after) == (5, 4)
    pair = parameters(found["X0"])
    # X1 is X0 turned round, so its drain area counts as source area of X0
    assert pair == pytest.approx({"w": 8, "ad": 1.16, "as": 2.32, "pd": 8.58, "ps": 17.16, "l": 0.5, "nf": 2})
    assert found["X0"].split()[1:6] == ["d1", "g1", "s", "vss", "sky130_fd_pr__nfet_01v8"]
    assert "X1" not in found


def test_other_lengths_nets_and_elements_stay_apart():
    merged, _ = fingers.merge((CASES / "fingers.spice").read_text())
    found = devices(merged)
    assert parameters(found["X2"])["l"] == 0.5 and parameters(found["X3"])["l"] == 1
    assert parameters(found["X2"])["nf"] == 1
    assert "X5 d1 d2 vss sky130_fd_pr__res_high_po_0p35 l=100" in merged
    assert "C0 d1 d2 1.5e-15" in merged and ".ends" in merged


@pytest.mark.parametrize("line", ["X0 d g s b sky130_fd_pr__nfet_01v8 w=4 l=abc",
                                  "X0 d g s b sky130_fd_pr__nfet_01v8 w=4",
                                  "X0 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.5 junk",
                                  "X0 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2"])
def test_garbled_devices_raise(line):
    with pytest.raises(ReadingError):
        fingers.merge(".subckt x d g s b\n" + line + "\n.ends\n")


def test_missing_or_empty_file_raises(tmp_path):
    with pytest.raises(ReadingError):
        fingers.main(["fingers", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(ReadingError):
        fingers.main(["fingers", str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")])
