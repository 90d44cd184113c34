# ----------------------------------------------------------------------------
# test_leakage_study.py
# Leakage study and the kit ratio bench
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from irstack.characterise import ngspice
from irstack.characterise.leakage import characterise as characterise_leakage
from irstack.characterise.balance import load_corner
from irstack.studies import leakage

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
TYPICAL = BUILD / "characterise" / "typ_3p30V_25C.json"

KIT_FACTOR = 1.35            # the kit's bench against the kit's Liberty, as signoff allows
SAME_BENCH = 0.01            # the ratio bench against the characterised figure


def need(path):
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing; run make in {ROOT} first")
    return Path(path)


# ----------------------------------------------------------------------------
# Summary of the vectors
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("powers", [(3.0, 1.0, 2.0), (1.0, 3.0, 2.0), (2.0, 1.0, 3.0)])
def test_summary_picks_worst_and_least(powers):
    rows = [{"when": f"v{index}", "power": power} for index, power in enumerate(powers)]
    found = leakage.summary(rows)
    assert found["worst"]["power"] == 3.0 and found["least"]["power"] == 1.0
    assert found["mean"] == pytest.approx(2.0)
    assert found["factor"] == pytest.approx(3.0)


@pytest.mark.parametrize("rows,message", [
    ([], "no leakage vector"),
    ([{"when": "A", "power": 0.0}], "not positive"),
    ([{"when": "A", "power": -1e-3}, {"when": "!A", "power": 1.0}], "not positive"),
])
def test_summary_refuses(rows, message):
    with pytest.raises(leakage.StudyError, match=message):
        leakage.summary(rows)


# ----------------------------------------------------------------------------
# Kit corners and cells
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("process,vdd", [("tt", 1.20), ("ss", 1.08), ("ff", 1.32)])
def test_kit_supply_of_each_process(process, vdd):
    corner = leakage.kit_corner(process, 125)
    assert (corner["process"], corner["vdd"], corner["temp"]) == (process, vdd, 125.0)


def test_kit_supply_of_an_unknown_process():
    with pytest.raises(leakage.StudyError, match="process 'sf'"):
        leakage.kit_corner("sf", 25)


def test_every_cell_has_a_kit_cell():
    assert set(leakage.NEAREST.values()) <= set(leakage.KIT_CELLS) | {leakage.KIT_FLOP}
    with pytest.raises(leakage.StudyError, match="not a kit cell"):
        leakage.kit_network("sg13g2_nokit_1")
    with pytest.raises(leakage.StudyError, match="needs the flip-flop network"):
        leakage.kit_network(leakage.KIT_FLOP)


def test_state_waveform():
    assert leakage._pwl([(0.0, False), (2.0, True), (3.0, False)]) == "0n 0 2n 0 2.1n {vdd} 3n {vdd} 3.1n 0"
    assert leakage._pwl([(0.0, True), (4.0, True)]) == "0n {vdd}"


def test_inner_nets(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt hv_t A Y VDD VSS\nX0 Y A n1 VSS sg13_hv_nmos w=1u\nX1 n1 A VSS VSS sg13_hv_nmos w=1u\n"
                    "X2 Y A VDD VDD sg13_hv_pmos w=1u\n.ends hv_t\n")
    assert leakage.inner_nets(path, "hv_t", ["A", "Y", "VDD", "VSS"]) == ["n1"]


def test_kit_liberty_figures():
    figures = leakage.kit_liberty_figures(ngspice.kit_dir(), "sg13g2_inv_1")
    assert figures["worst"] > figures["mean"] > 0
    with pytest.raises(leakage.StudyError, match="not in"):
        leakage.kit_liberty_figures(ngspice.kit_dir(), "sg13g2_nokit_1")


def test_kit_liberty_missing(tmp_path):
    with pytest.raises(leakage.StudyError, match="cannot read"):
        leakage.kit_liberty_figures(tmp_path, "sg13g2_inv_1")


# ----------------------------------------------------------------------------
# Kit flip-flop states
# ----------------------------------------------------------------------------


def test_kit_flop_against_kit_liberty(tmp_path):
    """The states written by clear and clock edges give the kit's own worst figure."""
    network = json.loads(need(BUILD / "network" / "hv_dfrbp_1.json").read_text())
    kit = ngspice.kit_dir()
    rows = leakage.cell_leakage(leakage.KIT_FLOP, leakage.kit_network(leakage.KIT_FLOP, network),
                                leakage.kit_corner("tt", 25), ngspice.model_file(kit).parent,
                                leakage.kit_netlist(kit), tmp_path, kit, "lv_models.sp.j2")
    assert len(rows) == 12
    worst = leakage.summary(rows)["worst"]["power"]
    liberty = leakage.kit_liberty_figures(kit, leakage.KIT_FLOP)["worst"]
    assert 1 / KIT_FACTOR <= worst / liberty <= KIT_FACTOR


# ----------------------------------------------------------------------------
# Ratio bench
# ----------------------------------------------------------------------------


