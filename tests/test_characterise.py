# ----------------------------------------------------------------------------
# test_characterise.py
# Arcs, measures, readers, leakage, pool and side-state split
# ----------------------------------------------------------------------------

import json
import math
import re
import threading
from pathlib import Path

import numpy
import pytest

from irstack.characterise import arcs, leakage, library, measure, ngspice, pool, timing
from irstack.characterise.arcs import ArcError, State
from irstack.characterise.balance import load_corner
from irstack.characterise.library import LibraryError
from irstack.characterise.measure import MeasureError
from irstack.characterise.ngspice import RunError
from irstack.recipe import recipes
from irstack.views import liberty

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
BUILD = REPO / "build"
LIMITS = REPO / "signoff" / "irstack_hv.limits.toml"
TYPICAL = "typ_3p30V_25C"
VDD = 3.3


def logic(cell, inputs, outputs, stages):
    return {"cell": cell, "kind": "logic", "inputs": inputs, "outputs": outputs,
            "stages": [{"output": output, "pulldown": tree} for output, tree in stages]}


def both(op, *args):
    return {"op": op, "args": list(args)}


INV = logic("hv_inv_1", ["A"], ["Y"], [("Y", "A")])
NAND2 = logic("hv_nand2_1", ["A", "B"], ["Y"], [("Y", both("&", "A", "B"))])
NOR2 = logic("hv_nor2_1", ["A", "B"], ["Y"], [("Y", both("|", "A", "B"))])
BUF = logic("hv_buf_1", ["A"], ["X"], [("n0", "A"), ("X", "n0")])
# Two negations that are not one around the whole: nothing is taken out
AND2_INVERTED = logic("hv_and2_1", ["A", "B"], ["Y"], [("n0", "A"), ("n1", "B"), ("Y", both("|", "n0", "n1"))])
WORKED = json.loads((CASES / "network_hv_a21o1oi_1.json").read_text())

# B reaches no output, so A controls Y in both B states
TWO_STATES = logic("hv_two_1", ["A", "B"], ["Y"], [("Y", "A")])


def built(path):
    """A file that make writes; the test fails, never skips, when it is missing."""
    if not path.is_file():
        pytest.fail(f"{path.relative_to(REPO)} is missing; run make (cells and extract) first")
    return path


# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

LOGIC = [
    (INV, "Y", lambda v: not v["A"]),
    (NAND2, "Y", lambda v: not (v["A"] and v["B"])),
    (NOR2, "Y", lambda v: not (v["A"] or v["B"])),
    (WORKED, "Y", lambda v: not (v["D"] or (v["A"] and (v["B"] or v["C"])))),
    (BUF, "X", lambda v: v["A"]),
]


@pytest.mark.parametrize("network, output, expected", LOGIC, ids=["inv", "nand2", "nor2", "a21o1oi", "buf"])
def test_evaluate_matches_truth_table(network, output, expected):
    for vector in arcs.vectors(network):
        assert arcs.evaluate(network, vector)[output] == expected(vector), vector


def test_vectors_first_input_most_significant():
    assert arcs.vectors(NAND2) == [{"A": False, "B": False}, {"A": False, "B": True},
                                   {"A": True, "B": False}, {"A": True, "B": True}]
    assert len(arcs.vectors(WORKED)) == 16


def test_evaluate_gives_stage_outputs():
    assert arcs.evaluate(BUF, {"A": True}) == {"A": True, "n0": False, "X": True}


def test_evaluate_refuses_missing_input():
    with pytest.raises(ArcError, match="no level for input B"):
        arcs.evaluate(NAND2, {"A": True})


def test_evaluate_refuses_net_before_its_stage():
    backwards = logic("hv_buf_1", ["A"], ["X"], [("X", "n0"), ("n0", "A")])
    with pytest.raises(ArcError, match="n0 is used before it is driven"):
        arcs.evaluate(backwards, {"A": True})


def test_evaluate_refuses_unknown_operator():
    xor = logic("hv_xor_1", ["A", "B"], ["Y"], [("Y", both("^", "A", "B"))])
    with pytest.raises(ArcError, match="unknown operator"):
        arcs.evaluate(xor, {"A": True, "B": False})


@pytest.mark.parametrize("network, output, expected", [
    (INV, "Y", "!(A)"),
    (NAND2, "Y", "!(A&B)"),
    (NOR2, "Y", "!(A|B)"),
    (WORKED, "Y", "!(D|(A&(B|C)))"),
    (BUF, "X", "A"),
    (AND2_INVERTED, "Y", "!(!(A)|!(B))"),
], ids=["inv", "nand2", "nor2", "a21o1oi", "buf", "and2_inverted"])
def test_function_text(network, output, expected):
    assert arcs.function_text(network, output) == expected


def test_function_text_refuses_input():
    with pytest.raises(ArcError, match="A is not a stage output"):
        arcs.function_text(NAND2, "A")


# ----------------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------------


def test_side_states_senses():
    assert arcs.side_states(INV, "A", "Y") == [State("A", "Y", (), "negative_unate")]
    assert arcs.side_states(BUF, "A", "X") == [State("A", "X", (), "positive_unate")]
    assert arcs.side_states(NAND2, "A", "Y") == [State("A", "Y", (("B", True),), "negative_unate")]
    assert arcs.side_states(NOR2, "B", "Y") == [State("B", "Y", (("A", False),), "negative_unate")]


def test_side_states_of_worked_gate():
    a = arcs.side_states(WORKED, "A", "Y")
    d = arcs.side_states(WORKED, "D", "Y")
    assert [state.when for state in a] == ["!B&C&!D", "B&!C&!D", "B&C&!D"]
    assert len(d) == 5
    assert {state.when for state in d} == {"!A&!B&!C", "!A&!B&C", "!A&B&!C", "!A&B&C", "A&!B&!C"}
    assert {state.sense for state in a + d} == {"negative_unate"}


