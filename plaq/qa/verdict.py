import json
import sys
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

import klayout.db as db

from .. import rules as rule_table
from ..hierarchy import placed_cells, ports, shapes, stray_labels
from ..tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent.parent
VERDICTS = ROOT / "build" / "qa"

PASS, FINDINGS, ERROR = 0, 1, 2


class CannotRun(Exception):
    """The check could not judge its target: a missing or unreadable input, never a pass."""


@dataclass
class Finding:
    rule: str
    cell: str
    layer: str
    box: tuple  # x0, y0, x1, y1 in nm, in the frame of the judged cell or array
    message: str


@dataclass
class Verdict:
    check: str
    target: list = field(default_factory=list)
    rules: dict = field(default_factory=dict)
    findings: list = field(default_factory=list)
    counts: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    error: str = ""

    def find(self, rule, cell, layer, box, message):
        self.findings.append(Finding(rule, cell, layer, tuple(int(value) for value in box), message))

    def count(self, name, amount=1):
        self.counts[name] = self.counts.get(name, 0) + amount

    @property
    def verdict(self):
        if self.error:
            return "error"
        return "fail" if self.findings else "pass"

    @property
    def code(self):
        return {"pass": PASS, "fail": FINDINGS, "error": ERROR}[self.verdict]

    def json(self):
        body = {"check": self.check, "verdict": self.verdict, "target": [str(path) for path in self.target],
                "rules": self.rules, "findings": [asdict(finding) | {"box": list(finding.box)} for finding in self.findings],
                "counts": self.counts, "notes": self.notes}
        if self.error:
            body["error"] = self.error
        return body

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(self.json(), indent=1) + "\n")


def um(value):
    return f"{value / 1000:.3f}"


def print_table(rows, headers, stream=None):
    """A short fixed-width table."""
    stream = stream or sys.stdout
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(str(header)), *(len(row[n]) for row in rows)) for n, header in enumerate(headers)]
    print("  ".join(str(header).ljust(width) for header, width in zip(headers, widths)).rstrip(), file=stream)
    for row in rows:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip(), file=stream)


def load_rules(table=None, pdk_root=None):
    try:
        return rule_table.load(table, pdk_root)
    except rule_table.RuleError as error:
        raise CannotRun(f"rule table: {error}") from None


def kit_deck(rules):
    """(path, lines) of the kit's KLayout DRC deck that the rule table names."""
    try:
        with open(rules.table, "rb") as handle:
            deck = tomllib.load(handle)["kit"]["drc_deck"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CannotRun(f"rule table {rules.table}: cannot read [kit] drc_deck ({error})") from None
    path = rules.kit / deck
    if not path.is_file():
        raise CannotRun(f"KLayout DRC deck {path} is missing")
    return path, path.read_text(encoding="utf-8", errors="replace").splitlines()


def read_gds(path):
    """A layout read in database units of 1 nm."""
    path = Path(path)
    if not path.is_file():
        raise CannotRun(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotRun(f"{path} cannot be read: {str(error).splitlines()[0]}") from None
    if abs(layout.dbu - 0.001) > 1e-12:
        raise CannotRun(f"{path} has a database unit of {layout.dbu} um, not 1 nm")
    return layout


def top_cell(layout, path, name=None):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise CannotRun(f"{path} has no cell {name}")
        return cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise CannotRun(f"{path} has {len(tops)} top cells, not one")
    return tops[0]


def read_slice(path, name, rules):
    """(layout, cell, outline) of a built slice, whose prBoundary spans the slice height from (0, 0)."""
    layout = read_gds(path)
    cell = top_cell(layout, path, name)
    region(layout, cell, "met1")
    return layout, cell, slice_outline(layout, cell, path, rules)


def slice_outline(layout, cell, path, rules):
    # the outline is the top cell's own prBoundary; a placed cell's prBoundary outlines that cell alone
    index = layout.find_layer(*LAYERS[("prBoundary", "boundary")])
    outline = db.Region(cell.shapes(index)).bbox() if index is not None else db.Box()
    if outline.empty() or outline.left != 0 or outline.bottom != 0 or outline.height() != rules.height:
        raise CannotRun(f"{path}: {cell.name} has no prBoundary of the slice height with its origin at (0, 0)")
    return outline


def region(layout, cell, name, purpose="drawing", required=True, skip=(), only=None):
    """The merged shapes of a kit layer in the cell and everything below it, in nm.

    `skip` and `only` leave out the subtrees of some cells or keep nothing else, as in plaq.hierarchy.shapes.
    """
    number, datatype = LAYERS[(name, purpose)]
    index = layout.find_layer(number, datatype)
    if index is None:
        if required:
            raise CannotRun(f"layer {name} ({number}/{datatype}) is missing from {cell.name}")
        return db.Region()
    if only is not None and not only:
        found = db.Region()
    else:
        found = db.Region(shapes(layout, cell, index, skip, only))
    if required and found.is_empty():
        raise CannotRun(f"layer {name} ({number}/{datatype}) holds no shape in {cell.name}")
    return found.merged()


def pin_region(layout, cell, name, kit, placed=False):
    """The merged pin shapes of a layer that belong to the cell, read through every child cell but the library
    cells placed in it. With `placed`, the pin shapes of those placed cells instead."""
    inside = placed_cells(layout, cell, kit)
    if placed:
        return region(layout, cell, name, "pin", required=False, only=inside)
    return region(layout, cell, name, "pin", required=False, skip=inside)


def read_ports(verdict, rule, layout, cell, kit):
    """The port names of a cell, read from its top cell alone, and a finding for each label that lies only in a
    child cell other than a placed library cell."""
    names = ports(layout, cell)
    verdict.counts.setdefault("ports", {})[cell.name] = names
    for text, layer, child, x, y in stray_labels(layout, cell, kit):
        verdict.find(rule, cell.name, layer, (x, y, x, y),
                     f"{layer} label {text} lies only in child cell {child}, so it names no port of {cell.name}; "
                     "port labels are read from the top cell")
    return names


def run(check, judge, out=None):
    """Run judge(verdict), print the outcome, write the verdict, and give the exit code."""
    verdict = Verdict(check)
    try:
        judge(verdict)
    except CannotRun as error:
        verdict.error = str(error)
        print(f"{check}: error: {error}", file=sys.stderr)
    path = Path(out) if out else VERDICTS / f"{check}.json"
    verdict.write(path)
    print(f"{check}: {verdict.verdict}, {len(verdict.findings)} findings; verdict in {path}")
    return verdict.code
