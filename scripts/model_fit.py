#!/usr/bin/env python3
import math
import re
import sys

STEP = 0.0115  # reference step, fraction of VDD
CODES = 16
CENTRE = 9  # design-centre code, used by every deck of the model bench

CONTROL_FIELDS = (
    "clk", "rwl_rise", "rwl_fall", "sae_rise", "sae_fall", "pre_rise", "pre_fall", "lift_rise", "lift_fall",
    "rwlb_fall", "rwlb_rise", "pre_n_fall", "pre_n_rise", "lift_b_fall", "lift_b_rise", "sae_p_rise", "sae_p_fall",
)
COLUMN_FIELDS = ("row", "stored", "clk", "rwl_rise", "rwl_fall", "sae", "rbl", "refc", "rate", "q")
TRIAL_FIELDS = ("diff", "q")
SWEEP_FIELDS = ("diff", "sae", "decide", "q", "level", "end")
SLICE_FIELDS = ("edge", "row", "clk", "q")


class FitError(Exception):
    pass


# RECORDS
def read_records(text):
    """Each record is a tag followed by name=value pairs; every line must be one."""
    records = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        tag, fields = words[0], {}
        if not re.fullmatch(r"[a-z_]+", tag):
            raise FitError(f"line {number} has no record tag: {line.strip()!r}")
        for word in words[1:]:
            name, equals, value = word.partition("=")
            if not equals or not re.fullmatch(r"[a-z_0-9]+", name):
                raise FitError(f"line {number} holds {word!r}, not name=value")
            try:
                fields[name] = float(value)
            except ValueError:
                raise FitError(f"line {number}: {name} = {value!r} is not a number") from None
            if not math.isfinite(fields[name]):
                raise FitError(f"line {number}: {name} is {value}")
        records.setdefault(tag, []).append(fields)
    return records


def need(records, tag, fields, least=1):
    rows = records.get(tag, [])
    if len(rows) < least:
        raise FitError(f"{len(rows)} '{tag}' records, at least {least} needed")
    for row in rows:
        missing = [name for name in fields if name not in row]
        if missing:
            raise FitError(f"a '{tag}' record lacks {', '.join(missing)}")
    return rows


def mean(values):
    return sum(values) / len(values)


def supply(records):
    vdd = need(records, "supply", ("vdd",))[0]["vdd"]
    if vdd <= 0:
        raise FitError(f"supply vdd = {vdd}")
    return vdd


# CONTROL
def fit_control(records):
    """Delays from the clock edge, in seconds, averaged over the reads of the deck.

    t_wl and t_sae are the model's; the rest time the block decks' drivers."""
    rows = need(records, "control", CONTROL_FIELDS, 2)
    delays = {}
    for name in CONTROL_FIELDS[1:]:
        values = [row[name] - row["clk"] for row in rows]
        if min(values) <= 0:
            raise FitError(f"control: {name} does not follow its clock edge")
        delays[name] = mean(values)
    if not delays["rwl_rise"] < delays["rwl_fall"] < delays["sae_rise"]:
        raise FitError("control: the read wordline does not end before SAE")
    return delays


# REFERENCE
def fit_reference(records, vdd):
    """R(0) as a fraction of VDD, each tap's error against a uniform step of
    1.15% of VDD from tap 0, and the taps."""
    rows = need(records, "tap", ("code", "v", "error"), CODES)
    taps, errors = {}, {}
    for row in rows:
        code = int(row["code"])
        if code != row["code"] or not 0 <= code < CODES or code in taps:
            raise FitError(f"reference: tap code {row['code']} is out of range or repeated")
        taps[code] = row["v"]
        errors[code] = row["error"]
    if min(taps[code + 1] - taps[code] for code in range(CODES - 1)) <= 0:
        raise FitError("reference: the taps do not rise with the code")
    if errors[0] != 0:
        raise FitError(f"reference: tap 0 has an error of {errors[0]} against itself")
    return taps[0] / vdd, errors, taps


