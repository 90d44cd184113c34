# ----------------------------------------------------------------------------
# test_timing_deck.py
# Timing decks against the times their measures use
# ----------------------------------------------------------------------------

import json
import re
from pathlib import Path

import numpy
import pytest

from irstack.characterise import arcs, measure, ngspice, timing

ROOT = Path(__file__).resolve().parents[1]
CORNER = {"name": "typ_3p30V_25C", "process": "tt", "vdd": 3.3, "temp": 25.0}
NETLIST = ROOT / "cells" / "spice" / "hv_nand2_1.spice"
PORTS = ["A", "B", "Y", "VDD", "VSS"]


def nand2():
    return json.loads((ROOT / "tests" / "cases" / "network_hv_nand2_1.json").read_text())


def rendered(input_rising=True):
    network = nand2()
    state = arcs.side_states(network, "A", "Y")[0]
    grid = timing.points(state, PORTS, network["inputs"], network["outputs"], 1, input_rising)
    text, _ = timing.deck("hv_nand2_1", state, CORNER, Path("/models"), NETLIST, "data.txt", grid, input_rising)
    return text, grid


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("input_rising", [True, False], ids=["rise", "fall"])
def test_one_ramp_a_run_starting_where_the_measures_do(input_rising):
    text, grid = rendered(input_rising)
    first, _, stop = timing.timeline()
    sources = re.findall(r"^vin(\d+) \S+ 0 pwl\((.*)\)$", text, re.MULTILINE)
    assert len(sources) == len(grid) == 25
    low, high = ("0", "{vdd}") if input_rising else ("{vdd}", "0")
    for index, pwl in sources:
        words = pwl.split()
        times = [float(word[:-1]) for word in words[0::2]]
        slew = timing.SLEWS[int(index) // len(timing.LOADS)]
        assert words[1::2] == [low, low, high]
        assert times[1] == first
        assert times[2] == pytest.approx(first + timing.ramp(slew), abs=1e-5)
    assert re.search(rf"^tran \S+ {stop:g}n ", text, re.MULTILINE)


def test_timeline_leaves_the_limit_after_the_slowest_ramp():
    first, ramped, stop = timing.timeline()
    assert ramped == pytest.approx(first + timing.ramp(max(timing.SLEWS)), abs=1e-3)
    assert stop - ramped == pytest.approx(timing.LIMIT, abs=1e-3)


def test_ramp_is_the_slew_over_the_thresholds():
    assert timing.ramp(0.3) == pytest.approx(0.5)


@pytest.mark.parametrize("input_rising, relation, level", [(True, "<", 0.00165), (False, ">", 3.3 - 0.00165)],
                         ids=["output_falls", "output_rises"])
def test_run_stops_once_every_output_is_inside_half_the_settling_band(input_rising, relation, level):
    text, grid = rendered(input_rising)
    _, ramped, _ = timing.timeline()
    stops = re.findall(r"^stop when (.*)$", text, re.MULTILINE)
    assert len(stops) == 1
    parts = stops[0].split(" when ")
    assert parts[0] == f"time > {ramped:g}e-9"
    conditions = [re.fullmatch(r"v\(out(\d+)\) ([<>]) (\S+)", part) for part in parts[1:]]
    assert all(conditions) and sorted(int(found.group(1)) for found in conditions) == list(range(len(grid)))
    for found in conditions:
        assert found.group(2) == relation
        assert float(found.group(3)) == pytest.approx(level, rel=1e-6)
    # inside the band that measure.edge reads, so its 0.1 % crossing lies in the run
    assert abs(level - (3.3 if relation == ">" else 0.0)) < measure.SETTLE * 3.3


def test_positive_unate_state_stops_on_the_output_following_the_input():
    network = nand2()
    state = arcs.side_states(network, "A", "Y")[0]
    positive = arcs.State(state.pin, state.output, state.sides, "positive_unate")
    grid = timing.points(positive, PORTS, network["inputs"], network["outputs"], 1, True)
    text, _ = timing.deck("hv_nand2_1", positive, CORNER, Path("/models"), NETLIST, "data.txt", grid, True)
    assert " v(out0) > " in text and " v(out0) < " not in text


# ----------------------------------------------------------------------------
# Quiescent power
# ----------------------------------------------------------------------------


def synthetic(early, input_rising=False, settle=True):
    """Waves of grid point 0: an input ramp, an output step, and a supply pulse
    that starts early seconds before the input's ramp, as a fast ramp's gate
    coupling does. Without settle the output stops 1 % short of its rail."""
    first, ramped, _ = timing.timeline()
    start, stop = first * 1e-9, (ramped + 1.0) * 1e-9
    time = numpy.linspace(0, stop, 200001)
    vdd = CORNER["vdd"]
    ramp = timing.ramp(timing.SLEWS[0]) * 1e-9
    share = numpy.clip((time - start) / ramp, 0, 1)
    vin = vdd * (share if input_rising else 1 - share)
    swing = numpy.clip((time - start - ramp) / 1e-10, 0, 1 if settle else 0.99)
    out = vdd * (1 - swing) if input_rising else vdd * swing
    supply = numpy.where((time > start - early) & (time < start + ramp), -1e-6, -1e-12)
    waves = {"v(in0)": vin, "v(out0)": out, "i(vdd0)": supply, "i(vin0)": numpy.zeros_like(time)}
    return time, waves


@pytest.mark.parametrize("early", [0.0, 0.5e-12])
def test_quiescent_power_is_read_before_the_edge(early):
    _, grid = rendered(False)
    time, waves = synthetic(early)
    edges = timing.measure_point(time, waves, grid[0], CORNER["vdd"], "negative_unate", False)
    load = float(grid[0]["load"]) * 1e-12
    ramp = timing.ramp(timing.SLEWS[0]) * 1e-9
    pulse = CORNER["vdd"] * 1e-6 * (ramp + early)
    drawn = float(edges["rise"]["energy"]) * 1e-12 + load * CORNER["vdd"] ** 2
    assert drawn == pytest.approx(pulse, rel=0.02, abs=0)


def test_measure_point_names_the_output_edge_by_sense():
    _, grid = rendered(True)
    time, waves = synthetic(0.0, input_rising=True)
    assert set(timing.measure_point(time, waves, grid[0], CORNER["vdd"], "negative_unate", True)) == {"fall"}


# ----------------------------------------------------------------------------
# A run that ends before its output settles
# ----------------------------------------------------------------------------


def synthetic_run(state, network, names, settle_falling=True):
    """A stand-in for ngspice.run that writes the synthetic waves of every
    point of its deck's slew and keeps the run's name."""
    def run(deck, folder, name, kit):
        names.append(name)
        input_rising = "_rise_" in name
        time, waves = synthetic(0.0, input_rising, settle=input_rising or settle_falling)
        grid = timing.points(state, PORTS, network["inputs"], network["outputs"], 1, input_rising)
        grid = timing.rows(grid)[int(name.rsplit("_", 1)[1])]
        columns = [time]
        labels = []
        for point in grid:
            k = point["index"]
            for vector in ("in", "out"):
                labels.append(f"v({vector}{k})")
                columns.append(waves[f"v({vector}0)"])
            labels += [f"i(vdd{k})", f"i(vin{k})"]
            columns += [waves["i(vdd0)"], waves["i(vin0)"]]
        rows = numpy.column_stack(columns)[::100]
        lines = [" ".join(["time", *labels])] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / f"{name}.txt").write_text("\n".join(lines) + "\n")
        return "", 0.5
    return run


