"""The parts of a Liberty file that the logic's XSPICE view needs: units, pin loads and delay tables."""

import bisect
import dataclasses
import re

TOKEN = re.compile(r'\\[ \t]*\r?\n|\s+|/\*.*?\*/|"(?:[^"\\\n]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.DOTALL)
TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12, "100ps": 1e-10, "10ps": 1e-11, "1us": 1e-6}
CAP_UNITS = {"pf": 1e-12, "ff": 1e-15, "nf": 1e-9}


class LibertyError(Exception):
    pass


@dataclasses.dataclass
class Group:
    """One Liberty group: `kind (args) { attributes, complex attributes and groups }`."""

    kind: str
    args: list
    attributes: dict = dataclasses.field(default_factory=dict)
    complex: dict = dataclasses.field(default_factory=dict)
    groups: list = dataclasses.field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        found = [group for group in self.children(kind) if group.args == [name]]
        if len(found) != 1:
            raise LibertyError(f"{len(found)} {kind} groups named {name} in {self.kind} {' '.join(self.args)}")
        return found[0]

    def number(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.kind} {' '.join(self.args)} has no {name}")
        return to_number(self.attributes[name], name)


def to_number(text, what):
    try:
        return float(text)
    except ValueError:
        raise LibertyError(f"{what} is not a number: {text!r}") from None


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"unreadable text on line {line}: {text[position:position + 20]!r}")
        word = match.group(0)
        position = match.end()
        if word[0].isspace() or word.startswith("/*") or word[0] == "\\":
            continue
        yield word


def unquote(word):
    return word[1:-1] if word.startswith('"') else word


def parse(text):
    """The outermost group of a Liberty text (the library, or one cell of an excerpt)."""
    words = list(tokens(text))
    stack, top, index = [], None, 0

    def take(expected=None):
        nonlocal index
        if index >= len(words):
            raise LibertyError("the text ends inside a group" if stack else "the text is empty")
        word = words[index]
        index += 1
        if expected and word != expected:
            raise LibertyError(f"{expected!r} expected, {word!r} found")
        return word

    while index < len(words):
        name = take()
        if name == "}":
            if not stack:
                raise LibertyError("a '}' closes no group")
            stack.pop()
            continue
        if top is not None and not stack:
            raise LibertyError(f"{name!r} after the end of the outermost group")
        if not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise LibertyError(f"a statement starts with {name!r}")
        separator = take()
        if separator == ":":
            value = take()
            if value in "(){}:;,":
                raise LibertyError(f"attribute {name} has no value")
            take(";")
            if not stack:
                raise LibertyError(f"attribute {name} outside any group")
            stack[-1].attributes[name] = unquote(value)
        elif separator == "(":
            args = []
            while (word := take()) != ")":
                if word == ",":
                    continue
                if word in "{}:;(":
                    raise LibertyError(f"{name}(...) holds {word!r}")
                args.append(unquote(word))
            after = words[index] if index < len(words) else ";"
            if after == "{":
                take("{")
                group = Group(name, args)
                if stack:
                    stack[-1].groups.append(group)
                elif top is None:
                    top = group
                stack.append(group)
            else:
                take(";")
                if not stack:
                    raise LibertyError(f"{name}(...) outside any group")
                stack[-1].complex.setdefault(name, []).append(args)
        else:
            raise LibertyError(f"{name} is followed by {separator!r}, not ':' or '('")
    if stack:
        raise LibertyError(f"the text ends inside {stack[-1].kind} {' '.join(stack[-1].args)}")
    if top is None:
        raise LibertyError("the text holds no group")
    return top


def cell_text(text, name):
    """The text of one cell group, found by matching its braces, without parsing the rest of a large library."""
    match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text, re.MULTILINE)
    if not match:
        raise LibertyError(f"no cell {name}")
    depth, position = 0, match.end() - 1
    for brace in re.finditer(r"[{}]|/\*.*?\*/|\"(?:[^\"\\\n]|\\.)*\"", text[position:], re.DOTALL):
        if brace.group(0) == "{":
            depth += 1
        elif brace.group(0) == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():position + brace.end()]
    raise LibertyError(f"cell {name} is not closed")


def header_text(text):
    """The library group up to its first cell, closed, for its units and thresholds."""
    match = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    return (text[:match.start()] if match else text.rstrip().rstrip("}")) + "\n}\n"


@dataclasses.dataclass
class Table:
    """A delay or transition table in seconds, by input transition (s) and output load (F)."""

    transitions: list
    loads: list
    values: list

    def lookup(self, transition, load):
        """Bilinear in both indices, extrapolated from the last two points outside them."""

        def bracket(axis, value):
            if len(axis) == 1:
                return 0, 0, 0.0
            high = min(max(bisect.bisect_right(axis, value), 1), len(axis) - 1)
            low = high - 1
            return low, high, (value - axis[low]) / (axis[high] - axis[low])

        i0, i1, u = bracket(self.transitions, transition)
        j0, j1, v = bracket(self.loads, load)
        rows = self.values
        top = rows[i0][j0] + v * (rows[i0][j1] - rows[i0][j0])
        bottom = rows[i1][j0] + v * (rows[i1][j1] - rows[i1][j0])
        return top + u * (bottom - top)


