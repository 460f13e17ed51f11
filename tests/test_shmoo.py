import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "shmoo.tcl"
CASES = ROOT / "tests" / "cases"


# Each case is one printout of signoff sim, copied into a temporary folder
# under the name that the Makefile gives it (BENCH_DEVICE_SUPPLY_TEMPERATURE).
def corners_dir(tmp_path, printouts):
    folder = tmp_path / "corners"
    folder.mkdir()
    for name, case in printouts.items():
        shutil.copy(CASES / case, folder / f"{name}.txt")
    return folder


def run(folder):
    return subprocess.run(["tclsh", str(SCRIPT), str(folder)], capture_output=True, text=True, cwd=ROOT)


def table(result):
    lines = [line for line in result.stdout.splitlines() if line.startswith("|")]
    header = [word.strip() for word in lines[0].strip("|").split("|")]
    assert header[:2] == ["devices", "supply"], result.stdout
    assert set(lines[1].replace("|", "")) == {"-"}, result.stdout
    cells = {}
    for line in lines[2:]:
        words = [word.strip() for word in line.strip("|").split("|")]
        assert len(words) == len(header), line
        for title, word in zip(header[2:], words[2:]):
            bench, _, temperature = title.split()[:3]
            cells[words[0], words[1], bench, temperature] = word
    assert len(cells) == 3 * 2 * 2 * 2, result.stdout
    return cells


def cell(cells, bench, device, supply, temperature):
    return cells[device, supply, bench, temperature]


KNOWN = {
    "access_ss_1v35_85c": "shmoo_access_ss_1v35_85c.txt",
    "access_tt_1v95_0c": "shmoo_access_tt_1v95_0c.txt",
    "access_ff_1v95_85c": "shmoo_access_ff_1v95_85c.txt",
    "macro_ss_1v35_0c": "shmoo_macro_pass.txt",
}


# The printouts come from runs of make build/corners/NAME.txt: 8.6478, 3.55
# and 3.312 ns of access time, and 0 wrong bits in the macro. Every other cell
# has no printout.
def test_known_answer(tmp_path):
    result = run(corners_dir(tmp_path, KNOWN))
    assert result.returncode == 0, result.stderr
    cells = table(result)
    assert cell(cells, "access", "ss", "1.35 V", "85") == "8.6478 ns"
    assert cell(cells, "access", "tt", "1.95 V", "0") == "3.55 ns"
    assert cell(cells, "access", "ff", "1.95 V", "85") == "3.312 ns"
    assert cell(cells, "macro", "ss", "1.35 V", "0") == "pass"
    assert cell(cells, "macro", "ff", "1.95 V", "85") == "not run"
    assert cell(cells, "access", "ss", "1.35 V", "0") == "not run"
    assert sum(word == "not run" for word in cells.values()) == 24 - 4


def test_missing_printout_is_not_run(tmp_path):
    printouts = dict(KNOWN)
    del printouts["access_tt_1v95_0c"]
    result = run(corners_dir(tmp_path, printouts))
    assert result.returncode == 0, result.stderr
    cells = table(result)
    assert cell(cells, "access", "tt", "1.95 V", "0") == "not run"
    assert cell(cells, "access", "ss", "1.35 V", "85") == "8.6478 ns"


def test_empty_folder_is_all_not_run(tmp_path):
    result = run(corners_dir(tmp_path, {}))
    assert result.returncode == 0, result.stderr
    assert set(table(result).values()) == {"not run"}


# A failed run is marked in its cell, the rest of the table is still printed,
# and the script exits non-zero afterwards. The first two printouts are from
# runs: an ngspice error in an earlier design state, and 10.118 ns against the
# bar of 10 ns. The third is the ff_hot macro printout, edited to count 3
# wrong bits.
@pytest.mark.parametrize(
    "name, case, text",
    [
        ("access_ss_1v35_85c", "shmoo_access_ic_error.txt", "run failed (exit 1)"),
        ("access_ss_1v35_0c", "shmoo_access_missed.txt", "10.118 ns, run failed (exit 1)"),
        ("macro_ff_1v95_85c", "shmoo_macro_wrong_bits.txt", "fail, 3 wrong bits, run failed (exit 1)"),
    ],
)
def test_failed_run(tmp_path, name, case, text):
    result = run(corners_dir(tmp_path, KNOWN | {name: case}))
    assert result.returncode != 0
    cells = table(result)
    bench, device, supply, temperature = name.split("_")
    assert cell(cells, bench, device, supply.replace("v", ".") + " V", temperature.rstrip("c")) == text
    assert cell(cells, "access", "tt", "1.95 V", "0") == "3.55 ns"
    assert f"{name}.txt: run failed" in result.stderr


@pytest.mark.parametrize(
    "case",
    [
        "shmoo_garbled_nan.txt",  # t_access_ns=nan
        "shmoo_garbled_truncated.txt",  # cut off before the closing line
        "shmoo_garbled_no_figure.txt",  # no t_access_ns, exit 0
        "shmoo_garbled_fault.txt",  # a fault with no exit status line
        "shmoo_garbled_two_runs.txt",  # two summary lines
        "shmoo_garbled_stray_line.txt",  # an unknown line
        "shmoo_garbled_status_inside.txt",  # exit status line before the end
        "shmoo_access_ff_1v95_85c.txt",  # filed under another corner
        "shmoo_macro_pass.txt",  # the other bench
    ],
)
def test_garbled_printout_fails(tmp_path, case):
    result = run(corners_dir(tmp_path, KNOWN | {"access_ss_1v35_85c": case}))
    assert result.returncode != 0
    cells = table(result)
    assert cell(cells, "access", "ss", "1.35 V", "85") == "garbled printout"
    assert cell(cells, "access", "tt", "1.95 V", "0") == "3.55 ns"
    assert "access_ss_1v35_85c.txt: garbled printout" in result.stderr


def test_garbled_count_fails(tmp_path):
    result = run(corners_dir(tmp_path, KNOWN | {"macro_ss_1v35_0c": "shmoo_garbled_count.txt"}))
    assert result.returncode != 0
    assert cell(table(result), "macro", "ss", "1.35 V", "0") == "garbled printout"
    assert "errors '0.5' is not a count" in result.stderr


def test_empty_printout_fails(tmp_path):
    folder = corners_dir(tmp_path, KNOWN)
    (folder / "macro_tt_1v95_0c.txt").write_text("")
    result = run(folder)
    assert result.returncode != 0
    assert cell(table(result), "macro", "tt", "1.95 V", "0") == "garbled printout"


def test_unknown_printout_fails(tmp_path):
    folder = corners_dir(tmp_path, KNOWN | {"access_tt_1v80_27c": "shmoo_access_tt_1v95_0c.txt"})
    result = run(folder)
    assert result.returncode != 0
    assert "access_tt_1v80_27c.txt is not a printout of the shmoo" in result.stderr


@pytest.mark.parametrize("arguments", [[], ["no_such_folder"], ["build", "build"]])
def test_bad_usage_fails(arguments):
    result = subprocess.run(["tclsh", str(SCRIPT), *arguments], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "|" not in result.stdout
    assert result.stderr.startswith("shmoo:")
