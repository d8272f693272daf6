"""Liberty writer and reader"""

import dataclasses
import re


@dataclasses.dataclass
class Group:
    """A Liberty group: kind (names) { attributes, complex attributes and groups in order }."""

    kind: str
    names: list = dataclasses.field(default_factory=list)
    items: list = dataclasses.field(default_factory=list)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def add(self, key, value):
        self.items.append(("simple", key, value))
        return self

    def add_complex(self, key, *values):
        self.items.append(("complex", key, list(values)))
        return self

    def group(self, kind, *names):
        child = Group(kind, list(names))
        self.items.append(("group", child, None))
        return child

    @property
    def groups(self):
        return [child for form, child, _ in self.items if form == "group"]

    def all(self, kind):
        return [child for child in self.groups if child.kind == kind]

    def first(self, kind, name=None):
        return next((child for child in self.all(kind) if name is None or child.name == name), None)

    def get(self, key, default=None):
        found = [value for form, name, value in self.items if form == "simple" and name == key]
        return found[-1] if found else default

    def complex(self, key):
        return [value for form, name, value in self.items if form == "complex" and name == key]


# Values

QUOTED = re.compile(r'^".*"$')


def number(value):
    return f"{value:.6g}"


def quote(text):
    return f'"{text}"'


def values_text(rows):
    return ", \\\n".join(quote(", ".join(number(value) for value in row)) for row in rows)


def table(parent, kind, template, first_index, second_index, rows):
    """A two-dimensional table group under parent, with its own indices."""
    group = parent.group(kind, template)
    group.add_complex("index_1", quote(", ".join(number(value) for value in first_index)))
    group.add_complex("index_2", quote(", ".join(number(value) for value in second_index)))
    group.add_complex("values", values_text(rows))
    return group


# Writing

def render(group, depth=0):
    pad = "  " * depth
    lines = [f"{pad}{group.kind} ({', '.join(group.names)}) {{"]
    for form, key, value in group.items:
        if form == "simple":
            lines.append(f"{pad}  {key} : {value} ;")
        elif form == "complex":
            lines.append(f"{pad}  {key} ({', '.join(str(part) for part in value)}) ;")
        else:
            lines.append(render(key, depth + 1))
    lines.append(f"{pad}}}")
    return "\n".join(lines)


def text(library, comment):
    return f"/* {comment} */\n{render(library)}\n"


# Reading

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


class LibertyError(Exception):
    """A Liberty file that cannot be read."""


def tokens(source):
    for match in TOKEN.finditer(source):
        word = match.group(0)
        if not word.isspace() and not word.startswith("/*") and word != "\\\n":
            yield word
    if TOKEN.sub("", source).strip():
        raise LibertyError("the file holds characters that Liberty does not allow")


def unquote(word):
    return word[1:-1] if QUOTED.match(word) else word


def parse(source):
    """The top group of a Liberty text."""
    words = list(tokens(source))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(words):
            raise LibertyError("the file ends inside a group")
        word = words[position]
        if expected and word != expected:
            raise LibertyError(f"expected {expected!r} and found {word!r}")
        position += 1
        return word

    def arguments():
        take("(")
        found, current = [], []
        while (word := take()) != ")":
            if word == ",":
                found.append(" ".join(current))
                current = []
            else:
                current.append(unquote(word))
        if current:
            found.append(" ".join(current))
        return found

    def body(group):
        while (word := take()) != "}":
            if position < len(words) and words[position] == ":":
                take(":")
                value = []
                while (part := take()) != ";":
                    value.append(unquote(part))
                group.add(word, " ".join(value))
                continue
            names = arguments()
            after = take()
            if after == "{":
                body(group.group(word, *names))
            elif after == ";":
                group.add_complex(word, *names)
            else:
                raise LibertyError(f"unexpected {after!r} after {word}")

    kind = take()
    names = arguments()
    take("{")
    top = Group(kind, names)
    body(top)
    return top


def read(path):
    with open(path) as stream:
        return parse(stream.read())


def numbers(text):
    return [float(word) for word in re.split(r"[\s,]+", text.strip()) if word]


def read_table(group):
    """(index_1, index_2, rows) of a table group."""
    first = numbers(group.complex("index_1")[0][0])
    second = numbers(group.complex("index_2")[0][0])
    rows = [numbers(row) for row in group.complex("values")[0]]
    return first, second, rows
