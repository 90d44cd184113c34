# ----------------------------------------------------------------------------
# test_hand_checks.py
# Characterised figures against hand calculations
# ----------------------------------------------------------------------------

import functools
import json
import math
import re
from pathlib import Path

import numpy
import pytest

from irstack.characterise import leakage, ngspice, timing
from irstack.characterise.ngspice import kit_dir

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
RESULTS = BUILD / "characterise" / "typ_3p30V_25C.json"
EXTRACTED = BUILD / "extracted" / "hv_inv_1.spice"

SHARE = 0.25                 # allowed disagreement with a hand figure
KIT_FACTOR = 1.35            # allowed disagreement with the kit's leakage
EPSILON_0 = 8.8541878128e-12
SWEEP_POINTS = 201

RISE = 2.0                   # ns, input edges of the second transient
FALL = 20.0
STOP = 40.0
SETTLE = 0.001               # share of the swing left at the rail
QUIET = 0.1                  # ns before an edge where the supply current is leakage

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------


def need(path):
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing; run make in {ROOT} first")
    return Path(path)


@functools.cache
def results():
    return json.loads(need(RESULTS).read_text())


def inverter():
    cells = results()["cells"]
    if "hv_inv_1" not in cells:
        pytest.fail(f"{RESULTS} holds no hv_inv_1")
    return cells["hv_inv_1"]


def inverter_arc():
    found = [arc for arc in inverter()["arcs"] if arc["pin"] == "A" and arc["output"] == "Y"]
    if len(found) != 1 or found[0]["when"] is not None:
        pytest.fail(f"hv_inv_1 in {RESULTS} should have exactly one A to Y arc without when")
    return found[0]


def fastest_heaviest():
    """Grid index of the smallest slew and the largest load."""
    cell = inverter()
    return cell["slews"].index(min(cell["slews"])), cell["loads"].index(max(cell["loads"]))


def corner():
    return results()["corner"]


def within(reported, hand, share=SHARE):
    """Reported and hand figures agree within share, taken as a ratio either way."""
    if not (math.isfinite(reported) and math.isfinite(hand)) or reported <= 0 or hand <= 0:
        return False
    return 1 / (1 + share) <= reported / hand <= 1 + share


