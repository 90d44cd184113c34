# ----------------------------------------------------------------------------
# test_leakage_order.py
# Leakage ranking of input vectors against a second bench
# ----------------------------------------------------------------------------

import itertools
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from irstack.characterise import leakage
from irstack.characterise.balance import load_corner
from irstack.characterise.ngspice import kit_dir
from irstack.studies import leakage as study

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNER = "typ_3p30V_25C"
TIE = 0.10                   # vectors within 10 % of each other share a rank
RAIL_MARGIN = 0.1

# The characteriser runs on the same schematic netlist as the second bench, so
# a difference in ranking comes from the benches and not from extraction.
CELLS = {
    "hv_nand2_1": ROOT / "cells" / "spice" / "hv_nand2_1.spice",
    "hv_nor2_1": ROOT / "cells" / "spice" / "hv_nor2_1.spice",
    "hv_a21o1oi_1": ROOT / "cells" / "spice" / "hv_a21o1oi_1.spice",
}


# ----------------------------------------------------------------------------
# Ranking
# ----------------------------------------------------------------------------


def tie_groups(powers, tie=TIE):
    """Vectors from the greatest leakage down, in groups that lie within tie of their first."""
    if not powers:
        raise ValueError("no leakage vector to rank")
    for when, power in powers.items():
        if not (isinstance(power, (int, float)) and math.isfinite(power) and power > 0):
            raise ValueError(f"leakage {power!r} of {when} is not a positive number")
    groups = []
    for when, power in sorted(powers.items(), key=lambda item: item[1], reverse=True):
        if groups and power >= (1 - tie) * groups[-1][0][1]:
            groups[-1].append((when, power))
        else:
            groups.append([(when, power)])
    return [[when for when, _ in group] for group in groups]


def crossed(first, second):
    """Pairs of vectors that one grouping ranks in a higher group and the other in a lower one."""
    rank_first = {when: index for index, group in enumerate(first) for when in group}
    rank_second = {when: index for index, group in enumerate(second) for when in group}
    if set(rank_first) != set(rank_second):
        raise ValueError(f"the rankings hold different vectors: {sorted(set(rank_first) ^ set(rank_second))}")
    return [(high, low) for high, low in itertools.permutations(rank_first, 2)
            if rank_first[high] < rank_first[low] and rank_second[high] > rank_second[low]]


# ----------------------------------------------------------------------------
# Second bench
# ----------------------------------------------------------------------------


def ports_of(netlist, cell):
    text = Path(netlist).read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        pytest.fail(f"{netlist} has no .subckt {cell}")
    return [word for word in match.group(1).split() if "=" not in word]


def pulls_down(tree, levels):
    if isinstance(tree, str):
        return levels[tree]
    conducting = [pulls_down(arg, levels) for arg in tree["args"]]
    return all(conducting) if tree["op"] == "&" else any(conducting)


def vector_deck(cell, netlist, network, corner, index, levels):
    """One operating point: the cell with its own supply and input sources, the output set to its logic level."""
    vdd = corner["vdd"]
    output = network["outputs"][0]
    high = not pulls_down(network["stages"][0]["pulldown"], levels)
    nodes, sources = [], []
    for port in ports_of(netlist, cell):
        if port == "VSS":
            nodes.append("0")
            continue
        node = f"{port.lower()}_{index}"
        nodes.append(node)
        if port == "VDD":
            sources.append((f"vsupply_{index}", node, vdd))
        elif port in levels:
            sources.append((f"vdrive_{port.lower()}_{index}", node, vdd if levels[port] else 0.0))
        elif port != output:
            pytest.fail(f"{cell} has a port {port} that the bench does not drive")
    lines = [f"{cell} vector {index}",
             f".lib {kit_dir()}/libs.tech/ngspice/models/cornerMOShv.lib mos_{corner['process']}",
             f".temp {corner['temp']:g}",
             f".include {Path(netlist).resolve()}"]
    lines += [f"{name} {node} 0 {level:g}" for name, node, level in sources]
    lines += [f"xcell_{index} {' '.join(nodes)} {cell}",
              f".nodeset v({output.lower()}_{index})={vdd if high else 0.0:g}",
              ".end"]
    return "\n".join(lines) + "\n", sources, (f"{output.lower()}_{index}", vdd if high else 0.0)


