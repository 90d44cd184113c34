# ----------------------------------------------------------------------------
# test_flop_characterise.py
# Bisection, stored states, trials and constraints of the flip-flop
# ----------------------------------------------------------------------------

import copy
import json
import re
from pathlib import Path

import numpy
import pytest

from irstack.characterise import bisect, flop, measure, ngspice, timing
from irstack.characterise.balance import load_corner
from irstack.characterise.bisect import BracketError, Trials
from irstack.characterise.flop import FlopError
from irstack.characterise.ngspice import RunError

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
NETLIST = CASES / "flop_hv_dfrbp_1.spice"
NETWORK = json.loads((CASES / "flop_hv_dfrbp_1.json").read_text())
LIMITS = REPO / "signoff" / "irstack_hv.limits.toml"
TYPICAL = "typ_3p30V_25C"
VDD = 3.3


def edge_at(edge, tried=None):
    """Trials that pass from edge upward, recording each value tried."""
    def passes(value):
        if tried is not None:
            tried.append(value)
        return value >= edge
    return Trials(passes)


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("edge", [-63, -17, 0, 41, 64], ids=["low_plus_one", "inside", "zero", "inside_high", "high"])
def test_bisect_finds_an_edge_inside_the_bracket(edge):
    assert bisect.bisect(edge_at(edge), -64, 64) == edge


@pytest.mark.parametrize("edge, side", [(65, "above"), (200, "above"), (-64, "below"), (-300, "below")],
                         ids=["just_above", "far_above", "at_low", "far_below"])
def test_bisect_refuses_a_bracket_without_the_edge(edge, side):
    with pytest.raises(BracketError, match=f"the edge lies {side} the bracket") as raised:
        bisect.bisect(edge_at(edge), -64, 64)
    assert raised.value.side == side


def test_bisect_refuses_an_empty_bracket():
    with pytest.raises(BracketError, match="is empty"):
        bisect.bisect(edge_at(0), 10, 10)


def test_bisect_halves_to_one_picosecond():
    tried = []
    assert bisect.bisect(edge_at(23, tried), -64, 64) == 23
    # 128 ps halved 7 times, with no end tried because both sides were seen
    assert len(tried) == 7
    assert len(set(tried)) == len(tried)


@pytest.mark.parametrize("resolution", [1, 4, 16])
def test_bisect_stops_at_its_resolution(resolution):
    for edge in (-50, -3, 0, 7, 33):
        found = bisect.bisect(edge_at(edge), -64, 64, resolution)
        assert edge <= found < edge + resolution


@pytest.mark.parametrize("resolution", [0, -1, 1.0])
def test_bisect_refuses_a_resolution_that_is_not_whole(resolution):
    with pytest.raises(ValueError, match="resolution"):
        bisect.bisect(edge_at(0), -64, 64, resolution)


def test_trials_try_each_value_once():
    tried = []
    trials = edge_at(5, tried)
    assert trials(4) is False and trials(4) is False and trials(6) is True
    assert tried == [4, 6] and trials.count == 2
    with pytest.raises(TypeError, match="whole picoseconds"):
        trials(1.5)


def test_search_from_a_close_neighbour_takes_seven_trials():
    for edge in (100, 110, 131, 69, 90):
        tried = []
        assert bisect.search(edge_at(edge, tried), 100) == edge
        assert len(tried) <= 7
        assert tried[0] == 100


@pytest.mark.parametrize("edge", [-900, -101, 102, 1500])
def test_search_doubles_its_step_until_it_crosses(edge):
    tried = []
    assert bisect.search(edge_at(edge, tried), 0) == edge
    offsets = [abs(value) for value in tried[1:4]]
    assert offsets == [32, 64, 128][:len(offsets)]


def test_search_gives_up_after_its_expansions():
    with pytest.raises(BracketError, match="no edge within"):
        bisect.search(edge_at(10 ** 6), 0, expansions=4)
    with pytest.raises(BracketError, match="no edge within"):
        bisect.search(edge_at(-10 ** 6), 0, expansions=4)


@pytest.mark.parametrize("passes, side", [(True, "below"), (False, "above")], ids=["all_pass", "all_fail"])
def test_search_whose_trials_all_agree_fails_by_count(passes, side):
    tried = []

    def trial(value):
        tried.append(value)
        return passes

    with pytest.raises(BracketError, match=f"no edge within 512 ps {side} 50 ps") as raised:
        bisect.search(Trials(trial), 50, 32, expansions=5)
    assert raised.value.side == side
    assert len(tried) == 1 + 5
    assert [abs(value - 50) for value in tried[1:]] == [32, 64, 128, 256, 512]


@pytest.mark.parametrize("start", [-700, -3, 0, 5, 900])
def test_search_returns_an_edge_inside_the_bracket_it_tried(start):
    for edge in (-800, -250, -1, 0, 1, 37, 600):
        trials = edge_at(edge)
        found = bisect.search(trials, start)
        assert found == edge
        assert trials.results[found] is True and trials.results[found - 1] is False


def test_search_keeps_to_its_floor():
    tried = []
    assert bisect.search(edge_at(3, tried), 40, floor=0) == 3
    assert min(tried) == 0
    with pytest.raises(BracketError, match="passes at the floor of 0 ps"):
        bisect.search(edge_at(-5), 40, floor=0)


def test_snake_visits_neighbours_in_turn():
    order = bisect.snake(3, 4)
    assert order[:5] == [(0, 0), (0, 1), (0, 2), (0, 3), (1, 3)]
    assert sorted(order) == [(i, j) for i in range(3) for j in range(4)]
    for (i, j), (k, m) in zip(order, order[1:]):
        assert abs(i - k) + abs(j - m) == 1


