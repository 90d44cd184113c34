# ----------------------------------------------------------------------------
# tree.py
# Series-parallel trees, dual and ordering rule
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from itertools import count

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
