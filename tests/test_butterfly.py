import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "butterfly.tcl"
CASES = ROOT / "tests" / "cases"


def run(path):
    return subprocess.run(["tclsh", str(SCRIPT), str(path)], capture_output=True, text=True, cwd=ROOT)


def margin(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    found = re.findall(r"^hnm_mv = (\S+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout
    return float(found[0])


# Both inverters switch linearly from 1 V to 0 V between 0.4 V and 0.6 V, so each
# lobe holds a square of 0.4 V.
def test_symmetric_cell():
    assert margin(CASES / "butterfly_symmetric.txt") == pytest.approx(400.0, abs=0.2)


# One inverter switches over 0.35 to 0.45 V and the other over 0.45 to 0.55 V.
# By hand the lobes are 3.95/11 V and 5.05/11 V (359.1 and 459.1 mV), and the
# smaller must be reported whichever curve comes first.
@pytest.mark.parametrize("name", ["butterfly_upper_lobe_small.txt", "butterfly_lower_lobe_small.txt"])
def test_unequal_lobes(name):
    assert margin(CASES / name) == pytest.approx(1000 * 3.95 / 11, abs=0.2)


@pytest.mark.parametrize(
    "name", ["butterfly_missing.txt", "butterfly_empty.txt", "butterfly_garbled.txt", "butterfly_one_curve.txt"]
)
def test_bad_input_fails(name):
    result = run(CASES / name)
    assert result.returncode != 0
    assert "hnm_mv" not in result.stdout
    assert result.stderr.startswith("butterfly:")