def test_predict_moves_by_the_step_of_the_row_or_column_before():
    edges = [[10, 30, 70, 150], [20, None, None, 180], [None] * 4]
    # along row 1 from (1, 3) to (1, 2): row 0 steps from 150 to 70
    assert bisect.predict(edges, (1, 2), (1, 3)) == 180 - 80
    # along row 0 from (0, 2) to (0, 3): row 0's own last step
    assert bisect.predict([[10, 30, 70, None]], (0, 3), (0, 2)) == 110
    # down column 0 from (1, 0) to (2, 0): column 0 stepped from 10 to 20
    assert bisect.predict(edges, (2, 0), (1, 0)) == 30
    # down from row 0: nothing to go by
    assert bisect.predict(edges, (1, 3), (0, 3)) == 150


def test_table_starts_each_point_from_its_neighbour():
    truth = [[-41, -110, -196, -317], [36, -26, -106, -226], [114, 57, -13, -115], [181, 126, 69, -22]]
    first = {}

    def trials_at(i, j):
        tried = []
        first[(i, j)] = tried
        return edge_at(truth[i][j], tried)

    edges, counts = bisect.table(trials_at, 4, 4)
    assert edges == truth
    order = bisect.snake(4, 4)
    for previous, point in zip(order, order[1:]):
        done = order[:order.index(point)]
        partial = [[truth[i][j] if (i, j) in done else None for j in range(4)] for i in range(4)]
        assert first[point][0] == bisect.predict(partial, point, previous)
    assert counts[0][0] == len(first[(0, 0)]) <= 12
    assert sum(map(sum, counts)) - counts[0][0] <= 15 * 8


def test_worst_takes_the_greater_in_both_orders():
    low_clock = [0.241, 0.408, 0.61, 1.089]
    high_clock = [0.25, 0.39, 0.654, 1.0]
    assert bisect.worst([low_clock, high_clock]) == [0.25, 0.408, 0.654, 1.089]
    assert bisect.worst([high_clock, low_clock]) == [0.25, 0.408, 0.654, 1.089]
    with pytest.raises(ValueError, match="unlike length"):
        bisect.worst([low_clock, high_clock[:3]])
    with pytest.raises(ValueError, match="no edges"):
        bisect.worst([])


# ----------------------------------------------------------------------------
# Roles and stored states
# ----------------------------------------------------------------------------


def test_roles_of_the_design():
    assert flop.roles_of(NETWORK) == {"clock": "CLK", "data": "D", "clear": "RESET_B", "q": "Q", "qn": "Q_N"}


@pytest.mark.parametrize("change, message", [
    (lambda roles: roles.pop("clear"), "no clear pin"),
    (lambda roles: roles.update(scan="SE"), "role 'scan'"),
    (lambda roles: roles.update(data="CLK"), "two flop roles"),
    (lambda roles: roles.update(q="QQ"), "outputs Q, Q_N are not the q and qn pins"),
    (lambda roles: roles.update(data="SET_B"), "inputs CLK, D, RESET_B are not the clock, data and clear pins"),
], ids=["no_clear", "unknown_role", "shared_pin", "unknown_output", "unknown_input"])
def test_roles_of_refuses(change, message):
    network = copy.deepcopy(NETWORK)
    change(network["flop"])
    with pytest.raises(FlopError, match=message):
        flop.roles_of(network)


def test_states_hold_both_levels_unless_cleared():
    found = flop.states(NETWORK)
    whens = [state["when"] for state in found]
    assert len(found) == 12
    for clock in ("!CLK", "CLK"):
        for data in ("!D", "D"):
            assert f"{clock}&{data}&RESET_B&Q&!Q_N" in whens
            assert f"{clock}&{data}&RESET_B&!Q&Q_N" in whens
            assert f"{clock}&{data}&!RESET_B&!Q&Q_N" in whens
            assert f"{clock}&{data}&!RESET_B&Q&!Q_N" not in whens


def test_stored_state_sits_on_the_latch_holding_it():
    low_clock = flop.settle(NETWORK, {"CLK": False, "D": False, "RESET_B": True}, True)
    assert (low_clock["mi"], low_clock["si"], low_clock["sn"], low_clock["Q"]) == (False, False, True, True)
    high_clock = flop.settle(NETWORK, {"CLK": True, "D": False, "RESET_B": True}, True)
    assert (high_clock["mi"], high_clock["mb"], high_clock["si"], high_clock["Q"]) == (True, False, False, True)
    assert flop.settle(NETWORK, {"CLK": True, "D": True, "RESET_B": False}, True) is None


@pytest.mark.parametrize("change, message", [
    (lambda stages: stages[2].pop("off"), "neither a gate nor a transmission gate"),
    (lambda stages: stages[2].update(on="clkz"), "net clkz has no level"),
    (lambda stages: stages[3].update(pulldown={"op": "&", "args": ["mi", "RESET"]}), "net mb has no level"),
], ids=["no_off_gate", "unknown_gate_net", "unknown_input"])
def test_settle_refuses_a_garbled_stage(change, message):
    network = copy.deepcopy(NETWORK)
    change(network["stages"])
    with pytest.raises(FlopError, match=message):
        flop.settle(network, {"CLK": False, "D": True, "RESET_B": True}, True)


def test_leakage_sets_every_stage_net_of_the_state():
    ports = ngspice.subckt_ports(NETLIST, "hv_dfrbp_1")
    vectors = flop.leakage_vectors(NETWORK, ports, flop.netlist_nets(NETLIST, "hv_dfrbp_1"))
    stored = next(vector for vector in vectors if vector["when"] == "CLK&!D&RESET_B&Q&!Q_N")
    k = vectors.index(stored)
    assert dict(stored["nodeset"]) == {f"q{k}": True, f"q_n{k}": False, f"x{k}.clkn": False, f"x{k}.clkp": True,
                                       f"x{k}.mi": True, f"x{k}.mb": False, f"x{k}.mf": True, f"x{k}.si": False,
                                       f"x{k}.sn": True, f"x{k}.sf": False}


