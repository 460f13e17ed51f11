import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "coupling.tcl"
CASES = ROOT / "tests" / "cases"


def run(path):
    return subprocess.run(["tclsh", str(SCRIPT), str(path)], capture_output=True, text=True, cwd=ROOT)


def figures(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", result.stdout, re.MULTILINE)}


# By hand: left RBL 0.2 + 9.8 = 10.0 fF and REFC 0.2 + 0.05 + 9.75 = 10.0 fF;
# right RBL 0.05 + 0.1 + 9.9 = 10.05 fF and REFC 0.1 + 9.9 + 0.1 = 10.1 fF,
# so the worst mismatch is 0.05 / 10.1 = 0.495%.
def test_known_pair():
    found = figures(CASES / "coupling_pair.spice")
    assert found["refc_from_own_rbl_ff"] == pytest.approx(0.2)
    assert found["refc_from_neighbour_rbl_ff"] == pytest.approx(0.05)
    assert found["left.rbl_ff"] == pytest.approx(10.0)
    assert found["right.refc_ff"] == pytest.approx(10.1)
    assert found["mismatch_pct"] == pytest.approx(0.50)


# The worse column must be reported whichever comes first in the netlist:
# RBL 10.31 fF against REFC 9.82 fF is 4.75%.
@pytest.mark.parametrize("name", ["coupling_worst_first.spice", "coupling_worst_second.spice"])
def test_worst_column(name):
    found = figures(CASES / name)
    assert found["refc_from_own_rbl_ff"] == pytest.approx(0.3)
    assert found["refc_from_neighbour_rbl_ff"] == pytest.approx(0.02)
    assert found["mismatch_pct"] == pytest.approx(4.75)


@pytest.mark.parametrize("name", ["coupling_missing.spice", "coupling_garbled.spice", "coupling_one_column.spice"])
def test_bad_input_fails(name):
    result = run(CASES / name)
    assert result.returncode != 0
    assert "refc_from_own_rbl_ff" not in result.stdout
    assert result.stderr.startswith("coupling:")
