# Liberty Boolean expressions

import re

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]]*)|(?P<const>[01](?![A-Za-z0-9_]))|(?P<op>[!'()*&+|^]))")


class ExpressionError(ValueError):
    pass


def tokens(text):
    position = 0
    result = []
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise ExpressionError(f"cannot read '{text}' at character {position + 1}")
        position = match.end()
        for kind in ("name", "const", "op"):
            if match.group(kind) is not None:
                result.append((kind, match.group(kind)))
    return result


class _Parser:
    # precedence from loose to tight: | then & then ^ then ! and postfix '
    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.position = 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else (None, None)

    def take(self):
        item = self.peek()
        self.position += 1
        return item

    def parse(self):
        if not self.items:
            raise ExpressionError("empty expression")
        tree = self.parse_or()
        if self.position != len(self.items):
            raise ExpressionError(f"unexpected '{self.peek()[1]}' in '{self.text}'")
        return tree

    def parse_or(self):
        terms = [self.parse_and()]
        while self.peek() in (("op", "+"), ("op", "|")):
            self.take()
            terms.append(self.parse_and())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def parse_xor(self):
        terms = [self.parse_unary()]
        while self.peek() == ("op", "^"):
            self.take()
            terms.append(self.parse_unary())
        return terms[0] if len(terms) == 1 else ("xor", terms)

    def parse_and(self):
        terms = [self.parse_xor()]
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "*"), ("op", "&")):
                self.take()
                terms.append(self.parse_xor())
            elif kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "(")):
                terms.append(self.parse_xor())
            else:
                break
        return terms[0] if len(terms) == 1 else ("and", terms)

    def parse_unary(self):
        kind, value = self.peek()
        if (kind, value) == ("op", "!"):
            self.take()
            tree = ("not", [self.parse_unary()])
        elif (kind, value) == ("op", "("):
            self.take()
            tree = self.parse_or()
            if self.take() != ("op", ")"):
                raise ExpressionError(f"missing ')' in '{self.text}'")
        elif kind == "name":
            self.take()
            tree = ("var", value)
        elif kind == "const":
            self.take()
            tree = ("const", value == "1")
        else:
            raise ExpressionError(f"unexpected '{value}' in '{self.text}'")
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", [tree])
        return tree


def parse(text):
    return _Parser(text).parse()


def variables(tree):
    kind, body = tree
    if kind == "var":
        return {body}
    if kind == "const":
        return set()
    return set().union(*(variables(child) for child in body))


def evaluate(tree, values):
    kind, body = tree
    if kind == "var":
        if body not in values:
            raise ExpressionError(f"no value for '{body}'")
        return bool(values[body])
    if kind == "const":
        return body
    if kind == "not":
        return not evaluate(body[0], values)
    results = [evaluate(child, values) for child in body]
    if kind == "and":
        return all(results)
    if kind == "or":
        return any(results)
    return sum(results) % 2 == 1


def truth_table(text, names):
    tree = parse(text)
    unknown = variables(tree) - set(names)
    if unknown:
        raise ExpressionError(f"'{text}' uses {sorted(unknown)}, not among {list(names)}")
    table = []
    for index in range(2 ** len(names)):
        values = {name: (index >> bit) & 1 for bit, name in enumerate(names)}
        table.append(evaluate(tree, values))
    return tuple(table)


def cube_text(cube):
    # a cube is a dict pin -> 0/1
    return "&".join(name if value else f"!{name}" for name, value in sorted(cube.items()))


def cube_of(text):
    # a when condition that is a single product term
    tree = parse(text)
    cube = {}

    def walk(node):
        kind, body = node
        if kind == "and":
            for child in body:
                walk(child)
        elif kind == "var" or (kind == "not" and body[0][0] == "var"):
            name, value = (body, 1) if kind == "var" else (body[0][1], 0)
            if cube.setdefault(name, value) != value:
                raise ExpressionError(f"'{text}' holds both {name} and !{name}")
        else:
            raise ExpressionError(f"'{text}' is not a product of literals")

    walk(tree)
    return cube
