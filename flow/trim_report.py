#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
from pathlib import Path

ROW = re.compile(
    r"^(?P<endpoint>\S+)(?: \([^()]*\))?\s+(?P<required>-?\d+\.\d+)\s+(?P<actual>-?\d+\.\d+)"
    r"\s+(?P<slack>-?\d+\.\d+) \((?P<state>MET|VIOLATED)\)$"
)
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group \S+$")
HEADER = re.compile(r"^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")
WORST = re.compile(r"^worst slack (max|min) (\S+)$")
DERATE = re.compile(r"^set_timing_derate\s+(.*?)\s*$")
SECTIONS = ["== check_setup", "== end check_setup", "== endpoints max", "== endpoints min", "== worst", "== done"]

# Printed slacks carry four decimals, so the endpoint table and the worst
# line agree within one last digit.
ROUNDING = 1.5e-4


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


# ROUTING
def route_violations(metrics_path, drc_path):
    try:
        metrics = json.loads(read(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path} is not JSON: {error}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"{metrics_path} has no {key}")
    count = metrics[key]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{metrics_path} gives {key} = {count!r}, not a count")

    # The router's own list of what it left must hold as many.
    listed = sum(line.startswith("violation type:") for line in read(drc_path).splitlines())
    if listed != count:
        raise ReportError(f"{drc_path} lists {listed} violations where {metrics_path} gives {count}")
    return count


# TIMING
def endpoint_slacks(lines, section, path, kind):
    slacks = []
    for line in lines:
        text = line.strip()
        if not text or GROUP.match(text) or HEADER.match(text):
            continue
        match = ROW.match(text)
        if not match:
            raise ReportError(f"{path}: unread line in {section}: {text!r}")
        required, actual, slack = (float(match[name]) for name in ("required", "actual", "slack"))
        expected = required - actual if kind == "max" else actual - required
        if abs(expected - slack) > ROUNDING or (slack < 0) != (match["state"] == "VIOLATED"):
            raise ReportError(f"{path}: slack does not follow from its row in {section}: {text!r}")
        slacks.append(slack)
    if not slacks:
        raise ReportError(f"{path}: no endpoint in {section}")
    return slacks


def corner_slacks(path, corner):
    lines = read(path).splitlines()
    marks = {}
    for number, line in enumerate(lines):
        if line.strip() in SECTIONS:
            if line.strip() in marks:
                raise ReportError(f"{path}: '{line.strip()}' appears twice")
            marks[line.strip()] = number
    for section in SECTIONS:
        if section not in marks:
            raise ReportError(f"{path}: no '{section}' line; the timing run did not finish")
    order = [marks[section] for section in SECTIONS]
    if order != sorted(order):
        raise ReportError(f"{path}: sections out of order")

    if f"corner {corner}" not in (line.strip() for line in lines[: marks["== check_setup"]]):
        raise ReportError(f"{path}: no 'corner {corner}' line")

    # A constraint that the timer warned about may have been dropped.
    for line in lines:
        if line.startswith(("[ERROR", "Error", "[WARNING STA-")):
            raise ReportError(f"{path}: {line.strip()}")

    # Unclocked or unconstrained pins, loops and the like would leave paths untimed.
    setup = [line.strip() for line in lines[marks["== check_setup"] + 1 : marks["== end check_setup"]] if line.strip()]
    if setup:
        raise ReportError(f"{path}: check_setup reports: {setup[0]}")

    setup_slacks = endpoint_slacks(lines[marks["== endpoints max"] + 1 : marks["== endpoints min"]], "endpoints max", path, "max")
    hold_slacks = endpoint_slacks(lines[marks["== endpoints min"] + 1 : marks["== worst"]], "endpoints min", path, "min")

    worst = {}
    for line in lines[marks["== worst"] + 1 : marks["== done"]]:
        text = line.strip()
        if not text:
            continue
        match = WORST.match(text)
        if not match:
            raise ReportError(f"{path}: unread line after '== worst': {text!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise ReportError(f"{path}: worst slack {match[1]} is {match[2]!r}") from None
        if not math.isfinite(value) or match[1] in worst:
            raise ReportError(f"{path}: worst slack {match[1]} is {match[2]!r} or given twice")
        worst[match[1]] = value
    for kind, slacks in (("max", setup_slacks), ("min", hold_slacks)):
        if kind not in worst:
            raise ReportError(f"{path}: no 'worst slack {kind}' line")
        if abs(min(slacks) - worst[kind]) > ROUNDING:
            raise ReportError(f"{path}: worst {kind} endpoint {min(slacks)} differs from worst slack {worst[kind]}")
    return min(setup_slacks), min(hold_slacks)


# DERATE
def derate_pct(sdc_path):
    factors = {}
    for line in read(sdc_path).splitlines():
        match = DERATE.match(line.strip())
        if not match:
            continue
        words = match[1].split()
        side = [word for word in words if word in ("-early", "-late")]
        kinds = [word for word in words if word in ("-cell_delay", "-net_delay")]
        numbers = [word for word in words if word not in side + kinds]
        if len(side) != 1 or len(kinds) > 1 or len(numbers) != 1:
            raise ReportError(f"{sdc_path}: derate of a form not read here: {line.strip()!r}")
        try:
            factor = float(numbers[0])
        except ValueError:
            raise ReportError(f"{sdc_path}: derate factor {numbers[0]!r} is not a number") from None
        # Without a type the derate covers cell and net delays alike.
        for kind in kinds or ["-cell_delay", "-net_delay"]:
            factors[(side[0], kind)] = factor

    margins = []
    for side in ("-early", "-late"):
        for kind in ("-cell_delay", "-net_delay"):
            if (side, kind) not in factors:
                raise ReportError(f"{sdc_path}: no set_timing_derate {side} for {kind[1:]}")
            factor = factors[(side, kind)]
            margin = (1 - factor) if side == "-early" else (factor - 1)
            if not math.isfinite(factor) or margin < 0:
                raise ReportError(f"{sdc_path}: {side} derate {factor} for {kind[1:]} is on the wrong side of 1")
            margins.append(margin * 100)
    return round(min(margins), 4)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the trim search's flow run")
    parser.add_argument("--route-metrics", required=True, help="the detailed route step's metrics (JSON)")
    parser.add_argument("--route-drc", required=True, help="the detailed router's violation report")
    parser.add_argument("--sdc", required=True, help="the SDC that the flow wrote last")
    parser.add_argument("--slow", required=True, help="timing report at the slow corner")
    parser.add_argument("--fast", required=True, help="timing report at the fast corner")
    args = parser.parse_args(argv)

    try:
        figures = {"route_violations": route_violations(args.route_metrics, args.route_drc)}
        for corner, path in (("slow", args.slow), ("fast", args.fast)):
            setup, hold = corner_slacks(path, corner)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
        figures["derate_pct"] = derate_pct(args.sdc)
    except ReportError as error:
        print(f"trim_report: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}" if name == "derate_pct" else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
