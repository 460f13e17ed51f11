import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def regenerate(tmp_path, script, outputs):
    for folder in ("cells", "spice", "benches"):
        (tmp_path / folder).mkdir()
    shutil.copy(ROOT / script, tmp_path / script)
    subprocess.run(["tclsh", str(tmp_path / script)], check=True, cwd=tmp_path)
    for output in outputs:
        assert (tmp_path / output).read_text() == (ROOT / output).read_text(), f"{output} differs from what {script} writes"


def test_reference_schematic_is_current(tmp_path):
    regenerate(tmp_path, "cells/gen_eggbit_reference.tcl", ["cells/eggbit_reference.sch"])


def test_array_netlists_are_current(tmp_path):
    outputs = ["spice/eggbit_decoder.sp", "spice/eggbit_column.sp", "spice/eggbit_macro.sp", "benches/macro_ic.sp"]
    regenerate(tmp_path, "spice/gen_arrays.tcl", outputs)
