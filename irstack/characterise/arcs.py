# ----------------------------------------------------------------------------
# arcs.py
# Logic, side states and when groups of a cell
# ----------------------------------------------------------------------------

import itertools
from dataclasses import dataclass

from irstack.recipe.expression import conducts


class ArcError(ValueError):
    """A network whose arcs cannot be derived."""


@dataclass(frozen=True)
class State:
    pin: str
    output: str
    sides: tuple             # ((pin, level), ...) in input order
    sense: str               # positive_unate or negative_unate

    @property
    def when(self):
        return when_text(dict(self.sides))


# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------


def _pulls(tree, levels):
    try:
        return conducts(tree, levels)
    except KeyError as error:
        raise ArcError(f"net {error.args[0]} is used before it is driven") from None
    except ValueError as error:
        raise ArcError(str(error)) from None


def pulls_down(tree, levels):
    """Whether a pull-down tree conducts at the given net levels."""
    return _pulls(tree, levels)


def evaluate(network, inputs):
    """Levels of every input and stage output for one input vector."""
    missing = [pin for pin in network["inputs"] if pin not in inputs]
    if missing:
        raise ArcError(f"{network['cell']}: no level for input {missing[0]}")
    levels = {pin: bool(inputs[pin]) for pin in network["inputs"]}
    for stage in network["stages"]:
        if "level" in stage:
            levels[stage["output"]] = bool(stage["level"])
        else:
            levels[stage["output"]] = not _pulls(stage["pulldown"], levels)
    return levels


def vectors(network):
    """Every input vector, the first input as the most significant bit."""
    pins = network["inputs"]
    return [dict(zip(pins, bits)) for bits in itertools.product((False, True), repeat=len(pins))]


def when_text(levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def _negate(text):
    """!(text), with a double negation taken out (!(!(A)) is A)."""
    if text.startswith("!(") and text.endswith(")"):
        depth = 0
        for index, char in enumerate(text[1:], 1):
            depth += {"(": 1, ")": -1}.get(char, 0)
            if depth == 0:
                break
        if index == len(text) - 1:
            return text[2:-1]
    return f"!({text})"


def _expression(tree, network, stages):
    if isinstance(tree, str):
        if tree in stages:
            return _negate(_expression(stages[tree], network, stages))
        return tree
    joined = tree["op"].join(_operand(arg, tree["op"], network, stages) for arg in tree["args"])
    return joined


def _operand(tree, op, network, stages):
    text = _expression(tree, network, stages)
    if isinstance(tree, dict) and tree["op"] != op:
        return f"({text})"
    return text


def function_text(network, output):
    """Liberty function of an output in terms of the inputs, kit style (!(A&B))."""
    levels = {stage["output"]: stage["level"] for stage in network["stages"] if "level" in stage}
    if output in levels:
        return str(levels[output])
    stages = {stage["output"]: stage["pulldown"] for stage in network["stages"] if "pulldown" in stage}
    if output not in stages:
        raise ArcError(f"{network['cell']}: {output} is not a stage output")
    return _negate(_expression(stages[output], network, stages))


# ----------------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------------


def side_states(network, pin, output):
    """Side-input states in which pin controls output, with the sense of each."""
    others = [other for other in network["inputs"] if other != pin]
    states = []
    for bits in itertools.product((False, True), repeat=len(others)):
        sides = dict(zip(others, bits))
        low = evaluate(network, {**sides, pin: False})[output]
        high = evaluate(network, {**sides, pin: True})[output]
        if low == high:
            continue
        sense = "positive_unate" if high else "negative_unate"
        states.append(State(pin, output, tuple(sides.items()), sense))
    return states


def arcs(network):
    """Side states of every input and output pair that has any."""
    found = {}
    for output in network["outputs"]:
        for pin in network["inputs"]:
            states = side_states(network, pin, output)
            if states:
                found[(pin, output)] = states
    if network["kind"] == "logic" and network["inputs"] and not found:
        raise ArcError(f"{network['cell']}: no input controls an output")
    return found


# ----------------------------------------------------------------------------
# When groups
# ----------------------------------------------------------------------------


def slowest(tables):
    """Entry by entry, the greatest value of several tables of equal shape."""
    if not tables:
        raise ArcError("no table to take the slowest of")
    shape = [len(row) for row in tables[0]]
    if any([len(row) for row in table] != shape for table in tables):
        raise ArcError("tables of unlike shape")
    return [[max(table[i][j] for table in tables) for j in range(width)] for i, width in enumerate(shape)]


def _close(first, second, tie):
    for row_first, row_second in zip(first, second):
        for a, b in zip(row_first, row_second):
            if abs(a - b) > tie * max(abs(a), abs(b)):
                return False
    return True


def groups(states, delays, tie):
    """Side states that may share one arc.

    delays maps each state to its delay tables (a dict of name to 2-D list).
    States of one sense share an arc when every entry of every table lies
    within tie (a fraction) of the group's first state, so no state is slower
    or faster than its arc's table by more than tie. A group keeps the input
    order of its first state.
    """
    grouped = []
    for state in states:
        if state not in delays:
            raise ArcError(f"no delays for {state.pin} to {state.output} at {state.when or 'no side input'}")
        for group in grouped:
            leader = group[0]
            if leader.sense != state.sense:
                continue
            if set(delays[leader]) != set(delays[state]):
                raise ArcError(f"unlike tables for {state.pin} to {state.output}")
            if all(_close(delays[leader][name], delays[state][name], tie) for name in delays[leader]):
                group.append(state)
                break
        else:
            grouped.append([state])
    return grouped


def group_when(group, all_states):
    """The when of a group, or None when the group holds every state of its arc."""
    if len(group) == len(all_states):
        return None
    parts = [state.when for state in group]
    if len(parts) == 1:
        return parts[0]
    return "|".join(f"({part})" for part in parts)