def test_leakage_refuses_a_netlist_without_the_latch_nets(tmp_path):
    netlist = tmp_path / "renamed.spice"
    netlist.write_text(NETLIST.read_text().replace(" si ", " net7 "))
    ports = ngspice.subckt_ports(netlist, "hv_dfrbp_1")
    with pytest.raises(RunError, match="net si of the network is not in the netlist"):
        flop.leakage_vectors(NETWORK, ports, flop.netlist_nets(netlist, "hv_dfrbp_1"))


def flop_tables(edge):
    return [f"cell_{edge}", f"{edge}_transition", f"{edge}_power"]


def parts_of(leakage_order=(0, 1), clear_widths=((0.24, 0.41, 0.61, 1.09), (0.25, 0.39, 0.65, 1.0))):
    """Made-up results of every job of the design at one corner."""
    five = [[0.1 * (i + 1) + 0.01 * j for j in range(5)] for i in range(5)]
    four = [[0.01 * (i - j) for j in range(4)] for i in range(4)]
    counts = [[7] * 4 for _ in range(4)]
    delay = {"clock": {name: five for name in flop_tables("rise") + flop_tables("fall")}}
    results = {
        "clock": ({"rise_power": [0.07] * 5, "fall_power": [0.1] * 5},
                  {pin: {"capacitance": 0.003, "rise_capacitance": 0.003, "fall_capacitance": 0.003}
                   for pin in ("CLK", "D", "RESET_B")}),
        "delay_q": {**delay, "clear": {name: five for name in flop_tables("fall")}},
        "delay_qn": {**delay, "clear": {name: five for name in flop_tables("rise")}},
        "leakage": [[{"when": "CLK&!D&RESET_B&!Q&Q_N", "power": 5.35},
                     {"when": "CLK&!D&RESET_B&Q&!Q_N", "power": 7.83}][index] for index in leakage_order],
    }
    for kind, *_ in flop.CONSTRAINT_TABLES:
        results[kind] = (four, counts)
    results["width_clock_high"] = ([0.3] * 4, [[7] * 4])
    results["width_clock_low"] = ([0.26] * 4, [[7] * 4])
    for state, widths in zip(flop.CLEAR_STATES, clear_widths):
        results[state] = (list(widths), [[7] * 4])
    return results


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["stored_one_last", "stored_one_first"])
def test_cell_leakage_is_the_greatest_stored_state(order):
    entry = flop.entry(NETWORK, parts_of(leakage_order=order), 1)
    assert entry["cell_leakage_power"] == 7.83
    assert [vector["when"] for vector in entry["leakage"]] == \
        [["CLK&!D&RESET_B&!Q&Q_N", "CLK&!D&RESET_B&Q&!Q_N"][index] for index in order]


@pytest.mark.parametrize("widths", [((0.24, 0.41, 0.61, 1.09), (0.25, 0.39, 0.65, 1.0)),
                                    ((0.25, 0.39, 0.65, 1.0), (0.24, 0.41, 0.61, 1.09))],
                         ids=["clock_low_first", "clock_high_first"])
def test_clear_width_is_the_greater_of_both_clock_levels(widths):
    entry = flop.entry(NETWORK, parts_of(clear_widths=widths), 1)
    clear = next(group for group in entry["pulse_widths"] if group["pin"] == "RESET_B")
    assert clear["fall_constraint"] == [0.25, 0.41, 0.65, 1.09]


def test_entry_holds_the_flop_groups():
    entry = flop.entry(NETWORK, parts_of(), 1)
    assert [(arc["pin"], arc["output"], arc["type"], arc["sense"]) for arc in entry["arcs"]] == [
        ("CLK", "Q", "rising_edge", "non_unate"), ("RESET_B", "Q", "clear", "positive_unate"),
        ("CLK", "Q_N", "rising_edge", "non_unate"), ("RESET_B", "Q_N", "preset", "negative_unate")]
    assert "cell_rise" not in entry["arcs"][1] and "cell_fall" not in entry["arcs"][3]
    assert [(group["pin"], group["type"], sorted(set(group) & {"rise_constraint", "fall_constraint"}))
            for group in entry["constraints"]] == [
        ("D", "setup_rising", ["fall_constraint", "rise_constraint"]),
        ("D", "hold_rising", ["fall_constraint", "rise_constraint"]),
        ("RESET_B", "recovery_rising", ["rise_constraint"]),
        ("RESET_B", "removal_rising", ["rise_constraint"])]
    assert entry["inputs"]["CLK"]["clock"] is True and "clock" not in entry["inputs"]["D"]
    assert entry["outputs"]["Q"]["function"] == "IQ" and entry["outputs"]["Q_N"]["function"] == "IQN"
    assert entry["constraint_slews"] == [0.03, 0.3, 0.8, 2.0]
    assert entry["trials"]["setup_rise"] == 16 * 7


def test_entry_carries_each_table_as_searched():
    results = parts_of()
    for number, (kind, *_) in enumerate(flop.CONSTRAINT_TABLES):
        results[kind] = ([[0.1 * number + 0.01 * (i - j) for j in range(4)] for i in range(4)], results[kind][1])
    entry = flop.entry(NETWORK, results, 1)

    groups = {group["type"]: group for group in entry["constraints"]}
    for kind, _, _, timing_type, table in flop.CONSTRAINT_TABLES:
        assert groups[timing_type][table] == results[kind][0], kind
    widths = {group["pin"]: group for group in entry["pulse_widths"]}
    assert widths["CLK"]["rise_constraint"] == [0.3] * 4
    assert widths["CLK"]["fall_constraint"] == [0.26] * 4


