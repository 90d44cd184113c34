# ----------------------------------------------------------------------------
# test_layout_runs.py
# Parallel KLayout runs of the layout stage
# ----------------------------------------------------------------------------

import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from irstack.layout import runs

ROOT = Path(__file__).resolve().parents[1]
CELLS = [name for name in tomllib.loads((ROOT / "cells" / "cells.toml").read_text()) if name != "units"]
WORKERS = 8
ROUNDS = 3


def environment():
    return dict(os.environ, PYTHONPATH=str(ROOT), PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))


def layouts(plans, out, cells, jobs=WORKERS):
    command = [sys.executable, "-m", "irstack.layout.runs", "--jobs", str(jobs),
               "--plans", str(plans), "--out", str(out), *cells]
    return subprocess.run(command, cwd=ROOT, env=environment(), capture_output=True, text=True)


def shapes(path):
    """Merged polygons and texts of every layer, by layer and datatype."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index))
        texts = sorted(f"{shape.text.string} {shape.text.trans}" for shape in cell.shapes(index).each()
                       if shape.is_text())
        found[(info.layer, info.datatype)] = (sorted(str(polygon) for polygon in region.merged().each()), texts)
    return cell.name, found


# ----------------------------------------------------------------------------
# Whole library
# ----------------------------------------------------------------------------


def test_parallel_runs_draw_the_same_shapes(library_build, tmp_path):
    # The first round is the parallel run of make layouts in build/gds.
    plans = library_build / "plan"
    drawn = [{cell: shapes(library_build / "gds" / f"{cell}.gds") for cell in CELLS}]
    for round_index in range(1, ROUNDS):
        out = tmp_path / f"gds_{round_index}"
        run = layouts(plans, out, CELLS)
        assert run.returncode == 0, f"round {round_index}:\n{run.stdout}{run.stderr}"
        assert run.stderr == "", f"round {round_index}:\n{run.stderr}"
        drawn.append({cell: shapes(out / f"{cell}.gds") for cell in CELLS})

    for cell in CELLS:
        name, layers = drawn[0][cell]
        assert name == cell
        assert layers, cell
        for round_index in range(1, ROUNDS):
            assert drawn[round_index][cell] == drawn[0][cell], f"{cell} differs in round {round_index}"


def test_failing_cells_are_named_and_the_rest_draw(tmp_path):
    plans = tmp_path / "plan"
    plans.mkdir()
    good = json.loads((ROOT / "tests" / "cases" / "plan_hv_inv_1.json").read_text())
    (plans / "hv_inv_1.json").write_text(json.dumps(good))
    walled = dict(good, cell="hv_walled", inputs=["A", "B"])
    (plans / "hv_walled.json").write_text(json.dumps(walled))
    (plans / "hv_garbled.json").write_text('{"cell": "hv_garbled", "columns": [')

    failed = ["hv_walled", "hv_garbled", "hv_gone"]
    out = tmp_path / "gds"
    run = layouts(plans, out, ["hv_inv_1", *failed], jobs=4)

    assert run.returncode != 0
    assert (out / "hv_inv_1.gds").is_file()
    for cell in failed:
        assert not (out / f"{cell}.gds").exists(), cell
    lines = run.stderr.splitlines()
    assert lines[-1] == "layouts: 3 of 4 cells failed: hv_walled hv_garbled hv_gone"
    for line in lines[:-1]:
        assert line.split(":")[0] in failed, line
    assert "hv_walled: pin B is on no device" in lines
    for cell in failed:
        assert any(line.startswith(f"{cell}: ") for line in lines), cell
    assert any(line.startswith("hv_gone: ") and "No such file" in line for line in lines)


# ----------------------------------------------------------------------------
# Verdict of one run
# ----------------------------------------------------------------------------

# Stands in for KLayout. The plan's file name picks the behaviour, and the
# GDS receives the run's temporary folder.
FAKE = """
import os
import sys
from pathlib import Path

values = dict(sys.argv[index + 1].split("=", 1) for index, word in enumerate(sys.argv) if word == "-rd")
cell = Path(values["plan"]).stem
folder = os.environ["TMPDIR"]
if os.listdir(folder):
    print("the temporary folder is not empty")
    sys.exit(5)