def test_arcs_refuses_cell_that_no_input_controls():
    constant = logic("hv_one_1", ["A"], ["Y"], [("n0", "A"), ("Y", both("&", "A", "n0"))])
    with pytest.raises(ArcError, match="no input controls an output"):
        arcs.arcs(constant)


def test_when_text():
    assert arcs.when_text({"A": True, "B": False, "C": True}) == "A&!B&C"
    assert arcs.when_text({}) == ""
    assert arcs.side_states(INV, "A", "Y")[0].when == ""


# ----------------------------------------------------------------------------
# Slowest and groups
# ----------------------------------------------------------------------------

LOW = State("A", "Y", (("B", False),), "negative_unate")
HIGH = State("A", "Y", (("B", True),), "negative_unate")
RISING = State("A", "Y", (("B", True),), "positive_unate")


def test_slowest_entry_by_entry_both_orders():
    first = [[1.0, 5.0], [3.0, 2.0]]
    second = [[2.0, 4.0], [3.0, 6.0]]
    assert arcs.slowest([first, second]) == [[2.0, 5.0], [3.0, 6.0]]
    assert arcs.slowest([second, first]) == [[2.0, 5.0], [3.0, 6.0]]


def test_slowest_refuses_unlike_shapes():
    with pytest.raises(ArcError, match="unlike shape"):
        arcs.slowest([[[1.0, 2.0]], [[1.0, 2.0, 3.0]]])
    with pytest.raises(ArcError, match="unlike shape"):
        arcs.slowest([[[1.0]], [[1.0], [2.0]]])


def test_slowest_refuses_empty():
    with pytest.raises(ArcError, match="no table"):
        arcs.slowest([])


def delays(entry):
    """Delay tables that differ from the others only in their last fall entry."""
    return {"cell_rise": [[0.2, 0.4]], "cell_fall": [[0.3, entry]]}


def test_groups_join_within_tie_both_orders():
    # 0.052 / 1.052 = 4.94 % of the greater
    tables = {LOW: delays(1.0), HIGH: delays(1.052)}
    assert arcs.groups([LOW, HIGH], tables, 0.05) == [[LOW, HIGH]]
    assert arcs.groups([HIGH, LOW], tables, 0.05) == [[HIGH, LOW]]


def test_groups_split_just_past_tie_both_orders():
    # 0.054 / 1.054 = 5.12 % of the greater
    tables = {LOW: delays(1.0), HIGH: delays(1.054)}
    assert arcs.groups([LOW, HIGH], tables, 0.05) == [[LOW], [HIGH]]
    assert arcs.groups([HIGH, LOW], tables, 0.05) == [[HIGH], [LOW]]


def test_groups_never_mix_senses():
    tables = {LOW: delays(1.0), RISING: delays(1.0)}
    assert arcs.groups([LOW, RISING], tables, 0.05) == [[LOW], [RISING]]


def test_groups_refuse_state_without_delays():
    with pytest.raises(ArcError, match="no delays for A to Y at B"):
        arcs.groups([LOW, HIGH], {LOW: delays(1.0)}, 0.05)


def test_group_when():
    a = arcs.side_states(WORKED, "A", "Y")
    assert arcs.group_when(a, a) is None
    assert arcs.group_when(a[:1], a) == "!B&C&!D"
    assert arcs.group_when(a[:2], a) == "(!B&C&!D)|(B&!C&!D)"
    inv = arcs.side_states(INV, "A", "Y")
    assert arcs.group_when(inv, inv) is None


# ----------------------------------------------------------------------------
# Measures on waveforms of known answer
# ----------------------------------------------------------------------------

RC = 1e-9
EDGE = 1e-9                  # start of the output's edge
TIME = numpy.linspace(0.0, 20e-9, 200001)


def step_input():
    """An input crossing 50 % at EDGE, 2 ps from rail to rail."""
    return numpy.clip((TIME - EDGE) / 2e-12 + 0.5, 0.0, 1.0) * VDD


def rc_edge(rising):
    charged = 1.0 - numpy.exp(-numpy.clip(TIME - EDGE, 0.0, None) / RC)
    return VDD * charged if rising else VDD * (1.0 - charged)