def test_entry_refuses_a_missing_job():
    results = parts_of()
    results.pop("hold_fall")
    with pytest.raises(FlopError, match="no result of hold_fall"):
        flop.entry(NETWORK, results, 1)


# ----------------------------------------------------------------------------
# Stimuli
# ----------------------------------------------------------------------------


def wave_of(text):
    """Times in ns and levels as shares of the supply of a PWL source."""
    words = re.fullmatch(r"pwl\((.*)\)", text).group(1).split()
    times = [float(word.rstrip("n")) for word in words[0::2]]
    shares = [0.0 if word == "0" else 1.0 if word == "{vdd}" else float(word[len("{vdd*"):-1])
              for word in words[1::2]]
    return numpy.array(times), numpy.array(shares)


def crossings(times, shares):
    fine = numpy.linspace(times[0], times[-1], 200001)
    values = numpy.interp(fine, times, shares) - 0.5
    return fine[numpy.nonzero(numpy.diff(numpy.sign(values)))[0]]


@pytest.mark.parametrize("width", [0.05, 0.2, 0.5, 0.6, 2.0])
def test_pulse_crosses_half_swing_where_given(width):
    times, shares = wave_of(flop.pwl(False, [(5.0, 0.3), (5.0 + width, 0.3)]))
    assert list(crossings(times, shares)) == pytest.approx([5.0, 5.0 + width], abs=1e-4)
    assert max(shares) == pytest.approx(min(1.0, 0.5 + width / (2 * timing.ramp(0.3))), abs=1e-9)


def test_level_without_edges_is_a_constant():
    assert flop.pwl(True, []) == "{vdd}" and flop.pwl(False, []) == "0"


@pytest.mark.parametrize("edges", [[(5.0, 0.3), (5.2, 0.8)], [(5.0, 0.3), (4.9, 0.3)],
                                   [(5.0, 0.3), (5.1, 0.3), (5.2, 0.3)], [(0.1, 0.8)]],
                         ids=["unlike_slews", "backwards", "three", "before_zero"])
def test_overlapping_edges_fail(edges):
    with pytest.raises(FlopError):
        flop.pwl(False, edges)


TRIAL_KINDS = [kind for kind, *_ in flop.CONSTRAINT_TABLES] + ["width_clock_high", "width_clock_low",
                                                                *flop.CLEAR_STATES]


def test_trial_starts_its_first_edge_when_ready():
    for kind in TRIAL_KINDS:
        trial = flop.trial_bench(kind, 0.1, 0.8, 0.3)
        starts = [t50 - timing.ramp(slew) / 2 for _, edges in trial.waves.values() for t50, slew in edges]
        ends = [t50 + timing.ramp(slew) / 2 for _, edges in trial.waves.values() for t50, slew in edges]
        assert min(starts) == pytest.approx(flop.READY, abs=1e-6), kind
        assert trial.settled_after == pytest.approx(max(ends), abs=1e-6), kind
        assert trial.stop == pytest.approx(max(ends) + flop.TRIAL_TAIL, abs=1e-3), kind


@pytest.mark.parametrize("kind", TRIAL_KINDS)
def test_trial_starts_and_ends_in_a_held_state(kind):
    roles = flop.roles_of(NETWORK)
    trial = flop.trial_bench(kind, 0.1, 0.3, 0.3)
    start = flop.held_state(NETWORK, trial.inputs(roles), trial.stored)
    final = flop.held_state(NETWORK, trial.inputs(roles, final=True), trial.q is True)
    assert start["Q"] is trial.stored and final["Q"] is (trial.q is True)
    assert (trial.q is None) or trial.q is not trial.stored, "a capture starts at the other level"


def test_trial_inputs_toggle_once_per_edge():
    roles = flop.roles_of(NETWORK)
    trial = flop.trial_bench("width_clock_low", 0.2, 0.3, 0.3)
    assert trial.inputs(roles) == {"CLK": True, "D": True, "RESET_B": True}
    assert trial.inputs(roles, final=True) == {"CLK": True, "D": True, "RESET_B": True}
    trial = flop.trial_bench("hold_rise", 0.2, 0.3, 0.3)
    assert trial.inputs(roles) == {"CLK": False, "D": False, "RESET_B": True}
    assert trial.inputs(roles, final=True) == {"CLK": True, "D": True, "RESET_B": True}


def test_held_state_refuses_a_state_the_inputs_forbid():
    with pytest.raises(FlopError, match="q cannot hold 1 with CLK&D&!RESET_B"):
        flop.held_state(NETWORK, {"CLK": True, "D": True, "RESET_B": False}, True)


def test_setup_trial_leads_the_clock_by_the_value():
    trial = flop.trial_bench("setup_fall", 0.25, 0.8, 0.3)
    _, test = trial.event
    assert trial.waves["data"][1] == [(pytest.approx(test - 0.25), 0.8)]
    assert trial.waves["clock"][1][-1] == (test, 0.3)
    assert trial.q is False


@pytest.mark.parametrize("kind, value, message", [
    ("width_clock_high", -0.001, "has no width"),
    ("setup_pulse", 0.1, "no trial of kind"),
])
def test_trial_bench_refuses(kind, value, message):
    with pytest.raises(FlopError, match=message):
        flop.trial_bench(kind, value, 0.3, 0.3)


# ----------------------------------------------------------------------------
# Judging a trial
# ----------------------------------------------------------------------------

REFERENCE = {"q": 0.5, "qn": 0.6}


def outcome(q_delay=0.5, qn_delay=0.6, settled=True, switched=True):
    return {"q": {"delay": q_delay, "switched": switched, "settled": settled},
            "qn": {"delay": qn_delay, "switched": switched, "settled": settled}}


