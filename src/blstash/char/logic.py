"""Boolean functions as Liberty writes them, and the arcs and states they give."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from ..errors import BlstashError

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!~&*|+^()01]))")
BINARY = {"|": 1, "+": 1, "^": 2, "&": 3, "*": 3}


def parse(text: str):
    """A function string to a nested tuple: ('not', x), (op, a, b), a name or 0/1."""
    tokens, pos = [], 0
    while pos < len(text.rstrip()):
        m = TOKEN.match(text, pos)
        if not m:
            raise BlstashError(f"function {text!r}: cannot read from {text[pos:]!r}")
        tokens.append(m.group(1) or m.group(2))
        pos = m.end()

    def primary(i):
        if i >= len(tokens):
            raise BlstashError(f"function {text!r} ends early")
        tok = tokens[i]
        if tok in "!~":
            node, i = primary(i + 1)
            return ("not", node), i
        if tok == "(":
            node, i = expression(i + 1, 0)
            if i >= len(tokens) or tokens[i] != ")":
                raise BlstashError(f"function {text!r}: unbalanced parentheses")
            return node, i + 1
        if tok in ("0", "1"):
            return int(tok), i + 1
        if tok in BINARY or tok == ")":
            raise BlstashError(f"function {text!r}: unexpected {tok!r}")
        return tok, i + 1

    def expression(i, least):
        left, i = primary(i)
        while i < len(tokens) and tokens[i] in BINARY and BINARY[tokens[i]] >= least:
            op = tokens[i]
            right, i = expression(i + 1, BINARY[op] + 1)
            left = ({"+": "|", "*": "&"}.get(op, op), left, right)
        return left, i

    node, end = expression(0, 0)
    if end != len(tokens):
        raise BlstashError(f"function {text!r}: unexpected {tokens[end]!r}")
    return node


def evaluate(node, levels: dict[str, int]) -> int:
    if isinstance(node, int):
        return node
    if isinstance(node, str):
        if node not in levels:
            raise BlstashError(f"function names {node}, which is not an input")
        return levels[node]
    if node[0] == "not":
        return 1 - evaluate(node[1], levels)
    a, b = evaluate(node[1], levels), evaluate(node[2], levels)
    return {"&": a & b, "|": a | b, "^": a ^ b}[node[0]]


def states(inputs: tuple[str, ...]) -> list[dict[str, int]]:
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def when(levels: dict[str, int]) -> str:
    return "&".join(name if level else f"!{name}" for name, level in levels.items())


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    side: dict          # the other inputs' levels while related switches
    positive: bool      # output follows the related pin

    def key(self) -> str:
        side = "_".join(f"{k}{v}" for k, v in self.side.items())
        return f"{self.related}_{self.output}" + (f"_{side}" if side else "")


def arcs(inputs: tuple[str, ...], function: dict[str, str]) -> list[Arc]:
    """Every (related input, output, side state) in which the output follows the input."""
    found = []
    for output, text in function.items():
        node = parse(text)
        for related in inputs:
            others = tuple(p for p in inputs if p != related)
            for side in states(others):
                low = evaluate(node, {**side, related: 0})
                high = evaluate(node, {**side, related: 1})
                if low != high:
                    found.append(Arc(related, output, side, bool(high)))
    return found


def quiet(inputs: tuple[str, ...], function: dict[str, str]) -> list[tuple[str, dict]]:
    """(input, side state) pairs in which the input moves no output."""
    nodes = [parse(text) for text in function.values()]
    found = []
    for pin in inputs:
        others = tuple(p for p in inputs if p != pin)
        for side in states(others):
            if all(evaluate(n, {**side, pin: 0}) == evaluate(n, {**side, pin: 1}) for n in nodes):
                found.append((pin, side))
    return found
