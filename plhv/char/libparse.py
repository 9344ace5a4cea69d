"""A small Liberty reader: groups, simple and complex attributes."""

import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(
    r'\s+|/\*.*?\*/|//[^\n]*|\\\n|(?P<string>"(?:[^"\\]|\\.)*")|(?P<word>[^\s(){}:;,"]+)|(?P<symbol>[(){}:;,])',
    re.S,
)


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)  # name -> every occurrence's arguments
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.groups if group.kind == kind and (name is None or group.args[:1] == [name])]
        if len(found) != 1:
            raise LibertyError(f"{self.kind}({', '.join(self.args)}): expected one {kind} {name or ''}, found {len(found)}")
        return found[0]

    def values(self):
        """A table's values as rows of floats."""
        found = self.complex.get("values")
        if not found:
            raise LibertyError(f"{self.kind}({', '.join(self.args)}) has no values")
        if len(found) > 1:
            raise LibertyError(f"{self.kind}({', '.join(self.args)}) has values twice")
        rows = found[0]
        try:
            return [[float(item) for item in row.split(",")] for row in rows]
        except ValueError:
            raise LibertyError(f"{self.kind}({', '.join(self.args)}) has a value that is not a number") from None


def tokens(text):
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        if match.group("string") is not None:
            found.append(("value", match.group("string")[1:-1]))
        elif match.group("word") is not None:
            found.append(("value", match.group("word")))
        elif match.group("symbol") is not None:
            found.append(("symbol", match.group("symbol")))
    return found


def parse(text):
    items = tokens(text)
    position = 0

    def expect(symbol):
        nonlocal position
        if position >= len(items) or items[position] != ("symbol", symbol):
            got = items[position][1] if position < len(items) else "end of file"
            raise LibertyError(f"expected '{symbol}', found {got!r}")
        position += 1

    def group_body(group):
        nonlocal position
        while True:
            if position >= len(items):
                raise LibertyError(f"group {group.kind} is not closed")
            if items[position] == ("symbol", "}"):
                position += 1
                return group
            kind, name = items[position]
            if kind != "value":
                raise LibertyError(f"unexpected {name!r} in group {group.kind}")
            position += 1
            if position < len(items) and items[position] == ("symbol", ":"):
                position += 1
                if position >= len(items) or items[position][0] != "value":
                    raise LibertyError(f"attribute {name} has no value")
                group.attributes[name] = items[position][1]
                position += 1
                if position < len(items) and items[position] == ("symbol", ";"):
                    position += 1
                continue
            expect("(")
            args = []
            while position < len(items) and items[position] != ("symbol", ")"):
                if items[position][0] == "value":
                    args.append(items[position][1])
                position += 1
            expect(")")
            if position < len(items) and items[position] == ("symbol", "{"):
                position += 1
                group.groups.append(group_body(Group(name, args)))
            else:
                if position < len(items) and items[position] == ("symbol", ";"):
                    position += 1
                group.complex.setdefault(name, []).append(args)

    if not items or items[0] != ("value", "library"):
        raise LibertyError("not a Liberty file: it does not begin with library")
    position = 1
    expect("(")
    args = []
    while position < len(items) and items[position] != ("symbol", ")"):
        args.append(items[position][1])
        position += 1
    expect(")")
    expect("{")
    library = group_body(Group("library", args))
    if position != len(items):
        raise LibertyError("text after the library group")
    return library


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    try:
        return parse(path.read_text())
    except UnicodeDecodeError:
        raise LibertyError(f"{path}: not a text file") from None
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None