def test_push_out_just_inside_passes_and_just_past_fails():
    assert flop.judge(outcome(q_delay=0.5 * 1.099), REFERENCE, False)
    assert not flop.judge(outcome(q_delay=0.5 * 1.101), REFERENCE, False)
    assert flop.judge(outcome(qn_delay=0.6 * 1.099), REFERENCE, False)
    assert not flop.judge(outcome(qn_delay=0.6 * 1.101), REFERENCE, False)


def test_capture_that_never_switched_or_settled_fails():
    assert not flop.judge(outcome(q_delay=None), REFERENCE, False)
    assert not flop.judge(outcome(settled=False), REFERENCE, False)


def test_hold_of_a_clear_fails_when_an_output_switched():
    assert flop.judge(outcome(None, None, switched=False), REFERENCE, True)
    assert not flop.judge(outcome(None, None, switched=True), REFERENCE, True)
    assert not flop.judge(outcome(None, None, switched=False, settled=False), REFERENCE, True)


def test_trial_outcome_of_made_up_waves():
    trial = flop.trial_bench("setup_rise", 0.1, 0.3, 0.3)
    _, event = trial.event
    time = numpy.linspace(0.0, trial.stop * 1e-9, 20001)
    late = 0.55

    def ramp(rising, delay):
        share = numpy.clip((time * 1e9 - (event + delay)) / 0.1 + 0.5, 0.0, 1.0)
        return VDD * (share if rising else 1.0 - share)

    found = flop.trial_outcome(time, ramp(True, late), ramp(False, 0.65), trial, VDD)
    assert found["q"]["delay"] == pytest.approx(late, abs=2e-3)
    assert found["qn"]["delay"] == pytest.approx(0.65, abs=2e-3)
    assert found["q"]["settled"] and found["qn"]["settled"]
    stuck = flop.trial_outcome(time, numpy.zeros_like(time), numpy.full_like(time, VDD), trial, VDD)
    assert stuck["q"]["delay"] is None and not stuck["q"]["settled"]


# ----------------------------------------------------------------------------
# Trials that end early
# ----------------------------------------------------------------------------

ROLES = flop.roles_of(NETWORK)
DELAYS = {"q": 0.5, "qn": 0.6}


def stop_parts(command):
    assert command.startswith("stop when ")
    return command[len("stop when "):].split(" when ")


def test_capture_stops_once_settled_or_past_either_push_out_limit():
    trial = flop.trial_bench("setup_rise", 0.1, 0.3, 0.3)
    final = flop.held_state(NETWORK, trial.inputs(ROLES, final=True), True)
    stops = flop.trial_stops(NETWORK, ROLES, trial, final, VDD, DELAYS)
    assert len(stops) == 3
    settled = stop_parts(stops[0])
    assert settled[0] == f"time > {trial.settled_after:.9g}e-9"
    assert "v(q_0) > 2.97" in settled and "v(q_n_0) < 0.33" in settled and "v(x0.mb) < 0.33" in settled
    assert len(settled) == 1 + len(flop.stage_nets(NETWORK))
    _, event = trial.event
    assert stop_parts(stops[1]) == [f"time > {event + 1.1 * 0.5:.9g}e-9", "v(q_0) < 1.65"]
    assert stop_parts(stops[2]) == [f"time > {event + 1.1 * 0.6:.9g}e-9", "v(q_n_0) > 1.65"]


def test_falling_capture_waits_on_q_above_half():
    trial = flop.trial_bench("setup_fall", 0.1, 0.3, 0.3)
    final = flop.held_state(NETWORK, trial.inputs(ROLES, final=True), False)
    stops = flop.trial_stops(NETWORK, ROLES, trial, final, VDD, DELAYS)
    assert stop_parts(stops[1])[1] == "v(q_0) > 1.65" and stop_parts(stops[2])[1] == "v(q_n_0) < 1.65"


def test_hold_of_a_clear_stops_on_a_switch_of_either_output():
    trial = flop.trial_bench("removal", 0.1, 0.3, 0.3)
    final = flop.held_state(NETWORK, trial.inputs(ROLES, final=True), False)
    stops = flop.trial_stops(NETWORK, ROLES, trial, final, VDD, None)
    assert [stop_parts(command)[1:] for command in stops[1:]] == [["v(q_0) > 1.65"], ["v(q_n_0) < 1.65"]]
    assert all(stop_parts(command)[0] == f"time > {flop.READY:.9g}e-9" for command in stops[1:])


def test_reference_capture_stops_only_once_settled():
    trial = flop.trial_bench("setup_rise", flop.FAR, 0.3, 0.3)
    final = flop.held_state(NETWORK, trial.inputs(ROLES, final=True), True)
    assert len(flop.trial_stops(NETWORK, ROLES, trial, final, VDD, None)) == 1


def made_up_run(trial, end, q_at=None, back_at=None, settled=True):
    """Waves of every stage net of one trial until end (ns): q rises at q_at
    and falls back at back_at; the other nets sit at their final levels
    when settled, else at half the supply."""
    final = flop.held_state(NETWORK, trial.inputs(ROLES, final=True), True)
    time = numpy.linspace(0.0, end * 1e-9, 4001)
    q = numpy.zeros_like(time)
    if q_at is not None:
        q = numpy.where(time * 1e9 >= q_at, VDD, 0.0)
        if back_at is not None:
            q = numpy.where(time * 1e9 >= back_at, 0.0, q)
    waves = {}
    for net in flop.stage_nets(NETWORK):
        level = (VDD if final[net] else 0.0) if settled else 0.5 * VDD
        waves[f"v({flop.net_node(NETWORK, net, 0)})"] = numpy.full_like(time, level)
    waves["v(q_0)"], waves["v(q_n_0)"] = q, VDD - q
    return time, waves, final


def decided(trial, time, waves, final, reference=DELAYS):
    outcome = flop.trial_outcome(time, waves["v(q_0)"], waves["v(q_n_0)"], trial, VDD)
    return flop.decided(time, waves, NETWORK, ROLES, trial, final, outcome, VDD, reference)


