# ----------------------------------------------------------------------------
# expression.py
# Pull-down expression parser
# ----------------------------------------------------------------------------

import re

SERIES = "&"
PARALLEL = "|"

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
TOKEN = re.compile(rf"\s*(?:(?P<name>{NAME.pattern})|(?P<symbol>[&|()]))")


class RecipeError(ValueError):
    """A recipe that cannot be built, naming the cell and the key or the column of the expression."""

    def __init__(self, cell, key, message, column=None):
        where = key if column is None else f"{key}, column {column}"
        super().__init__(": ".join(part for part in (str(cell), where, message) if part))
        self.cell = cell
        self.key = key
        self.column = column


# ----------------------------------------------------------------------------
# Tokens
# ----------------------------------------------------------------------------


def tokens(cell, text):
    """(kind, value, column) triples, with columns counted from 1."""
    found = []
    position = 0
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = TOKEN.match(text, position)
        if not match:
            column = position + 1 + len(text[position:]) - len(text[position:].lstrip())
            character = text[column - 1]
            if character in "!~":
                message = f"'{character}' is not allowed, a complemented input needs an inverter stage"
                raise RecipeError(cell, "pulldown", message, column)
            raise RecipeError(cell, "pulldown", f"unexpected character '{character}'", column)
        kind = "name" if match.group("name") else match.group("symbol")
        value = match.group("name") or match.group("symbol")
        found.append((kind, value, match.start(kind if kind == "name" else "symbol") + 1))
        position = match.end()
    return found


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------


class _Parser:
    def __init__(self, cell, text, pins, output):
        self.cell = cell
        self.text = text
        self.pins = pins
        self.output = output
        self.items = tokens(cell, text)
        self.index = 0
        self.open = []

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else ("end", None, len(self.text.rstrip()) + 1)

    def take(self):
        item = self.peek()
        self.index += 1
        return item

    def fail(self, column, message):
        raise RecipeError(self.cell, "pulldown", message, column)

    def parse(self):
        if not self.items:
            self.fail(1, "the pull-down expression is empty")
        tree = self.either()
        kind, value, column = self.peek()
        if kind == ")":
            self.fail(column, "')' has no matching '('")
        if kind != "end":
            self.fail(column, f"expected '&', '|' or the end, found '{value}'")
        return tree

    def either(self):
        args = [self.both()]
        while self.peek()[0] == PARALLEL:
            self.take()
            args.append(self.both())
        return combine(PARALLEL, args)

    def both(self):
        args = [self.atom()]
        while self.peek()[0] == SERIES:
            self.take()
            args.append(self.atom())
        return combine(SERIES, args)

    def atom(self):
        kind, value, column = self.take()
        if kind == "name":
            if value == self.output:
                self.fail(column, f"the output '{value}' drives itself")
            if value not in self.pins:
                self.fail(column, f"'{value}' is not an input of {self.cell} and no stage writes it")
            return value
        if kind == "(":
            self.open.append(column)
            tree = self.either()
            closing = self.take()
            if closing[0] != ")":
                if closing[0] == "end":
                    self.fail(column, "'(' is never closed")
                self.fail(closing[2], f"expected ')' for the '(' at column {column}, found '{closing[1]}'")
            self.open.pop()
            return tree
        if kind == "end":
            self.fail(column, "the expression ends where an input or '(' is expected")
        if kind == ")":
            self.fail(column, "')' has no matching '('" if not self.open else "empty parentheses")
        self.fail(column, f"expected an input or '(', found '{value}'")


def combine(op, args):
    """One node per operator: nested nodes of the same operator are merged, in order."""
    if len(args) == 1:
        return args[0]
    flat = []
    for arg in args:
        if isinstance(arg, dict) and arg["op"] == op:
            flat.extend(arg["args"])
        else:
            flat.append(arg)
    return {"op": op, "args": flat}


def parse(cell, text, pins, output):
    """The pull-down tree of `text`: a net name or {"op": "&" or "|", "args": [...]}."""
    if not isinstance(text, str):
        raise RecipeError(cell, "pulldown", f"must be a string, not {text!r}")
    return _Parser(cell, text, set(pins), output).parse()


def conducts(tree, levels):
    """Whether a pull-down tree conducts with its gates at the given levels.

    A net without a level raises KeyError, an unknown operator ValueError.
    """
    if isinstance(tree, str):
        return levels[tree]
    found = [conducts(arg, levels) for arg in tree["args"]]
    if tree["op"] == SERIES:
        return all(found)
    if tree["op"] == PARALLEL:
        return any(found)
    raise ValueError(f"unknown operator {tree['op']!r}")


def inputs_of(tree):
    """Net names in the order they are written."""
    if isinstance(tree, str):
        return [tree]
    return [name for arg in tree["args"] for name in inputs_of(arg)]


def text_of(tree, top=True):
    """The expression written back, with parentheses only where needed."""
    if isinstance(tree, str):
        return tree
    inner = f" {tree['op']} ".join(text_of(arg, False) for arg in tree["args"])
    return inner if top or tree["op"] == SERIES else f"({inner})"
