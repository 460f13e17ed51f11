import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "untrimmed.tcl"
CASES = ROOT / "tests" / "cases"


# Each case is one trim run's log. The folders that signoff leaves are laid out
# in a temporary folder: one a run, named after its corner and condition, with
# the case as its run.log.
RUNS = {
    "two": {"tt_vdd_1.35": "untrimmed_two_tt.txt", "ss_cold_vdd_1.35": "untrimmed_two_ss_cold.txt"},
    "garbled": {"tt_vdd_1.35": "untrimmed_garbled.txt"},
    "no_figure": {"tt_vdd_1.35": "untrimmed_no_figure.txt"},
    "twice": {"tt_vdd_1.35": "untrimmed_twice.txt"},
}


def trim_dir(tmp_path, name):
    folder = tmp_path / "trim"
    for run_name, case in RUNS.get(name, {}).items():
        (folder / run_name).mkdir(parents=True)
        shutil.copy(CASES / case, folder / run_name / "run.log")
    return folder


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
def test_worst_in_either_order(tmp_path, corners):
    each, worst = figures(run(trim_dir(tmp_path, "two"), *corners))
    assert each == {"tt": pytest.approx(13.2), "ss_cold": pytest.approx(51.7)}
    assert worst == (pytest.approx(51.7), "ss_cold")


@pytest.mark.parametrize(
    "folder, corners",
    [
        ("two", ("tt", "ff_hot")),  # a corner with no run
        ("missing", ("tt",)),  # no such folder
        ("no_figure", ("tt",)),  # the measure failed, no figure printed
        ("garbled", ("tt",)),  # nan
        ("twice", ("tt",)),  # printed twice
        ("two", ()),  # no corner named
    ],
)
def test_bad_input_fails(tmp_path, folder, corners):
    result = run(trim_dir(tmp_path, folder), *corners)
    assert result.returncode != 0
    assert "worst" not in result.stdout
    assert result.stderr.startswith("untrimmed:")