def test_ramp_crossing_and_slew():
    vin = numpy.interp(TIME, [1e-9, 2e-9], [0.0, VDD])
    vout = numpy.interp(TIME, [1.5e-9, 3.5e-9], [0.0, VDD])
    assert measure.crossing(TIME, vout, 0.5 * VDD, True, 0.0) == pytest.approx(2.5e-9, rel=1e-9, abs=0)
    figures = measure.edge(TIME, vin, vout, VDD, True, True, 0.0, 10e-9)
    assert figures["delay"] == pytest.approx(1.0e-9, rel=1e-9, abs=0)
    assert figures["slew"] == pytest.approx(1.2e-9, rel=1e-9, abs=0)
    assert figures["settled"] == pytest.approx(3.498e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_rc_edge(rising):
    figures = measure.edge(TIME, step_input(), rc_edge(rising), VDD, True, rising, 0.0, 20e-9)
    assert figures["delay"] == pytest.approx(RC * math.log(2), rel=1e-4, abs=0)
    assert figures["slew"] == pytest.approx(RC * math.log(4), rel=1e-4, abs=0)
    assert figures["settled"] - EDGE == pytest.approx(RC * math.log(1000), rel=1e-4, abs=0)


def test_unsettled_output_fails():
    # 80 % is passed at 1.6 RC, the 0.1 % band only at 6.9 RC
    with pytest.raises(MeasureError, match="does not come within 0.1%"):
        measure.edge(TIME, step_input(), rc_edge(True), VDD, True, True, 0.0, EDGE + 5 * RC)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_settle_band_edges(rising):
    def ending(left):
        """A ramp that stops short of its rail by left times the swing."""
        first, final = (0.0, VDD * (1 - left)) if rising else (VDD, VDD * left)
        return numpy.interp(TIME, [EDGE, EDGE + 1e-9], [first, final])

    inside = measure.edge(TIME, step_input(), ending(0.0009), VDD, True, rising, 0.0, 20e-9)
    assert inside["settled"] < EDGE + 1e-9
    with pytest.raises(MeasureError, match="does not come within"):
        measure.edge(TIME, step_input(), ending(0.0011), VDD, True, rising, 0.0, 20e-9)


def test_no_crossing_fails():
    flat = numpy.full_like(TIME, VDD)
    with pytest.raises(MeasureError, match="no fall through 1.65 V"):
        measure.crossing(TIME, flat, 0.5 * VDD, False, 0.0)
    with pytest.raises(MeasureError, match="no fall"):
        measure.edge(TIME, step_input(), flat, VDD, True, False, 0.0, 20e-9)


def test_window_outside_run_fails():
    with pytest.raises(MeasureError, match="outside the run"):
        measure.integral(TIME, numpy.ones_like(TIME), -1e-9, 5e-9)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.integral(TIME, numpy.ones_like(TIME), 1e-9, 21e-9)
    with pytest.raises(MeasureError, match="empty window"):
        measure.integral(TIME, numpy.ones_like(TIME), 5e-9, 5e-9)
    with pytest.raises(MeasureError, match="no samples"):
        measure.crossing(TIME, rc_edge(True), 0.5 * VDD, True, 25e-9)


def test_integral_of_constant_and_triangle():
    assert measure.integral(TIME, numpy.full_like(TIME, 2.5), 1.23e-9, 7.89e-9) == pytest.approx(2.5 * 6.66e-9, rel=1e-6, abs=0)
    times = numpy.array([0.0, 1.0, 2.0, 3.0])
    triangle = numpy.array([0.0, 1.0, 0.0, 0.0])
    assert measure.integral(times, triangle, 0.0, 3.0) == pytest.approx(1.0, rel=1e-6, abs=0)
    assert measure.integral(times, triangle, 0.5, 1.5) == pytest.approx(0.75, rel=1e-6, abs=0)


def test_supply_energy_of_drawn_current_is_positive():
    # ngspice gives a source that delivers current a negative branch current
    drawn = numpy.full_like(TIME, -2e-3)
    assert measure.supply_energy(TIME, VDD, drawn, 1e-9, 3e-9) == pytest.approx(VDD * 2e-3 * 2e-9, rel=1e-6, abs=0)
    assert measure.supply_energy(TIME, VDD, -drawn, 1e-9, 3e-9) == pytest.approx(-VDD * 2e-3 * 2e-9, rel=1e-6, abs=0)


def test_internal_energy_subtracts_load_on_rising_output_only():
    drawn, quiescent, window, load = 5e-12, 1e-6, 2e-9, 10e-15
    assert measure.internal_energy(drawn, quiescent, window, load, VDD, True) == pytest.approx(
        drawn - quiescent * window - load * VDD ** 2, rel=1e-6, abs=0)
    assert measure.internal_energy(drawn, quiescent, window, load, VDD, False) == pytest.approx(
        drawn - quiescent * window, rel=1e-6, abs=0)


# ----------------------------------------------------------------------------
# ngspice output readers
# ----------------------------------------------------------------------------

PRINTS = """
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

i(va0) = 0.000000e+00
i(vvdd0) = -1.29200e-14
v(y0) = 3.300000e+00
ngspice-45 done
"""
NAMES = ["i(va0)", "i(vvdd0)", "v(y0)"]


def test_read_prints():
    assert ngspice.read_prints(PRINTS, NAMES) == {"i(va0)": 0.0, "i(vvdd0)": -1.292e-14, "v(y0)": 3.3}


@pytest.mark.parametrize("stdout, names, message", [
    (PRINTS, [*NAMES, "v(y1)"], "no output line for v\\(y1\\)"),
    (PRINTS + "v(y0) = 3.3e+00\n", NAMES, "v\\(y0\\) is printed twice"),
    (PRINTS.replace("3.300000e+00", "3.3e+00x"), NAMES, "v\\(y0\\) has no number"),
    (PRINTS.replace("3.300000e+00", "nan"), NAMES, "v\\(y0\\) is not finite"),
], ids=["missing", "twice", "not_number", "nan"])
def test_read_prints_refuses(stdout, names, message):
    with pytest.raises(RunError, match=message):
        ngspice.read_prints(stdout, names)


TABLE = """ time            v(in0)          v(out0)
 0.00000000e+00  0.00000000e+00  3.30000146e+00
 1.00000000e-12  1.00000000e-01  3.29000000e+00
 2.00000000e-12  2.00000000e-01  3.10000000e+00
"""


def test_read_table(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(TABLE)
    times, columns = ngspice.read_table(path, ["v(in0)", "v(out0)"])
    assert list(times) == [0.0, 1e-12, 2e-12]
    assert list(columns["v(in0)"]) == [0.0, 0.1, 0.2]
    assert list(columns["v(out0)"]) == [3.30000146, 3.29, 3.1]


@pytest.mark.parametrize("text, message", [
    (TABLE.replace("v(out0)", "v(out1)"), "has columns"),
    (TABLE.replace("  3.29000000e+00", ""), "rows of unlike length"),
    (TABLE.replace("3.29000000e+00", "3.29000000e+0x"), "not numbers"),
    (TABLE.replace("2.00000000e-12", "0.50000000e-12"), "out of order"),
    ("", "holds no data"),
], ids=["header", "short_row", "not_number", "time_order", "empty"])
def test_read_table_refuses(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(RunError, match=message):
        ngspice.read_table(path, ["v(in0)", "v(out0)"])


def test_read_table_refuses_missing_file(tmp_path):
    with pytest.raises(RunError, match="cannot read"):
        ngspice.read_table(tmp_path / "none.txt", ["v(in0)"])


def test_error_line_catches_failures():
    assert ngspice.ERROR_LINE.match("Error: unknown subckt: x1 a 0 no_such_cell")
    assert ngspice.ERROR_LINE.match(" .meas tran tplh trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1 failed!")
    assert not ngspice.ERROR_LINE.match("Total analysis time (seconds) = 0.000825")
    assert not ngspice.ERROR_LINE.match("i(vvdd0) = -1.29200e-14")


def test_run_refuses_unknown_subckt(tmp_path):
    deck = "unknown subckt\nx1 a 0 no_such_cell\nv1 a 0 1\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(RunError):
        ngspice.run(deck, tmp_path, "unknown", ngspice.kit_dir())


def test_run_refuses_failed_measure(tmp_path):
    # ngspice exits 0 here, so only the log shows the failure
    deck = ("failed measure\nr1 a 0 1k\nv1 a 0 pwl(0 0 1n 1)\n.tran 10p 2n\n"
            ".meas tran never trig v(a) val=2 rise=1 targ v(a) val=3 rise=1\n.end\n")
    with pytest.raises(RunError, match="ngspice reported.*failed!"):
        ngspice.run(deck, tmp_path, "measure", ngspice.kit_dir())


def rc_deck(conditions, count=1):
    """count RC stages on one ramp, with one stop command of the given conditions."""
    lines = ["rc stages", "v1 a 0 pwl(0 0 1n 0 1.1n 1)"]
    for k in range(count):
        lines += [f"r{k} a o{k} 1k", f"c{k} o{k} 0 1p"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"stop when {conditions}", "tran 1p 20n 0 10p",
              "wrdata data.txt v(o0)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_breakpoint_ends_a_run_early_without_an_error(tmp_path):
    stdout, _ = ngspice.run(rc_deck("time > 2e-9 when v(o0) > 0.999"), tmp_path, "breakpoint", ngspice.kit_dir())
    assert ngspice.stopped(stdout)
    time, waves = ngspice.read_table(tmp_path / "data.txt", ["v(o0)"])
    assert 7.9e-9 < time[-1] < 8.2e-9 and waves["v(o0)"][-1] > 0.999


def test_run_past_its_breakpoints_is_not_stopped(tmp_path):
    stdout, _ = ngspice.run(rc_deck("v(o0) > 2"), tmp_path, "unmet", ngspice.kit_dir())
    assert not ngspice.stopped(stdout)
    time, _ = ngspice.read_table(tmp_path / "data.txt", ["v(o0)"])
    assert time[-1] == pytest.approx(20e-9, rel=1e-6)


def test_stop_with_more_conditions_than_ngspice_takes_fails(tmp_path):
    conditions = " when ".join(f"v(o{k}) > 0.9" for k in range(251))
    with pytest.raises(RunError, match="too many args"):
        ngspice.run(rc_deck(conditions, 251), tmp_path, "many", ngspice.kit_dir())


def rc_circuit(folder):
    (folder / "circuit").mkdir()
    return "rc\nv1 a 0 pwl(0 0 1n 0 1.1n 1)\nr1 a o 1k\nc1 o 0 1p\n.end\n"


def test_session_runs_transients_in_turn_as_runs_alone_do(tmp_path):
    session = ngspice.Session(rc_circuit(tmp_path), tmp_path, "session", ngspice.kit_dir())
    stdout = session.command(["stop when time > 2e-9 when v(o) > 0.999", "tran 1p 20n 0 10p", "wrdata first.txt v(o)"])
    assert ngspice.stopped(stdout)
    session.command(["destroy all", "delete all", "alter @v1[pwl] = [ 0 0 2n 0 2.1n 1 ]", "tran 1p 20n 0 10p",
                     "wrdata second.txt v(o)"])
    assert session.close() > 0
    alone = rc_deck("time > 2e-9 when v(o0) > 0.999").replace("o0", "o")
    ngspice.run(alone.replace("r0 a o 1k", "r1 a o 1k").replace("c0 o 0 1p", "c1 o 0 1p"), tmp_path / "alone", "alone",
                ngspice.kit_dir())
    first, early = ngspice.read_table(tmp_path / "first.txt", ["v(o)"])
    same, alone_waves = ngspice.read_table(tmp_path / "alone" / "data.txt", ["v(o)"])
    assert numpy.array_equal(first, same) and numpy.array_equal(early["v(o)"], alone_waves["v(o)"])
    second, late = ngspice.read_table(tmp_path / "second.txt", ["v(o)"])
    assert second[-1] == pytest.approx(20e-9, rel=1e-6) and late["v(o)"][-1] > 0.999
    assert numpy.interp(1.8e-9, second, late["v(o)"]) < 0.01 < 0.4 < numpy.interp(1.8e-9, first, early["v(o)"])


def test_session_fails_on_an_error_line_and_on_an_ended_process(tmp_path):
    session = ngspice.Session(rc_circuit(tmp_path), tmp_path, "session", ngspice.kit_dir())
    with pytest.raises(RunError, match="too many args"):
        session.command(["stop when " + " when ".join(["v(o) > 0.9"] * 251)])
    session.process.kill()
    session.process.wait()
    with pytest.raises(RunError, match="ended before"):
        session.command(["tran 1p 2n 0 10p"])
    session.kill()


def test_interruption_counts_as_a_stop_only_after_a_breakpoint_line():
    assert ngspice.stopped("Reference value :  4.19e-09\r1 : condition met: stop  when v(q) > 2.97\n"
                           "doAnalyses: pause requested\ntran simulation interrupted\n")
    assert ngspice.stopped(" Reference value :  7.65870e-10\n12: condition met: stop  when time > 7.6e-10\n")
    assert not ngspice.stopped("doAnalyses: pause requested\ntran simulation interrupted\n")
    assert ngspice.ERROR_LINE.match("tran simulation interrupted")


def test_subckt_ports_with_continuation(tmp_path):
    assert ngspice.subckt_ports(REPO / "cells" / "spice" / "hv_a21o1oi_1.spice", "hv_a21o1oi_1") == \
        ["A", "B", "C", "D", "Y", "VDD", "VSS"]
    netlist = tmp_path / "nand2.spice"
    netlist.write_text(".subckt hv_nand2_1 A B\n+ Y VDD\n+ VSS w=1\nxmn0 Y A n1 VSS sg13_hv_nmos\n.ends\n")
    assert ngspice.subckt_ports(netlist, "hv_nand2_1") == ["A", "B", "Y", "VDD", "VSS"]


def test_subckt_ports_refuses_missing_cell(tmp_path):
    with pytest.raises(RunError, match="has no .subckt hv_nand2_1"):
        ngspice.subckt_ports(REPO / "cells" / "spice" / "hv_a21o1oi_1.spice", "hv_nand2_1")
    with pytest.raises(RunError, match="cannot read the netlist"):
        ngspice.subckt_ports(tmp_path / "none.spice", "hv_nand2_1")


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------


def vector(output_level=True):
    return {"when": "A&!B", "sources": [("va0", "a0", True), ("vb0", "b0", False), ("vvdd0", "vdd0", True)],
            "nodeset": [("y0", output_level)]}


def currents(a=-2e-12, b=-5e-12, supply=-1e-12, output=VDD):
    return {"i(va0)": a, "i(vb0)": b, "i(vvdd0)": supply, "v(y0)": output}


def test_powers_sum_supply_and_drivers():
    # the driver at 0 V adds nothing whatever its current
    assert leakage.powers(currents(a=0.0), [vector()], VDD) == [{"when": "A&!B", "power": pytest.approx(3.3, rel=1e-6, abs=0)}]
    assert leakage.powers(currents(), [vector()], VDD) == [{"when": "A&!B", "power": pytest.approx(9.9, rel=1e-6, abs=0)}]
    assert leakage.powers(currents(b=-1e-6), [vector()], VDD)[0]["power"] == pytest.approx(9.9, rel=1e-6, abs=0)


@pytest.mark.parametrize("level", [True, False], ids=["high", "low"])
def test_powers_rail_margin(level):
    rail = VDD if level else 0.0
    toward = -1 if level else 1
    inside = rail + toward * 0.099 * VDD
    past = rail + toward * 0.101 * VDD
    assert leakage.powers(currents(output=inside), [vector(level)], VDD)
    with pytest.raises(RunError, match="output y0 sits at"):
        leakage.powers(currents(output=past), [vector(level)], VDD)


@pytest.mark.parametrize("values", [currents(a=0.0, b=0.0, supply=0.0), currents(a=0.0, supply=1e-12)],
                         ids=["zero", "negative"])
def test_powers_refuse_sum_that_is_not_positive(values):
    with pytest.raises(RunError, match="not positive"):
        leakage.powers(values, [vector()], VDD)


def tie_vector():
    return {"when": "", "sources": [("vvdd0", "vdd0", True)], "nodeset": [("l_hi0", True)]}


@pytest.mark.parametrize("supply, inside", [
    (-0.999 * leakage.TIE_BOUND / VDD, True), (0.999 * leakage.TIE_BOUND / VDD, True), (0.0, True),
    (-1.001 * leakage.TIE_BOUND / VDD, False), (1.001 * leakage.TIE_BOUND / VDD, False),
], ids=["drawn_inside", "returned_inside", "zero", "drawn_past", "returned_past"])
def test_tie_leakage_is_written_as_its_bound(supply, inside):
    values = {"i(vvdd0)": supply, "v(l_hi0)": VDD}
    if inside:
        found = leakage.powers(values, [tie_vector()], VDD, bounded=True)
        assert found == [{"when": "", "power": pytest.approx(leakage.TIE_BOUND * 1e12, rel=1e-9, abs=0)}]
    else:
        with pytest.raises(RunError, match="the tie leaks"):
            leakage.powers(values, [tie_vector()], VDD, bounded=True)


def test_tie_output_off_its_rail_fails():
    with pytest.raises(RunError, match="output l_hi0 sits at"):
        leakage.powers({"i(vvdd0)": 0.0, "v(l_hi0)": 0.5 * VDD}, [tie_vector()], VDD, bounded=True)


def test_greatest_leakage_takes_the_worst_vector():
    low, high = {"when": "!A", "power": 1.0}, {"when": "A", "power": 3.0}
    assert leakage.greatest([low, high])["when"] == "A"
    assert leakage.greatest([high, low])["when"] == "A"


def test_mean_leakage():
    low, high = {"when": "!A", "power": 1.0}, {"when": "A", "power": 3.0}
    assert leakage.mean([low, high]) == pytest.approx(2.0, rel=1e-6, abs=0)
    assert leakage.mean([high, low]) == pytest.approx(2.0, rel=1e-6, abs=0)


def test_leakage_refuses_empty():
    with pytest.raises(ValueError, match="no leakage vector"):
        leakage.greatest([])
    with pytest.raises(ValueError, match="no leakage vector"):
        leakage.mean([])


# ----------------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------------


def job(index, work):
    return pool.Job("hv_inv_1", "delay", f"arc {index}", TYPICAL, work)


def test_pool_keeps_job_order_when_jobs_end_in_reverse():
    count = 4
    released = [threading.Event() for _ in range(count)]
    ended = []

    def work(index):
        def run():
            released[index].wait()
            ended.append(index)
            if index > 0:
                released[index - 1].set()
            return index * 10, 0.5
        return run

    released[-1].set()
    results = pool.run([job(index, work(index)) for index in range(count)], workers=count)
    assert ended == [3, 2, 1, 0]
    assert results == [(0, 0.5), (10, 0.5), (20, 0.5), (30, 0.5)]


def test_pool_raises_failure_and_cancels_later_jobs(monkeypatch):
    count = 50
    started = []
    cancelled = threading.Event()
    first_wait = pool.wait

    # The pool waits twice, for the first failure and then for the jobs left
    # running; it cancels in between, so the second wait marks the cancel.
    def wait(futures, return_when="ALL_COMPLETED"):
        if return_when != pool.FIRST_EXCEPTION:
            cancelled.set()
        return first_wait(futures, return_when=return_when)

    def work(index):
        def run():
            started.append(index)
            if index == 1:
                raise RunError("job 1 failed")
            if index > 1:
                cancelled.wait()
            return index, 0.0
        return run

    monkeypatch.setattr(pool, "wait", wait)
    with pytest.raises(RunError, match="job 1 failed"):
        pool.run([job(index, work(index)) for index in range(count)], workers=1)
    assert started[:2] == [0, 1]
    assert len(started) <= 3


@pytest.mark.parametrize("workers", [0, -1, 1.5, True], ids=["zero", "negative", "fraction", "bool"])
def test_pool_refuses_worker_count(workers):
    with pytest.raises(ValueError, match="worker count"):
        pool.run([job(0, lambda: (0, 0.0))], workers)


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

LEF = """MACRO hv_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 5.04 ;
END hv_inv_1
"""


def test_area(tmp_path):
    path = tmp_path / "hv_inv_1.lef"
    path.write_text(LEF)
    assert library.area(path, "hv_inv_1") == pytest.approx(7.2576, rel=1e-6, abs=0)


@pytest.mark.parametrize("text, message", [
    (LEF.replace("  SIZE 1.44 BY 5.04 ;\n", ""), "no SIZE for hv_inv_1"),
    (LEF.replace("  SIZE 1.44 BY 5.04 ;\n", "") + LEF.replace("hv_inv_1", "hv_nand2_1"), "no SIZE for hv_inv_1"),
    (LEF.replace("1.44", "1.44x"), "not numbers"),
    (LEF.replace("1.44", "0"), "SIZE 0.0 BY 5.04"),
], ids=["no_size", "size_of_next_macro", "not_number", "zero"])
def test_area_refuses(tmp_path, text, message):
    path = tmp_path / "cell.lef"
    path.write_text(text)
    with pytest.raises(LibraryError, match=message):
        library.area(path, "hv_inv_1")


def test_area_refuses_missing_file(tmp_path):
    with pytest.raises(LibraryError, match="cannot read"):
        library.area(tmp_path / "none.lef", "hv_inv_1")


def test_benchmark_lines_keep_each_cell_and_kind():
    result = {"library": "irstack_hv_typ_3p30V_25C", "benchmark": [
        {"cell": "hv_dfrbp_1", "kind": "constraint", "corner": TYPICAL, "cpu_s": 269.68},
        {"cell": "hv_inv_1", "kind": "delay", "corner": TYPICAL, "cpu_s": 1.99}]}
    lines = library.benchmark_lines(result)
    assert lines[0].split() == ["cell", "kind", "corner", "CPU", "s"]
    assert lines[1].split() == ["hv_dfrbp_1", "constraint", TYPICAL, "269.7"]
    assert lines[2].split() == ["hv_inv_1", "delay", TYPICAL, "2.0"]
    assert len({len(line) for line in lines}) == 1
    with pytest.raises(library.LibraryError, match="has no benchmark"):
        library.benchmark_lines({"library": "irstack_hv_typ_3p30V_25C", "benchmark": []})


def test_pin_capacitance_greatest_rise_and_fall_both_orders():
    measured = {LOW: {"rise_capacitance": 2.0e-3, "fall_capacitance": 5.0e-3},
                HIGH: {"rise_capacitance": 3.0e-3, "fall_capacitance": 4.0e-3}}
    expected = {"capacitance": 4.0e-3, "rise_capacitance": 3.0e-3, "fall_capacitance": 5.0e-3}
    assert library.pin_capacitance([LOW, HIGH], measured) == expected
    assert library.pin_capacitance([HIGH, LOW], measured) == expected


def tables(**changes):
    """Six 2 x 2 tables of one side state, with some tables given."""
    found = {name: [[1.0, 2.0], [3.0, 4.0]] for name in library.TABLES}
    found.update(changes)
    return found


def test_cell_arcs_one_state():
    state = arcs.side_states(INV, "A", "Y")[0]
    found = library.cell_arcs(INV, {state: tables()})
    assert len(found) == 1
    assert found[0]["when"] is None
    assert found[0]["states"] == [""]
    assert found[0]["cell_fall"] == [[1.0, 2.0], [3.0, 4.0]]


def test_cell_arcs_states_within_tie_share_slowest_table():
    low, high = arcs.side_states(TWO_STATES, "A", "Y")
    measured = {low: tables(cell_rise=[[1.00, 2.04], [3.0, 4.0]], rise_power=[[5.0, 1.0], [1.0, 1.0]]),
                high: tables(cell_rise=[[1.02, 2.00], [3.0, 4.0]], rise_power=[[1.0, 6.0], [1.0, 1.0]])}
    found = library.cell_arcs(TWO_STATES, measured)
    assert len(found) == 1
    assert found[0]["when"] is None
    assert found[0]["states"] == ["!B", "B"]
    assert found[0]["cell_rise"] == [[1.02, 2.04], [3.0, 4.0]]
    assert found[0]["rise_power"] == [[5.0, 6.0], [1.0, 1.0]]


def test_cell_arcs_states_past_tie_split_by_when():
    low, high = arcs.side_states(TWO_STATES, "A", "Y")
    measured = {low: tables(), high: tables(cell_fall=[[1.0, 2.0], [3.0, 4.24]])}
    found = library.cell_arcs(TWO_STATES, measured)
    assert [(arc["when"], arc["states"]) for arc in found] == [("!B", ["!B"]), ("B", ["B"])]
    assert found[0]["cell_fall"] == [[1.0, 2.0], [3.0, 4.0]]
    assert found[1]["cell_fall"] == [[1.0, 2.0], [3.0, 4.24]]


# ----------------------------------------------------------------------------
# Side-state split with ngspice
# ----------------------------------------------------------------------------


def run_states(cell, states, netlist, folder, network, drive=1):
    """Tables and pin capacitance of each state, one ngspice run and run folder each."""
    kit = ngspice.kit_dir()
    models = ngspice.model_file(kit).parent
    corner = load_corner(TYPICAL, LIMITS)

    def work(state):
        name = state.when.replace("&", "_").replace("!", "n") or "all"
        found, capacitance, cpu = timing.characterise(cell, state, corner, models, netlist, folder / name,
                                                      kit, drive, network)
        return (found, capacitance), cpu

    jobs = [pool.Job(cell, "delay", state.when, TYPICAL, lambda state=state: work(state)) for state in states]
    return {state: result for state, (result, _) in zip(states, pool.run(jobs, len(jobs)))}


@pytest.fixture(scope="module")
def worked_gate(tmp_path_factory):
    netlist = REPO / "cells" / "spice" / "hv_a21o1oi_1.spice"
    states = arcs.side_states(WORKED, "A", "Y")
    folder = tmp_path_factory.mktemp("side_states")
    measured = run_states("hv_a21o1oi_1", states, netlist, folder, WORKED)
    kit = ngspice.kit_dir()
    found, _ = leakage.characterise("hv_a21o1oi_1", load_corner(TYPICAL, LIMITS), ngspice.model_file(kit).parent,
                                    netlist, folder / "leakage", kit, WORKED)
    return states, measured, found


def test_worked_gate_ports():
    assert ngspice.subckt_ports(REPO / "cells" / "spice" / "hv_a21o1oi_1.spice", "hv_a21o1oi_1") == WORKED["ports"]


def test_worked_gate_splits_a_by_side_state(worked_gate, monkeypatch):
    states, measured, _ = worked_gate
    by_when = {state.when: state for state in states}
    tables_of = {state: found for state, (found, _) in measured.items()}

    # Only A to Y is simulated, so the other inputs' arcs are left out
    monkeypatch.setattr(arcs, "arcs", lambda network: {("A", "Y"): states})
    found = library.cell_arcs(WORKED, tables_of)

    home = {when: index for index, arc in enumerate(found) for when in arc["states"]}
    assert sorted(home) == sorted(by_when)
    assert home["B&C&!D"] != home["!B&C&!D"]
    for arc in found:
        assert arc["pin"] == "A" and arc["sense"] == "negative_unate"
        group = [tables_of[by_when[when]] for when in arc["states"]]
        for name in library.TABLES:
            assert arc[name] == arcs.slowest([table[name] for table in group])

    # B = C = 1 is the fast state, B = 0 with C = 1 the slow one
    column = min(range(len(timing.LOADS)), key=lambda j: abs(timing.LOADS[j] - 0.020))
    fast = tables_of[by_when["B&C&!D"]]["cell_fall"]
    slow = tables_of[by_when["!B&C&!D"]]["cell_fall"]
    for row in range(len(timing.SLEWS)):
        assert fast[row][column] < (1 - library.TIE) * slow[row][column]


def test_worked_gate_liberty_holds_fast_state(worked_gate, monkeypatch):
    from liberty.parser import parse_liberty

    states, measured, leaks = worked_gate
    tables_of = {state: found for state, (found, _) in measured.items()}
    monkeypatch.setattr(arcs, "arcs", lambda network: {("A", "Y"): states})
    loads = timing.loads(1)
    entry = {
        "kind": "logic",
        "area": 1.0,
        "inputs": {"A": library.pin_capacitance(states, {state: found for state, (_, found) in measured.items()})},
        "outputs": {"Y": {"function": arcs.function_text(WORKED, "Y"), "max_capacitance": max(loads)}},
        "arcs": library.cell_arcs(WORKED, tables_of),
        "leakage": leaks,
        "cell_leakage_power": leakage.greatest(leaks)["power"],
        "slews": list(timing.SLEWS),
        "loads": list(loads),
    }
    result = {"library": "irstack_hv_test", "corner": load_corner(TYPICAL, LIMITS),
              "cells": {"hv_a21o1oi_1": entry}}
    text = liberty.liberty_text(result)

    column = min(range(len(loads)), key=lambda j: abs(loads[j] - 0.020))
    fast = tables_of[next(state for state in states if state.when == "B&C&!D")]["cell_fall"]
    for row in fast:
        assert liberty.number(row[column]) in text

    cell = parse_liberty(text).get_groups("cell")[0]
    output = next(pin for pin in cell.get_groups("pin") if pin.args == ["Y"])
    timings = {str(group["when"]).strip('"'): group for group in output.get_groups("timing")}
    values = timings["B&C&!D"].get_groups("cell_fall")[0].get_array("values")
    assert values[:, column] == pytest.approx([row[column] for row in fast], rel=1e-5, abs=0)


def test_nand2_every_state_has_its_arc(tmp_path):
    network = json.loads(built(BUILD / "network" / "hv_nand2_1.json").read_text())
    netlist = built(BUILD / "extracted" / "hv_nand2_1.spice")
    drive = library.drive_of(recipes.load(REPO / "cells" / "cells.toml").recipes["hv_nand2_1"])
    states = [state for found in arcs.arcs(network).values() for state in found]
    measured = run_states("hv_nand2_1", states, netlist, tmp_path, network, drive)

    found = library.cell_arcs(network, {state: tables for state, (tables, _) in measured.items()})
    assert len(found) == len(states) == 2
    for state in states:
        owners = [arc for arc in found if (arc["pin"], arc["output"]) == (state.pin, state.output)]
        assert len(owners) == 1
        assert owners[0]["when"] is None
        assert owners[0]["states"] == [state.when]
        assert owners[0]["cell_fall"] == measured[state][0]["cell_fall"]


# ----------------------------------------------------------------------------
# Full adder: the fastest side state of A to S
# ----------------------------------------------------------------------------

WHEN_TOKEN = re.compile(r"\s*([A-Za-z_]\w*|[!&|()])")


def when_holds(when, levels):
    """Whether a Liberty when of pins, !, &, | and parentheses holds at the given levels."""
    words, position = [], 0
    text = str(when).strip('"')
    while position < len(text):
        match = WHEN_TOKEN.match(text, position)
        if not match:
            raise ValueError(f"when {when!r} is garbled at column {position + 1}")
        token = match.group(1)
        if token[0].isalpha() or token[0] == "_":
            if token not in levels:
                raise ValueError(f"when {when!r} names {token}, which has no level")
            words.append(str(bool(levels[token])))
        else:
            words.append({"!": " not ", "&": " and ", "|": " or "}.get(token, token))
        position = match.end()
    return bool(eval("".join(words), {"__builtins__": {}}))


def arc_of_state(pin_group, related, levels):
    """The one timing group of a pin, related to `related`, whose when holds at the levels."""
    found = [group for group in pin_group.get_groups("timing")
             if str(group["related_pin"]).strip('"') == related
             and (group["when"] is None or when_holds(group["when"], levels))]
    if len(found) != 1:
        raise ValueError(f"{len(found)} timing groups from {related} hold at {levels}, not one")
    return found[0]


def test_when_holds():
    assert when_holds('"B&!CI"', {"B": True, "CI": False})
    assert not when_holds("(!B&!CI)|(B&CI)", {"B": True, "CI": False})
    assert when_holds("(!B&!CI)|(B&CI)", {"B": True, "CI": True})
    with pytest.raises(ValueError, match="garbled"):
        when_holds("B^CI", {"B": True, "CI": True})
    with pytest.raises(ValueError, match="names D"):
        when_holds("B&D", {"B": True, "CI": True})


ADDER_PIN = """library (test) { cell (hv_fa_1) { pin (S) {
  timing () { related_pin : "A"; when : "%s"; }
  timing () { related_pin : "A"; when : "%s"; }
  timing () { related_pin : "B"; }
} } }"""


@pytest.mark.parametrize("first, second, count", [
    ("B&CI", "!B&!CI", 1), ("B&CI", "B|CI", 2), ("!B&CI", "B&!CI", 0),
], ids=["one", "two", "none"])
def test_arc_of_state_takes_exactly_one_group(first, second, count):
    from liberty.parser import parse_liberty

    pin = parse_liberty(ADDER_PIN % (first, second)).get_groups("cell")[0].get_groups("pin")[0]
    if count == 1:
        assert str(arc_of_state(pin, "A", {"B": True, "CI": True})["when"]).strip('"') == "B&CI"
    else:
        with pytest.raises(ValueError, match=f"{count} timing groups from A"):
            arc_of_state(pin, "A", {"B": True, "CI": True})


def test_adder_liberty_holds_the_fastest_state_of_a_to_s(tmp_path, monkeypatch):
    from liberty.parser import parse_liberty

    network = json.loads(built(BUILD / "network" / "hv_fa_1.json").read_text())
    netlist = built(BUILD / "extracted" / "hv_fa_1.spice")
    library_text = built(BUILD / "lib" / f"irstack_hv_{TYPICAL}.lib").read_text()
    states = arcs.arcs(network)[("A", "S")]
    assert sorted(state.sense for state in states) == ["negative_unate"] * 2 + ["positive_unate"] * 2

    # one grid point of the library's tables, simulated again for each state
    i, j = timing.CAPACITANCE_POINT
    slew, load = timing.SLEWS[i], timing.LOADS[j]
    monkeypatch.setattr(timing, "SLEWS", (slew,))
    monkeypatch.setattr(timing, "LOADS", (load,))
    measured = run_states("hv_fa_1", states, netlist, tmp_path, network)

    cell = next(group for group in parse_liberty(library_text).get_groups("cell") if group.args == ["hv_fa_1"])
    output = next(pin for pin in cell.get_groups("pin") if pin.args == ["S"])
    for table in ("cell_rise", "cell_fall"):
        delays = {state: measured[state][0][table][0][0] for state in states}
        fastest = min(delays, key=delays.get)
        slowest = max(delays, key=delays.get)
        group = arc_of_state(output, "A", {pin: not name.startswith("!") for name in fastest.when.split("&")
                                           for pin in [name.lstrip("!")]})
        held = group.get_groups(table)[0].get_array("values")[i][j]
        assert held <= delays[fastest] * (1 + library.TIE) + 0.002, (
            f"{table} of A to S: the Liberty holds {held:.4g} ns for {fastest.when}, "
            f"whose own delay is {delays[fastest]:.4g} ns")
        assert delays[slowest] > delays[fastest] * (1 + library.TIE), f"{table}: the states of A to S lie within the tie"