# COLUMN
def fit_column(records, vdd, control, vref):
    """Stored-1 swing, stored-0 lift and REFC lift at the sense edge.

    The read wordline ends before SAE, so the bitline is static at the sense
    edge. The model spreads the swing over t_sae - t_wl, so the slew is that
    swing over that interval, not the fall rate while the wordline is high."""
    rows = need(records, "column", COLUMN_FIELDS, 2)
    ones = [row for row in rows if row["stored"] == 1]
    zeros = [row for row in rows if row["stored"] == 0]
    if not ones or not zeros:
        raise FitError("column: a read of a stored 0 and of a stored 1 are both needed")
    half = vdd / 2
    for row in rows:
        if (row["q"] > half) != (row["stored"] == 1):
            raise FitError(f"column: row {int(row['row'])} read the wrong value")
        if not row["clk"] < row["rwl_rise"] < row["rwl_fall"] < row["sae"]:
            raise FitError(f"column: the wordline of row {int(row['row'])} does not end before SAE")

    # The deck's wordline pulse is corrected to the control's width at the
    # stored-1 bitline's own fall rate.
    width = control["rwl_fall"] - control["rwl_rise"]
    swings = []
    for row in ones:
        if row["rate"] >= 0:
            raise FitError(f"column: the stored-1 bitline of row {int(row['row'])} does not fall")
        swing = vdd - row["rbl"] - row["rate"] * (width - (row["rwl_fall"] - row["rwl_rise"]))
        swings.append(swing)
    window = control["sae_rise"] - control["rwl_rise"]
    slew = mean(swings) / window
    if slew <= 0:
        raise FitError("column: no swing at the sense edge")
    lift0 = mean([row["rbl"] - vdd for row in zeros])
    liftr = mean([row["refc"] for row in rows]) - vref
    return slew * 1e-9, lift0, liftr


# COMPARATOR
def fit_offset(records, vdd):
    """Threshold of REFC - RBL between the closest trials that decided each way."""
    rows = need(records, "trial", TRIAL_FIELDS, 2)
    low = [row["diff"] for row in rows if row["q"] < vdd / 2]
    high = [row["diff"] for row in rows if row["q"] > vdd / 2]
    if not low or not high:
        raise FitError("comparator: the offset trials did not decide both ways")
    below, above = max(low), min(high)
    if below >= above:
        raise FitError(f"comparator: a trial at {below * 1e3:.3f} mV read 0 above one at {above * 1e3:.3f} mV that read 1")
    return (below + above) / 2


def fit_decision(records, vos, vdd):
    """t = t0 + tau ln(v1 / v), with v1 the geometric mean of the overdrives,
    so t0 is the fitted decision time at the middle of the sweep.

    The latch delay is that of the slower Q edge, as the access time is the
    worse of the two."""
    rows = need(records, "sweep", SWEEP_FIELDS, 3)
    logs, times, latch = [], [], {True: [], False: []}
    for row in rows:
        overdrive = row["diff"] - vos
        where = f"comparator: the sweep point at {row['diff'] * 1e3:.3f} mV"
        if (row["level"] > vdd / 2) != (overdrive > 0):
            raise FitError(f"{where} latched the wrong value")
        if not row["sae"] < row["decide"] < row["q"] < row["end"]:
            raise FitError(f"{where} did not decide and latch in its own cycle")
        logs.append(math.log(abs(overdrive)))
        times.append(row["decide"] - row["sae"])
        latch[overdrive > 0].append(row["q"] - row["decide"])
    if max(logs) - min(logs) < math.log(2):
        raise FitError("comparator: the sweep spans less than a factor of two in overdrive")
    if not latch[True] or not latch[False]:
        raise FitError("comparator: the sweep did not move Q both ways")
    centre = mean(logs)
    slope = sum((x - centre) * (t - mean(times)) for x, t in zip(logs, times)) / sum((x - centre) ** 2 for x in logs)
    tau = -slope
    if tau <= 0:
        raise FitError("comparator: the decision does not slow as the overdrive falls")
    t_q = max(mean(latch[True]), mean(latch[False]))
    return mean(times) * 1e9, tau * 1e9, math.exp(centre), t_q * 1e9


