# ----------------------------------------------------------------------------
# test_fixtures.py
# Test fixtures against the build that they mirror
# ----------------------------------------------------------------------------

import importlib.util
import json
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBRARY = ROOT / "cells" / "cells.toml"


def load_generator():
    spec = importlib.util.spec_from_file_location("generate", CASES / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


generate = load_generator()


def run(*command, cwd=ROOT):
    result = subprocess.run([sys.executable, *command], cwd=cwd, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result


@pytest.fixture(scope="module")
def expected(library_build):
    return generate.fixtures(built=library_build)


@pytest.fixture(scope="module")
def built(tmp_path_factory, library_build):
    """Every library cell as make built it, and every test cell built by the build's own command line."""
    folder = tmp_path_factory.mktemp("build")
    merged = folder / "recipes.toml"
    merged.write_text(LIBRARY.read_text() + "\n" + (CASES / "recipes.toml").read_text())
    run("-m", "irstack.build", "--recipes", str(merged), "--out", str(folder),
        *tomllib.loads((CASES / "recipes.toml").read_text()))
    library = [cell for cell in tomllib.loads(LIBRARY.read_text()) if cell != "units"]
    for stage in ("network", "plan"):
        for cell in library:
            shutil.copyfile(library_build / stage / f"{cell}.json", folder / stage / f"{cell}.json")
    return folder


def fixture_files():
    return sorted(path for pattern in generate.PATTERNS for path in CASES.glob(pattern))


# ----------------------------------------------------------------------------
# Fixtures in the repository
# ----------------------------------------------------------------------------


def test_fixtures_are_what_the_generator_writes(expected):
    assert generate.differences(CASES, expected) == []


def test_every_fixture_names_its_generator():
    assert fixture_files(), "tests/cases holds no fixture"
    for path in fixture_files():
        text = path.read_text()
        if path.suffix == ".json":
            entry = json.loads(text)
            assert next(iter(entry)) == "generated", path.name
            assert entry["generated"].startswith(generate.MARK), path.name
        else:
            assert text.startswith(f"* {generate.MARK}"), path.name


def test_fixtures_equal_the_build(built):
    cells = sorted(path.stem for path in (built / "network").glob("*.json"))
    assert {"hv_inv_1", "hv_nand2_2", "hv_a21o1oi_1"} <= set(cells)
    differ = []
    for cell in cells:
        for stage in ("network", "plan"):
            made = json.loads((built / stage / f"{cell}.json").read_text())
            path = CASES / f"{stage}_{cell}.json"
            if stage == "plan" and made["kind"] != "logic":
                assert not path.exists(), path.name
                continue
            fixture = json.loads(path.read_text())
            fixture.pop("generated", None)
            if fixture != made:
                differ.append(path.name)
    assert not differ, f"unlike the build: {', '.join(differ)}"


def test_netlist_fixtures_equal_the_writer(built, tmp_path):
    netlists = sorted(CASES.glob("netlist_*.spice"))
    assert {path.name for path in netlists} == {"netlist_hv_nand2_2.spice"}
    differ = []
    for path in netlists:
        cell = path.stem.removeprefix("netlist_")
        target = tmp_path / f"{cell}.spice"
        run("-m", "irstack.netlist.cdl", str(built / "network" / f"{cell}.json"), str(target))
        if path.read_text().partition("\n")[2] != target.read_text():
            differ.append(path.name)
    assert not differ, f"unlike the writer: {', '.join(differ)}"


def test_command_line_writes_the_fixtures(tmp_path, expected, library_build):
    run(str(CASES / "generate.py"), "--out", str(tmp_path), "--build", str(library_build), cwd=tmp_path)
    assert generate.differences(tmp_path, expected) == []


# ----------------------------------------------------------------------------
# Stale and foreign files
# ----------------------------------------------------------------------------

TEXTS = {
    "network_hv_x.json": json.dumps({"generated": f"{generate.MARK} from a test.", "cell": "hv_x"}) + "\n",
    "netlist_hv_x.spice": f"* {generate.MARK} from a test.\n.SUBCKT hv_x\n.ENDS\n",
}


def test_written_folder_has_no_differences(tmp_path):
    generate.write(tmp_path, TEXTS)
    (tmp_path / "recipes.toml").write_text("[hv_y]\n")
    assert generate.differences(tmp_path, TEXTS) == []


def test_changed_fixture_is_named(tmp_path):
    generate.write(tmp_path, TEXTS)
    path = tmp_path / "network_hv_x.json"
    path.write_text(path.read_text().replace("hv_x", "hv_z"))
    assert generate.differences(tmp_path, TEXTS) == ["network_hv_x.json: differs from the generator's text"]


def test_missing_fixture_is_named(tmp_path):
    generate.write(tmp_path, TEXTS)
    (tmp_path / "netlist_hv_x.spice").unlink()
    assert generate.differences(tmp_path, TEXTS) == ["netlist_hv_x.spice: missing"]


def test_foreign_fixture_is_named(tmp_path):
    generate.write(tmp_path, TEXTS)
    (tmp_path / "plan_hv_y.json").write_text('{"cell": "hv_y"}\n')
    assert generate.differences(tmp_path, TEXTS) == ["plan_hv_y.json: not written by the generator"]


def test_write_removes_generated_files_only(tmp_path):
    generate.write(tmp_path, TEXTS)
    (tmp_path / "plan_hv_y.json").write_text('{"cell": "hv_y"}\n')
    assert generate.write(tmp_path, {"network_hv_x.json": TEXTS["network_hv_x.json"]}) == ["netlist_hv_x.spice"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["network_hv_x.json", "plan_hv_y.json"]


# ----------------------------------------------------------------------------
# Bad recipes
# ----------------------------------------------------------------------------


def cases_file(tmp_path, text):
    path = tmp_path / "recipes.toml"
    path.write_text(text)
    return path


def test_units_in_the_case_file_are_refused(tmp_path):
    path = cases_file(tmp_path, '[units]\nwn = 0.30\nwp = 1.08\nl = 0.45\n\n[hv_x]\ninputs = ["A"]\noutput = "Y"\npulldown = "A"\n')
    with pytest.raises(generate.FixtureError, match="units are taken from cells/cells.toml"):
        generate.load(cases=path)


def test_library_cell_in_the_case_file_is_refused(tmp_path):
    path = cases_file(tmp_path, '[hv_nand2_1]\ninputs = ["A", "B"]\noutput = "Y"\npulldown = "A | B"\n')
    with pytest.raises(generate.FixtureError, match="hv_nand2_1 is a library cell"):
        generate.load(cases=path)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(generate.FixtureError, match="none.toml"):
        generate.load(cases=tmp_path / "none.toml")


def test_garbled_case_file_fails(tmp_path):
    path = cases_file(tmp_path, '[hv_x]\ninputs = ["A"\n')
    with pytest.raises(generate.FixtureError, match="recipes.toml"):
        generate.load(cases=path)


def test_case_cells_take_the_library_units():
    units, cells = generate.load()
    with open(LIBRARY, "rb") as handle:
        library_units = tomllib.load(handle)["units"]
    assert units == {key: float(value) for key, value in library_units.items()}
    assert {cell for cell, (_, _, in_library) in cells.items() if not in_library} == {"hv_nand2_2"}
