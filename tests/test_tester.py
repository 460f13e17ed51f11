"""The macro bench's tester against a behavioural memory (tests/cases/tester_memory_top.sv).

These runs check the tester's sequence, not the macro: a memory whose A[3]
input is wired to A[2] stores only 8 words, and the macro bench must count
wrong bits for it.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/eggbit_trim.sv", ROOT / "tb/eggbit_tester.sv", ROOT / "tests/cases/tester_memory_top.sv"]


def run_tester(tmp_path, defines):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    image = tmp_path / "tester.vvp"
    subprocess.run(["iverilog", "-g2012", *defines, "-o", str(image), *map(str, SOURCES)], check=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    figures = dict(re.findall(r"^(\w+) = (\d+)$", output, re.MULTILINE))
    for name in ("reads", "errors", "trim_code"):
        assert name in figures, f"the tester printed no {name}:\n{output}"
    return {name: int(value) for name, value in figures.items()}


def test_good_memory_reads_back(tmp_path):
    figures = run_tester(tmp_path, [])
    assert figures["errors"] == 0
    assert figures["reads"] == 32
    # window of codes 4 to 13 in the behavioural memory: midpoint 8
    assert (figures["trim_lowest"], figures["trim_highest"], figures["trim_code"]) == (4, 13, 8)


def test_aliased_rows_are_counted(tmp_path):
    # Rows 8 to 15 read their twins' inverse in the old-word reads of the
    # inverse pass: 8 reads of 16 wrong bits.
    figures = run_tester(tmp_path, ["-DALIAS_A3_TO_A2"])
    assert figures["errors"] == 128
