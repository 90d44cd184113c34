# ----------------------------------------------------------------------------
# test_timing_deck.py
# Timing decks against the times their measures use
# ----------------------------------------------------------------------------

import json
import re
from pathlib import Path

import numpy
import pytest

from irstack.characterise import arcs, measure, timing

ROOT = Path(__file__).resolve().parents[1]
CORNER = {"name": "typ_3p30V_25C", "process": "tt", "vdd": 3.3, "temp": 25.0}
NETLIST = ROOT / "cells" / "spice" / "hv_nand2_1.spice"


def nand2():
    return json.loads((ROOT / "tests" / "cases" / "network_hv_nand2_1.json").read_text())


def rendered():
    network = nand2()
    state = arcs.side_states(network, "A", "Y")[0]
    grid = timing.points(state, ["A", "B", "Y", "VDD", "VSS"], network["inputs"], network["outputs"], 1)
    text, _ = timing.deck("hv_nand2_1", state, CORNER, Path("/models"), NETLIST, "data.txt", grid)
    return text, grid


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------


def test_ramps_start_where_the_measures_do():
    text, grid = rendered()
    first, second, stop = timing.timeline()
    sources = re.findall(r"^vin(\d+) \S+ 0 pwl\((.*)\)$", text, re.MULTILINE)
    assert len(sources) == len(grid) == 25
    for index, pwl in sources:
        times = [float(word[:-1]) for word in pwl.split()[0::2]]
        slew = timing.SLEWS[int(index) // len(timing.LOADS)]
        assert times[1] == first and times[3] == second
        assert times[2] == pytest.approx(first + timing.ramp(slew), abs=1e-5)
    assert re.search(rf"^tran \S+ {stop:g}n ", text, re.MULTILINE)


def test_timeline_leaves_the_window_after_the_slowest_ramp():
    first, second, stop = timing.timeline()
    longest = timing.ramp(max(timing.SLEWS))
    assert second - (first + longest) == pytest.approx(timing.WINDOW, abs=1e-3)
    assert stop - (second + longest) == pytest.approx(timing.WINDOW, abs=1e-3)


def test_ramp_is_the_slew_over_the_thresholds():
    assert timing.ramp(0.3) == pytest.approx(0.5)


# ----------------------------------------------------------------------------
# Quiescent power
# ----------------------------------------------------------------------------


def synthetic(grid, early):
    """Waves of grid point 0: an input ramp, an output step, and a supply pulse
    that starts early seconds before the input's ramp, as a fast ramp's gate
    coupling does."""
    first, second, stop = (value * 1e-9 for value in timing.timeline())
    time = numpy.linspace(0, stop, 400001)
    vdd = CORNER["vdd"]
    ramp = timing.ramp(timing.SLEWS[0]) * 1e-9
    rise = numpy.clip((time - first) / ramp, 0, 1) - numpy.clip((time - second) / ramp, 0, 1)
    out = vdd * (1 - numpy.clip((time - first - ramp) / 1e-10, 0, 1))
    out = out + vdd * numpy.clip((time - second - ramp) / 1e-10, 0, 1)
    supply = numpy.where((time > second - early) & (time < second + ramp), -1e-6, -1e-12)
    waves = {"v(in0)": vdd * rise, "v(out0)": out, "i(vdd0)": supply, "i(vin0)": numpy.zeros_like(time)}
    return time, waves


@pytest.mark.parametrize("early", [0.0, 0.5e-12])
def test_quiescent_power_is_read_before_the_edge(early):
    _, grid = rendered()
    time, waves = synthetic(grid, early)
    edges = timing.measure_point(time, waves, grid[0], CORNER["vdd"], "negative_unate")
    load = float(grid[0]["load"]) * 1e-12
    ramp = timing.ramp(timing.SLEWS[0]) * 1e-9
    pulse = CORNER["vdd"] * 1e-6 * (ramp + early)
    drawn = float(edges["rise"]["energy"]) * 1e-12 + load * CORNER["vdd"] ** 2
    assert drawn == pytest.approx(pulse, rel=0.02, abs=0)
