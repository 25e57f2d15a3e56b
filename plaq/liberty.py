import math
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, parse_multi_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import EscapedString

# groups that are labelled by their name
NAMED = ("library", "cell", "pin", "bus", "bundle")


class ReadError(Exception):
    pass


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    def nearest(self, first, second):
        """The entry nearest to (first, second) by the table's own indices."""
        row = min(range(len(self.index_1)), key=lambda n: abs(self.index_1[n] - first))
        column = min(range(len(self.index_2)), key=lambda n: abs(self.index_2[n] - second))
        return self.values[row][column]


def unquoted(value):
    if isinstance(value, list):
        return [unquoted(item) for item in value]
    return value.value if isinstance(value, EscapedString) else value


def numbers(text, where):
    try:
        found = [float(word) for word in str(text).split(",")]
    except ValueError:
        raise ReadError(f"{where}: {text!r} is not a list of numbers") from None
    if not all(math.isfinite(value) for value in found):
        raise ReadError(f"{where}: {text!r} holds a number that is not finite")
    return found


class Group:
    """A group of a Liberty file, and where it is for messages."""

    def __init__(self, group, where):
        self.raw, self.where = group, where

    @property
    def name(self):
        return str(unquoted(self.raw.args[0])) if self.raw.args else ""

    def groups(self, kind, name=None):
        found = []
        for group in self.raw.groups:
            if group.group_name != kind or (name is not None and (not group.args or unquoted(group.args[0]) != name)):
                continue
            if kind == "timing":
                label = " ".join(str(unquoted(value)) for value in group.get_attributes("timing_type")) or kind
            else:
                label = str(unquoted(group.args[0])) if kind in NAMED and group.args else kind
            found.append(Group(group, f"{self.where}{':' if self.raw.group_name == 'library' else ''} {label}"))
        return found

    def group(self, kind, name=None):
        found = self.groups(kind, name)
        what = f"{kind} {name}" if name is not None else kind
        if len(found) != 1:
            raise ReadError(f"{self.where}: no {what}" if not found else f"{self.where}: {len(found)} {what} groups, not one")
        return found[0]

    def timings(self, kind=None, related=None):
        """The timing groups of a pin, by timing_type and related pin."""
        return [timing for timing in self.groups("timing")
                if (kind is None or timing.value("timing_type") == kind) and (related is None or timing.value("related_pin") == related)]

    def timing(self, kind, related=None):
        found = self.timings(kind, related)
        if len(found) != 1:
            raise ReadError(f"{self.where}: {len(found)} {kind} timing groups, not one")
        return found[0]

    def value(self, name):
        """The attribute's value without quotes."""
        found = self.raw.get_attributes(name)
        if len(found) != 1:
            raise ReadError(f"{self.where}: no {name}" if not found else f"{self.where}: {len(found)} {name} attributes, not one")
        return unquoted(found[0])

    def number(self, name):
        value = self.value(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReadError(f"{self.where}: {name} is {value!r}, not a number")
        return float(value)

    def rows(self, name):
        """A complex attribute of quoted lists of numbers, one list a string."""
        found = self.value(name)
        return [numbers(line, f"{self.where} {name}") for line in (found if isinstance(found, list) else [found])]

    def table(self, kind):
        """The one `kind` table of the group, its values checked against its indices."""
        group = self.group(kind)
        index_1, index_2 = ([value for line in group.rows(name) for value in line] if group.raw.get_attributes(name) else []
                            for name in ("index_1", "index_2"))
        values = group.rows("values")
        # a scalar table holds one value
        size = (len(index_1), len(index_2)) if index_2 else (1, len(index_1) or 1)
        if len(values) != size[0] or any(len(line) != size[1] for line in values):
            raise ReadError(f"{group.where}: values are not {size[0]} by {size[1]}")
        return Table(index_1, index_2, values)

    def drop(self, *kinds):
        """Leave out the subgroups of these kinds."""
        self.raw.groups = [group for group in self.raw.groups if group.group_name not in kinds]

    def text(self):
        """The group written out by liberty-parser."""
        return str(self.raw) + "\n"


def parse(text, source="Liberty"):
    """The library group of a Liberty text; source names it in messages."""
    if not text.strip():
        raise ReadError(f"{source}: the text is empty")
    try:
        found = parse_multi_liberty(text)
    except ExceptionWithLineNum as error:
        line, cause = error.line_num + 1, error.e
        if isinstance(cause, UnexpectedEndOfFile) or (isinstance(cause, UnexpectedToken) and cause.actual is None):
            raise ReadError(f"{source}: the text ends at line {len(text.splitlines())} with a group or statement not closed") from None
        if isinstance(cause, UnexpectedToken):
            expected, actual = ("".join(part) if isinstance(part, list) else part for part in (cause.expected, cause.actual))
            raise ReadError(f"{source}: line {line}: expected {expected}, found {actual!r}") from None
        raise ReadError(f"{source}: line {line} cannot be read: {cause!r}") from None
    if len(found) != 1 or found[0].group_name != "library":
        raise ReadError(f"{source}: expected one library group, found {', '.join(group.group_name for group in found)}")
    return Group(found[0], source)


def read(path):
    """The library group of a Liberty file."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReadError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    return parse(text, str(path))
