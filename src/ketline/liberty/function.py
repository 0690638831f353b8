# Liberty function expressions
import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class FunctionError(Exception):
    pass


def _tokens(text):
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            break
        name, constant, symbol = match.groups()
        position = match.end()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", constant == "1"))
        elif symbol and not symbol.isspace():
            tokens.append(("op", symbol))
    return tokens


class _Parser:
    # Precedence, loosest first: | and +, ^, & and * and juxtaposition, ! and postfix '
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        tree = self.either()
        if self.position != len(self.tokens):
            raise FunctionError(f"cannot read the function '{self.text}' past token {self.position}")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == ("op", "^"):
            self.take()
            tree = ("xor", tree, self.both())
        return tree

    def both(self):
        tree = self.unary()
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self.take()
                tree = ("and", tree, self.unary())
            elif kind in ("name", "const") or (kind, value) in (("op", "("), ("op", "!")):
                tree = ("and", tree, self.unary())
            else:
                return tree

    def unary(self):
        kind, value = self.take()
        if (kind, value) == ("op", "!"):
            tree = ("not", self.unary())
        elif (kind, value) == ("op", "("):
            tree = self.either()
            if self.take() != ("op", ")"):
                raise FunctionError(f"unbalanced parentheses in '{self.text}'")
        elif kind == "name":
            tree = ("pin", value)
        elif kind == "const":
            tree = ("const", value)
        else:
            raise FunctionError(f"unexpected '{value}' in the function '{self.text}'")
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree


def parse(text):
    if not text or not text.strip():
        raise FunctionError("empty function")
    return _Parser(text).parse()


def pins(tree):
    kind = tree[0]
    if kind == "pin":
        return {tree[1]}
    if kind == "const":
        return set()
    return set().union(*(pins(branch) for branch in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"no value for pin {tree[1]}")
        return bool(values[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]
