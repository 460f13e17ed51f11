import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "untrimmed.tcl"
CASES = ROOT / "tests" / "cases"


def run(folder, *corners):
    return subprocess.run(["tclsh", str(SCRIPT), str(folder), *corners], capture_output=True, text=True, cwd=ROOT)


def figures(result):
    assert result.returncode == 0, result.stderr
    each = dict(re.findall(r"^untrimmed_error_mv (\w+) = (\S+)$", result.stdout, re.MULTILINE))
    worst = re.findall(r"^untrimmed_error_mv worst = (\S+) at (\w+)$", result.stdout, re.MULTILINE)
    assert len(worst) == 1, result.stdout
    return {name: float(value) for name, value in each.items()}, (float(worst[0][0]), worst[0][1])


# The two logs print 13.2 mV (tt) and 51.7 mV (ss_cold); the larger must be
# reported as the worst whichever corner is named first.
@pytest.mark.parametrize("corners", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_worst_in_either_order(corners):
    each, worst = figures(run(CASES / "untrimmed_two", *corners))
    assert each == {"tt": pytest.approx(13.2), "ss_cold": pytest.approx(51.7)}
    assert worst == (pytest.approx(51.7), "ss_cold")


@pytest.mark.parametrize(
    "folder, corners",
    [
        ("untrimmed_two", ("tt", "ff_hot")),  # a corner with no run
        ("untrimmed_missing", ("tt",)),  # no such folder
        ("untrimmed_no_figure", ("tt",)),  # the measure failed, no figure printed
        ("untrimmed_garbled", ("tt",)),  # nan
        ("untrimmed_twice", ("tt",)),  # printed twice
        ("untrimmed_two", ()),  # no corner named
    ],
)
def test_bad_input_fails(folder, corners):
    result = run(CASES / folder, *corners)
    assert result.returncode != 0
    assert "worst" not in result.stdout
    assert result.stderr.startswith("untrimmed:")