def model_dir():
    return kit_dir() / "libs.tech" / "ngspice" / "models"


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_subckt(path, cell):
    """Devices and capacitors of one .subckt of a flat netlist."""
    lines = Path(path).read_text().replace("\n+", " ").splitlines()
    devices, capacitors, inside = [], [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            params = [word for word in words[1:] if "=" in word]
            devices.append({"name": words[0], "nodes": nodes[:-1], "model": nodes[-1], "params": params})
        elif inside and words[0][0].lower() == "c":
            capacitors.append({"name": words[0], "nodes": words[1:3], "value": spice_number(words[3])})
    if not devices:
        raise ValueError(f"{path} has no devices in .subckt {cell}")
    return devices, capacitors


def parameter(device, name):
    for word in device["params"]:
        key, value = word.split("=", 1)
        if key.lower() == name:
            return value.strip("'")
    raise ValueError(f"{device['name']} has no {name}")


def device_between(devices, model, output, rail):
    """The one device of a model whose channel joins output and rail."""
    found = [device for device in devices
             if device["model"] == model and sorted(device["nodes"][0:3:2]) == sorted([output, rail])]
    if len(found) != 1:
        raise ValueError(f"{len(found)} devices {model} between {output} and {rail}, not one")
    return found[0]


def wire_capacitance(capacitors, node):
    """Sum of every Cw with a terminal on node, and their names."""
    on = [capacitor for capacitor in capacitors if node in capacitor["nodes"]]
    if not on:
        raise ValueError(f"no wire capacitance on {node}")
    return sum(capacitor["value"] for capacitor in on), [capacitor["name"] for capacitor in on]


def inverter_netlist():
    return read_subckt(need(EXTRACTED), "hv_inv_1")


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------


def simulate(deck, folder, name):
    """Batch run of one deck with the kit's set-up; returns stdout."""
    try:
        stdout, _ = ngspice.run(deck, folder, name, kit_dir())
    except ngspice.RunError as error:
        pytest.fail(f"ngspice failed on {Path(folder) / name}.sp: {error}")
    return stdout


def read_columns(path, names):
    lines = Path(path).read_text().splitlines()
    header = [word.lower() for word in lines[0].split()]
    if header[1:] != [name.lower() for name in names]:
        pytest.fail(f"{path} has columns {header}, not {names}")
    data = numpy.loadtxt(lines[1:], ndmin=2)
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def model_lines(process):
    return (f".lib {model_dir()}/cornerMOShv.lib mos_{process}\n"
            f".temp {corner()['temp']:g}\n")


# ----------------------------------------------------------------------------
# 1. Delay against 0.69 R C
# ----------------------------------------------------------------------------


def instance(device, mapping):
    nodes = " ".join(mapping[node] for node in device["nodes"])
    return f"xdut {nodes} {device['model']} {' '.join(device['params'])}"


def on_resistance(device, output, rail, tmp_path):
    """Equivalent on-resistance of one device while the output swings halfway.

    The gate is held at the level that turns the device fully on, and the
    output node is swept so that the voltage across the channel runs from
    VDD down to VDD/2.
    """
    vdd = corner()["vdd"]
    pulls_down = rail == "VSS"
    gate = vdd if pulls_down else 0.0
    mapping = {output: "out", "A": "gate", "VSS": "0", "VDD": "vdd"}
    start, stop = (vdd / 2, vdd) if pulls_down else (0.0, vdd / 2)
    step = (stop - start) / (SWEEP_POINTS - 1)
    deck = (f"{device['model']} on-resistance sweep\n"
            + model_lines(corner()["process"])
            + f"vdd vdd 0 {vdd:g}\nvgate gate 0 {gate:g}\nvout out 0 {start:g}\n"
            + instance(device, mapping) + "\n"
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
            + f"dc vout {start:.6g} {stop:.6g} {step:.6g}\nwrdata sweep.txt i(vout)\nquit\n.endc\n.end\n")
    simulate(deck, tmp_path, "sweep")
    out, columns = read_columns(tmp_path / "sweep.txt", ["i(vout)"])
    current = columns["i(vout)"]

    # A pull-down sinks current from the swept source, a pull-up feeds it.
    conducting = current < 0 if pulls_down else current > 0
    assert numpy.all(conducting), f"{device['name']} conducts the wrong way in its sweep"
    across = out if pulls_down else vdd - out

    # R_eq = 2 / VDD * integral from VDD/2 to VDD of V / I(V) dV
    order = numpy.argsort(across)
    ratio = across[order] / numpy.abs(current[order])
    return float(numpy.trapezoid(ratio, across[order]) / (across[order][-1] - across[order][0]))


def delay_check(edge, model, rail, tmp_path):
    devices, capacitors = inverter_netlist()
    device = device_between(devices, model, "Y", rail)
    resistance = on_resistance(device, "Y", rail, tmp_path)
    own, names = wire_capacitance(capacitors, "Y")
    i, j = fastest_heaviest()
    load = inverter()["loads"][j] * 1e-12
    hand = 0.69 * resistance * (load + own) * 1e9
    reported = inverter_arc()[f"cell_{edge}"][i][j]
    assert within(reported, hand), (
        f"cell_{edge} {reported:.4g} ns against 0.69 R C = {hand:.4g} ns "
        f"(R {resistance:.4g} ohm of {device['name']}, C_L {load * 1e15:.4g} fF, C_Y {own * 1e15:.4g} fF "
        f"from {' '.join(names)})")


def test_fall_delay_against_nmos_rc(tmp_path):
    delay_check("fall", "sg13_hv_nmos", "VSS", tmp_path)


def test_rise_delay_against_pmos_rc(tmp_path):
    delay_check("rise", "sg13_hv_pmos", "VDD", tmp_path)


# ----------------------------------------------------------------------------
# 2. Pin capacitance against gate area and wire capacitance
# ----------------------------------------------------------------------------


def model_card(name):
    """Parameters of one .model card in the HV parameter file."""
    text = (model_dir() / "sg13g2_moshv_parm.lib").read_text()
    match = re.search(rf"^\.model\s+{name}\s+\S+(.*\n(?:\+.*\n)*)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"sg13g2_moshv_parm.lib has no .model {name}")
    body = match.group(1).replace("\n+", " ")
    return {key.lower(): value.strip("'") for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", body)}


def corner_parameters(process):
    text = (model_dir() / "cornerMOShv.lib").read_text()
    match = re.search(rf"^\.lib\s+mos_{process}\s*\n(.*?)^\.endl", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise ValueError(f"cornerMOShv.lib has no section mos_{process}")
    return {key.lower(): float(value) for key, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)",
                                                                    match.group(1), re.MULTILINE)}


def model_value(card, name, names):
    """A model parameter's expression evaluated with the corner and instance values."""
    expression = card[name]

    def token(match):
        word = match.group(0)
        if word[0].isdigit() or word[0] == ".":
            return word
        if word.lower() not in names:
            raise ValueError(f"{name} = {expression!r} names {word}, which has no value")
        return repr(names[word.lower()])

    text = re.sub(r"(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?|[a-z_]\w*", token, expression, flags=re.IGNORECASE)
    if not re.fullmatch(r"[-+*/(). \deE]+", text):
        raise ValueError(f"{name} = {expression!r} is not plain arithmetic")
    return float(eval(text, {"__builtins__": {}}))


def gate_capacitance(device):
    """Cox W L of the drawn gate, and the gate-drain overlap C_ov = eps_ox W LOV / TOXOV."""
    # The thick oxide is TOXO of the PSP cards sg13g2_hv_nmos_psp and sg13g2_hv_pmos_psp in
    # sg13g2_moshv_parm.lib (the cards sg13_hv_nmos and sg13_hv_pmos call at rfmode 0), scaled by
    # the corner's sg13g2_hv_*_toxo in cornerMOShv.lib. The overlap is LOV over TOXOV of the same
    # cards, and LOV depends on the instance's pre_layout.
    kind = device["model"].removeprefix("sg13_hv_")
    card = model_card(f"sg13g2_hv_{kind}_psp")
    names = corner_parameters(corner()["process"])
    names["pre_layout"] = spice_number(parameter(device, "pre_layout"))
    epsilon = model_value(card, "epsroxo", names) * EPSILON_0
    width = spice_number(parameter(device, "w"))
    length = spice_number(parameter(device, "l"))
    gate = epsilon / model_value(card, "toxo", names) * width * length
    overlap = epsilon / model_value(card, "toxovo", names) * width * model_value(card, "lov", names)
    return gate, overlap


# A listed miss (signoff/pending, brief:test:hand_check_gate_area): the PMOS gate takes less
# charge than Cox W L on a 0 to VDD swing, so the hand figure lies 32 % above the characterised one.
@pytest.mark.xfail(strict=True, reason="listed miss brief:test:hand_check_gate_area")
def test_pin_capacitance_against_gate_area():
    devices, capacitors = inverter_netlist()
    wires, names = wire_capacitance(capacitors, "A")
    gates = [device for device in devices if device["nodes"][1] == "A"]
    assert {device["model"] for device in gates} == {"sg13_hv_nmos", "sg13_hv_pmos"}

    # Miller allowance: each gate-drain overlap counts twice, the gate-source overlap is left out.
    figures = [gate_capacitance(device) for device in gates]
    hand = (wires + sum(gate + 2 * overlap for gate, overlap in figures)) * 1e12
    reported = inverter()["inputs"]["A"]["capacitance"]
    assert within(reported, hand), (
        f"pin A {reported * 1e3:.4g} fF against {hand * 1e3:.4g} fF: wires {wires * 1e15:.4g} fF "
        f"({' '.join(names)}), gates {sum(gate for gate, _ in figures) * 1e15:.4g} fF, "
        f"overlaps twice {sum(2 * overlap for _, overlap in figures) * 1e15:.4g} fF")


def transient(slew, load, folder):
    """The extracted inverter on one grid point, input rising at RISE and falling at FALL."""
    vdd = corner()["vdd"]
    full = slew / (0.8 - 0.2)
    pwl = f"0 0 {RISE}n 0 {RISE + full:.6g}n {vdd:g} {FALL}n {vdd:g} {FALL + full:.6g}n 0"
    deck = ("hv_inv_1 second transient\n" + model_lines(corner()["process"])
            + f".include {need(EXTRACTED)}\nvdd vdd 0 {vdd:g}\nvin a 0 pwl({pwl})\n"
            + f"xdut a y vdd 0 hv_inv_1\ncload y 0 {load:g}p\n"
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
            + f"tran 1p {STOP}n 0 10p\nwrdata wave.txt v(y) i(vin) i(vdd)\nquit\n.endc\n.end\n")
    simulate(deck, folder, "wave")
    return read_columns(Path(folder) / "wave.txt", ["v(y)", "i(vin)", "i(vdd)"])


def edge_windows(time, output):
    """Input edge start and the time the output comes within SETTLE of its rail, output falling first."""
    vdd = corner()["vdd"]
    windows = {}
    for edge, start, settled in (("fall", RISE, output <= SETTLE * vdd), ("rise", FALL, output >= (1 - SETTLE) * vdd)):
        after = numpy.nonzero((time >= start * 1e-9) & settled)[0]
        if len(after) == 0 or (edge == "fall" and time[after[0]] >= FALL * 1e-9):
            pytest.fail(f"the output does not settle after its {edge}")
        windows[edge] = (start * 1e-9, time[after[0]])
    return windows


def integral(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(numpy.trapezoid(wave[inside], time[inside]))


def test_pin_capacitance_against_charge_integral(tmp_path):
    i, j = timing.CAPACITANCE_POINT
    time, columns = transient(inverter()["slews"][i], inverter()["loads"][j], tmp_path)
    vdd = corner()["vdd"]

    # An output fall follows the input's rise.
    for edge, (start, stop) in edge_windows(time, columns["v(y)"]).items():
        input_edge = "rise" if edge == "fall" else "fall"
        second = abs(integral(time, columns["i(vin)"], start, stop)) / vdd * 1e12
        reported = inverter()["inputs"]["A"][f"{input_edge}_capacitance"]
        assert within(reported, second), (
            f"{input_edge}_capacitance {reported * 1e3:.4g} fF against {second * 1e3:.4g} fF")


# ----------------------------------------------------------------------------
# 3. Energy against a second transient
# ----------------------------------------------------------------------------


def test_edge_energy_against_second_transient(tmp_path):
    i, j = fastest_heaviest()
    load = inverter()["loads"][j]
    time, columns = transient(inverter()["slews"][i], load, tmp_path)
    vdd = corner()["vdd"]
    supply = columns["i(vdd)"]
    arc = inverter_arc()

    for edge, (start, stop) in edge_windows(time, columns["v(y)"]).items():
        quiescent = -vdd * float(numpy.interp(start - QUIET * 1e-9, time, supply))
        drawn = -vdd * integral(time, supply, start, stop)
        second = (drawn - quiescent * (stop - start)) * 1e12
        if edge == "rise":
            second -= load * vdd ** 2
        reported = arc[f"{edge}_power"][i][j]
        assert second != 0 and within(reported / second, 1.0), (
            f"{edge}_power {reported:.4g} pJ against {second:.4g} pJ from a second transient")


# ----------------------------------------------------------------------------
# 4. Kit cells at 1.2 V against the kit's Liberty
# ----------------------------------------------------------------------------

KIT_CELLS = {
    "sg13g2_inv_1": (["A"], "A"),
    "sg13g2_nand2_1": (["A", "B"], {"op": "&", "args": ["A", "B"]}),
    "sg13g2_nor2_1": (["A", "B"], {"op": "|", "args": ["A", "B"]}),
}
KIT_CORNER = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}


@functools.cache
def kit_liberty():
    from liberty.parser import parse_liberty

    path = kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    return parse_liberty(path.read_text())


def input_levels(when, inputs):
    """Input levels of a kit when such as A*!B or !A&Y; the output's literal is dropped."""
    levels = {}
    for literal in re.split(r"[&*]", str(when).strip('"').replace(" ", "")):
        match = re.fullmatch(r"(!?)(\w+)", literal)
        if not match:
            raise ValueError(f"when {when!r} is not a product of pins")
        if match.group(2) in inputs:
            levels[match.group(2)] = not match.group(1)
    if sorted(levels) != sorted(inputs):
        raise ValueError(f"when {when!r} does not name every input of {inputs}")
    return tuple(levels[pin] for pin in inputs)


def kit_leakage(cell, inputs):
    library = kit_liberty()
    unit = str(library["leakage_power_unit"]).strip('"')
    assert unit == "1pW", f"the kit's leakage unit is {unit}"
    found = library.get_groups("cell", cell)
    if len(found) != 1:
        pytest.fail(f"the kit's Liberty has {len(found)} cells {cell}")
    groups = {input_levels(group["when"], inputs): float(group["value"])
              for group in found[0].get_groups("leakage_power")}
    return groups, float(found[0]["cell_leakage_power"])


@pytest.mark.parametrize("cell", KIT_CELLS)
def test_kit_leakage_against_kit_liberty(cell, tmp_path):
    inputs, pulldown = KIT_CELLS[cell]
    network = {"cell": cell, "kind": "logic", "inputs": inputs, "outputs": ["Y"],
               "stages": [{"output": "Y", "pulldown": pulldown}]}
    netlist = kit_dir() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    found, _ = leakage.characterise(cell, KIT_CORNER, model_dir(), netlist, tmp_path, kit_dir(), network,
                                    template="lv_models.sp.j2")
    expected, kit_mean = kit_leakage(cell, inputs)

    simulated = {input_levels(row["when"], inputs): row["power"] for row in found}
    assert sorted(simulated) == sorted(expected), f"{cell}: vectors {sorted(simulated)} against {sorted(expected)}"
    far = [f"{levels}: {simulated[levels]:.4g} pW against {expected[levels]:.4g} pW" for levels in expected
           if not within(simulated[levels], expected[levels], KIT_FACTOR - 1)]
    assert not far, f"{cell}: " + ", ".join(far)
    mean = leakage.mean(found)
    assert within(mean, kit_mean, KIT_FACTOR - 1), f"{cell}: mean {mean:.4g} pW against {kit_mean:.4g} pW"


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("reported, hand, inside", [
    (1.2499, 1.0, True), (1.2501, 1.0, False),
    (1.0, 1.2499, True), (1.0, 1.2501, False),
    (0.5, 1.0, False), (1.0, 0.5, False),
    (math.nan, 1.0, False), (1.0, 0.0, False), (-1.0, -1.0, False),
])
def test_within_limits(reported, hand, inside):
    assert within(reported, hand) is inside


def test_spice_numbers():
    assert spice_number("0.3u") == pytest.approx(0.3e-6, rel=1e-6, abs=0)
    assert spice_number("5.527e-17") == pytest.approx(5.527e-17, rel=1e-6, abs=0)
    assert spice_number("2meg") == pytest.approx(2e6, rel=1e-6, abs=0)
    assert spice_number("1.5fF") == pytest.approx(1.5e-15, rel=1e-6, abs=0)
    for garbled in ("", "u3", "1..2", "abc"):
        with pytest.raises(ValueError):
            spice_number(garbled)


def test_kit_when_levels():
    assert input_levels('"A*!B"', ["A", "B"]) == (True, False)
    assert input_levels("!A&Y", ["A"]) == (False,)
    assert input_levels("A&!Y", ["A"]) == (True,)
    with pytest.raises(ValueError):
        input_levels("A|B", ["A", "B"])
    with pytest.raises(ValueError):
        input_levels("A", ["A", "B"])


def test_missing_build_file_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="is missing; run make"):
        need(tmp_path / "typ_3p30V_25C.json")


def test_model_values():
    card = {"lov": "6.3866e-08 -((1-pre_layout)*1e-08 )", "toxo": "7.4256e-09*sg13g2_hv_nmos_toxo",
            "bad": "__import__('os')", "odd": "1e-9*nowhere"}
    names = {"pre_layout": 0.0, "sg13g2_hv_nmos_toxo": 1.0}
    assert model_value(card, "lov", names) == pytest.approx(5.3866e-08, rel=1e-6, abs=0)
    assert model_value(card, "toxo", names) == pytest.approx(7.4256e-09, rel=1e-6, abs=0)
    for garbled in ("bad", "odd"):
        with pytest.raises(ValueError):
            model_value(card, garbled, names)


def test_device_between_needs_one_device():
    devices = [{"name": "X0", "nodes": ["Y", "A", "VSS", "VSS"], "model": "sg13_hv_nmos", "params": []},
               {"name": "X1", "nodes": ["VDD", "A", "Y", "VDD"], "model": "sg13_hv_pmos", "params": []}]
    assert device_between(devices, "sg13_hv_pmos", "Y", "VDD")["name"] == "X1"
    with pytest.raises(ValueError):
        device_between(devices, "sg13_hv_nmos", "Y", "VDD")
    with pytest.raises(ValueError):
        device_between(devices + devices[:1], "sg13_hv_nmos", "Y", "VSS")


def test_wire_capacitance_needs_a_capacitor():
    capacitors = [{"name": "Cw0", "nodes": ["A", "Y"], "value": 1e-16},
                  {"name": "Cw1", "nodes": ["Y", "VSS"], "value": 2e-16}]
    assert wire_capacitance(capacitors, "Y")[0] == pytest.approx(3e-16, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        wire_capacitance(capacitors, "VDD")
