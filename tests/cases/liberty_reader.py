import re
from collections import namedtuple


class LibertyError(Exception):
    pass


TOKEN = re.compile(r'(?P<space>\s+|/\*.*?\*/|//[^\n]*|\\\r?\n)|"(?P<string>(?:[^"\\\n]|\\.)*)"|(?P<mark>[{}();:,])'
                   r'|(?P<word>(?:[^\s{}();:,"/\\]|/(?![*/]))+)', re.S)
Token = namedtuple("Token", "kind text line")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class Group:
    def __init__(self, kind, args, line):
        self.kind, self.args, self.line = kind, args, line
        self.simple, self.complex, self.groups = [], [], []

    def attribute(self, name, where):
        return self.token(name, where).text

    # a simple attribute's value that must be written bare, not quoted
    def bare(self, name, where):
        token = self.token(name, where)
        if token.kind != "word":
            raise LibertyError(f"line {token.line}: {where}: {name} is {token.text!r} in quotes")
        return token.text

    def token(self, name, where):
        found = [token for key, token in self.simple if key == name]
        if len(found) != 1:
            raise LibertyError(f"{where}: {name} {'is missing' if not found else f'appears {len(found)} times'}")
        return found[0]

    def arguments(self, name, where):
        found = [values for key, values in self.complex if key == name]
        if len(found) != 1:
            raise LibertyError(f"{where}: {name} {'is missing' if not found else f'appears {len(found)} times'}")
        return found[0]

    # a range such as input_voltage_range (1.08, 1.32) as (low, high), or None where the group has none
    def voltage_range(self, name, where):
        found = [values for key, values in self.complex if key == name]
        if not found:
            return None
        if len(found) > 1:
            raise LibertyError(f"{where}: {name} appears {len(found)} times")
        values = found[0]
        if len(values) != 2 or not all(NUMBER.fullmatch(value) for value in values):
            raise LibertyError(f"{where}: {name} ({', '.join(values)}) is not two numbers")
        low, high = (float(value) for value in values)
        if low > high:
            raise LibertyError(f"{where}: {name} ({', '.join(values)}) runs downward")
        return low, high

    def children(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]


def tokens(text):
    found, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        line = text.count("\n", 0, position) + 1
        if not match:
            raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
        if not match.group("space"):
            found.append(Token(match.lastgroup, match.group(match.lastgroup), line))
        position = match.end()
    return found + [Token("end", "", text.count("\n") + 1)]


def parse_liberty(text):
    stream = tokens(text)
    position = 0

    def peek(mark):
        return stream[position].kind == "mark" and stream[position].text == mark

    def take(*kinds, mark=None):
        nonlocal position
        token = stream[position]
        if token.kind not in kinds or (mark is not None and token.text != mark):
            wanted = repr(mark) if mark else " or ".join(kinds)
            raise LibertyError(f"line {token.line}: expected {wanted}, found {token.text or 'the end'!r}")
        position += 1
        return token

    def body(group):
        while not peek("}") and stream[position].kind != "end":
            key = take("word")
            if peek(":"):
                take("mark", mark=":")
                value = take("word", "string")
                take("mark", mark=";")
                group.simple.append((key.text, value))
                continue
            take("mark", mark="(")
            values = []
            while not peek(")"):
                values.append(take("word", "string").text)
                if not peek(")"):
                    take("mark", mark=",")
            take("mark", mark=")")
            if peek("{"):
                take("mark", mark="{")
                group.groups.append(body(Group(key.text, values, key.line)))
                if stream[position].kind == "end":
                    raise LibertyError(f"line {key.line}: group {key.text} is not closed")
                take("mark", mark="}")
            else:
                take("mark", mark=";")
                group.complex.append((key.text, values))
        return group

    top = body(Group("", [], 1))
    if stream[position].kind != "end":
        raise LibertyError(f"line {stream[position].line}: unexpected {stream[position].text!r}")
    if len(top.groups) != 1 or top.groups[0].kind != "library" or top.simple or top.complex:
        raise LibertyError("the file must hold one library group and nothing else")
    return top.groups[0]