@dataclasses.dataclass
class Library:
    header: Group
    text: str
    time: float
    capacitance: float
    slew_low: float
    slew_high: float
    cells: dict = dataclasses.field(default_factory=dict)

    def cell(self, name):
        if name not in self.cells:
            group = parse(cell_text(self.text, name))
            if group.kind != "cell" or group.args != [name]:
                raise LibertyError(f"the group found for {name} is {group.kind} {group.args}")
            self.cells[name] = group
        return self.cells[name]

    def pin(self, cell, pin):
        return self.cell(cell).child("pin", pin)

    def capacitance_of(self, cell, pin):
        return self.pin(cell, pin).number("capacitance") * self.capacitance

    def arcs(self, cell, pin):
        """The timing groups of an output pin, by related pin."""
        return self.pin(cell, pin).children("timing")

    def table(self, timing, name):
        found = timing.children(name)
        if len(found) != 1:
            raise LibertyError(f"{len(found)} {name} tables in the arc from {timing.attributes.get('related_pin')}")
        return self.to_table(found[0])

    def to_table(self, group):
        template = self._template(group.args[0]) if group.args else None
        index_1 = self._index(group, template, "index_1", "variable_1")
        index_2 = self._index(group, template, "index_2", "variable_2")
        rows = [numbers([row], "values") for row in one(group, "values")]
        if index_1 is None or len(rows) != len(index_1):
            raise LibertyError(f"{group.kind}: {len(rows)} rows of values for index_1 of {len(index_1 or [])}")
        width = len(index_2) if index_2 is not None else 1
        if any(len(row) != width for row in rows):
            raise LibertyError(f"{group.kind}: a row of values is not {width} long")
        variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2")) if template else (None, None)
        if variables[0] and "transition" not in variables[0]:
            raise LibertyError(f"{group.kind}: the first index is {variables[0]}, not the input transition")
        if variables[1] and "capacitance" not in variables[1]:
            raise LibertyError(f"{group.kind}: the second index is {variables[1]}, not the output load")
        for axis in (index_1, index_2 or [0.0]):
            if any(b <= a for a, b in zip(axis, axis[1:])):
                raise LibertyError(f"{group.kind}: an index does not rise")
        return Table([value * self.time for value in index_1],
                     [value * self.capacitance for value in (index_2 or [0.0])],
                     [[value * self.time for value in row] for row in rows])

    def _template(self, name):
        found = [group for group in self.header.children("lu_table_template") if group.args == [name]]
        return found[0] if found else None

    def _index(self, group, template, name, variable):
        if name in group.complex:
            return numbers(one(group, name), name)
        if template is not None and name in template.complex:
            return numbers(one(template, name), name)
        return None


def one(group, name):
    found = group.complex.get(name, [])
    if len(found) != 1:
        raise LibertyError(f"{group.kind} has {len(found)} {name}(...)")
    return found[0]


def numbers(args, what):
    values = []
    for arg in args:
        values += [to_number(part, what) for part in arg.split(",") if part.strip()]
    if not values:
        raise LibertyError(f"{what} is empty")
    return values


def unit(text, table, what):
    key = text.replace(" ", "").lower()
    if key not in table:
        raise LibertyError(f"{what} {text!r} is not one this reader knows")
    return table[key]


def read(text):
    """A library whose cells are parsed when first asked for."""
    header = parse(header_text(text))
    if header.kind != "library":
        raise LibertyError(f"the text starts with {header.kind}, not library")
    time = unit(header.attributes.get("time_unit", ""), TIME_UNITS, "time_unit")
    cap_args = one(header, "capacitive_load_unit")
    if len(cap_args) != 2:
        raise LibertyError("capacitive_load_unit needs a number and a unit")
    capacitance = to_number(cap_args[0], "capacitive_load_unit") * unit(cap_args[1], CAP_UNITS, "capacitive_load_unit")
    lows = {header.number(f"slew_lower_threshold_pct_{edge}") for edge in ("rise", "fall")}
    highs = {header.number(f"slew_upper_threshold_pct_{edge}") for edge in ("rise", "fall")}
    if len(lows) != 1 or len(highs) != 1:
        raise LibertyError("rising and falling slew thresholds differ")
    for edge in ("rise", "fall"):
        for kind in ("input", "output"):
            if header.number(f"{kind}_threshold_pct_{edge}") != 50:
                raise LibertyError(f"{kind}_threshold_pct_{edge} is not 50%")
    low, high = lows.pop() / 100, highs.pop() / 100
    if not 0 <= low < high <= 1:
        raise LibertyError("the slew thresholds are not a range within 0 to 100%")
    return Library(header, text, time, capacitance, low, high)
