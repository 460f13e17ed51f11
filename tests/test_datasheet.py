import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "datasheet.py"
CASE = ROOT / "tests" / "cases" / "datasheet"

specification = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)


# The case folder holds one set of records and a limits file of its own. Its
# rows hold a figure below a min, above a max, met with room, met exactly at
# the limit, and none at all.
def row_table():
    records = datasheet.read_records(CASE)
    specifications = datasheet.read_limits([CASE / "limits.toml"])
    lines = [line for line in datasheet.rows_block(specifications, records) if line.startswith("| ")]
    header = [word.strip() for word in lines[0].strip("|").split("|")]
    table = {}
    for line in lines[1:]:
        words = [word.strip() for word in line.strip("|").split("|")]
        table[words[0]] = dict(zip(header, words))
    return table


@pytest.mark.parametrize(
    "limit, value, margin, status",
    [
        ({"min": 40}, 52.0, 12.0, "met"),
        ({"min": 40}, 37.5, -2.5, "missed"),
        ({"max": 10}, 8.0, 2.0, "met"),
        ({"max": 10}, 10.5, -0.5, "missed"),
        ({"max": 0}, 0.0, 0.0, "met"),
    ],
)
def test_margin_sign(limit, value, margin, status):
    assert datasheet.margin_to_limit(limit, value) == pytest.approx(margin)
    assert datasheet.status(limit, datasheet.margin_to_limit(limit, value)) == status


def test_margin_sign_in_the_table():
    table = row_table()
    assert table["low_first"]["margin to the limit"] == "-2.500 mV"
    assert table["high_first"]["margin to the limit"] == "-0.5000 ns"
    assert table["access"]["margin to the limit"] == "+1.450 ns"
    assert table["function"]["margin to the limit"] == "+0 bits"
    assert (table["low_first"]["status"], table["high_first"]["status"]) == ("missed", "missed")
    assert (table["access"]["status"], table["function"]["status"]) == ("met", "met")


# Each pair of rows holds the same two figures in opposite orders.
@pytest.mark.parametrize(
    "row, figure",
    [
        ("low_first", "37.50 mV at tt, sample 1, worst of 2"),
        ("low_last", "37.50 mV at tt, sample 2, worst of 2"),
        ("high_first", "10.50 ns at tt, 0 C, worst of 2"),
        ("high_last", "10.50 ns at tt, 85 C, worst of 2"),
    ],
)
def test_worst_in_either_order(row, figure):
    assert row_table()[row]["figure"] == figure


@pytest.mark.parametrize("limit, worst", [({"min": 40}, (37.5, "b")), ({"max": 10}, (52.0, "a"))])
def test_worst_of_two(limit, worst):
    assert datasheet.worst(limit, [(52.0, "a"), (37.5, "b")]) == worst
    assert datasheet.worst(limit, [(37.5, "b"), (52.0, "a")]) == worst


def test_row_without_figure_is_not_run():
    row = row_table()["never_run"]
    assert (row["figure"], row["status"], row["margin to the limit"]) == ("not run", "not run", "")


def run(records, tmp_path):
    doc = tmp_path / "datasheet.md"
    shutil.copy(CASE / "datasheet.md", doc)
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--records", str(records), "--limits", str(CASE / "limits.toml"),
         "--doc", str(doc), "--plots", str(tmp_path / "plots")],
        capture_output=True, text=True, cwd=ROOT,
    )
    assert doc.read_text() == (CASE / "datasheet.md").read_text(), "the datasheet was written from bad records"
    assert not (tmp_path / "plots").exists()
    return result


def records_copy(tmp_path):
    folder = tmp_path / "records"
    shutil.copytree(CASE, folder)
    return folder


@pytest.mark.parametrize("name", sorted(datasheet.RECORDS))
def test_missing_record_fails(tmp_path, name):
    folder = records_copy(tmp_path)
    (folder / name).unlink()
    result = run(folder, tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("datasheet:") and name in result.stderr


@pytest.mark.parametrize(
    "name, line, text",
    [
        ("rows.csv", 3, "eggbit,low_first,tt sample 1,nan,mV,column extracted"),
        ("rows.csv", 3, "eggbit,low_first,tt sample 1,37.5 mV,mV,column extracted"),
        ("rows.csv", 3, "eggbit,low_first,tt sample 1,37.5,mV"),
        ("rows.csv", 3, "eggbit,low_first,tt sample 1,37.5,mV,extracted"),
        ("rows.csv", 1, "# written by hand"),
        ("trim_windows.csv", 3, "tt vdd=1.35,16,4,14,0,0,0,164.051,25.952,1.375952,1.211901,1.296934,1.285889,2.515,2.756"),
        ("margin_samples.csv", 4, "tt,2,7,1,14,0,0,2.97,,0"),
        ("corners.csv", 3, "access,tt,tt,1.35,0,done,,ns,"),
    ],
)
def test_garbled_line_fails(tmp_path, name, line, text):
    folder = records_copy(tmp_path)
    lines = (folder / name).read_text().splitlines()
    lines[line - 1] = text
    (folder / name).write_text("\n".join(lines) + "\n")
    result = run(folder, tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("datasheet:") and name in result.stderr
