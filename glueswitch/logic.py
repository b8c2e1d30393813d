import itertools
import re

# Liberty's syntax: ! and ' for not, ^, then & * or a space for and, then | + for or.
EXPRESSION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()]))")


class LogicError(ValueError):
    pass


# EXPRESSIONS
# Nodes are ("name", NAME), ("const", 0 or 1), ("not", NODE) and (OPERATOR, [NODE, ...]) for
# and, or and xor. As in Liberty, ^ binds tighter than &.

def parse_expression(text):
    tokens, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = EXPRESSION_TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot read {text[position:].strip()!r} in the expression {text!r}")
        position = match.end()
        name, constant, operator = match.groups()
        tokens.append(("name", name) if name else ("const", int(constant)) if constant
                      else ("op", operator))
    tokens.append(("end", None))
    at = 0

    def peek():
        return tokens[at]

    def take():
        nonlocal at
        at += 1
        return tokens[at - 1]

    def chain(kind, operand, symbols, implicit=False):
        operands = [operand()]
        while True:
            kind_next, value = peek()
            if kind_next == "op" and value in symbols:
                take()
            elif not (implicit and (kind_next in ("name", "const") or value in ("(", "!"))):
                break
            operands.append(operand())
        return operands[0] if len(operands) == 1 else (kind, operands)

    def any_of():
        return chain("or", every, "|+")

    def every():
        return chain("and", either, "&*", implicit=True)

    def either():
        return chain("xor", factor, "^")

    def factor():
        kind, value = take()
        if kind == "op" and value == "!":
            node = ("not", factor())
        elif kind == "op" and value == "(":
            node = any_of()
            if take() != ("op", ")"):
                raise LogicError(f"unbalanced parentheses in the expression {text!r}")
        elif kind in ("name", "const"):
            node = (kind, value)
        else:
            raise LogicError(f"unexpected {value or 'end'!r} in the expression {text!r}")
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    node = any_of()
    if peek()[0] != "end":
        raise LogicError(f"unexpected {peek()[1]!r} in the expression {text!r}")
    return node


def names_in(node):
    kind, value = node
    if kind == "name":
        return {value}
    if kind == "const":
        return set()
    if kind == "not":
        return names_in(value)
    return set().union(*(names_in(operand) for operand in value))


def evaluate(node, values):
    kind, value = node
    if kind == "name":
        return values[value]
    if kind == "const":
        return value
    if kind == "not":
        return 1 - evaluate(value, values)
    results = [evaluate(operand, values) for operand in value]
    if kind == "and":
        return int(all(results))
    if kind == "or":
        return int(any(results))
    return sum(results) % 2


class Function:
    """A parsed function that evaluates to a bool over a dict of 0 and 1."""

    def __init__(self, text):
        self.text = text
        self.tree = parse_expression(text)
        self.names = sorted(names_in(self.tree))

    def __call__(self, values):
        missing = [name for name in self.names if name not in values]
        if missing:
            raise LogicError(f"{self.text!r}: no value for {', '.join(missing)}")
        return bool(evaluate(self.tree, {name: int(values[name]) for name in self.names}))


def assignments(names):
    """Every assignment of 0 and 1 to names, the last name changing fastest."""
    for values in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, values))


def cube_text(literals):
    """A conjunction in Liberty's syntax, as a `when` is written: !S1&I0."""
    return "&".join(name if value else f"!{name}" for name, value in literals)
