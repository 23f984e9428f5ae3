# Cell logic for characterisation

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")
PRECEDENCE = {"|": 1, "^": 2, "&": 3}


class LogicError(ValueError):
    pass


def parse(text):
    """A Liberty function ('!A', 'A & !B', '(A ^ B)') as a nested tuple."""
    tokens = []
    for name, constant, symbol in TOKEN.findall(text.strip()):
        if symbol and symbol not in "!&|^()":
            raise LogicError(f"function {text!r}: unknown symbol {symbol!r}")
        tokens.append(name or constant or symbol)
    if not tokens:
        raise LogicError("empty function")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def operand():
        token = take() if peek() is not None else None
        if token == "!":
            return ("not", operand())
        if token == "(":
            inner = binary(0)
            closing = take() if peek() is not None else None
            if closing != ")":
                raise LogicError(f"function {text!r}: unbalanced parentheses")
            return inner
        if token in ("0", "1"):
            return ("const", int(token))
        if token is None or not re.fullmatch(r"[A-Za-z_]\w*", token):
            raise LogicError(f"function {text!r}: operand expected, found {token!r}")
        return ("pin", token)

    def binary(least):
        left = operand()
        while peek() in PRECEDENCE and PRECEDENCE[peek()] > least:
            symbol = take()
            left = (symbol, left, binary(PRECEDENCE[symbol]))
        return left

    tree = binary(0)
    if position != len(tokens):
        raise LogicError(f"function {text!r}: unexpected {tokens[position]!r}")
    return tree


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins_of(part) for part in tree[1:]))


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def verilog(tree):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        return f"~{verilog(tree[1])}"
    return f"({verilog(tree[1])} {kind} {verilog(tree[2])})"


def states(inputs):
    """Every assignment of the inputs, A changing slowest."""
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def condition(levels):
    """Liberty's when for a set of input levels, or '' for none."""
    return " & ".join(pin if level else f"!{pin}" for pin, level in levels.items())


class Arc:
    """One input to one output under one side state."""

    def __init__(self, related, output, side, sense):
        self.related, self.output, self.side, self.sense = related, output, side, sense

    @property
    def name(self):
        side = "".join(f"_{pin}{level}" for pin, level in self.side.items())
        return f"{self.related}_{self.output}{side}"

    def __repr__(self):
        return f"Arc({self.name}, {self.sense})"

    def output_edge(self, edge):
        """The output's edge for an input edge."""
        return edge if self.sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[edge]


class CellLogic:
    def __init__(self, name, inputs, functions):
        self.name, self.inputs = name, list(inputs)
        self.functions = {output: parse(text) for output, text in functions.items()}
        self.texts = dict(functions)
        for output, tree in self.functions.items():
            unknown = pins_of(tree) - set(self.inputs)
            if unknown:
                raise LogicError(f"{name}: the function of {output} names {', '.join(sorted(unknown))}, which is no input")

    @property
    def outputs(self):
        return list(self.functions)

    def arcs(self):
        """Each sensitised input-to-output path, one for each side state."""
        found = []
        for output, tree in self.functions.items():
            for related in self.inputs:
                others = [pin for pin in self.inputs if pin != related]
                for side in states(others):
                    low, high = (evaluate(tree, {**side, related: level}) for level in (0, 1))
                    if low != high:
                        found.append(Arc(related, output, side, "positive_unate" if high else "negative_unate"))
        return found

    def quiet(self, related):
        """Side states in which the input moves and no output does."""
        others = [pin for pin in self.inputs if pin != related]
        return [side for side in states(others)
                if all(evaluate(tree, {**side, related: 0}) == evaluate(tree, {**side, related: 1}) for tree in self.functions.values())]

    def when(self, arc):
        """The arc's when, left out where it is the input's only side state for that output."""
        twins = [other for other in self.arcs() if (other.related, other.output) == (arc.related, arc.output)]
        return condition(arc.side) if len(twins) > 1 else ""