def test_trial_is_decided_once_every_net_holds_or_at_its_full_length():
    trial = flop.trial_bench("setup_rise", 0.1, 0.3, 0.3)
    _, event = trial.event
    assert decided(trial, *made_up_run(trial, trial.settled_after + 0.01, q_at=event + 0.2))
    assert decided(trial, *made_up_run(trial, trial.stop, q_at=event + 0.2, settled=False))
    assert not decided(trial, *made_up_run(trial, trial.settled_after - 0.01, q_at=event + 0.2))
    assert not decided(trial, *made_up_run(trial, trial.settled_after + 0.01, q_at=event + 0.2, settled=False))


@pytest.mark.parametrize("share, held", [(0.099, True), (0.101, False)], ids=["inside", "just_past"])
def test_settled_nets_count_within_the_rail_share(share, held):
    trial = flop.trial_bench("setup_rise", 0.1, 0.3, 0.3)
    _, event = trial.event
    time, waves, final = made_up_run(trial, trial.settled_after + 0.01, q_at=event + 0.2)
    waves["v(x0.mb)"] = numpy.full_like(time, share * VDD)
    assert final["mb"] is False
    assert decided(trial, time, waves, final) is held


def test_capture_past_its_push_out_limit_is_decided_only_if_q_never_crossed():
    trial = flop.trial_bench("setup_rise", 0.1, 0.3, 0.3)
    _, event = trial.event
    limit = event + 1.1 * DELAYS["q"]
    assert decided(trial, *made_up_run(trial, limit + 0.01, settled=False))
    assert not decided(trial, *made_up_run(trial, limit - 0.01, settled=False))
    # q crossed and fell back: the run stopped on the limit, but the outcome is not fixed
    assert not decided(trial, *made_up_run(trial, limit + 0.01, q_at=event + 0.3, back_at=event + 0.5,
                                           settled=False))
    assert not decided(trial, *made_up_run(trial, limit + 0.01, settled=False), reference=None)


def test_trial_ending_before_q_decides_fails(monkeypatch, tmp_path):
    bench = flop.Bench("hv_dfrbp_1", ROLES, NETWORK, ngspice.subckt_ports(NETLIST, "hv_dfrbp_1"),
                       load_corner(TYPICAL, LIMITS), Path("/models"), NETLIST, tmp_path, None, 0.015)

    def simulate(self, start, points, stop, stops, vectors):
        trial = flop.trial_bench("setup_rise", 0.1, 0.3, 0.3)
        _, event = trial.event
        time, waves, _ = made_up_run(trial, event + 0.3, settled=False)
        return time, waves

    monkeypatch.setattr(flop.Bench, "simulate", simulate)
    with pytest.raises(FlopError, match="the trial ended at .* ns, before q decided"):
        bench.outcome("setup_rise", 0.1, 0.3, 0.3, DELAYS)
    with pytest.raises(FlopError, match="before q decided"):
        bench.trials("setup_rise", 0.3, 0.3, (DELAYS, False))(100)


def test_alter_command_gives_numbers_at_the_corner_supply():
    points = flop.pwl_points(False, [(1.0, 0.3), (1.2, 0.3)])
    command = flop.alter_command("vclk_0", points, 3.0)
    assert command.startswith("alter @vclk_0[pwl] = [ 0n 0 0.75n 0 ")
    words = command[command.index("[ ") + 2:-2].split()
    assert [float(word) for word in words[1::2]] == pytest.approx([3.0 * share for _, share in points])
    assert flop.pwl(False, [(1.0, 0.3), (1.2, 0.3)]) == "pwl(0n 0 0.75n 0 1.1n {vdd*0.7} 1.45n 0)"


def test_bench_opens_a_session_per_start_state(monkeypatch, tmp_path):
    opened = []

    class Session:
        def __init__(self, deck, folder, name, kit):
            opened.append((name, re.findall(r"^\.nodeset .*$", deck, re.MULTILINE)))
            self.commands = []

        def command(self, lines):
            self.commands.append(lines)
            raise ngspice.RunError("stop here")

        def close(self):
            return 1.5

        def kill(self):
            pass

    monkeypatch.setattr(ngspice, "Session", Session)
    bench = flop.Bench("hv_dfrbp_1", ROLES, NETWORK, ngspice.subckt_ports(NETLIST, "hv_dfrbp_1"),
                       load_corner(TYPICAL, LIMITS), Path("/models"), NETLIST, tmp_path, None, 0.015)
    for kind in ("setup_rise", "setup_rise", "setup_fall"):
        with pytest.raises(ngspice.RunError, match="stop here"):
            bench.outcome(kind, 0.1, 0.3, 0.3)
    # both setup_rise trials start from one state, setup_fall from q high
    assert [name for name, _ in opened] == ["trials_0", "trials_1"]
    assert "v(q_0)=0" in opened[0][1][0] and "v(q_0)={vdd}" in opened[1][1][0]
    assert bench.cpu == 1.5
    bench.close()
    assert bench.cpu == 3.0 and bench.session is None


# ----------------------------------------------------------------------------
# Edge runs
# ----------------------------------------------------------------------------


def test_delay_instances_start_from_the_state_before_their_edge():
    ports = ngspice.subckt_ports(NETLIST, "hv_dfrbp_1")
    for edge, before_q in zip(flop.DELAY_EDGES, (False, True, True)):
        grid = flop.delay_grid(NETWORK, ROLES, ports, 1, "Q", edge)
        assert len(grid) == 25
        start = dict(grid[7]["nodeset"])
        assert start["q_7"] is before_q and start["q_n_7"] is not before_q
        assert grid[7]["final"]["Q"] is edge.after
        assert start["x7.mb"] is flop.settle(NETWORK, edge.inputs(ROLES), edge.stored)["mb"]


