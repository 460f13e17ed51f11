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


def run(records, tmp_path, limits=CASE / "limits.toml"):
    doc = tmp_path / "datasheet.md"
    shutil.copy(CASE / "datasheet.md", doc)
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--records", str(records), "--limits", str(limits),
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
        ("mc_samples.csv", 3, "ss_cold temp=0 vdd=1.35,1,done,7,1,14,0,0,13.0,,0"),
        ("mc_samples.csv", 5, "ss_cold temp=0 vdd=1.35,3,no result,7,1,14,0,0,,,"),
        ("mc_samples.csv", 5, "ss_cold temp=0 vdd=1.35,3,stopped,,,,,,,,"),
        ("mc_samples.csv", 5, "ss_cold temp=0 vdd=1.35,2,no result,,,,,,,,"),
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


# make mc: the worst margin is first at ss_cold and last at tt.
def mc_tables(records, specifications=None):
    specifications = specifications or datasheet.read_limits([CASE / "limits.toml"])
    tables, name = {}, None
    for line in datasheet.mc_block(specifications, records):
        if line.endswith(":"):
            name = line[:-1]
            tables[name] = {}
        elif line.startswith("| ") and name:
            words = [word.strip() for word in line.strip("|").split("|")]
            if words[0] != "figure":
                tables[name][words[0]] = words[1]
    return tables


def test_mc_known_answer():
    tables = mc_tables(datasheet.read_records(CASE))
    assert tables["ss_cold, 0 C, 1.35 V"] == {
        "samples done": "2", "samples without a result": "1", "worst margin": "37.50 mV at sample 1",
        "mean margin": "44.75 mV", "margin sigma": "10.25 mV", "mean offset": "8 mV", "offset sigma": "7.071 mV",
        "samples below the specification's 40 mV": "1", "samples with wrong reads": "0",
    }
    assert tables["tt, 1.2 V, 27 C"] == {
        "samples done": "3", "samples without a result": "0", "worst margin": "41 mV at sample 3",
        "mean margin": "49 mV", "margin sigma": "10.58 mV", "mean offset": "1 mV", "offset sigma": "5 mV",
        "samples below the specification's 40 mV": "0", "samples with wrong reads": "1",
    }


def mc_sample(sample, margin, state="done"):
    if state != "done":
        return {"condition": "tt", "sample": sample, "state": state, "offset_mv": None, "margin_mv": None, "read_errors": None}
    return {"condition": "tt", "sample": sample, "state": state, "offset_mv": 0.0, "margin_mv": margin, "read_errors": 0}


@pytest.mark.parametrize(
    "samples, worst",
    [
        ([mc_sample(1, 38.0), mc_sample(2, 55.0)], "38 mV at sample 1"),
        ([mc_sample(1, 55.0), mc_sample(2, 38.0)], "38 mV at sample 2"),
        ([mc_sample(1, None, "no result"), mc_sample(2, 55.0), mc_sample(3, 38.0)], "38 mV at sample 3"),
        ([mc_sample(1, None, "no result")], "none"),
    ],
)
def test_mc_worst_in_either_order(samples, worst):
    tables = mc_tables({"mc_samples.csv": ("make mc", samples)})
    assert tables["tt"]["worst margin"] == worst


def test_mc_without_record():
    lines = datasheet.mc_block([], {"mc_samples.csv": None})
    assert lines == ["`make mc` has no record in doc/records (no mc_samples.csv)."]


def test_mc_needs_the_read_margin_limit(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text((CASE / "limits.toml").read_text().replace('name = "read_margin"', 'name = "other_margin"'))
    folder = records_copy(tmp_path)
    result = run(folder, tmp_path, limits)
    assert result.returncode != 0
    assert "read_margin" in result.stderr


def written(records, tmp_path):
    doc = tmp_path / "datasheet.md"
    shutil.copy(CASE / "datasheet.md", doc)
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--records", str(records), "--limits", str(CASE / "limits.toml"),
         "--doc", str(doc), "--plots", str(tmp_path / "plots")],
        capture_output=True, text=True, cwd=ROOT,
    )
    assert result.returncode == 0, result.stderr
    return doc.read_text()


def test_mc_plot(tmp_path):
    document = written(CASE, tmp_path)
    assert "| samples without a result | 1 |" in document
    assert "![Read margin of every finished make mc sample](plots/mc_margin.png)" in document
    from PIL import Image
    image = Image.open(tmp_path / "plots" / "mc_margin.png")
    assert image.info["Source"] == "doc/records/mc_samples.csv, make mc on commit 0000000, stopped after 3 samples"


def test_mc_block_without_record(tmp_path):
    folder = records_copy(tmp_path)
    (folder / "mc_samples.csv").unlink()
    (tmp_path / "plots").mkdir()
    (tmp_path / "plots" / "mc_margin.png").write_bytes(b"an older plot")
    document = written(folder, tmp_path)
    assert "`make mc` has no record in doc/records (no mc_samples.csv)." in document
    assert not (tmp_path / "plots" / "mc_margin.png").exists()
