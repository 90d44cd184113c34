# ----------------------------------------------------------------------------
# test_hot_leakage.py
# Hot leakage study: netlists, editors and a second bench
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import pytest

from irstack.characterise import leakage, ngspice
from irstack.studies import hot_leakage

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"

RULES = {"row_end": 0.34, "contacted": 0.38, "bare": 0.18, "activ_half": 0.105}

SMALL = """* made-up cell
.subckt made A B Y VDD VSS
X0 n1 A Y VSS sg13_hv_nmos ad=0.153p pd=1.11u as=0.204p ps=1.88u w=0.6u l=0.45u pre_layout=0
X1 VDD B Y VDD sg13_hv_pmos ad=0.3672p pd=2.84u as=0.2754p ps=1.59u w=1.08u l=0.45u pre_layout=0
X2 VSS B n1 VSS sg13_hv_nmos ad=0.3p pd=2.2u as=0.153p ps=1.11u w=0.6u l=0.45u pre_layout=0
X3 Y A VDD VDD sg13_hv_pmos ad=0.2754p pd=1.59u as=0.3672p ps=2.84u w=1.08u l=0.45u pre_layout=0
Cw0 A Y 1.1e-16
.ends made
"""


def need(path):
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing; run make in {ROOT} first")
    return Path(path)


@pytest.fixture
def small(tmp_path):
    path = tmp_path / "made.spice"
    path.write_text(SMALL)
    return hot_leakage.read_netlist(path, "made")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(hot_leakage.StudyError, match="cannot read"):
        hot_leakage.read_netlist(tmp_path / "none.spice", "made")


