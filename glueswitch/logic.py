"""Boolean functions of the cell descriptions, in Liberty's syntax: ! & | ^, 0, 1 and parentheses.

As in Liberty, ! binds tightest, then ^, then &, then |.
"""
import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9]*)|([01])|([!&|^()]))")


class LogicError(ValueError):
    pass


class Function:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise LogicError(f"{text!r}: unexpected {self.tokens[self.position][1]!r}")
        self.names = sorted(_names(self.tree))

    def __call__(self, values):
        missing = [name for name in self.names if name not in values]
        if missing:
            raise LogicError(f"{self.text!r}: no value for {', '.join(missing)}")
        return _evaluate(self.tree, values)

    # PARSER
    def _peek(self):
        return self.tokens[self.position][1] if self.position < len(self.tokens) else None

    def _take(self):
        token = self.tokens[self.position]
        self.position += 1
        return token

    def _or(self):
        node = self._and()
        while self._peek() == "|":
            self._take()
            node = ("|", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while self._peek() == "&":
            self._take()
            node = ("&", node, self._xor())
        return node

    def _xor(self):
        node = self._unary()
        while self._peek() == "^":
            self._take()
            node = ("^", node, self._unary())
        return node

    def _unary(self):
        if self.position >= len(self.tokens):
            raise LogicError(f"{self.text!r}: ends where an operand was expected")
        kind, value = self._take()
        if value == "!":
            return ("!", self._unary())
        if value == "(":
            node = self._or()
            if self._peek() != ")":
                raise LogicError(f"{self.text!r}: a parenthesis is not closed")
            self._take()
            return node
        if kind == "name":
            return ("name", value)
        if kind == "constant":
            return ("constant", value == "1")
        raise LogicError(f"{self.text!r}: unexpected {value!r}")


def _tokens(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise LogicError(f"{text!r}: cannot read from {text[position:].strip()!r}")
        name, constant, operator = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("constant", constant))
        else:
            tokens.append(("operator", operator))
        position = match.end()
    if not tokens:
        raise LogicError("an empty function")
    return tokens


def _names(node):
    if node[0] == "name":
        return {node[1]}
    if node[0] == "constant":
        return set()
    return set().union(*(_names(child) for child in node[1:]))


def _evaluate(node, values):
    kind = node[0]
    if kind == "name":
        return bool(values[node[1]])
    if kind == "constant":
        return node[1]
    if kind == "!":
        return not _evaluate(node[1], values)
    left, right = _evaluate(node[1], values), _evaluate(node[2], values)
    if kind == "&":
        return left and right
    if kind == "|":
        return left or right
    return left != right


def assignments(names):
    """Every assignment of 0 and 1 to names, the last name changing fastest."""
    for values in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, values))


def cube_text(literals):
    """A conjunction in Liberty's syntax, as a `when` is written: !S1&I0."""
    return "&".join(name if value else f"!{name}" for name, value in literals)