Path(folder, "NoFillerStack_code_pre.py").write_text("")
if cell.startswith("alarm"):
    print("ERROR: sg13g2_pycell_lib/__init__.py:244: FileNotFoundError")
if cell.startswith("status"):
    print("stopped")
    sys.exit(3)
if not cell.startswith("silent"):
    Path(values["out"]).write_text(folder)
"""


@pytest.fixture
def fake_klayout(tmp_path):
    path = tmp_path / "klayout"
    path.write_text(f"#!{sys.executable}\n{FAKE}")
    path.chmod(0o755)
    return str(path)


def test_clean_runs_each_get_a_fresh_folder(tmp_path, fake_klayout, capsys):
    cells = [f"clean_{index}" for index in range(6)]
    assert runs.main(["--jobs", "3", "--klayout", fake_klayout, "--plans", str(tmp_path),
                      "--out", str(tmp_path / "gds"), *cells]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "layouts: 6 cells drawn with 3 workers"
    folders = [(tmp_path / "gds" / f"{cell}.gds").read_text() for cell in cells]
    assert len(set(folders)) == len(cells)
    assert not any(Path(folder).exists() for folder in folders)


@pytest.mark.parametrize("cell, reason", [
    ("alarm", "KLayout reported an error"),
    ("silent", "KLayout wrote no"),
    ("status", "KLayout ended with status 3"),
])
def test_bad_run_fails(tmp_path, fake_klayout, capsys, cell, reason):
    out = tmp_path / "gds"
    out.mkdir()
    (out / f"{cell}.gds").write_text("left from an earlier run")
    assert runs.main(["--jobs", "2", "--klayout", fake_klayout, "--plans", str(tmp_path),
                      "--out", str(out), "clean", cell]) == 1
    errors = capsys.readouterr().err.splitlines()
    assert errors[-1] == f"layouts: 1 of 2 cells failed: {cell}"
    assert any(line.startswith(f"{cell}: {reason}") for line in errors), errors
    assert all(line.startswith(f"{cell}: ") for line in errors[:-1]), errors
    assert not (out / f"{cell}.gds").exists()
    assert (out / "clean.gds").is_file()


def test_every_failed_cell_is_named(tmp_path, fake_klayout, capsys):
    cells = ["status_b", "clean", "alarm_a", "silent_c"]
    assert runs.main(["--jobs", "4", "--klayout", fake_klayout, "--plans", str(tmp_path),
                      "--out", str(tmp_path / "gds"), *cells]) == 1
    assert capsys.readouterr().err.splitlines()[-1] == "layouts: 3 of 4 cells failed: status_b alarm_a silent_c"


def test_missing_klayout_fails(tmp_path, capsys):
    assert runs.main(["--klayout", str(tmp_path / "no_klayout"), "--plans", str(tmp_path),
                      "--out", str(tmp_path / "gds"), "hv_inv_1"]) == 1
    errors = capsys.readouterr().err.splitlines()
    assert errors[0].startswith("hv_inv_1: KLayout did not start")
    assert errors[-1] == "layouts: 1 of 1 cells failed: hv_inv_1"


@pytest.mark.parametrize("arguments", [["--jobs", "0", "hv_inv_1"], ["hv_inv_1", "hv_tap", "hv_inv_1"], []])
def test_bad_arguments_fail(arguments):
    with pytest.raises(SystemExit) as caught:
        runs.main(arguments)
    assert caught.value.code == 2


# ----------------------------------------------------------------------------
# Line names
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("line, expected", [
    ("pin B is on no device", "hv_inv_1: pin B is on no device"),
    ("hv_inv_1: pin B is on no device", "hv_inv_1: pin B is on no device"),
    ("hv_inv_1 NMOS slot 2: a break needs two nets", "hv_inv_1 NMOS slot 2: a break needs two nets"),
    ("hv_inv_10: pin B is on no device", "hv_inv_1: hv_inv_10: pin B is on no device"),
    ("", "hv_inv_1: "),
])
def test_line_carries_the_cell_name(line, expected):
    assert runs.named("hv_inv_1", line) == expected
