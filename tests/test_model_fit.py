import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "model_fit.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402
import model_fit  # noqa: E402


def run(name):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / name)], capture_output=True, text=True, cwd=ROOT)


def records(name):
    return model_fit.read_records((CASES / name).read_text())


# Wordline at 1.0 and 1.2 ns after the two edges, SAE 2 ns later. The
# column's stored-1 pulse is 0.1 ns short at -0.2 V/ns, so its 180 mV becomes
# 200 mV over 2 ns. Tap 9 sits 1 mV high, the trials bracket the offset
# between 1.25 and 1.5625 mV, and the sweep lies on 0.5 ns + 0.1 ns ln(20 mV / v)
# with Q falling 0.3 ns and rising 0.2 ns after the decision.
def test_known_parameters():
    result = run("model_records.txt")
    assert result.returncode == 0, result.stderr
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    expected = {
        "vdd": 1.8, "t_wl_ns": 1.1, "slew_v_per_ns": 0.1, "t_sae_ns": 3.1, "lift0_v": 0.02, "liftr_v": 0.0827,
        "r0": 0.8, "t0_ns": 0.5, "tau_ns": 0.1, "v1_v": 0.02, "vos_v": 0.00140625, "t_q_ns": 0.3, "tap9_v": 0.001,
    }
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-4), name
    assert values["tap8_v"] == 0 and values["tap10_v"] == 0
    assert len(values) == 12 + 15


@pytest.mark.parametrize("name", ["model_trials_rising.txt", "model_trials_falling.txt"])
def test_offset_from_closest_trials(name):
    assert model_fit.fit_offset(records(name), 1.8) == pytest.approx(0.00140625)


@pytest.mark.parametrize("name, latch", [("model_sweep_rise_slower.txt", 0.4), ("model_sweep_fall_slower.txt", 0.3)])
def test_latch_delay_of_the_slower_edge(name, latch):
    t0, tau, v1, t_q = model_fit.fit_decision(records(name), 0.0, 1.8)
    assert (t0, tau, v1, t_q) == pytest.approx((0.5, 0.1, 0.02, latch), rel=1e-5)


@pytest.mark.parametrize("rise, fall", [(3.0, 3.2), (3.2, 3.0)])
def test_access_is_the_slower_edge(rise, fall):
    assert model_fit.access_time(rise, fall) == 3.2
    assert model_fit.access_error_pct(3.2, 3.0) == pytest.approx(100 / 15)


def test_slice_access():
    times = model_fit.fit_slice(records("model_slice.txt"), 1.8, model.PATTERN, model.RISE_EDGE, model.FALL_EDGE)
    assert times == pytest.approx((3.2, 3.4))


def test_slice_wrong_read_fails():
    with pytest.raises(model_fit.FitError, match="wrong bit"):
        model_fit.fit_slice(records("model_slice_wrong_read.txt"), 1.8, model.PATTERN, model.RISE_EDGE, model.FALL_EDGE)


def test_model_run_with_wrong_reads_fails():
    with pytest.raises(model_fit.FitError, match="2 reads"):
        model_fit.fit_model_run(records("model_run_errors.txt"))


def test_crossed_trials_fail():
    with pytest.raises(model_fit.FitError, match="read 0 above"):
        model_fit.fit_offset(records("model_trials_crossed.txt"), 1.8)


def test_wrong_latch_fails():
    with pytest.raises(model_fit.FitError, match="wrong value"):
        model_fit.fit_decision(records("model_sweep_wrong_latch.txt"), 0.0, 1.8)


@pytest.mark.parametrize("name, message", [
    ("model_missing.txt", "No such file"),
    ("model_garbled.txt", "rbl"),
    ("model_untagged.txt", "no record tag"),
    ("model_no_column.txt", "'column'"),
])
def test_bad_input_fails(name, message):
    result = run(name)
    assert result.returncode != 0
    assert "model_fit:" in result.stderr and message in result.stderr
    assert result.stdout == ""
