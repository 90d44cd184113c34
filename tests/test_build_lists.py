# ----------------------------------------------------------------------------
# test_build_lists.py
# Cell lists of irstack.build for fault builds
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from irstack import build

ROOT = Path(__file__).resolve().parents[1]
CASES = ["--recipes", str(ROOT / "tests" / "cases" / "expressions.toml"), "--units", str(ROOT / "cells" / "cells.toml")]


def listed(capsys, argv):
    build.main(argv)
    return capsys.readouterr().out.split()


def test_series_lists_every_stage(capsys):
    names = listed(capsys, ["--recipes", str(ROOT / "cells" / "cells.toml"), "--list", "series"])
    assert names == ["hv_nand2_1", "hv_a21o1oi_1", "hv_dfrbp_1", "hv_fa_1"]


def test_series_keeps_to_named_cells(capsys):
    names = listed(capsys, [*CASES, "--list", "series", "hv_nor3_1", "hv_nest3_1", "hv_a21oi_1"])
    assert names == ["hv_nest3_1", "hv_a21oi_1"]


def test_breaks_come_from_built_plans(tmp_path, capsys):
    build.main([*CASES, "--out", str(tmp_path), "hv_nand3_1", "hv_a222oi_1"])
    capsys.readouterr()
    names = listed(capsys, [*CASES, "--out", str(tmp_path), "--list", "breaks", "hv_nand3_1", "hv_a222oi_1", "hv_nor3_1"])
    assert names == ["hv_a222oi_1", "hv_nor3_1"]


def test_empty_list_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        build.main(["--recipes", str(ROOT / "cells" / "cells.toml"), "--list", "series", "hv_inv_1", "hv_nor2_1"])
    assert "no cell" in str(stop.value)
