import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "read_margin.tcl"
CASES = ROOT / "tests" / "cases"


def run(name):
    return subprocess.run(["tclsh", str(SCRIPT), str(CASES / name)], capture_output=True, text=True, cwd=ROOT)


def figures(name):
    result = run(name)
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return float(found["margin_mv"]), int(found["read_errors"]), float(found["offset_mv"])


# The decision flips between 4 and 6 mV over REFC, so the offset is +5 mV:
# the stored 0 clears REFC plus the offset by 105 mV and the stored 1 by 85 mV.
def test_known_margin():
    assert figures("margin_two_reads.txt") == pytest.approx((85.0, 0, 5.0))


# The same reads with the flip between -6 and -4 mV: the stored 1 is now the
# closer at 75 mV.
def test_offset_sign():
    assert figures("margin_offset_negative.txt") == pytest.approx((75.0, 0, -5.0))


# Six trials of a bisection bracket the flip between 4 and 6 mV, in whichever
# order they come.
@pytest.mark.parametrize("name", ["margin_trials_rising.txt", "margin_trials_falling.txt"])
def test_offset_from_closest_trials(name):
    assert figures(name) == pytest.approx((85.0, 0, 5.0))


# A stored 1 only 10 mV under REFC is the worst, wherever it stands.
@pytest.mark.parametrize("name", ["margin_worst_first.txt", "margin_worst_last.txt"])
def test_worst_cell_in_either_order(name):
    assert figures(name) == pytest.approx((10.0, 0, 0.0))


# Row 0 reads 1 where it stores 0, and reads 0 after the write where it stores
# 1 and sits 10 mV over REFC, so two reads are wrong and the margin is -10 mV.
def test_wrong_reads_are_counted():
    margin, errors, _ = figures("margin_wrong_read.txt")
    assert errors == 2
    assert margin == pytest.approx(-10.0)


@pytest.mark.parametrize("name", [
    "margin_missing.txt", "margin_garbled.txt", "margin_no_offset.txt",
    "margin_unbracketed.txt", "margin_trials_crossed.txt",
])
def test_bad_input_fails(name):
    result = run(name)
    assert result.returncode != 0
    assert "read_margin:" in result.stderr