def test_run_ending_before_the_output_settles_fails_with_cell_arc_and_point(tmp_path, monkeypatch):
    network = nand2()
    state = arcs.side_states(network, "A", "Y")[0]
    run = synthetic_run(state, network, [], settle_falling=False)

    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(ngspice.CharacteriseError) as raised:
        timing.characterise("hv_nand2_1", state, CORNER, Path("/models"), NETLIST, tmp_path, None, 1, network)
    message = str(raised.value)
    assert message.startswith(f"hv_nand2_1 A to Y when {state.when} at typ_3p30V_25C:")
    assert "input falling, slew 0.03 ns, load 0.001 pF" in message
    assert "does not come within 0.1% of its rail" in message


# ----------------------------------------------------------------------------
# One run a slew
# ----------------------------------------------------------------------------


def test_rows_hold_each_slew_once_in_order():
    _, grid = rendered()
    found = timing.rows(list(reversed(grid)))
    assert [[point["grid"][0] for point in row] for row in found] == [[i] * len(timing.LOADS) for i in range(5)]
    assert sorted(point["index"] for row in found for point in row) == list(range(len(grid)))


@pytest.mark.parametrize("row", [0, 4], ids=["fastest", "slowest"])
def test_a_run_of_one_slew_stops_after_its_own_ramp(row):
    network = nand2()
    state = arcs.side_states(network, "A", "Y")[0]
    grid = timing.rows(timing.points(state, PORTS, network["inputs"], network["outputs"], 1, True))[row]
    text, vectors = timing.deck("hv_nand2_1", state, CORNER, Path("/models"), NETLIST, "data.txt", grid, True)
    first, ramped, stop = timing.timeline([timing.SLEWS[row]])
    assert ramped == pytest.approx(first + timing.ramp(timing.SLEWS[row]), abs=1e-3)
    assert re.search(rf"^stop when time > {ramped:g}e-9 when ", text, re.MULTILINE)
    assert re.search(rf"^tran \S+ {stop:g}n ", text, re.MULTILINE)
    assert len(re.findall(r"^vin\d+ ", text, re.MULTILINE)) == len(timing.LOADS)
    assert len(vectors) == 4 * len(timing.LOADS)


def test_characterise_runs_each_edge_slew_by_slew(tmp_path, monkeypatch):
    network = nand2()
    state = arcs.side_states(network, "A", "Y")[0]
    names = []
    monkeypatch.setattr(ngspice, "run", synthetic_run(state, network, names))
    found, _, cpu = timing.characterise("hv_nand2_1", state, CORNER, Path("/models"), NETLIST, tmp_path, None, 1,
                                        network)
    stem = f"A_Y_{state.when.replace('&', '_').replace('!', 'n')}"
    assert names == [f"{stem}_{edge}_{i}" for _, edge in timing.EDGES for i in range(len(timing.SLEWS))]
    assert cpu == pytest.approx(0.5 * len(names))
    assert all(value is not None for table in found.values() for row in table for value in row)
