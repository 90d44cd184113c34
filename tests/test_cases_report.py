# ----------------------------------------------------------------------------
# test_cases_report.py
# Case-set table from plans, layouts and the kit's areas
# ----------------------------------------------------------------------------

import json

import klayout.db as db
import pytest

from irstack.layout import template
from irstack.studies import cases

LIBERTY = """library (kit) {
  cell (sg13g2_nand3_1) {
    area : 9.072;
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
  }
}
"""


def write_plan(folder, cell, columns=3, breaks=0):
    (folder / "plan").mkdir(parents=True, exist_ok=True)
    plan = {"order": {"breaks": breaks}, "columns": [{}] * columns}
    (folder / "plan" / f"{cell}.json").write_text(json.dumps(plan))


def write_gds(folder, cell, width, metal2=()):
    layers = template.load_layers()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(*layers["prBoundary.boundary"])).insert(db.Box(0, 0, width, template.HEIGHT))
    for box in metal2:
        top.shapes(layout.layer(*layers["Metal2.drawing"])).insert(db.Box(*box))
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "gds" / f"{cell}.gds"))


@pytest.fixture
def kit(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(LIBERTY)
    return cases.kit_areas(path)


def test_kit_areas(kit):
    assert kit == {"sg13g2_nand3_1": 9.072, "sg13g2_inv_1": 5.4432}


@pytest.mark.parametrize("text", ["", "library (kit) {\n  cell (x) {\n    pin (A) { }\n  }\n}\n"])
def test_kit_without_areas_fails(tmp_path, text):
    path = tmp_path / "kit.lib"
    path.write_text(text)
    with pytest.raises(cases.CasesError, match="no cell area"):
        cases.kit_areas(path)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(cases.CasesError, match="cannot read"):
        cases.kit_areas(tmp_path / "none.lib")


def test_drawn_case(tmp_path, kit):
    write_plan(tmp_path, "hv_nand3_1", columns=3, breaks=0)
    write_gds(tmp_path, "hv_nand3_1", 7 * template.TRACK_X,
              metal2=[(100, 1000, 900, 1300), (1500, 1000, 2000, 1300)])
    row = cases.case_row("hv_nand3_1", "A & B & C", tmp_path, kit)
    assert row["drawn"] and row["tracks"] == 7 and row["jumpers"] == 2
    assert row["area"] == pytest.approx(7 * 0.48 * 5.04, rel=1e-9, abs=0)
    assert row["kit_area"] == 9.072


def test_joined_metal2_is_one_jumper(tmp_path, kit):
    write_plan(tmp_path, "hv_x_1")
    write_gds(tmp_path, "hv_x_1", 5 * template.TRACK_X, metal2=[(100, 1000, 900, 1300), (800, 1000, 1600, 1300)])
    assert cases.case_row("hv_x_1", "A", tmp_path, kit)["jumpers"] == 1


def test_case_not_drawn(tmp_path, kit):
    write_plan(tmp_path, "hv_x_1")
    row = cases.case_row("hv_x_1", "A", tmp_path, kit)
    assert not row["drawn"] and row["kit_area"] is None
    assert "not drawn" in cases.table([row])


def test_width_off_the_track_grid_fails(tmp_path, kit):
    write_plan(tmp_path, "hv_x_1")
    write_gds(tmp_path, "hv_x_1", 5 * template.TRACK_X + 10)
    with pytest.raises(cases.CasesError, match="whole number of tracks"):
        cases.case_row("hv_x_1", "A", tmp_path, kit)


def test_missing_plan_fails(tmp_path, kit):
    with pytest.raises(cases.CasesError, match="cannot read"):
        cases.case_row("hv_x_1", "A", tmp_path, kit)
