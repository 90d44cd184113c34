# ----------------------------------------------------------------------------
# tree.py
# Series-parallel trees, dual and ordering rule
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from itertools import count, groupby, permutations, product

SERIES = "&"
PARALLEL = "|"


@dataclass(frozen=True)
class Leaf:
    net: str
    index: int


@dataclass(frozen=True)
class Node:
    op: str
    children: tuple


def from_expression(tree, first=0):
    """Leaves numbered in the order they are written, from `first`."""
    counter = count(first)

    def convert(item):
        if isinstance(item, str):
            return Leaf(item, next(counter))
        if not isinstance(item, dict) or item.get("op") not in (SERIES, PARALLEL) or not item.get("args"):
            raise ValueError(f"not a pull-down tree: {item!r}")
        return Node(item["op"], tuple(convert(arg) for arg in item["args"]))

    return convert(tree)


def leaves(tree):
    if isinstance(tree, Leaf):
        return [tree]
    return [leaf for child in tree.children for leaf in leaves(child)]


def dual(tree):
    """Series and parallel exchanged, leaves kept."""
    if isinstance(tree, Leaf):
        return tree
    op = PARALLEL if tree.op == SERIES else SERIES
    return Node(op, tuple(dual(child) for child in tree.children))


# ----------------------------------------------------------------------------
# Ordering rule
# ----------------------------------------------------------------------------


def latest(tree, arrival):
    """Arrival rank of the latest input of a subtree. An unlisted input ranks -1, as the earliest."""
    return max(arrival.index(leaf.net) if leaf.net in arrival else -1 for leaf in leaves(tree))


def ordered(tree, arrival):
    """Series children sorted so that the latest-arriving element comes first, nearest the output.

    Equal ranks keep the written order, and with no arrival list the expression stands.
    """
    if isinstance(tree, Leaf):
        return tree
    children = tuple(ordered(child, arrival) for child in tree.children)
    if tree.op == SERIES and arrival:
        children = tuple(sorted(children, key=lambda child: -latest(child, arrival)))
    return Node(tree.op, children)


def _rank_groups(children, arrival):
    """Positions of series children, latest first, in runs of equal arrival rank."""
    ranks = [latest(child, arrival) for child in children]
    by_rank = sorted(range(len(children)), key=lambda position: -ranks[position])
    return [list(run) for _, run in groupby(by_rank, key=lambda position: ranks[position])]


def arrangements(tree, arrival):
    """Every tree the ordering rule allows, with ordered(tree, arrival) first.

    Series children go latest first, and children of equal rank may come in
    any order, so with no arrival list every series order is allowed.
    """
    if isinstance(tree, Leaf):
        return [tree]
    options = [arrangements(child, arrival) for child in tree.children]
    if tree.op == SERIES:
        runs = [list(permutations(run)) for run in _rank_groups(tree.children, arrival)]
        sequences = [sum(choice, ()) for choice in product(*runs)]
    else:
        sequences = [tuple(range(len(tree.children)))]
    return [Node(tree.op, children)
            for sequence in sequences
            for children in product(*(options[position] for position in sequence))]


def arrangement_count(tree, arrival):
    """len(arrangements(tree, arrival)), without building them."""
    if isinstance(tree, Leaf):
        return 1
    found = math.prod(arrangement_count(child, arrival) for child in tree.children)
    if tree.op == SERIES:
        found *= math.prod(math.factorial(len(run)) for run in _rank_groups(tree.children, arrival))
    return found


# ----------------------------------------------------------------------------
# Series depth
# ----------------------------------------------------------------------------


def depth(tree):
    """Devices on the longest output-to-rail path."""
    if isinstance(tree, Leaf):
        return 1
    if tree.op == SERIES:
        return sum(depth(child) for child in tree.children)
    return max(depth(child) for child in tree.children)


def chain_lengths(tree, extra=0):
    """Devices on the longest output-to-rail path through each leaf, by leaf index."""
    if isinstance(tree, Leaf):
        return {tree.index: extra + 1}
    found = {}
    total = sum(depth(child) for child in tree.children)
    for child in tree.children:
        if tree.op == SERIES:
            found.update(chain_lengths(child, extra + total - depth(child)))
        else:
            found.update(chain_lengths(child, extra))
    return found