def second_bench(cell, netlist, network, corner, folder):
    """Leakage of every input vector in pW, one operating point each, as V I over every source."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit_dir() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    inputs = network["inputs"]
    vectors, script = [], ["leakage order runner", ".control", "set num_threads=1"]
    for index, bits in enumerate(itertools.product((False, True), repeat=len(inputs))):
        levels = dict(zip(inputs, bits))
        deck, sources, output = vector_deck(cell, netlist, network, corner, index, levels)
        (folder / f"vector_{index}.sp").write_text(deck)
        names = [f"v({node})" for _, node, _ in sources] + [f"i({name})" for name, _, _ in sources]
        script += [f"source vector_{index}.sp", "op", f"echo vector {index} done",
                   f"print {' '.join(names)} v({output[0]})"]
        when = "&".join(pin if level else f"!{pin}" for pin, level in levels.items())
        vectors.append((when, sources, output))
    script += ["quit", ".endc", ".end"]
    (folder / "runner.sp").write_text("\n".join(script) + "\n")

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    environment = dict(os.environ, PDK_ROOT=str(kit_dir().parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1",
                       TMPDIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "runner.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    errors = [line for line in text.splitlines()
              if re.search(r"^\s*error|failed|singular matrix|timestep too small|no such vector", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        pytest.fail(f"ngspice failed on {folder / 'runner.sp'} ({done.returncode}): {' | '.join(errors[:3])}")

    # Values after each vector's marker, so a vector that did not load cannot borrow the last one's.
    blocks = re.split(r"^vector (\d+) done\s*$", text, flags=re.MULTILINE)
    printed = {int(blocks[k]): dict(re.findall(r"^(\S+)\s*=\s*(\S+)\s*$", blocks[k + 1], re.MULTILINE))
               for k in range(1, len(blocks) - 1, 2)}
    powers = {}
    for index, (when, sources, (node, level)) in enumerate(vectors):
        values = printed.get(index, {})

        def value(name):
            if name not in values:
                pytest.fail(f"{cell} vector {when}: ngspice printed no {name}")
            return float(values[name])

        settled = value(f"v({node})")
        if abs(settled - level) > RAIL_MARGIN * corner["vdd"]:
            pytest.fail(f"{cell} vector {when}: the output sits at {settled:.4g} V, not {level:g} V")
        power = sum(-value(f"v({source_node})") * value(f"i({name})") for name, source_node, _ in sources)
        powers[when] = power * 1e12
    return powers


# ----------------------------------------------------------------------------
# Rankings
# ----------------------------------------------------------------------------


def corner_named(name):
    return dict(study.HOT) if name == study.HOT["name"] else load_corner(name)


@pytest.mark.parametrize("corner_name", [CORNER, study.HOT["name"]])
@pytest.mark.parametrize("cell", CELLS)
def test_leakage_order_matches_second_bench(cell, corner_name, tmp_path):
    netlist = CELLS[cell]
    network = json.loads((CASES / f"network_{cell}.json").read_text())
    corner = corner_named(corner_name)
    kit = kit_dir()
    models = kit / "libs.tech" / "ngspice" / "models"

    found, _ = leakage.characterise(cell, corner, models, netlist, tmp_path / "characterise", kit, network)
    characterised = {row["when"]: row["power"] for row in found}
    independent = second_bench(cell, netlist, network, corner, tmp_path / "second")

    table = ", ".join(f"{when} {characterised[when]:.4g}/{independent.get(when, math.nan):.4g}"
                      for when in characterised)
    ours, theirs = tie_groups(characterised), tie_groups(independent)
    assert not crossed(ours, theirs), f"{cell}: groups {ours} against {theirs} (pW, characterised/second: {table})"
    worst = leakage.greatest(found)["when"]
    assert worst in theirs[0], f"{cell}: worst vector {worst} is not in the top group {theirs[0]} ({table})"


# The hot figures have no re-simulation in signoff, so each vector's value is
# held to the second bench, and the vectors must differ by far more.
SAME_FIGURE = 0.02


@pytest.mark.parametrize("cell", CELLS)
def test_hot_leakage_matches_second_bench(cell, tmp_path):
    netlist = CELLS[cell]
    network = json.loads((CASES / f"network_{cell}.json").read_text())
    corner = dict(study.HOT)
    kit = kit_dir()
    found, _ = leakage.characterise(cell, corner, kit / "libs.tech" / "ngspice" / "models", netlist,
                                    tmp_path / "characterise", kit, network)
    characterised = {row["when"]: row["power"] for row in found}
    independent = second_bench(cell, netlist, network, corner, tmp_path / "second")
    far = [f"{when} {power:.4g} against {independent[when]:.4g} pW" for when, power in characterised.items()
           if abs(power - independent[when]) > SAME_FIGURE * independent[when]]
    assert not far, f"{cell} at {corner['name']}: " + ", ".join(far)
    assert max(characterised.values()) > (1 + 5 * SAME_FIGURE) * min(characterised.values())


# ----------------------------------------------------------------------------
# Grouping
# ----------------------------------------------------------------------------


def test_groups_split_just_past_the_tie():
    assert tie_groups({"A": 100.0, "!A": 90.01}) == [["A", "!A"]]
    assert tie_groups({"A": 100.0, "!A": 89.99}) == [["A"], ["!A"]]


def test_groups_follow_the_values_not_the_order_given():
    assert tie_groups({"A": 50.0, "!A": 100.0}) == [["!A"], ["A"]]
    assert tie_groups({"A": 100.0, "!A": 50.0}) == [["A"], ["!A"]]


def test_groups_are_measured_from_their_first_vector():
    assert tie_groups({"a": 100.0, "b": 92.0, "c": 85.0}) == [["a", "b"], ["c"]]


def test_groups_reject_empty_and_garbled_input():
    with pytest.raises(ValueError):
        tie_groups({})
    for garbled in (0.0, -1.0, math.nan, "12"):
        with pytest.raises(ValueError):
            tie_groups({"A": 10.0, "!A": garbled})


def test_crossed_finds_pairs_in_opposite_groups():
    assert crossed([["a"], ["b"]], [["a"], ["b"]]) == []
    assert crossed([["a"], ["b"]], [["a", "b"]]) == []
    assert crossed([["a"], ["b"]], [["b"], ["a"]]) == [("a", "b")]
    assert crossed([["b"], ["a"]], [["a"], ["b"]]) == [("b", "a")]
    with pytest.raises(ValueError):
        crossed([["a"], ["b"]], [["a"], ["c"]])