def test_edge_run_that_ends_before_every_net_settles_fails(monkeypatch, tmp_path):
    ports = ngspice.subckt_ports(NETLIST, "hv_dfrbp_1")
    grid = flop.delay_grid(NETWORK, ROLES, ports, 1, "Q", flop.DELAY_EDGES[0])
    seen = {}

    def run(cell, title, corner, models, netlist, folder, name, kit, instances, stop, vectors, stops=()):
        seen["stops"] = stops
        return numpy.array([0.0, 1e-9]), {}, False, 1.0

    monkeypatch.setattr(flop, "run", run)
    with pytest.raises(measure.MeasureError, match="CLK rising to Q: the run reached 13.833 ns before every net"):
        flop.edge_run("hv_dfrbp_1", "CLK rising to Q", NETWORK, grid, load_corner(TYPICAL, LIMITS), None, NETLIST,
                      tmp_path, "delay", None, [], NETWORK["outputs"])
    conditions = stop_parts(seen["stops"][0])
    assert len(conditions) == 1 + 2 * len(grid)
    assert "v(q_24) > 3.29835" in conditions and "v(q_n_24) < 0.00165" in conditions


PULSE = (0.6e-9, 1.6e-9)     # s, a 1 ns current pulse after each edge


def clock_runs(driver, supply):
    """Made-up clock runs whose input driver and supply draw pulses of
    driver(point, rising) and supply(point, rising) amperes."""
    ports = ngspice.subckt_ports(NETLIST, "hv_dfrbp_1")
    runs = {}
    for rising in (True, False):
        grid = flop.clock_grid(NETWORK, ROLES, ports, 1, rising)
        time = numpy.linspace(0.0, 5e-9, 501)
        inside = (time > PULSE[0]) & (time < PULSE[1])
        waves = {}
        for point in grid:
            k = point["index"]
            waves[f"i(v{flop.node(ROLES[point['kind']], k)})"] = numpy.where(inside, -driver(point, rising), 0.0)
            waves[f"i(v{flop.node('VDD', k)})"] = numpy.where(inside, -supply(point, rising), 0.0)
            waves[f"v({flop.node('Q', k)})"] = numpy.full_like(time, VDD if point["edge"].stored else 0.0)
        runs[rising] = (grid, time, waves)
    return flop.clock_tables(runs, ROLES, VDD)


def test_clock_run_labels_each_pin_charge_by_its_own_edge():
    # 10 fC on each rising edge and 20 fC on each falling one
    _, capacitance = clock_runs(lambda point, rising: (1 if rising else 2) * 1e-5, lambda point, rising: 0.0)
    for pin in ("CLK", "D", "RESET_B"):
        assert capacitance[pin]["rise_capacitance"] == pytest.approx(0.01 / VDD, rel=1e-3, abs=0), pin
        assert capacitance[pin]["fall_capacitance"] == pytest.approx(0.02 / VDD, rel=1e-3, abs=0), pin


@pytest.mark.parametrize("greater", [False, True], ids=["q_low_greater", "q_high_greater"])
def test_clock_energy_is_the_greater_of_both_stored_levels(greater):
    # 66 fJ drawn with the stored level named greater, 33 fJ with the other
    def supply(point, rising):
        return 2e-5 if point["kind"] == "clock" and point["edge"].stored is greater else 1e-5

    power, _ = clock_runs(lambda point, rising: 0.0, supply)
    assert power["rise_power"] == pytest.approx([VDD * 2e-5 * 1e-9 * 1e12] * 5, rel=1e-3)
    assert power["fall_power"] == pytest.approx([VDD * 2e-5 * 1e-9 * 1e12] * 5, rel=1e-3)


def test_clock_capacitance_is_read_at_the_capacitance_slew_alone():
    # clock charge and supply draw grow by 10 fC and 33 fJ per slew step,
    # and double on falling edges
    def slewed(point, rising):
        step = point["slew"] + 1 if point["kind"] == "clock" else 1
        return step * (1 if rising else 2) * 1e-5

    power, capacitance = clock_runs(slewed, slewed)
    rise, fall = 0.03 / VDD, 0.06 / VDD
    assert capacitance["CLK"]["rise_capacitance"] == pytest.approx(rise, rel=1e-3)
    assert capacitance["CLK"]["fall_capacitance"] == pytest.approx(fall, rel=1e-3)
    assert capacitance["CLK"]["capacitance"] == pytest.approx((rise + fall) / 2, rel=1e-3)
    assert power["rise_power"] == pytest.approx([0.033 * step for step in range(1, 6)], rel=1e-3)
    assert power["fall_power"] == pytest.approx([0.066 * step for step in range(1, 6)], rel=1e-3)


# ----------------------------------------------------------------------------
# Constraint tables
# ----------------------------------------------------------------------------


class StubBench:
    """A flop that captures in its reference time from a known edge in ns at
    each pair of constrained and clock slews, and 20 % late below it."""

    def __init__(self, edges):
        self.edges = edges
        self.references = []

    def reference(self, kind, constrained, related):
        self.references.append((kind, constrained, related))
        return REFERENCE, False

    def trials(self, kind, constrained, related, reference):
        edge = self.edges[flop.CONSTRAINT_SLEWS.index(constrained)][flop.CONSTRAINT_SLEWS.index(related)]

        def passes(value):
            late = 1.0 if value / 1000 >= edge else 1.2
            return flop.judge(outcome(REFERENCE["q"] * late, REFERENCE["qn"] * late), *reference)

        return bisect.Trials(passes)


