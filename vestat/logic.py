import itertools
import re

from vestat.errors import VestatError


class LogicError(VestatError):
    pass


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&*|+^()'])|([01]))")


def _tokens(text):
    position = 0
    tokens = []
    text = text.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise LogicError(f"function {text!r}: cannot read from {text[position:]!r}")
        tokens.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()
    return tokens


class Function:
    """A Liberty function: ! and ' invert, then ^, then & or * or juxtaposition, then | or +."""

    def __init__(self, text):
        self.text = text
        self._tokens = _tokens(text)
        if not self._tokens:
            raise LogicError("empty function")
        self._position = 0
        self._tree = self._or()
        if self._position != len(self._tokens):
            raise LogicError(f"function {text!r}: unexpected {self._tokens[self._position]!r}")
        self.variables = sorted({t for t in self._tokens if re.fullmatch(r"[A-Za-z_]\w*", t)})

    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise LogicError(f"function {self.text!r} ends early")
        self._position += 1
        return token

    def _or(self):
        node = self._and()
        while self._peek() in ("|", "+"):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while self._peek() in ("&", "*") or (self._peek() not in (None, ")", "|", "+", "^", "'")):
            if self._peek() in ("&", "*"):
                self._take()
            node = ("and", node, self._xor())
        return node

    def _xor(self):
        node = self._unary()
        while self._peek() == "^":
            self._take()
            node = ("xor", node, self._unary())
        return node

    def _unary(self):
        token = self._take()
        if token == "!":
            node = ("not", self._unary())
        elif token == "(":
            node = self._or()
            if self._take() != ")":
                raise LogicError(f"function {self.text!r}: missing )")
        elif token in ("0", "1"):
            node = ("const", int(token))
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            node = ("var", token)
        else:
            raise LogicError(f"function {self.text!r}: unexpected {token!r}")
        while self._peek() == "'":
            self._take()
            node = ("not", node)
        return node

    def __call__(self, values):
        return self._evaluate(self._tree, values)

    def _evaluate(self, node, values):
        kind = node[0]
        if kind == "var":
            if node[1] not in values:
                raise LogicError(f"function {self.text!r}: no value for {node[1]}")
            return int(bool(values[node[1]]))
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - self._evaluate(node[1], values)
        left = self._evaluate(node[1], values)
        right = self._evaluate(node[2], values)
        if kind == "and":
            return left & right
        if kind == "or":
            return left | right
        return left ^ right


def assignments(pins):
    for levels in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, levels))


def sensitizing_states(function, pin, inputs):
    others = [p for p in inputs if p != pin]
    states = []
    for side in assignments(others):
        low = function({**side, pin: 0})
        high = function({**side, pin: 1})
        if low != high:
            states.append((side, "positive_unate" if high > low else "negative_unate"))
    return states


def timing_sense(function, pin, inputs):
    senses = {sense for _, sense in sensitizing_states(function, pin, inputs)}
    if not senses:
        raise LogicError(f"function {function.text!r} does not depend on {pin}")
    return senses.pop() if len(senses) == 1 else "non_unate"
