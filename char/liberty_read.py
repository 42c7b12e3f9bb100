"""A reader of Liberty text into nested groups, enough for the files that char writes and for the kit's own."""

import re

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attributes = {}  # simple attributes: name -> text
        self.complex = {}  # complex attributes: name -> list of argument lists
        self.groups = []

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.args}: {len(found)} {kind} groups named {name}")
        return found[0]

    def values(self):
        """The numbers of a table group's values attribute, row by row."""
        rows = self.complex.get("values")
        if not rows:
            raise LibertyError(f"{self.kind} {self.args}: no values")
        try:
            return [[float(v) for v in row.split(",")] for row in rows[0]]
        except ValueError as error:
            raise LibertyError(f"{self.kind} {self.args}: {error}") from None


def tokens(text):
    position = 0
    out = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            raise LibertyError(f"unreadable text at character {position}: {text[position:position + 40]!r}")
        position = match.end()
        comment, string, punct, _, word = match.groups()
        if comment is not None or (string is None and punct is None and word is None):
            continue
        out.append(("string", string[1:-1]) if string is not None else ("punct", punct) if punct is not None else ("word", word))
    return out


def parse(text):
    """The top group of a Liberty file."""
    items = tokens(text)
    position = 0

    def take():
        nonlocal position
        if position >= len(items):
            raise LibertyError("the text ends inside a group")
        position += 1
        return items[position - 1]

    def group_body(group):
        while True:
            kind, value = take()
            if (kind, value) == ("punct", "}"):
                return group
            name = value
            kind, value = take()
            if (kind, value) == ("punct", ":"):
                words = []
                while True:
                    kind, value = take()
                    if (kind, value) == ("punct", ";"):
                        break
                    words.append(value)
                group.attributes[name] = " ".join(words)
            elif (kind, value) == ("punct", "("):
                args = []
                while True:
                    kind, value = take()
                    if (kind, value) == ("punct", ")"):
                        break
                    if (kind, value) != ("punct", ","):
                        args.append(value)
                kind, value = take() if position < len(items) else ("punct", ";")
                if (kind, value) == ("punct", "{"):
                    group.groups.append(group_body(Group(name, args)))
                elif (kind, value) == ("punct", ";"):
                    group.complex.setdefault(name, []).append(args)
                else:
                    raise LibertyError(f"{name}: expected {{ or ; after its arguments, found {value!r}")
            else:
                raise LibertyError(f"{name}: expected : or ( after it, found {value!r}")

    kind, value = take()
    if value != "library":
        raise LibertyError("the text does not begin with a library group")
    if take() != ("punct", "("):
        raise LibertyError("library has no name")
    args = []
    while True:
        kind, value = take()
        if (kind, value) == ("punct", ")"):
            break
        args.append(value)
    if take() != ("punct", "{"):
        raise LibertyError("library has no body")
    return group_body(Group("library", args))