@pytest.mark.parametrize("old, new, message", [
    ("X2 VSS B n1 VSS sg13_hv_nmos", "X2 VSS B n1 sg13_hv_nmos", "not an HV MOS device"),
    ("Cw0 A Y 1.1e-16", "R0 A Y 1k", "not a line"),
    ("w=0.6u l=0.45u pre_layout=0\nX3", "w=0.6u l=0.45q pre_layout=0\nX3", "not a SPICE number"),
    (".ends made", "", "no whole .subckt"),
    (".subckt made", ".subckt other", "not the one .subckt"),
    ("ad=0.3p pd=2.2u ", "", "gives no ad"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    assert old in SMALL
    path = tmp_path / "made.spice"
    path.write_text(SMALL.replace(old, new, 1))
    with pytest.raises(hot_leakage.StudyError, match=message):
        hot_leakage.read_netlist(path, "made")


def test_netlist_round_trip(small, tmp_path):
    path = tmp_path / "again.spice"
    path.write_text(hot_leakage.netlist_text(small, "copy"))
    again = hot_leakage.read_netlist(path, "made")
    assert again.ports == small.ports and again.capacitors == small.capacitors
    for before, after in zip(small.devices, again.devices):
        assert before.nodes == after.nodes and before.model == after.model
        assert all(math.isclose(before.params[key], after.params[key], rel_tol=1e-6) for key in before.params)


# ----------------------------------------------------------------------------
# Worst vector
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("powers", [(90.6, 177.3), (177.3, 90.6)])
def test_worst_vector_is_the_greatest(powers):
    results = [{"when": when, "power": power} for when, power in zip(("!A", "A"), powers)]
    expected = "A" if powers[1] > powers[0] else "!A"
    assert hot_leakage.worst(results)["when"] == expected


def test_worst_vector_refuses_a_figure_that_is_not_finite():
    with pytest.raises(hot_leakage.StudyError, match="not finite"):
        hot_leakage.worst([{"when": "!A", "power": 1.0}, {"when": "A", "power": math.nan}])
    with pytest.raises(hot_leakage.StudyError):
        hot_leakage.worst([])


# ----------------------------------------------------------------------------
# Editors
# ----------------------------------------------------------------------------


def test_lengthen_only_the_named_devices(small):
    longer = hot_leakage.lengthen(small, ["X1", "X3"], 0.60)
    assert [device.params["l"] for device in longer.devices] == pytest.approx([0.45e-6, 0.6e-6, 0.45e-6, 0.6e-6])
    assert small.device("X1").params["l"] == pytest.approx(0.45e-6)


@pytest.mark.parametrize("length", [0.449, 2.001])
def test_lengthen_refuses_a_length_past_the_range(small, length):
    with pytest.raises(hot_leakage.StudyError, match="outside"):
        hot_leakage.lengthen(small, ["X1"], length)
    with pytest.raises(hot_leakage.StudyError, match="no device"):
        hot_leakage.lengthen(small, ["X9"], 0.6)


def test_stack_puts_two_devices_in_series(small):
    stacked = hot_leakage.stack(small, ["X3"])
    upper, lower = stacked.device("X3"), stacked.device("X3_2")
    assert upper.nodes == ["Y", "A", "x3_mid", "VDD"]
    assert lower.nodes == ["x3_mid", "A", "VDD", "VDD"]
    assert upper.params["w"] == lower.params["w"] == small.device("X3").params["w"]
    assert upper.params["ad"] == small.device("X3").params["ad"]
    assert lower.params["as"] == small.device("X3").params["as"]
    assert upper.params["as"] == pytest.approx(lower.params["ad"]) == pytest.approx(1.08 * 0.255e-12)
    assert upper.params["ps"] == pytest.approx((0.51 + 1.08) * 1e-6)
    assert len(stacked.devices) == 5 and len(small.devices) == 4
    with pytest.raises(hot_leakage.StudyError, match="already has"):
        hot_leakage.stack(stacked, ["X3"])


def test_stack_refuses_a_gate_that_fills_the_pitch(small):
    long = hot_leakage.lengthen(small, ["X0"], 0.96)
    with pytest.raises(hot_leakage.StudyError, match="leaves no diffusion"):
        hot_leakage.stack(long, ["X0"])


def test_shrink_junctions_to_the_contact_rules(small):
    shrunk, applied = hot_leakage.shrink_junctions(small, [("X1", "Y"), ("X2", "VSS")], RULES)
    assert [item["kind"] for item in applied] == ["contacted", "row_end"]
    assert shrunk.device("X1").params["as"] == pytest.approx(1.08 * 0.19e-12)
    assert shrunk.device("X1").params["ps"] == pytest.approx((0.38 + 1.08) * 1e-6)
    assert shrunk.device("X2").params["ad"] == pytest.approx(0.6 * 0.34e-12)
    assert shrunk.device("X2").params["pd"] == pytest.approx(2 * (0.6 + 0.34) * 1e-6)
    assert shrunk.device("X1").params["ad"] == small.device("X1").params["ad"]

    bare, applied = hot_leakage.shrink_junctions(small, [("X0", "n1")], RULES)
    assert applied[0]["kind"] == "bare"
    assert bare.device("X0").params["ad"] == pytest.approx(0.6 * 0.09e-12)

    again, _ = hot_leakage.shrink_junctions(shrunk, [("X2", "VSS")], RULES, length=0.5)
    assert again.device("X2").params["ad"] == shrunk.device("X2").params["ad"]


def test_shrink_junctions_refuses_a_cut_past_the_rules(small):
    hot_leakage.shrink_junctions(small, [("X2", "VSS")], RULES, length=0.34)
    with pytest.raises(hot_leakage.StudyError, match="below the 0.34 um"):
        hot_leakage.shrink_junctions(small, [("X2", "VSS")], RULES, length=0.339)
    with pytest.raises(hot_leakage.StudyError, match="below the 0.19 um"):
        hot_leakage.shrink_junctions(small, [("X1", "Y")], RULES, length=0.189)
    with pytest.raises(hot_leakage.StudyError, match="no diffusion"):
        hot_leakage.shrink_junctions(small, [("X1", "n1")], RULES)


def test_width_estimate_holds_the_drawn_cells(small):
    assert hot_leakage.estimate_width([0.45], RULES) == pytest.approx(1.44)
    assert hot_leakage.estimate_width(hot_leakage.columns(small), RULES) == pytest.approx(2.40)
    assert hot_leakage.estimate_width([0.60], RULES) == pytest.approx(2.40)
    assert hot_leakage.estimate_width([0.60], RULES, on_tracks=False) == pytest.approx(1.92)
    assert hot_leakage.columns(hot_leakage.stack(small, ["X1"])) == pytest.approx([0.45, 0.45, 0.45])


# ----------------------------------------------------------------------------
# Second bench
# ----------------------------------------------------------------------------


def test_second_bench_catches_a_factor_of_two_and_the_other_vector():
    bench = [{"when": "!A", "power": 90.6}, {"when": "A", "power": 177.3}]
    assert hot_leakage.compare_benches(bench, "A", 177.3)["difference"] == pytest.approx(0)
    with pytest.raises(hot_leakage.StudyError):
        hot_leakage.compare_benches(bench, "A", 2 * 177.3)
    with pytest.raises(hot_leakage.StudyError):
        hot_leakage.compare_benches(bench, "A", 90.6)
    with pytest.raises(hot_leakage.StudyError):
        hot_leakage.compare_benches(bench, "!A", 177.3)


def test_hot_leakage_of_hv_inv_1_against_the_leakage_bench(tmp_path):
    cell = "hv_inv_1"
    path = need(BUILD / "extracted" / f"{cell}.spice")
    network = json.loads(need(BUILD / "network" / f"{cell}.json").read_text())
    kit = ngspice.kit_dir()
    models = ngspice.model_file(kit).parent

    netlist = hot_leakage.read_netlist(path, cell)
    results = hot_leakage.operating_point(netlist, network, hot_leakage.HOT, models, tmp_path / "op", kit)
    chosen = hot_leakage.worst(results)
    assert abs(hot_leakage.checked(chosen, cell)) < hot_leakage.MECHANISM_SUM

    bench, _ = leakage.characterise(cell, hot_leakage.HOT, models, path, tmp_path / "bench", kit, network)
    found = hot_leakage.compare_benches(bench, chosen["when"], chosen["supply"])
    assert found["vector_ratio"] > 1 + 10 * hot_leakage.SECOND_BENCH
    assert chosen["devices"]["X1"]["on"] is False and chosen["when"] == "A"