def test_constraint_table_holds_each_edge_in_ns_by_constrained_and_clock_slew():
    edges = [[-0.041, -0.11,  -0.196, -0.317],
             [ 0.036, -0.026, -0.106, -0.226],
             [ 0.114,  0.057, -0.013, -0.115],
             [ 0.181,  0.126,  0.069, -0.022]]
    bench = StubBench(edges)
    found = flop.constraint_table(bench, "setup_rise")
    assert isinstance(found, tuple) and len(found) == 2, f"constraint_table gave {found!r}"
    values, counts = found
    assert values == edges
    assert len(counts) == 4 and all(len(row) == 4 and min(row) > 0 for row in counts)

    # one reference per clock slew, at the fastest constrained slew
    fastest = flop.CONSTRAINT_SLEWS[0]
    assert bench.references == [("setup_rise", fastest, related) for related in flop.CONSTRAINT_SLEWS]


# ----------------------------------------------------------------------------
# Constraints against ngspice at one grid point
# ----------------------------------------------------------------------------


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    kit = ngspice.kit_dir()
    ports = ngspice.subckt_ports(NETLIST, "hv_dfrbp_1")
    return flop.Bench("hv_dfrbp_1", flop.roles_of(NETWORK), NETWORK, ports, load_corner(TYPICAL, LIMITS),
                      ngspice.model_file(kit).parent, NETLIST, tmp_path_factory.mktemp("trials"), kit,
                      timing.loads(1)[timing.CAPACITANCE_POINT[1]])


def test_shortened_search_equals_the_full_length_search_on_one_table(tmp_path):
    present = json.loads((CASES / "constraint_search_typ.json").read_text())
    assert (present["kind"], present["corner"], present["netlist"]) == \
        ("setup_rise", TYPICAL, str(NETLIST.relative_to(REPO)))
    kit = ngspice.kit_dir()
    edges, counts = flop.work("setup_rise", "hv_dfrbp_1", NETWORK, load_corner(TYPICAL, LIMITS),
                              ngspice.model_file(kit).parent, NETLIST, tmp_path, kit, 1)[0]
    assert [[round(edge * 1000) for edge in row] for row in edges] == present["edges_ps"]
    assert counts == present["trials"]


def test_reference_that_never_captures_fails(bench, monkeypatch):
    monkeypatch.setattr(flop, "FAR", 0.0)
    with pytest.raises(FlopError, match="does not capture even 0 ns from the edge"):
        bench.reference("width_clock_high", 0.3, 0.3)


# ----------------------------------------------------------------------------
# Library and report
# ----------------------------------------------------------------------------


def flop_build(folder, network=NETWORK):
    """A build folder holding the flip-flop's network, netlist and LEF, and its library."""
    from irstack.recipe import recipes

    for stage in ("network", "extracted", "lef"):
        (folder / stage).mkdir(parents=True)
    (folder / "network" / "hv_dfrbp_1.json").write_text(json.dumps(network))
    (folder / "extracted" / "hv_dfrbp_1.spice").write_text(NETLIST.read_text())
    (folder / "lef" / "hv_dfrbp_1.lef").write_text("MACRO hv_dfrbp_1\n  SIZE 22.08 BY 5.04 ;\nEND hv_dfrbp_1\n")
    recipe = recipes.Recipe("hv_dfrbp_1", "logic", list(network["inputs"]), list(network["outputs"]),
                            [recipes.Stage("Q", "CLK", 1)])
    return recipes.Library({"wn": 0.3, "wp": 1.08, "l": 0.45}, {"hv_dfrbp_1": recipe})


def test_library_characterises_a_flop_by_its_network_key(tmp_path, monkeypatch):
    from irstack.characterise import library

    cells = flop_build(tmp_path / "build")
    names = {arc: name for name, _, arc in flop.parts(flop.roles_of(NETWORK))}
    made_up = parts_of()
    cpu = {"delay": 2.0, "constraint": 3.0, "leakage": 0.5}
    seen = []

    def run(jobs, workers):
        seen.extend((names[job.arc], job.kind) for job in jobs)
        return [(made_up[names[job.arc]], cpu[job.kind]) for job in jobs]

    monkeypatch.setattr(library.pool, "run", run)
    result = library.characterise(cells, tmp_path / "build", TYPICAL, tmp_path / "runs", 2, LIMITS)

    assert sorted(name for name, _ in seen) == sorted(made_up)
    entry = result["cells"]["hv_dfrbp_1"]
    assert entry["flop"]["clock"] == "CLK" and entry["area"] == pytest.approx(22.08 * 5.04, rel=1e-9, abs=0)
    assert entry["cell_leakage_power"] == 7.83
    assert [(row["kind"], row["cpu_s"]) for row in result["benchmark"]] == \
        [("constraint", 10 * 3.0), ("delay", 3 * 2.0), ("leakage", 0.5)]


def test_library_refuses_a_flop_without_clear(tmp_path):
    from irstack.characterise import library

    network = copy.deepcopy(NETWORK)
    network["flop"].pop("clear")
    cells = flop_build(tmp_path / "build", network)
    with pytest.raises(FlopError, match="no clear pin"):
        library.characterise(cells, tmp_path / "build", TYPICAL, tmp_path / "runs", 1, LIMITS)


def test_report_lists_the_flop_constraints_at_the_check_point():
    from irstack.characterise import report

    result = json.loads((CASES / "flop_result_typ.json").read_text())
    result["benchmark"] = [{"cell": "hv_dfrbp_1", "kind": "constraint", "corner": TYPICAL, "cpu_s": 400.0}]
    entry = result["cells"]["hv_dfrbp_1"]
    setup = next(group for group in entry["constraints"] if group["type"] == "setup_rising")
    text = report.report([result])
    table = text[text.index("setup rise / fall (ps)"):text.index("arc kind")]
    assert f"     - {setup['rise_constraint'][1][1] * 1e3:.0f} / {setup['fall_constraint'][1][1] * 1e3:.0f}\n" in table
    assert f"     - {sum(entry['trials'].values())}\n" in table
