# ----------------------------------------------------------------------------
# test_verilog.py
# Verilog models against their pulldown trees and Liberty delays
# ----------------------------------------------------------------------------

import itertools
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from irstack.views import liberty_read, verilog

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPECIFY = CASES / "specify_hv_nand2_1.lib"
SMALLEST = CASES / "specify_hv_inv_1.lib"

PLACEHOLDER = {"name": "mn0", "model": "sg13_hv_nmos", "d": "Y", "g": "A", "s": "VSS", "b": "VSS",
               "w": "0.3", "l": "0.45", "ng": 1}


def logic(cell, inputs, outputs, stages):
    """A logic network; the Verilog writer reads no device, so one stands in for all."""
    return {"cell": cell, "kind": "logic", "ports": [*inputs, *outputs, "VDD", "VSS"], "inputs": inputs,
            "outputs": outputs, "stages": [{"output": out, "pulldown": tree} for out, tree in stages],
            "devices": [PLACEHOLDER]}


def both(op, *args):
    return {"op": op, "args": list(args)}


WORKED = logic("hv_a21o1oi_1", ["A", "B", "C", "D"], ["Y"], [("Y", both("|", "D", both("&", "A", both("|", "B", "C"))))])

NETWORKS = [
    WORKED,
    logic("hv_buf_2", ["A"], ["X"], [("n0", "A"), ("X", "n0")]),
    logic("hv_o22ai_1", ["A1", "A2", "B1", "B2"], ["Y"], [("Y", both("&", both("|", "A1", "A2"), both("|", "B1", "B2")))]),
    logic("hv_nand3_1", ["A", "B", "C"], ["Y"], [("Y", both("&", "A", both("&", "B", "C")))]),
    logic("hv_two_1", ["A", "B"], ["Y", "Z"], [("Y", both("|", "A", "B")), ("Z", both("&", "Y", "A"))]),
    logic("hv_node_1", ["node0", "node1"], ["Y"], [("Y", both("|", "node0", both("&", "node1", "node0")))]),
] + [json.loads(path.read_text()) for path in sorted(CASES.glob("network_*.json"))
     if json.loads(path.read_text())["kind"] == "logic" and "flop" not in json.loads(path.read_text())]


def case(cell):
    return json.loads((CASES / f"network_{cell}.json").read_text())


def library(path=SPECIFY):
    return liberty_read.read_liberty(str(path))


def paths_of(network, liberty):
    paths, _ = verilog.specify(network, liberty)
    return [(path.head, path.rise, path.fall) for path in paths]


def write(folder, network):
    path = folder / f"network_{network['cell']}.json"
    path.write_text(json.dumps(network))
    return path


# ----------------------------------------------------------------------------
# Liberty of the logic tests
# ----------------------------------------------------------------------------


