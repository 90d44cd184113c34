# ----------------------------------------------------------------------------
# test_verilog.py
# Verilog models simulated against their pulldown trees
# ----------------------------------------------------------------------------

import itertools
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from irstack.views import verilog

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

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
     if json.loads(path.read_text())["kind"] == "logic"]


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


def simulate(network, folder):
    """Outputs of the Verilog model for every input vector, in counting order."""
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp must be on PATH"

    model = folder / f"{network['cell']}.v"
    assert verilog.main([str(write(folder, network)), str(model)]) == 0

    inputs, outputs = network["inputs"], network["outputs"]
    links = [f".{pin}(in[{index}])" for index, pin in enumerate(inputs)]
    links += [f".{pin}(out[{index}])" for index, pin in enumerate(outputs)]
    bench = folder / "bench.v"
    bench.write_text("\n".join([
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
        "",
    ]))
    compiled = folder / "bench.vvp"
    run = subprocess.run([iverilog, "-g2012", "-o", str(compiled), str(bench), str(model)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    run = subprocess.run([vvp, "-n", str(compiled)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    rows = re.findall(r"^OUT ([01xz]+)$", run.stdout, re.M)
    assert len(rows) == 2 ** len(inputs), run.stdout
    return [[int(bit) if bit in "01" else bit for bit in row] for row in rows]


def write(folder, network):
    path = folder / f"network_{network['cell']}.json"
    path.write_text(json.dumps(network))
    return path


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


def test_text_has_header_and_cell_define(tmp_path):
    text = verilog.verilog_text(WORKED)
    assert "Generated by irstack.views.verilog" in "".join(text.splitlines()[:3])
    assert "`timescale 1ns/1ps" in text
    assert text.index("`celldefine") < text.index("module hv_a21o1oi_1 (A, B, C, D, Y);") < text.index("`endcelldefine")
    assert "VDD" not in text and "VSS" not in text


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------


def test_unknown_op_fails(tmp_path):
    network = json.loads(json.dumps(WORKED))
    network["stages"][0]["pulldown"]["args"][1]["op"] = "^"
    with pytest.raises(verilog.VerilogError, match="unknown op"):
        verilog.verilog_text(network)
    target = tmp_path / "hv_a21o1oi_1.v"
    assert verilog.main([str(write(tmp_path, network)), str(target)]) == 1
    assert not target.exists()


def test_tap_has_no_model(tmp_path, capsys):
    target = tmp_path / "hv_tap.v"
    assert verilog.main([str(CASES / "network_hv_tap.json"), str(target)]) == 1
    assert "no Verilog model" in capsys.readouterr().err
    assert not target.exists()


def test_keyword_net_fails():
    network = logic("hv_inv_1", ["input"], ["Y"], [("Y", "input")])
    with pytest.raises(verilog.VerilogError, match="keyword"):
        verilog.gates_of(network)


def test_missing_network_fails(tmp_path, capsys):
    assert verilog.main([str(tmp_path / "none.json"), str(tmp_path / "none.v")]) == 1
    assert "not found" in capsys.readouterr().err


def test_garbled_network_fails(tmp_path, capsys):
    path = tmp_path / "network.json"
    path.write_text('{"cell": "hv_inv_1",')
    assert verilog.main([str(path), str(tmp_path / "out.v")]) == 1
    assert "not a network JSON file" in capsys.readouterr().err