def signoff_environment(monkeypatch, tmp_path, process="tt", vdd=3.3, temp=25):
    kit = ngspice.kit_dir()
    models = kit / "libs.tech" / "ngspice" / "models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models}/cornerMOSlv.lib mos_{process}\n.lib {models}/cornerMOShv.lib mos_{process}\n"
                      f".temp {temp}\n.param vdd={vdd}\n")
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(need(BUILD / "extracted" / "hv_inv_1.spice")), "SIGNOFF_PROCESS": process,
              "SIGNOFF_TEMP": str(temp), "SIGNOFF_VDD": str(vdd), "SIGNOFF_CORNER": "typ_3p30V_25C"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)


def test_ratio_bench_against_characterised_and_kit(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    figures = leakage.ratio_bench("hv_inv_1", BUILD)
    characterised = json.loads(need(TYPICAL).read_text())["cells"]["hv_inv_1"]["cell_leakage_power"]
    assert figures["cell_worst_own_pw"] == pytest.approx(characterised, rel=SAME_BENCH)
    liberty = leakage.kit_liberty_figures(ngspice.kit_dir(), "sg13g2_inv_1")["worst"]
    assert 1 / KIT_FACTOR <= figures["kit_worst_own_pw"] / liberty <= KIT_FACTOR
    assert figures["ratio_own"] == pytest.approx(figures["cell_worst_own_pw"] / figures["kit_worst_own_pw"])

    # At 125 C, from the header copy, the characteriser's own deck at the hot corner
    network = json.loads(need(BUILD / "network" / "hv_inv_1.json").read_text())
    kit = ngspice.kit_dir()
    rows, _ = characterise_leakage("hv_inv_1", dict(leakage.HOT), ngspice.model_file(kit).parent,
                                   need(BUILD / "extracted" / "hv_inv_1.spice"), tmp_path / "hot", kit, network)
    assert figures["cell_worst_hot_pw"] == pytest.approx(max(row["power"] for row in rows), rel=SAME_BENCH)
    assert figures["ratio"] == figures["ratio_hot"] > figures["ratio_own"]


@pytest.mark.parametrize("own,hot", [((1.0, 200.0), (100.0, 1000.0)), ((1.0, 50.0), (100.0, 20000.0))])
def test_ratio_bench_holds_the_greater(monkeypatch, tmp_path, own, hot):
    signoff_environment(monkeypatch, tmp_path)
    found = iter([own, hot])
    monkeypatch.setattr(leakage, "ratio_at", lambda *arguments: next(found))
    figures = leakage.ratio_bench("hv_inv_1", BUILD)
    assert figures["ratio"] == max(own[0] / own[1], hot[0] / hot[1])
    assert (figures["ratio_own"], figures["ratio_hot"]) == (own[0] / own[1], hot[0] / hot[1])


@pytest.mark.parametrize("text,message", [("* no temperature\n", "0 .temp lines"),
                                          (".temp 25\n.temp 27\n", "2 .temp lines")])
def test_header_needs_one_temperature(tmp_path, text, message):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(leakage.StudyError, match=message):
        leakage.header_at(header, 125, tmp_path)
    with pytest.raises(leakage.StudyError, match="cannot read"):
        leakage.header_at(tmp_path / "none.spice", 125, tmp_path)


def test_header_at_another_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_tt\n.temp 25.0\n.param vdd=3.3\n")
    copy = leakage.header_at(header, 125, tmp_path / "run")
    assert copy.read_text() == ".lib models mos_tt\n.temp 125\n.param vdd=3.3\n"


def test_ratio_bench_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(leakage.StudyError, match="SIGNOFF_DIR is not set"):
        leakage.ratio_bench("hv_inv_1", BUILD)


def test_ratio_bench_refuses(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    with pytest.raises(leakage.StudyError, match="no kit cell"):
        leakage.ratio_bench("hv_tiehi", BUILD)
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(leakage.StudyError, match="must be numbers"):
        leakage.ratio_bench("hv_inv_1", BUILD)


def test_ratio_bench_fails_on_a_garbled_netlist(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* not a cell\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(garbled))
    with pytest.raises(leakage.StudyError, match="hv_inv_1"):
        leakage.ratio_bench("hv_inv_1", BUILD)


# ----------------------------------------------------------------------------
# Study corners and tables
# ----------------------------------------------------------------------------


def test_study_corners():
    assert leakage.study_corner("hot_3p30V_125C") == leakage.HOT
    assert leakage.study_corner("typ_3p30V_25C") == load_corner("typ_3p30V_25C")
    with pytest.raises(leakage.StudyError, match="nokit"):
        leakage.study_corner("nokit_1p00V_25C")


def test_cell_table_lists_ties_as_bound():
    vectors = [{"when": "A", "power": 2.0}, {"when": "!A", "power": 0.5}]
    results = {"corners": ["typ_3p30V_25C"],
               "cells": {"hv_inv_1": {"typ_3p30V_25C": {"vectors": vectors, **leakage.summary(vectors)}},
                         "hv_tiehi": {"typ_3p30V_25C": {"vectors": []}}}}
    text = leakage.cell_table(results)
    assert "     - 0.5 (!A)" in text and "     - 4.0" in text and "bound 0.001" in text
