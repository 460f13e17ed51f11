import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "trim_report.py"
CASES = ROOT / "tests" / "cases"

# Cut from a clean flow run (no violations, 5% derate)
CLEAN = {
    "route-metrics": "flow_route_clean.json",
    "route-drc": "flow_route_clean.rpt",
    "sdc": "flow_final.sdc",
    "slow": "flow_timing_slow.txt",
    "fast": "flow_timing_fast.txt",
}


def run(**cases):
    inputs = {**CLEAN, **{name.replace("_", "-"): case for name, case in cases.items()}}
    arguments = []
    for option, case in inputs.items():
        arguments += [f"--{option}", str(CASES / case)]
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, cwd=ROOT)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    pairs = [re.fullmatch(r"(\w+) = (\S+)", line) for line in lines]
    assert all(pairs), result.stdout
    return {pair[1]: float(pair[2]) for pair in pairs}


def test_known_answer():
    assert figures(run()) == {
        "route_violations": 0,
        "setup_slack_slow_ns": pytest.approx(0.8981),
        "hold_slack_slow_ns": pytest.approx(1.4396),
        "setup_slack_fast_ns": pytest.approx(8.6230),
        "hold_slack_fast_ns": pytest.approx(0.2024),
        "derate_pct": pytest.approx(5),
    }


def test_route_violations_counted():
    assert figures(run(route_metrics="flow_route_two.json", route_drc="flow_route_two.rpt"))["route_violations"] == 2


# The worst endpoint leads the first group in one report and closes the last
# group in the other, for setup and hold alike.
@pytest.mark.parametrize("case", ["flow_timing_worst_first.txt", "flow_timing_worst_last.txt"])
def test_worst_endpoint_in_either_order(case):
    each = figures(run(slow=case))
    assert each["setup_slack_slow_ns"] == pytest.approx(-0.5110)
    assert each["hold_slack_slow_ns"] == pytest.approx(-0.0798)


# The smallest margin lies on the early side (3%) in one file and on the late
# side (2%) in the other.
@pytest.mark.parametrize("case, derate", [("flow_derate_smaller_early.sdc", 3), ("flow_derate_smaller_late.sdc", 2)])
def test_smallest_derate(case, derate):
    assert figures(run(sdc=case))["derate_pct"] == pytest.approx(derate)


@pytest.mark.parametrize(
    "cases, message",
    [
        ({"slow": "flow_timing_garbled.txt"}, "unread line"),
        ({"slow": "flow_timing_truncated.txt"}, "no '== worst'"),
        ({"slow": "flow_timing_no_worst.txt"}, "no 'worst slack min'"),
        ({"slow": "flow_timing_worst_differs.txt"}, "differs"),
        ({"slow": "flow_timing_sum.txt"}, "does not follow"),
        ({"slow": "flow_timing_unconstrained.txt"}, "check_setup"),
        ({"slow": "flow_timing_sdc_warning.txt"}, "STA-0366"),
        ({"fast": "flow_timing_slow.txt"}, "no 'corner fast'"),
        ({"slow": "flow_timing_missing.txt"}, "cannot read"),
        ({"route_metrics": "flow_route_no_count.json"}, "no detailedroute__route__drc_errors"),
        ({"route_metrics": "flow_route_garbled.json"}, "not a count"),
        ({"route_metrics": "flow_route_two.json"}, "lists 0 violations"),
        ({"route_drc": "flow_route_missing.rpt"}, "cannot read"),
        ({"sdc": "flow_derate_late_only.sdc"}, "no set_timing_derate -early"),
        ({"sdc": "flow_derate_net_missing.sdc"}, "-early for net_delay"),
        ({"sdc": "flow_derate_garbled.sdc"}, "not a number"),
        ({"sdc": "flow_derate_clock_only.sdc"}, "not read here"),
    ],
)
def test_bad_input_fails(cases, message):
    result = run(**cases)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