def logic_liberty(networks):
    """One arc from every input to every output, delays well under the 1 ns step of the bench."""
    lines = [
        "library (irstack_hv_logic_cases) {",
        '  time_unit : "1ns";',
        "  capacitive_load_unit (1,pf);",
        "  lu_table_template (delay_template_3x3) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        '    index_1 ("0.05, 0.4, 1.6");',
        '    index_2 ("0.003, 0.02, 0.07");',
        "  }",
    ]
    for network in networks:
        lines.append(f"  cell ({network['cell']}) {{")
        lines += [f"    pin ({pin}) {{ direction : input; }}" for pin in network["inputs"]]
        for output in network["outputs"]:
            lines.append(f"    pin ({output}) {{")
            lines.append("      direction : output;")
            for pin in network["inputs"]:
                lines.append(f'      timing () {{ related_pin : "{pin}";')
                for kind, corner in (("cell_rise", "0.231"), ("cell_fall", "0.187")):
                    rows = ["0.021, 0.047, 0.112", "0.043, 0.079, 0.153", f"0.096, 0.141, {corner}"]
                    lines.append(f'        {kind} (delay_template_3x3) {{ values ("' + '", "'.join(rows) + '"); }')
                lines.append("      }")
            lines.append("    }")
        lines.append("  }")
    lines.append("}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------


def pulls_down(tree, levels):
    if isinstance(tree, str):
        return levels[tree]
    values = [pulls_down(arg, levels) for arg in tree["args"]]
    if tree["op"] == "&":
        return all(values)
    if tree["op"] == "|":
        return any(values)
    raise ValueError(f"op {tree['op']}")


def expected_outputs(network, vector):
    levels = dict(zip(network["inputs"], vector))
    for stage in network["stages"]:
        levels[stage["output"]] = not pulls_down(stage["pulldown"], levels)
    return [int(levels[output]) for output in network["outputs"]]


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------


def run_bench(folder, model, lines):
    """Output of a testbench compiled with specify delays in force."""
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp must be on PATH"
    bench = folder / "bench.v"
    bench.write_text("\n".join(lines) + "\n")
    compiled = folder / "bench.vvp"
    run = subprocess.run([iverilog, "-g2012", "-gspecify", "-o", str(compiled), str(bench), str(model)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    run = subprocess.run([vvp, "-n", str(compiled)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout


def model_of(folder, network, liberty_path):
    model = folder / f"{network['cell']}.v"
    assert verilog.main([str(write(folder, network)), str(model), "--liberty", str(liberty_path)]) == 0
    return model


def simulate(network, folder):
    """Outputs of the Verilog model for every input vector, in counting order."""
    liberty_path = folder / "logic.lib"
    liberty_path.write_text(logic_liberty([network]))
    model = model_of(folder, network, liberty_path)

    inputs, outputs = network["inputs"], network["outputs"]
    links = [f".{pin}(in[{index}])" for index, pin in enumerate(inputs)]
    links += [f".{pin}(out[{index}])" for index, pin in enumerate(outputs)]
    stdout = run_bench(folder, model, [
        "`timescale 1ns/1ps",
        "module bench;",
        f"    reg [0:{len(inputs) - 1}] in;",
        f"    wire [0:{len(outputs) - 1}] out;",
        f"    {network['cell']} dut({', '.join(links)});",
        "    integer vector;",
        "    initial begin",
        f"        for (vector = 0; vector < {2 ** len(inputs)}; vector = vector + 1) begin",
        "            in = vector;",
        "            #1 $display(\"OUT %b\", out);",
        "        end",
        "        $finish;",
        "    end",
        "endmodule",
    ])
    rows = re.findall(r"^OUT ([01xz]+)$", stdout, re.M)
    assert len(rows) == 2 ** len(inputs), stdout
    return [[int(bit) if bit in "01" else bit for bit in row] for row in rows]


def edges(folder, network, liberty_path, steps):
    """Output edges in ps after each (time in ps, assignments) step of the inputs."""
    model = model_of(folder, network, liberty_path)
    pins = [*network["inputs"], *network["outputs"]]
    lines = [
        "`timescale 1ps/1ps",
        "module bench;",
        f"    reg {', '.join(network['inputs'])};",
        f"    wire {', '.join(network['outputs'])};",
        f"    {network['cell']} dut({', '.join(f'.{pin}({pin})' for pin in pins)});",
        "    initial begin",
    ]
    now = 0
    for time, assignments in steps:
        lines.append(f"        #{time - now} {assignments}")
        now = time
    lines += ["        #5000 $finish;", "    end"]
    for output in network["outputs"]:
        lines.append(f'    always @({output}) $display("EDGE {output} %b %0t", {output}, $time);')
    lines.append("endmodule")
    stdout = run_bench(folder, model, lines)
    return [(pin, int(level), int(time)) for pin, level, time in re.findall(r"^EDGE (\w+) ([01]) (\d+)$", stdout, re.M)]


@pytest.mark.parametrize("network", NETWORKS, ids=lambda network: network["cell"])
def test_model_matches_pulldown(tmp_path, network):
    found = simulate(network, tmp_path)
    for vector, row in zip(itertools.product((0, 1), repeat=len(network["inputs"])), found):
        assert row == expected_outputs(network, vector), f"{network['cell']} at {vector}"


def test_reference_of_worked_gate():
    # Y = !(D | A & (B | C)) is low exactly where D, or A with B or C, is high
    lows = [vector for vector in itertools.product((0, 1), repeat=4) if expected_outputs(WORKED, vector) == [0]]
    assert len(lows) == 8 + 3
    assert (0, 0, 0, 1) in lows and (1, 0, 1, 0) in lows and (1, 0, 0, 0) not in lows


def test_gates_of_worked_gate():
    gates, wires = verilog.gates_of(WORKED)
    assert [(gate.kind, gate.output, gate.inputs) for gate in gates] == [
        ("or", "node1", ["B", "C"]),
        ("and", "node0", ["A", "node1"]),
        ("nor", "Y", ["D", "node0"]),
    ]
    assert wires == ["node0", "node1"]


def test_text_has_header_and_cell_define():
    text = verilog.verilog_text(WORKED, library())
    lines = text.splitlines()
    assert "Generated by irstack.views.verilog from the cell's network and irstack_hv_specify_cases" in lines[2]
    assert "index_1[2] and index_2[2]" in text
    assert "`timescale 1ns/1ps" in text
    assert text.index("`celldefine") < text.index("module hv_a21o1oi_1 (A, B, C, D, Y);") < text.index("`endcelldefine")
    order = ["nor  (Y, D, node0);", "    specify\n", "    endspecify\n", "endmodule"]
    assert [text.index(line) for line in order] == sorted(text.index(line) for line in order)
    assert "VDD" not in text and "VSS" not in text


# ----------------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------------


def test_delays_are_the_entries_at_the_grid_point():
    # index_1[2] and index_2[2] of the cell_rise and cell_fall tables of each arc
    assert paths_of(case("hv_nand2_1"), library()) == [
        ("(A => Y)", 0.347, 0.291),
        ("(B => Y)", 0.362, 0.318),
    ]
    text = verilog.verilog_text(case("hv_nand2_1"), library())
    assert "(A => Y) = (0.347, 0.291);" in text
    assert "(B => Y) = (0.362, 0.318);" in text


def test_rise_and_fall_are_not_swapped(tmp_path):
    assert paths_of(case("hv_inv_1"), library(SMALLEST)) == [("(A => Y)", 0.2364, 0.1987)]
    swapped = edited(tmp_path, ("cell_rise (", "cell_risen ("), ("cell_fall (", "cell_rise ("),
                     ("cell_risen (", "cell_fall ("))
    assert paths_of(case("hv_inv_1"), swapped) == [("(A => Y)", 0.1987, 0.2364)]


def test_index_1_and_index_2_are_not_swapped():
    # The tables of hv_nand2_1 have 5 input slews by 4 loads, so a reader that
    # took the loads as rows would fail the shape or read 0.2754 (row 3).
    _, points = verilog.specify(case("hv_nand2_1"), library())
    assert points == [(0.35, 0.024)]
    assert "(input slew 0.35 ns, output load 0.024 pF)" in verilog.verilog_text(case("hv_nand2_1"), library())


def test_index_falls_back_to_the_template():
    _, points = verilog.specify(WORKED, library())
    assert points == [(0.3, 0.015)]
    assert ("if (B & !C & !D) (A => Y)", 0.4127385, 0.3019264) in paths_of(WORKED, library())


def test_printed_delay_equals_the_table_text():
    text = verilog.verilog_text(WORKED, library())
    printed = re.findall(r"= \(([^,]+), ([^)]+)\);", text)
    assert ("0.4127385", "0.3019264") in printed
    table = set(re.findall(r"[0-9.]+", SPECIFY.read_text()))
    assert all(rise in table and fall in table for rise, fall in printed)


def test_when_becomes_a_verilog_condition():
    text = verilog.verilog_text(WORKED, library())
    assert "if (!A & (B | C)) (D => Y) = (0.2648203, 0.2357418);" in text

    def fail(message):
        raise verilog.VerilogError(message)

    assert verilog.condition_text(" !(A|B) & C ", ["A", "B", "C"], fail) == "!(A | B) & C"
    assert verilog.condition_text("A&!(!B)|C", ["A", "B", "C"], fail) == "A & !(!B) | C"


def test_ifnone_takes_the_greatest_of_each_edge():
    paths = paths_of(WORKED, library())
    # A: greatest rise in the first group, greatest fall in the last
    assert ("ifnone (A => Y)", 0.4127385, 0.3142857) in paths
    # D: greatest rise in the last group, greatest fall in the first
    assert ("ifnone (D => Y)", 0.2715946, 0.2419637) in paths
    assert ("ifnone (B => Y)", 0.3874129, 0.2836571) in paths
    # C has a group without when, so it needs no ifnone
    assert [head for head, _, _ in paths if "(C => Y)" in head] == ["(C => Y)", "if (A & !B & !D) (C => Y)"]
    assert [head for head, _, _ in paths].index("ifnone (A => Y)") == 3


def test_cell_fall_alone_serves_both_edges():
    assert paths_of(case("hv_inv_1"), library()) == [("(A => Y)", 0.1846, 0.1846)]


@pytest.mark.parametrize("table, expected", [("cell_fall", 0.2364), ("cell_rise", 0.1987)])
def test_one_table_serves_both_edges(tmp_path, table, expected):
    text = SMALLEST.read_text()
    text = re.sub(rf"\n *{table} \(delay_template_3x3\) \{{.*?\}}", "", text, flags=re.S)
    assert table not in text
    path = tmp_path / "one_table.lib"
    path.write_text(text)
    assert paths_of(case("hv_inv_1"), library(path)) == [("(A => Y)", expected, expected)]


def test_iverilog_applies_the_delays(tmp_path):
    # A to Y falls in 291 ps and rises in 347 ps, B to Y in 318 and 362 ps
    steps = [(0, "A = 0; B = 1;"), (1000, "A = 1;"), (3000, "A = 0;"), (5000, "A = 1; B = 0;"), (7000, "B = 1;"),
             (9000, "B = 0;")]
    found = [edge for edge in edges(tmp_path, case("hv_nand2_1"), SPECIFY, steps) if edge[2] >= 1000]
    assert found == [("Y", 0, 1000 + 291), ("Y", 1, 3000 + 347), ("Y", 0, 7000 + 318), ("Y", 1, 9000 + 362)]


def test_iverilog_follows_the_when_of_a_split_arc(tmp_path):
    # A to Y falls in 302 ps and rises in 413 ps with B high and C low (0.3019264 and
    # 0.4127385 ns), and in 309 and 406 ps with B low and C high
    steps = [(0, "A = 0; B = 1; C = 0; D = 0;"), (1000, "A = 1;"), (3000, "A = 0;"), (5000, "B = 0; C = 1;"),
             (7000, "A = 1;"), (9000, "A = 0;")]
    found = [edge for edge in edges(tmp_path, WORKED, SPECIFY, steps) if edge[2] >= 1000]
    assert found == [("Y", 0, 1302), ("Y", 1, 3413), ("Y", 0, 7309), ("Y", 1, 9406)]


# ----------------------------------------------------------------------------
# Bad Liberty
# ----------------------------------------------------------------------------


def edited(folder, *changes):
    """The smallest test library with each (old, new) replaced once."""
    text = SMALLEST.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = folder / "edited.lib"
    path.write_text(text)
    return library(path)


def fails(liberty, match, network=None):
    network = network or case("hv_inv_1")
    with pytest.raises(verilog.VerilogError, match=match) as raised:
        verilog.verilog_text(network, liberty)
    assert str(raised.value).startswith(f"{network['cell']}: ")


CELL_RISE = '''        cell_rise (delay_template_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("0.003, 0.02, 0.07");'''
CELL_FALL = CELL_RISE.replace("cell_rise", "cell_fall")
RISE_ROWS = '''            "0.095, 0.1368, 0.2364" \\'''


def test_smallest_library_passes():
    # three points per index, the least that has an index 2
    assert paths_of(case("hv_inv_1"), library(SMALLEST)) == [("(A => Y)", 0.2364, 0.1987)]


def test_cell_not_in_the_liberty_fails():
    fails(library(SMALLEST), "not in the Liberty irstack_hv_specify_faults", case("hv_nand2_1"))


def test_output_without_pin_group_fails(tmp_path):
    fails(edited(tmp_path, ("pin (Y)", "pin (Z)")), "pin Y of the network has no pin group")


def test_output_without_timing_group_fails(tmp_path):
    fails(edited(tmp_path, ("timing () {", "internal_power () {")), "output Y has no timing\\(\\) group")


def test_missing_input_pin_fails(tmp_path):
    fails(edited(tmp_path, ("    pin (A) { direction : input; capacitance : 0.00238; }\n", "")),
          "pin A of the network has no pin group")


def test_extra_pin_fails(tmp_path):
    extra = "    pin (A) { direction : input; capacitance : 0.00238; }\n    pin (B) { direction : input; }\n"
    fails(edited(tmp_path, ("    pin (A) { direction : input; capacitance : 0.00238; }\n", extra)),
          "pin B of irstack_hv_specify_faults is not a pin of the network")


def test_pin_of_the_wrong_direction_fails(tmp_path):
    fails(edited(tmp_path, ("pin (A) { direction : input;", "pin (A) { direction : output;")),
          "pin A is an input of the network, but its direction in irstack_hv_specify_faults is output")


def test_timing_group_without_related_pin_fails(tmp_path):
    fails(edited(tmp_path, ('        related_pin : "A";\n', "")), "timing\\(\\) group 0 of Y: no related_pin")


@pytest.mark.parametrize("pin", ["Y", "B", "A B"])
def test_related_pin_that_is_no_input_fails(tmp_path, pin):
    fails(edited(tmp_path, ('related_pin : "A";', f'related_pin : "{pin}";')), "is not one input of the cell")


def test_timing_group_without_cell_tables_fails(tmp_path):
    liberty = edited(tmp_path, ("cell_rise (", "rise_transition ("), ("cell_fall (", "fall_transition ("))
    fails(liberty, "neither cell_rise nor cell_fall")


def test_second_arc_without_when_fails(tmp_path):
    timing = SMALLEST.read_text().split("      timing () {")[1].rsplit("    }\n  }\n}", 1)[0]
    fails(edited(tmp_path, ("      timing () {", "      timing () {" + timing + "      timing () {")),
          "a second arc from A without when")


@pytest.mark.parametrize("old, new, match", [
    ("    pin (A) { direction : input; capacitance : 0.00238; }\n",
     "    pin (A) { direction : input; capacitance : 0.00238; }\n    pin (A) { direction : input; }\n",
     "pin A has two pin groups"),
    ("pin (A) { direction : input;", "pin (A) { direction : input; direction : input;",
     "pin A: direction is given 2 times"),
    ('related_pin : "A";', 'related_pin : "A";\n        related_pin : "A";', "related_pin is given 2 times"),
    ("        cell_rise (delay_template_3x3) {", "        cell_rise (delay_template_3x3) { values (\"0.1\"); }\n"
     "        cell_rise (delay_template_3x3) {", "2 cell_rise tables"),
    ("  cell (hv_inv_1) {", "  cell (hv_inv_1) { area : 7.2576; }\n  cell (hv_inv_1) {", "has 2 cell groups"),
], ids=["pin", "direction", "related_pin", "cell_rise", "cell"])
def test_repeated_group_or_attribute_fails(tmp_path, old, new, match):
    fails(edited(tmp_path, (old, new)), match)


def test_timing_type_other_than_combinational_fails(tmp_path):
    fails(edited(tmp_path, ("timing_type : combinational;", "timing_type : rising_edge;")),
          "timing_type rising_edge is not combinational")


@pytest.mark.parametrize("old, new, match", [
    (CELL_RISE, CELL_RISE.replace('"0.05, 0.4, 1.6"', '"0.05, 0.4"'), "cell_rise: index_1 has 2 points, fewer than 3"),
    (CELL_FALL, CELL_FALL.replace('"0.003, 0.02, 0.07"', '"0.003, 0.02"'),
     "cell_fall: index_2 has 2 points, fewer than 3"),
], ids=["index_1", "index_2"])
def test_short_index_fails(tmp_path, old, new, match):
    fails(edited(tmp_path, (old, new)), match)


def test_index_in_neither_table_nor_template_fails(tmp_path):
    liberty = edited(tmp_path, (CELL_RISE, "        cell_rise (delay_template_3x3) {"),
                     ('    index_1 ("0.04, 0.3, 1.2");\n', ""))
    fails(liberty, "cell_rise: index_1 is given 0 times in the table and its template")


def test_index_from_a_short_template_fails(tmp_path):
    liberty = edited(tmp_path, (CELL_RISE, "        cell_rise (delay_template_3x3) {"),
                     ('index_1 ("0.04, 0.3, 1.2");', 'index_1 ("0.04, 0.3");'))
    fails(liberty, "cell_rise: index_1 has 2 points, fewer than 3")


@pytest.mark.parametrize("old, new, match", [
    (RISE_ROWS, '''            "0.095, 0.1368" \\''', "values are 3 \\+ 3 \\+ 2 numbers, not 3 x 3"),
    (RISE_ROWS, '''            "0.095, 0.1368, 0.2364, 0.3518" \\''', "values are 3 \\+ 3 \\+ 4 numbers, not 3 x 3"),
    (RISE_ROWS, '''            "0.095, 0.1368, 0.2364", \\\n            "0.2217, 0.2794, 0.3891" \\''',
     "values are 3 \\+ 3 \\+ 3 \\+ 3 numbers, not 3 x 3"),
    ('''            "0.03267, 0.06679, 0.1555", \\\n''', "", "values are 3 \\+ 3 numbers, not 3 x 3"),
    ("""          values ( \\
            "0.01167""", """          samples ( \\
            "0.01167""", "cell_fall: values is given 0 times"),
], ids=["short_row", "long_row", "extra_row", "missing_row", "no_values"])
def test_values_of_the_wrong_shape_fail(tmp_path, old, new, match):
    fails(edited(tmp_path, (old, new)), match)


@pytest.mark.parametrize("old, new", [
    ("0.1368, 0.2364", "0.13x8, 0.2364"),
    ("0.1368, 0.2364", "0.1368, nan"),
    ("0.1368, 0.2364", "0.1368,, 0.2364"),
    ("0.1368, 0.2364", "0.1368, 0.2364,"),
    (CELL_RISE, CELL_RISE.replace("0.07", "0x07")),
], ids=["letter", "nan", "empty", "trailing_comma", "index"])
def test_non_number_fails(tmp_path, old, new):
    fails(edited(tmp_path, (old, new)), "is not a number")


@pytest.mark.parametrize("when, match", [
    ("B", "names B, which is not an input of the cell"),
    ("Y", "names Y, which is not an input of the cell"),
    ("A+A", "holds '\\+'"),
    ("A*A", "holds '\\*'"),
    ("A'", "holds \"'\""),
    ("A & ", "is not a condition of pins"),
    ("A A", "is not a condition of pins"),
    ("(A", "has an unclosed parenthesis"),
    ("A)", "is not a condition of pins"),
    ("", "is not a condition of pins"),
], ids=["unknown_pin", "output", "plus", "star", "prime", "open_and", "juxtaposed", "unclosed", "unopened", "empty"])
def test_bad_when_fails(tmp_path, when, match):
    fails(edited(tmp_path, ('related_pin : "A";', f'related_pin : "A";\n        when : "{when}";')), match)


@pytest.mark.parametrize("value", ["-0.001", "1e999"])
def test_negative_or_non_finite_delay_fails(tmp_path, value):
    fails(edited(tmp_path, ("0.1368, 0.2364", f"0.1368, {value}")), "is negative or not finite")


def test_zero_delay_passes_and_negative_entries_off_the_grid_point_stay(tmp_path):
    liberty = edited(tmp_path, ("0.1368, 0.2364", "0.1368, 0"), ('"0.01167, ', '"-0.00412, '))
    assert paths_of(case("hv_inv_1"), liberty) == [("(A => Y)", 0.0, 0.1987)]


@pytest.mark.parametrize("old, new, match", [
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit of irstack_hv_specify_faults is 1ps, not 1ns"),
    ('time_unit : "1ns";\n', "", "time_unit of irstack_hv_specify_faults is None, not 1ns"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);", "capacitive_load_unit .* is not \\(1,pf\\)"),
], ids=["time_ps", "time_missing", "load_ff"])
def test_other_units_fail(tmp_path, old, new, match):
    fails(edited(tmp_path, (old, new)), match)


def test_undefined_template_fails(tmp_path):
    fails(edited(tmp_path, ("lu_table_template (delay_template_3x3)", "lu_table_template (delay_template_4x4)")),
          "template 'delay_template_3x3' is not defined")


def test_template_of_swapped_variables_fails(tmp_path):
    liberty = edited(tmp_path, ("variable_1 : input_net_transition;", "variable_1 : total_output_net_capacitance;"),
                     ("variable_2 : total_output_net_capacitance;", "variable_2 : input_net_transition;"))
    fails(liberty, "has variables total_output_net_capacitance, input_net_transition")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def test_writer_refuses_without_liberty(tmp_path, capsys):
    target = tmp_path / "hv_inv_1.v"
    assert verilog.main([str(CASES / "network_hv_inv_1.json"), str(target)]) == 2
    assert "no --liberty given" in capsys.readouterr().err
    assert not target.exists()


def test_function_only_model_has_no_delays(tmp_path):
    target = tmp_path / "hv_nand2_1.v"
    assert verilog.main([str(CASES / "network_hv_nand2_1.json"), str(target), "--function-only"]) == 0
    text = target.read_text()
    assert "from the cell's network alone" in text
    assert "nand (Y, A, B);" in text
    assert "specify" not in text


def test_function_only_refuses_a_liberty(tmp_path, capsys):
    target = tmp_path / "hv_nand2_1.v"
    arguments = [str(CASES / "network_hv_nand2_1.json"), str(target), "--function-only", "--liberty", str(SPECIFY)]
    assert verilog.main(arguments) == 2
    assert "takes no --liberty" in capsys.readouterr().err
    assert not target.exists()


@pytest.mark.parametrize("tail", [["--liberty"], ["--liberty", str(SPECIFY), "extra.v"]], ids=["no_path", "extra"])
def test_garbled_command_line_fails(tmp_path, capsys, tail):
    target = tmp_path / "hv_inv_1.v"
    assert verilog.main([str(CASES / "network_hv_inv_1.json"), str(target), *tail]) == 2
    assert "usage: python -m irstack.views.verilog NETWORK.json OUT.v (--liberty LIB | --function-only)" in capsys.readouterr().err
    assert not target.exists()


def test_missing_liberty_fails(tmp_path, capsys):
    target = tmp_path / "hv_inv_1.v"
    missing = tmp_path / "none.lib"
    assert verilog.main([str(CASES / "network_hv_inv_1.json"), str(target), "--liberty", str(missing)]) == 1
    assert f"{missing}: Liberty file not found" in capsys.readouterr().err
    assert not target.exists()


@pytest.mark.parametrize("cut, match", [(0.5, "not a Liberty file"), (0.98, "not a Liberty file"),
                                        (0, "not a Liberty file"), (None, "the top group is not library")],
                         ids=["half", "last_brace", "empty", "cell_on_top"])
def test_garbled_liberty_fails(tmp_path, capsys, cut, match):
    text = SMALLEST.read_text()
    path = tmp_path / "garbled.lib"
    path.write_text("cell (hv_inv_1) { area : 7.2576; }\n" if cut is None else text[:int(len(text) * cut)])
    target = tmp_path / "hv_inv_1.v"
    assert verilog.main([str(CASES / "network_hv_inv_1.json"), str(target), "--liberty", str(path)]) == 1
    assert f"{path}: {match}" in capsys.readouterr().err
    assert not target.exists()


def test_liberty_fault_fails_the_command_and_names_the_cell(tmp_path, capsys):
    path = tmp_path / "negative.lib"
    path.write_text(SMALLEST.read_text().replace("0.1368, 0.2364", "0.1368, -0.2364"))
    target = tmp_path / "hv_inv_1.v"
    assert verilog.main([str(CASES / "network_hv_inv_1.json"), str(target), "--liberty", str(path)]) == 1
    assert "irstack.views.verilog: hv_inv_1: timing() group 0 of Y: cell_rise: delay -0.2364" in capsys.readouterr().err
    assert not target.exists()


# ----------------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------------


def test_reader_names_a_missing_file(tmp_path):
    missing = tmp_path / "none.lib"
    with pytest.raises(liberty_read.LibertyReadError, match=re.escape(f"{missing}: Liberty file not found")):
        liberty_read.read_liberty(str(missing))


def test_reader_names_a_file_that_is_not_text(tmp_path):
    path = tmp_path / "binary.lib"
    path.write_bytes(b"library (x) {\n  \xff\xfe\n}\n")
    with pytest.raises(liberty_read.LibertyReadError, match=re.escape(f"{path}: not a Liberty file")):
        liberty_read.read_liberty(str(path))


@pytest.mark.parametrize("old, new", [
    ("  cell (hv_inv_1) {", "  this line is not liberty\n  cell (hv_inv_1) {"),
    ('time_unit : "1ns";', 'time_unit "1ns";'),
    ('"0.095, 0.1368, 0.2364"', '"0.095, 0.1368, 0.2364'),
    ("    }\n  }\n}\n", "    }\n  }\n}\nstray\n"),
    ("    }\n  }\n}\n", "    }\n  }\n}\n}\n"),
], ids=["stray_line", "no_colon", "open_quote", "text_after", "extra_brace"])
def test_reader_fails_on_an_unparsed_line(tmp_path, old, new):
    text = SMALLEST.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "unparsed.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(liberty_read.LibertyReadError, match=re.escape(f"{path}: not a Liberty file (")):
        liberty_read.read_liberty(str(path))


def test_reader_refuses_two_libraries(tmp_path):
    path = tmp_path / "two.lib"
    path.write_text(SMALLEST.read_text() * 2)
    with pytest.raises(liberty_read.LibertyReadError, match=re.escape(f"{path}: not a Liberty file")):
        liberty_read.read_liberty(str(path))


# ----------------------------------------------------------------------------
# One run for a set of cells
# ----------------------------------------------------------------------------

SET = ["hv_inv_1", "hv_nand2_1", "hv_a21o1oi_1"]


def set_paths():
    return [str(CASES / f"network_{cell}.json") for cell in SET]


def test_set_reads_the_liberty_once_and_matches_single_runs(tmp_path, monkeypatch):
    reads = []

    def counted(path):
        reads.append(path)
        return liberty_read.read_liberty(path)

    monkeypatch.setattr(verilog, "read_liberty", counted)
    out = tmp_path / "set"
    assert verilog.main(["--liberty", str(SPECIFY), "--out", str(out), *set_paths()]) == 0
    assert reads == [str(SPECIFY)]
    assert sorted(path.name for path in out.iterdir()) == sorted(f"{cell}.v" for cell in SET)
    for cell, network in zip(SET, set_paths()):
        single = tmp_path / f"single_{cell}.v"
        assert verilog.main([network, str(single), "--liberty", str(SPECIFY)]) == 0
        assert (out / f"{cell}.v").read_bytes() == single.read_bytes()
    assert len(reads) == 1 + len(SET)


def test_set_takes_options_between_the_networks(tmp_path):
    first, *rest = set_paths()
    out = tmp_path / "set"
    assert verilog.main([first, "--out", str(out), *rest, "--liberty", str(SPECIFY)]) == 0
    assert sorted(path.name for path in out.iterdir()) == sorted(f"{cell}.v" for cell in SET)


def test_function_only_set_matches_single_runs(tmp_path):
    out = tmp_path / "set"
    assert verilog.main(["--function-only", "--out", str(out), *set_paths()]) == 0
    for cell, network in zip(SET, set_paths()):
        single = tmp_path / f"single_{cell}.v"
        assert verilog.main([network, str(single), "--function-only"]) == 0
        assert (out / f"{cell}.v").read_bytes() == single.read_bytes()
        assert "specify" not in single.read_text()


@pytest.mark.parametrize("extra, match", [
    ("none.json", "none.json: network file not found"),
    (str(CASES / "network_hv_tap.json"), "hv_tap is a tap cell and has no Verilog model"),
    (str(CASES / "network_hv_nand2_2.json"), "hv_nand2_2: not in the Liberty irstack_hv_specify_cases"),
    (str(CASES / "network_hv_inv_1.json"), "network_hv_inv_1.json: a second network of hv_inv_1"),
], ids=["missing", "tap", "not_in_liberty", "twice"])
def test_one_fault_in_the_set_writes_no_model(tmp_path, capsys, extra, match):
    out = tmp_path / "set"
    missing = tmp_path / extra if extra == "none.json" else extra
    assert verilog.main(["--liberty", str(SPECIFY), "--out", str(out), *set_paths(), str(missing)]) == 1
    assert match in capsys.readouterr().err
    assert not out.exists()


def test_every_fault_in_the_set_is_reported(tmp_path, capsys):
    out = tmp_path / "set"
    arguments = ["--liberty", str(SMALLEST), "--out", str(out), *set_paths()]
    assert verilog.main(arguments) == 1
    err = capsys.readouterr().err
    assert "hv_nand2_1: not in the Liberty" in err and "hv_a21o1oi_1: not in the Liberty" in err
    assert not out.exists()


@pytest.mark.parametrize("name, text, match", [
    ("none.lib", None, "Liberty file not found"),
    ("half.lib", SMALLEST.read_text()[:1000], "not a Liberty file"),
], ids=["missing", "garbled"])
def test_bad_liberty_fails_the_set(tmp_path, capsys, name, text, match):
    path = tmp_path / name
    if text is not None:
        path.write_text(text)
    out = tmp_path / "set"
    assert verilog.main(["--liberty", str(path), "--out", str(out), *set_paths()]) == 1
    assert f"{path}: {match}" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("arguments", [
    ["--liberty", str(SPECIFY), "--out", "models"],
    ["--function-only", "--out"],
    ["--out", "models", "--liberty", str(SPECIFY), "--function-only", str(CASES / "network_hv_inv_1.json")],
    ["--out", "models", str(CASES / "network_hv_inv_1.json")],
], ids=["no_network", "no_folder", "both_modes", "neither_mode"])
def test_garbled_set_command_line_fails(tmp_path, monkeypatch, capsys, arguments):
    monkeypatch.chdir(tmp_path)
    assert verilog.main(arguments) == 2
    assert "python -m irstack.views.verilog --out DIR NETWORK.json ..." in capsys.readouterr().err
    assert not (tmp_path / "models").exists()


# ----------------------------------------------------------------------------
# Bad network
# ----------------------------------------------------------------------------


def test_unknown_op_fails(tmp_path):
    network = json.loads(json.dumps(WORKED))
    network["stages"][0]["pulldown"]["args"][1]["op"] = "^"
    with pytest.raises(verilog.VerilogError, match="unknown op"):
        verilog.verilog_text(network, library())
    target = tmp_path / "hv_a21o1oi_1.v"
    assert verilog.main([str(write(tmp_path, network)), str(target), "--liberty", str(SPECIFY)]) == 1
    assert not target.exists()


def test_tap_has_no_model(tmp_path, capsys):
    target = tmp_path / "hv_tap.v"
    assert verilog.main([str(CASES / "network_hv_tap.json"), str(target), "--liberty", str(SPECIFY)]) == 1
    assert "no Verilog model" in capsys.readouterr().err
    assert not target.exists()


def test_keyword_net_fails():
    network = logic("hv_inv_1", ["input"], ["Y"], [("Y", "input")])
    with pytest.raises(verilog.VerilogError, match="keyword"):
        verilog.gates_of(network)


def test_missing_network_fails(tmp_path, capsys):
    assert verilog.main([str(tmp_path / "none.json"), str(tmp_path / "none.v"), "--liberty", str(SPECIFY)]) == 1
    assert "not found" in capsys.readouterr().err


def test_garbled_network_fails(tmp_path, capsys):
    path = tmp_path / "network.json"
    path.write_text('{"cell": "hv_inv_1",')
    assert verilog.main([str(path), str(tmp_path / "out.v"), "--liberty", str(SPECIFY)]) == 1
    assert "not a network JSON file" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Flip-flop
# ----------------------------------------------------------------------------

FLOP_NETWORK = json.loads((CASES / "flop_hv_dfrbp_1.json").read_text())
FLOP_RESULT = json.loads((CASES / "flop_result_typ.json").read_text())


def flop_liberty(folder, *changes):
    """The flip-flop's Liberty from its characterisation, with each (old, new) replaced once."""
    from irstack.views import liberty

    text = liberty.liberty_text(FLOP_RESULT)
    for old, new, *first in changes:
        # the first of several, where a third item says how many there are
        assert text.count(old) == (first[0] if first else 1), old
        text = text.replace(old, new, 1)
    path = folder / "flop.lib"
    path.write_text(text)
    return path


def flop_entry():
    return FLOP_RESULT["cells"]["hv_dfrbp_1"]


def constraint(timing_type, table):
    group = next(group for group in flop_entry()["constraints"] if group["type"] == timing_type)
    return group[table][verilog.CHECK_GRID[0]][verilog.CHECK_GRID[1]]


def width(pin, table):
    group = next(group for group in flop_entry()["pulse_widths"] if group["pin"] == pin)
    return group[table][verilog.WIDTH_GRID]


def arc_entry(pin, output, table):
    arc = next(arc for arc in flop_entry()["arcs"] if arc["pin"] == pin and arc["output"] == output)
    return arc[table][verilog.GRID[0]][verilog.GRID[1]]


def test_flop_paths_and_limits_are_the_grid_point_entries(tmp_path):
    text = verilog.verilog_text(FLOP_NETWORK, library(flop_liberty(tmp_path)))
    paths = dict(re.findall(r"^ +(\(.*?\)\)) += \(([^)]*)\);$", text, re.M))
    assert paths["(posedge CLK => (Q +: D))"] == \
        f"{arc_entry('CLK', 'Q', 'cell_rise')!r}, {arc_entry('CLK', 'Q', 'cell_fall')!r}"
    assert paths["(posedge CLK => (Q_N -: D))"] == \
        f"{arc_entry('CLK', 'Q_N', 'cell_rise')!r}, {arc_entry('CLK', 'Q_N', 'cell_fall')!r}"
    assert paths["(negedge RESET_B => (Q +: 1'b0))"] == repr(arc_entry("RESET_B", "Q", "cell_fall"))
    assert paths["(negedge RESET_B => (Q_N -: 1'b0))"] == repr(arc_entry("RESET_B", "Q_N", "cell_rise"))

    checks = re.findall(r"^ +(\$\w+) \((.*), notifier\);$", text, re.M)
    assert checks == [
        ("$setuphold", f"posedge CLK, posedge D, {constraint('setup_rising', 'rise_constraint')!r}, "
                       f"{constraint('hold_rising', 'rise_constraint')!r}"),
        ("$setuphold", f"posedge CLK, negedge D, {constraint('setup_rising', 'fall_constraint')!r}, "
                       f"{constraint('hold_rising', 'fall_constraint')!r}"),
        ("$recrem", f"posedge RESET_B, posedge CLK, {constraint('recovery_rising', 'rise_constraint')!r}, "
                    f"{constraint('removal_rising', 'rise_constraint')!r}"),
        ("$width", f"posedge CLK, {width('CLK', 'rise_constraint')!r}, 0"),
        ("$width", f"negedge CLK, {width('CLK', 'fall_constraint')!r}, 0"),
        ("$width", f"negedge RESET_B, {width('RESET_B', 'fall_constraint')!r}, 0"),
    ]
    assert "(input slew 0.3 ns, output load 0.015 pF)" in text
    assert "(constrained pin slew 0.3 ns, clock slew 0.3 ns)" in text
    assert "index_1[1] (slew 0.3 ns)" in text


def flop_bench(folder, liberty_path, steps):
    """Q and Q_N edges in ps after each (time in ps, assignments) step."""
    model = folder / "hv_dfrbp_1.v"
    library_group = library(liberty_path) if liberty_path else None
    model.write_text(verilog.verilog_text(FLOP_NETWORK, library_group))
    lines = [
        "`timescale 1ps/1ps",
        "module bench;",
        "    reg CLK, D, RESET_B;",
        "    wire Q, Q_N;",
        "    hv_dfrbp_1 dut(.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q), .Q_N(Q_N));",
        "    initial begin",
    ]
    now = 0
    for time, assignments in steps:
        lines.append(f"        #{time - now} {assignments}")
        now = time
    lines += ["        #5000 $finish;", "    end",
              '    always @(Q) $display("EDGE Q %b %0t", Q, $time);',
              '    always @(Q_N) $display("EDGE Q_N %b %0t", Q_N, $time);', "endmodule"]
    stdout = run_bench(folder, model, lines)
    return [(pin, level, int(time)) for pin, level, time in re.findall(r"^EDGE (\w+) ([01x]) (\d+)$", stdout, re.M)]


FLOP_STEPS = [(0, "CLK = 0; D = 1; RESET_B = 0;"), (2000, "RESET_B = 1;"), (4000, "CLK = 1;"),
              (6000, "CLK = 0;"), (7000, "D = 0;"), (8000, "CLK = 1;"), (10000, "CLK = 0; D = 1;"),
              (12000, "CLK = 1;"), (14000, "RESET_B = 0;"), (15000, "CLK = 0;"), (16000, "CLK = 1;"),
              (18000, "RESET_B = 1;"), (19000, "CLK = 0;")]


def ps(value):
    return round(value * 1000)


def test_iverilog_flop_follows_d_on_clock_rising_and_clears(tmp_path):
    found = flop_bench(tmp_path, flop_liberty(tmp_path), FLOP_STEPS)
    q = [(level, time) for pin, level, time in found if pin == "Q" and level != "x"]
    q_n = [(level, time) for pin, level, time in found if pin == "Q_N" and level != "x"]
    rise, fall = ps(arc_entry("CLK", "Q", "cell_rise")), ps(arc_entry("CLK", "Q", "cell_fall"))
    cleared = ps(arc_entry("RESET_B", "Q", "cell_fall"))
    # cleared at the start, D = 1 captured at 4 ns, D = 0 at 8 ns, D = 1 at 12 ns,
    # cleared at 14 ns, and held low by RESET_B through the clock edge at 16 ns
    assert q == [("0", cleared), ("1", 4000 + rise), ("0", 8000 + fall), ("1", 12000 + rise),
                 ("0", 14000 + cleared)]
    assert [level for level, _ in q_n] == ["1", "0", "1", "0", "1"]
    assert q_n[1][1] == 4000 + ps(arc_entry("CLK", "Q_N", "cell_fall"))


def test_iverilog_flop_without_delays(tmp_path):
    found = flop_bench(tmp_path, None, FLOP_STEPS)
    q = [(level, time) for pin, level, time in found if pin == "Q" and level != "x"]
    assert q == [("0", 0), ("1", 4000), ("0", 8000), ("1", 12000), ("0", 14000)]


def test_function_only_flop_model(tmp_path):
    text = verilog.verilog_text(FLOP_NETWORK, None)
    assert "from the cell's network alone" in text
    assert "irstack_hv_dff_r state (IQ, CLK, D, RESET_B, notifier);" in text
    assert "specify" not in text


FF = '''    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }'''


@pytest.mark.parametrize("old, new, match", [
    (FF, "", "needs one ff \\(IQ, IQN\\) group"),
    (FF, FF.replace("IQ, IQN", "IQ1, IQN1"), "needs one ff \\(IQ, IQN\\) group"),
    ('next_state : "D";', 'next_state : "!D";', "ff next_state is !D, not D"),
    ('clear : "!RESET_B";', 'clear : "RESET_B";', "ff clear is RESET_B, not !RESET_B"),
    ('clear : "!RESET_B";', 'clear : "!RESET_B";\n      preset : "!D";', "ff has preset"),
    ("      clock : true;\n", "", "pin CLK is not marked clock : true"),
    ("timing_type : setup_rising;", "timing_type : setup_falling;", "0 setup_rising groups, not 1"),
    ("timing_type : removal_rising;", "timing_type : recovery_rising;", "2 recovery_rising groups, not 1"),
    (("timing_type : rising_edge;", "timing_type : falling_edge;", 2), None, "pin Q: 0 rising_edge groups"),
    ("timing_type : clear;", "timing_type : preset;", "pin Q: 0 clear groups"),
    ("variable_2 : related_pin_transition;", "variable_2 : constrained_pin_transition;",
     "has variables constrained_pin_transition, constrained_pin_transition"),
    ("lu_table_template (width_template_4) {", "lu_table_template (width_template_4x1) {",
     "template 'width_template_4' is not defined"),
], ids=["no_ff", "ff_names", "next_state", "clear", "preset", "clock", "no_setup", "two_recoveries",
        "no_clocked_arc", "no_clear_arc", "template_variables", "no_width_template"])
def test_flop_liberty_faults_fail(tmp_path, old, new, match):
    change = old if new is None else (old, new)
    with pytest.raises(verilog.VerilogError, match=match) as raised:
        verilog.verilog_text(FLOP_NETWORK, library(flop_liberty(tmp_path, change)))
    assert str(raised.value).startswith("hv_dfrbp_1: ")


def test_flop_limit_that_is_not_a_number_fails(tmp_path):
    group = next(group for group in flop_entry()["constraints"] if group["type"] == "hold_rising")
    old = f'"{", ".join(f"{value:.6g}" for value in group["rise_constraint"][1])}"'
    new = old.replace(f"{group['rise_constraint'][1][1]:.6g}", "nan", 1)
    with pytest.raises(verilog.VerilogError, match="is not a number"):
        verilog.verilog_text(FLOP_NETWORK, library(flop_liberty(tmp_path, (old, new))))


@pytest.mark.parametrize("change, match", [
    (lambda network: network["flop"].pop("clear"), "the flop key must name"),
    (lambda network: network["flop"].update(data="RESET_B", clear="D", clock="Q"), "inputs are not the clock"),
    (lambda network: network.update(ports=["D", "CLK", "RESET_B", "Q", "Q_N", "VDD", "VSS"]), "ports are not"),
    (lambda network: [network[key].__setitem__(1, "IQ") for key in ("inputs", "ports")] and
     network["flop"].update(data="IQ"), "pin IQ clashes"),
], ids=["no_clear", "roles_swapped", "port_order", "net_clash"])
def test_flop_network_faults_fail(tmp_path, change, match):
    network = json.loads(json.dumps(FLOP_NETWORK))
    change(network)
    with pytest.raises(verilog.VerilogError, match=match):
        verilog.verilog_text(network, None)


# ----------------------------------------------------------------------------
# Ties
# ----------------------------------------------------------------------------

TIE_CELL = """  cell (%s) {
    area : 7.2576;
    cell_leakage_power : 0.001;
    pin (%s) {
      direction : output;
      function : "%s";
%s    }
  }
"""


def tie_network(level):
    output = "L_HI" if level else "L_LO"
    return {"cell": "hv_tiehi" if level else "hv_tielo", "kind": "tie", "ports": [output, "VDD", "VSS"],
            "inputs": [], "outputs": [output], "stages": [{"output": output, "level": level}],
            "devices": [PLACEHOLDER, dict(PLACEHOLDER, name="mp0", model="sg13_hv_pmos")]}


def tie_liberty(folder, level, function=None, timing=""):
    network = tie_network(level)
    text = SMALLEST.read_text().rstrip()
    assert text.endswith("}")
    cell = TIE_CELL % (network["cell"], network["outputs"][0], str(level) if function is None else function, timing)
    path = folder / "tie.lib"
    path.write_text(text[:-1] + cell + "}\n")
    return path


@pytest.mark.parametrize("level", [1, 0], ids=["tiehi", "tielo"])
def test_tie_model_drives_its_constant(tmp_path, level):
    network = tie_network(level)
    model = model_of(tmp_path, network, tie_liberty(tmp_path, level))
    text = model.read_text()
    assert f"buf  ({network['outputs'][0]}, 1'b{level});" in text
    assert "specify\n" not in text and "Path delays" not in text
    output = network["outputs"][0]
    stdout = run_bench(tmp_path, model, [
        "`timescale 1ps/1ps", "module bench;", f"    wire {output};", f"    {network['cell']} dut(.{output}({output}));",
        f'    initial #10 $display("LEVEL %b", {output});', "endmodule"])
    assert f"LEVEL {level}" in stdout


@pytest.mark.parametrize("function, timing", [
    ("0", ""), ("A", ""),
    ("1", '      timing () {\n        related_pin : "L_HI";\n      }\n'),
], ids=["other_level", "not_constant", "with_timing"])
def test_tie_liberty_that_disagrees_fails(tmp_path, function, timing):
    fails(library(tie_liberty(tmp_path, 1, function, timing)), "must have function \"1\" and no timing", tie_network(1))


def test_tie_missing_from_the_liberty_fails():
    fails(library(SMALLEST), "not in the Liberty", tie_network(1))


def test_tie_function_only_model(tmp_path):
    text = verilog.verilog_text(tie_network(0), None)
    assert "buf  (L_LO, 1'b0);" in text and "irstack_hv" not in text
