"""The trim search's Icarus benches (scripts/trim_rtl.tcl, scripts/trim_reset.tcl) and the model's plusargs."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "eggbit_trim.sv"


@pytest.fixture(autouse=True)
def tools():
    for tool in ("iverilog", "vvp", "tclsh", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


def run(script, folder, *options, environment=True):
    env = {"PATH": subprocess.os.environ["PATH"]}
    if environment:
        folder.mkdir(exist_ok=True)
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(["tclsh", str(ROOT / "scripts" / script), *map(str, options)],
                          capture_output=True, text=True, cwd=ROOT, env=env)


def figure(result, name):
    assert result.returncode == 0, result.stderr
    values = re.findall(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
    assert len(values) == 1, result.stdout
    return int(values[0])


def verdicts(result):
    return dict(re.findall(r"^(\w+)\s+lowest .* (pass|FAIL)$", result.stdout, re.MULTILINE))


def edited_rtl(tmp_path, old, new):
    text = RTL.read_text()
    assert old in text
    path = tmp_path / "eggbit_trim.sv"
    path.write_text(text.replace(old, new, 1))
    return path


# TRIM_RTL
def test_search_finds_every_window(tmp_path):
    result = run("trim_rtl.tcl", tmp_path / "run")
    assert figure(result, "failures") == 0
    lines = verdicts(result)
    assert len(lines) == 10 and set(lines.values()) == {"pass"}, result.stdout
    assert re.search(r"^middle\s+lowest\s+3\s+highest\s+14\s+trim_out\s+8\s+flags none\s+pass$",
                     result.stdout, re.MULTILINE), result.stdout


# The planted fault rounds the midpoint up: the five cases whose edges have an
# odd sum fail, and the rest still pass.
def test_planted_fault_is_counted(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl")
    patch = ROOT / "tests" / "faults" / "trim_midpoint_round_up.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    result = run("trim_rtl.tcl", tmp_path / "run", "-rtl", copy / "rtl" / "eggbit_trim.sv")
    assert figure(result, "failures") == 5
    failed = {name for name, verdict in verdicts(result).items() if verdict == "FAIL"}
    assert failed == {"middle", "broken", "offset_low", "reset", "programmed"}


# Only the reset case looks at trim_out while the search is held in reset.
def test_reset_value_is_checked(tmp_path):
    rtl = edited_rtl(tmp_path, "      trim_out  <= CENTRE;\n", "      trim_out  <= 4'd0;\n")
    result = run("trim_rtl.tcl", tmp_path / "run", "-rtl", rtl)
    assert figure(result, "failures") == 1
    assert verdicts(result)["reset"] == "FAIL"


# A testbench that ignores the model reports codes 3 to 14 for every case: the
# script's own table fails the seven cases with another window or flag.
def test_window_is_checked_against_the_table(tmp_path):
    result = run("trim_rtl.tcl", tmp_path / "run", "-testbench", CASES / "trim_tb_fixed_window.sv")
    assert figure(result, "failures") == 7


@pytest.mark.parametrize(
    "testbench",
    ["trim_tb_garbled.sv", "trim_tb_twice.sv", "trim_tb_no_errors.sv",
     "logic_tb_silent.sv", "logic_tb_fatal.sv", "logic_tb_syntax.sv", "no_such_tb.sv"],
)
def test_trim_rtl_bad_run_fails(tmp_path, testbench):
    result = run("trim_rtl.tcl", tmp_path / "run", "-testbench", CASES / testbench)
    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert result.stderr.startswith("trim_rtl:")


def test_trim_rtl_needs_its_folder(tmp_path):
    result = run("trim_rtl.tcl", tmp_path / "run", environment=False)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# TRIM_RESET
@pytest.mark.parametrize(
    "old, new, unknown",
    [
        (None, None, 0),
        ("      broken    <= 1'b0;\n", "", 1),
        ("      trim_out  <= CENTRE;\n", "", 4),
    ],
)
def test_reset_counts_unknown_bits(tmp_path, old, new, unknown):
    options = [] if old is None else ["-rtl", edited_rtl(tmp_path, old, new)]
    result = run("trim_reset.tcl", tmp_path / "run", *options)
    assert figure(result, "unknown_outputs") == unknown


@pytest.mark.parametrize(
    "testbench",
    ["reset_tb_garbled.sv", "reset_tb_no_figure.sv", "reset_tb_no_bits.sv",
     "logic_tb_silent.sv", "logic_tb_fatal.sv", "logic_tb_syntax.sv", "no_such_tb.sv"],
)
def test_trim_reset_bad_run_fails(tmp_path, testbench):
    result = run("trim_reset.tcl", tmp_path / "run", "-testbench", CASES / testbench)
    assert result.returncode != 0
    assert "unknown_outputs =" not in result.stdout
    assert result.stderr.startswith("trim_reset:")


# MODEL
MODEL_PLUSARGS = ["+vdd=1.35", "+t_wl_ns=1.5", "+slew_v_per_ns=0.06", "+t_sae_ns=4.5", "+lift0_v=0.018",
                  "+liftr_v=0.01", "+r0=0.835", "+t0_ns=0.3", "+tau_ns=0.1", "+v1_v=0.5", "+vos_v=0",
                  "+t_q_ns=0.5"]


def run_model(tmp_path, plusargs):
    image = tmp_path / "model.vvp"
    sources = [ROOT / "model" / "eggbit_model.sv", CASES / "model_access_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True)
    return subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)


# At code 8, REFC = 1.35 (0.835 + 0.092) + 0.01 = 1.26145 V. A stored 1 at
# 1.17 V gives 91.45 mV, so Q0 rises 4.5 + 0.3 + 0.1 ln(0.5 / 0.09145) + 0.5
# = 5.470 ns after the edge; a stored 0 at 1.368 V gives 106.55 mV and 5.455 ns.
def test_model_access_known_answer(tmp_path):
    result = run_model(tmp_path, MODEL_PLUSARGS)
    assert figure(result, "rise_ps") == 5470
    assert figure(result, "fall_ps") == 5455
    assert re.search(r"^q = 5555$", result.stdout, re.MULTILINE), result.stdout


def test_model_stops_on_a_missing_plusarg(tmp_path):
    result = run_model(tmp_path, [arg for arg in MODEL_PLUSARGS if not arg.startswith("+r0=")])
    assert result.returncode != 0
    assert "+r0=" in result.stdout + result.stderr