# ACCESS
def fit_slice(records, vdd, pattern, rise_edge, fall_edge):
    """Clock-to-Q0 rise and fall of the schematic run, in ns, after checking
    that every read of the pattern gave the bit that was written."""
    rows = need(records, "slice", SLICE_FIELDS, 1)
    first = min(int(row["edge"]) for row in rows)
    stored = {}
    for address, write, data in pattern[:first - 1]:
        if write:
            stored[address] = data
    clocks = {}
    for row in sorted(rows, key=lambda row: row["edge"]):
        cycle = int(row["edge"])
        address, write, data = pattern[cycle - 1]
        if write:
            stored[address] = data
        elif address not in stored:
            raise FitError(f"slice: edge {cycle} reads row {address}, which the pattern never wrote")
        elif (row["q"] > vdd / 2) != (stored[address] == 1):
            raise FitError(f"slice: the read of row {address} at edge {cycle} gave the wrong bit")
        clocks[cycle] = row["clk"]
    for cycle in (rise_edge, fall_edge, fall_edge + 1):
        if cycle not in clocks:
            raise FitError(f"slice: no record of edge {cycle}")
    edges = need(records, "access", ("rise", "fall"))[0]
    if not clocks[rise_edge] < edges["rise"] < clocks[rise_edge + 1]:
        raise FitError("slice: Q0 did not rise in the cycle of its read")
    if not clocks[fall_edge] < edges["fall"] < clocks[fall_edge + 1]:
        raise FitError("slice: Q0 did not fall in the cycle of its read")
    return (edges["rise"] - clocks[rise_edge]) * 1e9, (edges["fall"] - clocks[fall_edge]) * 1e9


def fit_model_run(records):
    """Clock-to-Q0 rise and fall of the model's testbench, in ns."""
    run = need(records, "model", ("rise", "fall", "errors"))[0]
    if run["errors"] != 0:
        raise FitError(f"model: {int(run['errors'])} reads of the pattern gave the wrong bit")
    return run["rise"], run["fall"]


def access_time(rise, fall):
    if rise <= 0 or fall <= 0:
        raise FitError(f"access: a clock-to-Q time is not positive ({rise}, {fall})")
    return max(rise, fall)


def access_error_pct(model, schematic):
    if schematic <= 0:
        raise FitError("access: the schematic's access time is not positive")
    return 100 * abs(model - schematic) / schematic


# PARAMETERS
def parameters(records):
    """Every plusarg of the model, in its own unit, from a complete set of records."""
    vdd = supply(records)
    control = fit_control(records)
    r0, tap_errors, taps = fit_reference(records, vdd)
    slew, lift0, liftr = fit_column(records, vdd, control, taps[CENTRE])
    vos = fit_offset(records, vdd)
    t0, tau, v1, t_q = fit_decision(records, vos, vdd)
    values = {
        "vdd": vdd,
        "t_wl_ns": control["rwl_rise"] * 1e9,
        "slew_v_per_ns": slew,
        "t_sae_ns": control["sae_rise"] * 1e9,
        "lift0_v": lift0,
        "liftr_v": liftr,
        "r0": r0,
        "t0_ns": t0,
        "tau_ns": tau,
        "v1_v": v1,
        "vos_v": vos,
        "t_q_ns": t_q,
    }
    for code in range(1, CODES):
        values[f"tap{code}_v"] = tap_errors[code]
    return values


def main(arguments):
    if len(arguments) != 1:
        print("usage: model_fit.py RECORDS", file=sys.stderr)
        return 2
    try:
        with open(arguments[0]) as handle:
            text = handle.read()
        values = parameters(read_records(text))
    except (OSError, FitError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
