import argparse
import os
import re
import sys
import tomllib
from dataclasses import dataclass, fields
from decimal import Decimal, InvalidOperation
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "rules" / "plaq_slice.toml"

# sky130 minimum for nfet_01v8 and pfet_01v8
KIT_MIN_WIDTH = 420
KIT_MIN_LENGTH = 150

# templayer grown from the taps, templayer of uncovered diffusion, rule name
REACHES = {
    "lu2": ("ptap_reach", "ptap_missing", "LU.2"),
    "lu3": ("ntap_reach", "ntap_missing", "LU.3"),
}
# templayer of the wells that hold no contacted tap, and its rule name
WELL_TIE = ("nwell_missing_tap", "nwell.4")
# the layers under the band whose coupling to it plaq-balance adds: the GDS layer, Magic's type list and
# plane in the extract section, and the type lists that may carry the layer's own edge fringe to the band
BAND_LAYERS = (
    ("met1", "allm1", "metal1", ("allm1",)),
    ("li1", "allli", "locali", ("allli",)),
    ("poly", "allpolynonres", "active", ("*poly", "allpolynonres")),
    ("diff", "allactivenonfet", "active", ("allactivenonfet",)),
)
BAND_TYPES = {"met2": ("allm2", "metal2")}
# the operations of a templayer that plaq-wells can repeat on GDS shapes
TEMPLAYER_OPS = ("grow", "and", "and-not", "or", "bloat-all")

NUMBER = r"[0-9]+(?:\.[0-9]+)?"


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class SliceRules:
    table: Path
    kit: Path
    grid: int
    site_name: str
    site_width: int
    height: int
    tracks: int
    track_pitch: int
    li1_x_offset: int
    li1_x_pitch: int
    li1_y_offset: int
    li1_y_pitch: int
    pin_rows: tuple[int, int]
    rail_layer: str
    rail_width: int
    band_layer: str
    band_width: int
    band_centres: tuple[int, ...]
    band_nets: tuple[str, ...]
    stub_layer: str
    stub_width: int
    stub_bottom: int
    stub_top: int
    nwell_bottom: int
    implant_split: int
    implant_margin: int
    edge_clearance: int
    device_models: tuple[str, ...]
    device_min_length: int
    device_min_width: int
    boundary: tuple[int, int]
    nwell_min_width: int
    nwell_min_space: int
    met1_min_space: int
    lu2_steps: tuple[int, ...]
    lu3_steps: tuple[int, ...]
    lu2_limit: int
    lu3_limit: int
    # the deck's own construction of the latch-up and well-tie checks: for each templayer
    # that those checks name, directly or through another templayer, (name, sources, steps),
    # where sources are the layers it starts from and each step is (operation, operands)
    well_templayers: tuple
    lu2_missing: str
    lu3_missing: str
    well_tie_missing: str
    well_tie_rule: str
    # the specification's imbalance limit of a true and false pair, in percent of the larger capacitance
    balance_limit: Decimal
    # internal pairs not named X and X_N: (cell, true net, false net)
    balance_internal_pairs: tuple
    # coupling of each layer under the band to the band, from the kit's extract section (nominal):
    # (layer, area aF/um2, band edge over the layer aF/um, layer edge under the band aF/um, line numbers)
    band_coefficients: tuple

    def templayer(self, name):
        """(sources, steps) of a templayer that the wells checks use."""
        for found, sources, steps in self.well_templayers:
            if found == name:
                return sources, steps
        raise KeyError(name)

    @property
    def nwell_height(self):
        return self.height - self.nwell_bottom

    def li1_x(self, i):
        return self.li1_x_offset + i * self.li1_x_pitch

    def li1_y(self, j):
        return self.li1_y_offset + j * self.li1_y_pitch

    def pin_ys(self):
        first, last = self.pin_rows
        return tuple(self.li1_y(j) for j in range(first, last + 1))


class _Table:
    def __init__(self, path):
        self.path = path
        try:
            with open(path, "rb") as handle:
                self.data = tomllib.load(handle)
        except FileNotFoundError:
            raise RuleError(f"rule table {path} does not exist") from None
        except OSError as error:
            raise RuleError(f"rule table {path} cannot be read: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise RuleError(f"{path}: {error}") from None
        self.grid = self.integer("kit", "manufacturing_grid")
        if self.grid <= 0:
            raise RuleError(f"{path}: [kit] manufacturing_grid must be positive, got {self.grid}")

    def value(self, section, key):
        try:
            return self.data[section][key]
        except (KeyError, TypeError):
            raise RuleError(f"{self.path}: [{section}] {key} is missing") from None

    def text(self, section, key):
        value = self.value(section, key)
        if not isinstance(value, str) or not value:
            raise RuleError(f"{self.path}: [{section}] {key} must be a non-empty string, got {value!r}")
        return value

    def texts(self, section, key):
        value = self.value(section, key)
        if not isinstance(value, list) or not value or not all(isinstance(item, str) and item for item in value):
            raise RuleError(f"{self.path}: [{section}] {key} must be a list of strings, got {value!r}")
        return tuple(value)

    def integer(self, section, key):
        value = self.value(section, key)
        if type(value) is not int:
            raise RuleError(f"{self.path}: [{section}] {key} must be an integer, got {value!r}")
        return value

    def integers(self, section, key, count=None):
        value = self.value(section, key)
        if not isinstance(value, list) or not value or any(type(item) is not int for item in value):
            raise RuleError(f"{self.path}: [{section}] {key} must be a list of integers, got {value!r}")
        if count is not None and len(value) != count:
            raise RuleError(f"{self.path}: [{section}] {key} must have {count} entries, got {value!r}")
        return tuple(value)

    def length(self, section, key, positive=True):
        value = self.integer(section, key)
        self._on_grid(section, key, value, positive)
        return value

    def lengths(self, section, key):
        values = self.integers(section, key)
        for value in values:
            self._on_grid(section, key, value, True)
        return values

    def _on_grid(self, section, key, value, positive):
        if value < 0 or (positive and value == 0):
            raise RuleError(f"{self.path}: [{section}] {key} = {value} must be {'positive' if positive else 'zero or more'}")
        if value % self.grid:
            raise RuleError(f"{self.path}: [{section}] {key} = {value} nm is off the {self.grid} nm manufacturing grid")


def _nanometres(text, grid, where):
    try:
        value = Decimal(text) * 1000
    except InvalidOperation:
        raise RuleError(f"{where}: {text!r} is not a number") from None
    if value != value.to_integral_value():
        raise RuleError(f"{where}: {text} um is not a whole number of nanometres")
    value = int(value)
    if value <= 0:
        raise RuleError(f"{where}: {text} um must be positive")
    if value % grid:
        raise RuleError(f"{where}: {text} um is off the {grid} nm manufacturing grid")
    return value


def _read_lines(path, what):
    if not path.is_file():
        raise RuleError(f"{what} {path} is missing")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read().splitlines()


# klayout deck

def call_arguments(line, check):
    """The top-level arguments of the first .check( call on a deck line, or None."""
    start = line.find(f".{check}(")
    if start < 0:
        return None
    depth, current, found = 0, "", []
    for char in line[start + len(check) + 2:]:
        if char == "(":
            depth += 1
        elif char == ")":
            if depth == 0:
                found.append(current.strip())
                return found
            depth -= 1
        elif char == "," and depth == 0:
            found.append(current.strip())
            current = ""
            continue
        current += char
    return None


def drc_value(path, lines, rule, check, grid):
    """A value of a rule of the KLayout deck in nm, and the number of the line it was read from.

    With a check (space, width, enclosing), the value is the one number among the call's top-level
    arguments. Rules checked through a chain of derived layers hold no value on their output line, so
    with no check the value is read from the rule's message, which states it in um. A rule may be output
    on more than one line (the two branches of SRAM_EXCLUDE), and is read only if every line agrees.
    """
    output = re.compile(r"\.output\(\s*[\"']" + re.escape(rule) + r"[\"']")
    hits = [number for number, line in enumerate(lines, 1) if output.search(line) and not line.lstrip().startswith("#")]
    if not hits:
        raise RuleError(f"{path}: rule {rule} not found")

    values = {}
    for number in hits:
        line = lines[number - 1]
        where = f"{path}:{number}"
        if check:
            numbers = [item for item in call_arguments(line, check) or [] if re.fullmatch(NUMBER, item)]
            if len(numbers) != 1:
                raise RuleError(f"{where}: cannot parse the {check} of rule {rule}: {line.strip()}")
            text = numbers[0]
        else:
            found = re.findall(r":\s*(" + NUMBER + r")\s*um\s*[\"']", line)
            if len(found) != 1:
                raise RuleError(f"{where}: cannot parse the value in the message of rule {rule}: {line.strip()}")
            text = found[0]
        values[number] = _nanometres(text, grid, f"{where} ({rule})")

    if len(set(values.values())) > 1:
        listed = ", ".join(f"{value} nm on line {number}" for number, value in values.items())
        raise RuleError(f"{path}: rule {rule} is output with different values ({listed})")
    return values[hits[0]], hits[0]


# magic tech file

def _logical_lines(lines):
    # join backslash continuations, keeping the number of the first line
    joined = []
    pending = None
    for number, line in enumerate(lines, 1):
        text = line.rstrip()
        if pending is not None:
            pending = (pending[0], pending[1] + " " + text.rstrip("\\").strip())
        else:
            pending = (number, text.rstrip("\\").strip())
        if not text.endswith("\\"):
            joined.append(pending)
            pending = None
    if pending is not None:
        joined.append(pending)
    return [(number, text) for number, text in joined if text and not text.startswith("#")]


def _templayer(path, logical, name):
    starts = [index for index, (_, text) in enumerate(logical)
              if text.split()[:2] == ["templayer", name]]
    if not starts:
        raise RuleError(f"{path}: templayer {name} not found")
    if len(starts) > 1:
        numbers = ", ".join(str(logical[index][0]) for index in starts)
        raise RuleError(f"{path}: templayer {name} is defined more than once (lines {numbers})")

    start = starts[0]
    scale = [text for _, text in logical[:start] if text.split()[0] == "scalefactor"]
    if not scale or "nanometers" not in scale[-1].split():
        raise RuleError(f"{path}:{logical[start][0]}: templayer {name} is not in a style scaled in nanometers")

    body = []
    for number, text in logical[start + 1:]:
        words = text.split()
        if words[0] in ("templayer", "layer", "style", "end"):
            break
        body.append((number, words))
    return logical[start][0], body


def _reach_steps(path, logical, name):
    line, body = _templayer(path, logical, name)
    steps = []
    for number, words in body:
        if words[0] == "grow":
            if len(words) != 2 or not re.fullmatch("[0-9]+", words[1]) or int(words[1]) == 0:
                raise RuleError(f"{path}:{number}: cannot parse the grow step of templayer {name}: {' '.join(words)}")
            steps.append(int(words[1]))
        elif words[0] not in ("and", "and-not", "or"):
            # any other operation changes the reach in a way these sums do not cover
            raise RuleError(f"{path}:{number}: unexpected '{words[0]}' in templayer {name}")
    if not steps:
        raise RuleError(f"{path}:{line}: templayer {name} has no grow steps")
    return tuple(steps)


def _templayer_steps(path, logical, name):
    """(sources, steps) of a templayer, each step (operation, operands) with grow sizes in nm."""
    start = [index for index, (_, text) in enumerate(logical) if text.split()[:2] == ["templayer", name]]
    line, body = _templayer(path, logical, name)
    header = logical[start[0]][1].split()
    if len(header) > 3:
        raise RuleError(f"{path}:{line}: cannot parse the head of templayer {name}: {' '.join(header)}")
    sources = tuple(header[2].split(",")) if len(header) == 3 else ()
    steps = []
    for number, words in body:
        operation = words[0]
        if operation not in TEMPLAYER_OPS:
            raise RuleError(f"{path}:{number}: unexpected '{operation}' in templayer {name}")
        if operation == "grow":
            if len(words) != 2 or not re.fullmatch("[0-9]+", words[1]) or int(words[1]) == 0:
                raise RuleError(f"{path}:{number}: cannot parse the grow step of templayer {name}: {' '.join(words)}")
            steps.append((operation, int(words[1])))
        elif operation == "bloat-all":
            if len(words) != 3:
                raise RuleError(f"{path}:{number}: cannot parse the bloat-all step of templayer {name}: {' '.join(words)}")
            steps.append((operation, (tuple(words[1].split(",")), tuple(words[2].split(",")))))
        else:
            if len(words) != 2:
                raise RuleError(f"{path}:{number}: cannot parse the {operation} step of templayer {name}: {' '.join(words)}")
            steps.append((operation, tuple(words[1].split(","))))
    if not sources and not steps:
        raise RuleError(f"{path}:{line}: templayer {name} is empty")
    return sources, tuple(steps)


def _operands(steps):
    for operation, operands in steps:
        if operation == "grow":
            continue
        if operation == "bloat-all":
            yield from operands[0]
            yield from operands[1]
        else:
            yield from operands


def _well_templayers(path, logical, names):
    """The named templayers and every templayer that they name, in the order first named."""
    defined = {text.split()[1] for _, text in logical if text.split()[0] == "templayer" and len(text.split()) > 1}
    found, queue = [], list(names)
    while queue:
        name = queue.pop(0)
        if name in (entry[0] for entry in found):
            continue
        sources, steps = _templayer_steps(path, logical, name)
        found.append((name, sources, steps))
        queue += [layer for layer in (*sources, *_operands(steps)) if layer in defined]
    return tuple(found)


def _check_rule(path, logical, missing, rule):
    """The rule name in the message of 'cifmaxwidth missing', which must be `rule`."""
    hits = [(number, text) for number, text in logical if text.split()[:2] == ["cifmaxwidth", missing]]
    if len(hits) != 1:
        raise RuleError(f"{path}: expected one 'cifmaxwidth {missing}' check, found {len(hits)}")
    number, text = hits[0]
    found = re.search(r'\(([A-Za-z]+\.[0-9.a-z]+)\)\s*"\s*$', text)
    if not found or found.group(1) != rule:
        raise RuleError(f"{path}:{number}: 'cifmaxwidth {missing}' does not name rule {rule}: {text}")
    return rule


def _extract_lines(path, logical):
    """(number, words) of the extract section's lines that hold for the default style and variant."""
    starts = [index for index, (_, text) in enumerate(logical) if text.split() == ["extract"]]
    if len(starts) != 1:
        raise RuleError(f"{path}: expected one extract section, found {len(starts)}")
    found, variants, styles = [], {"()"}, 0
    for number, text in logical[starts[0] + 1:]:
        words = text.split()
        if words == ["end"]:
            break
        if words[0] == "style":
            styles += 1
            if styles > 1:
                break
            variants = {"()"}
        elif words[0] == "variants":
            variants = set(words[1].split(","))
        elif "()" in variants or "*" in variants:
            found.append((number, words))
    if styles == 0:
        raise RuleError(f"{path}: the extract section holds no style")
    return found


def _band_coefficients(path, logical, band_layer):
    if band_layer not in BAND_TYPES:
        raise RuleError(f"no extract coefficients are known for a band on {band_layer}")
    band_types, band_plane = BAND_TYPES[band_layer]
    lines = _extract_lines(path, logical)

    def value(key, optional=False):
        hits = [(number, words[-1]) for number, words in lines if tuple(words[:-1]) == key]
        if not hits and optional:
            return "0", None
        if len(hits) != 1:
            raise RuleError(f"{path}: expected one '{' '.join(key)}' line in the extract section, found {len(hits)}")
        number, text = hits[0]
        try:
            if Decimal(text) < 0:
                raise InvalidOperation
        except InvalidOperation:
            raise RuleError(f"{path}:{number}: cannot parse the coefficient of '{' '.join(key)}': {text}") from None
        return text, number

    found = []
    for layer, types, plane, edge_types in BAND_LAYERS:
        area, area_line = value(("defaultoverlap", band_types, band_plane, types, plane))
        over, over_line = value(("defaultsideoverlap", band_types, band_plane, types, plane))
        under = [value(("defaultsideoverlap", edge, plane, band_types, band_plane), optional=True) for edge in edge_types]
        under = [entry for entry in under if entry[1] is not None] or [("0", None)]
        if len(under) > 1:
            raise RuleError(f"{path}: more than one edge coefficient of {layer} under {band_layer}")
        lines_used = tuple(number for number in (area_line, over_line, under[0][1]) if number is not None)
        found.append((layer, area, over, under[0][0], lines_used))
    return tuple(found)


def _reach_limit(path, logical, reach, missing, rule, grid):
    _, body = _templayer(path, logical, missing)
    if ["and-not", reach] not in [words for _, words in body]:
        raise RuleError(f"{path}: templayer {missing} is not cut by {reach}")

    hits = [(number, text) for number, text in logical if text.split()[:2] == ["cifmaxwidth", missing]]
    if len(hits) != 1:
        raise RuleError(f"{path}: expected one 'cifmaxwidth {missing}' check, found {len(hits)}")
    number, text = hits[0]
    found = re.search(r'"[^"]*<\s*(' + NUMBER + r')\s*um\s*\((LU\.[0-9.]+)\)\s*"', text)
    if not found:
        raise RuleError(f"{path}:{number}: cannot parse the limit and rule name of 'cifmaxwidth {missing}': {text}")
    if found.group(2) != rule:
        raise RuleError(f"{path}:{number}: 'cifmaxwidth {missing}' names rule {found.group(2)}, expected {rule}")
    return _nanometres(found.group(1), grid, f"{path}:{number} ({rule})")


# loader

def _percent(source, section, key):
    value = source.value(section, key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"{source.path}: [{section}] {key} must be a number, got {value!r}")
    percent = Decimal(str(value))
    if not 0 < percent < 100:
        raise RuleError(f"{source.path}: [{section}] {key} must lie between 0 and 100, got {value}")
    return percent


def _pairs(source, section, key):
    found = []
    for text in source.texts(section, key):
        parts = text.split(":")
        if len(parts) != 3 or not all(parts) or parts[1] == parts[2]:
            raise RuleError(f"{source.path}: [{section}] {key} entry {text!r} is not 'cell:true:false'")
        found.append(tuple(parts))
    return tuple(found)


def load(table=None, pdk_root=None):
    table_path = Path(table) if table is not None else TABLE
    source = _Table(table_path)

    grid = source.grid
    kit_name = source.text("kit", "name")
    drc_name = source.text("kit", "drc_deck")
    tech_name = source.text("kit", "magic_tech")

    project = dict(
        table=table_path,
        grid=grid,
        site_name=source.text("site", "name"),
        site_width=source.length("site", "width"),
        height=source.length("site", "height"),
        tracks=source.integer("site", "tracks"),
        track_pitch=source.length("site", "track_pitch"),
        li1_x_offset=source.length("li1_grid", "x_offset", positive=False),
        li1_x_pitch=source.length("li1_grid", "x_pitch"),
        li1_y_offset=source.length("li1_grid", "y_offset", positive=False),
        li1_y_pitch=source.length("li1_grid", "y_pitch"),
        pin_rows=source.integers("li1_grid", "pin_rows", count=2),
        rail_layer=source.text("rails", "layer"),
        rail_width=source.length("rails", "width"),
        band_layer=source.text("band", "layer"),
        band_width=source.length("band", "width"),
        band_centres=source.lengths("band", "centres"),
        band_nets=source.texts("band", "nets"),
        stub_layer=source.text("pc_stub", "layer"),
        stub_width=source.length("pc_stub", "width"),
        stub_bottom=source.length("pc_stub", "bottom", positive=False),
        stub_top=source.length("pc_stub", "top"),
        nwell_bottom=source.length("wells", "nwell_bottom"),
        implant_split=source.length("wells", "implant_split"),
        implant_margin=source.length("wells", "implant_margin"),
        edge_clearance=source.length("li1_grid", "edge_clearance"),
        device_models=source.texts("devices", "models"),
        device_min_length=source.length("devices", "min_length"),
        device_min_width=source.length("devices", "min_width"),
        boundary=source.integers("boundary", "gds", count=2),
        balance_limit=_percent(source, "balance", "limit_percent"),
        balance_internal_pairs=_pairs(source, "balance", "internal_pairs"),
    )

    # kit decks
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's decks cannot be read")
    kit = Path(root) / kit_name
    if not kit.is_dir():
        raise RuleError(f"kit folder {kit} does not exist ([kit] name = {kit_name!r} in {table_path})")
    drc_path = kit / drc_name
    tech_path = kit / tech_name
    drc_lines = _read_lines(drc_path, f"KLayout DRC deck ([kit] drc_deck in {table_path})")
    tech_lines = _logical_lines(_read_lines(tech_path, f"Magic tech file ([kit] magic_tech in {table_path})"))

    kit_values = dict(
        kit=kit,
        nwell_min_width=drc_value(drc_path, drc_lines, "nwell.1", "width", grid)[0],
        nwell_min_space=drc_value(drc_path, drc_lines, "nwell.2a", "space", grid)[0],
        met1_min_space=drc_value(drc_path, drc_lines, "m1.2", "space", grid)[0],
    )
    for key, (reach, missing, rule) in REACHES.items():
        kit_values[f"{key}_steps"] = _reach_steps(tech_path, tech_lines, reach)
        kit_values[f"{key}_limit"] = _reach_limit(tech_path, tech_lines, reach, missing, rule, grid)
        kit_values[f"{key}_missing"] = missing
    kit_values["well_tie_missing"], kit_values["well_tie_rule"] = WELL_TIE
    _check_rule(tech_path, tech_lines, *WELL_TIE)
    kit_values["band_coefficients"] = _band_coefficients(tech_path, tech_lines, project["band_layer"])
    kit_values["well_templayers"] = _well_templayers(
        tech_path, tech_lines, [missing for _, missing, _ in REACHES.values()] + [WELL_TIE[0]])

    rules = SliceRules(**project, **kit_values)
    _enforce(rules, drc_path, tech_path)
    return rules


def _enforce(rules, drc_path, tech_path):
    table = rules.table

    def fail(message):
        raise RuleError(f"{table}: {message}")

    # site and track grid
    if rules.tracks <= 0:
        fail(f"[site] tracks must be positive, got {rules.tracks}")
    if rules.height != rules.tracks * rules.track_pitch:
        fail(f"[site] height {rules.height} is not tracks x track_pitch "
             f"({rules.tracks} x {rules.track_pitch} = {rules.tracks * rules.track_pitch})")
    first, last = rules.pin_rows
    if not 0 <= first <= last < rules.tracks:
        fail(f"[li1_grid] pin_rows {list(rules.pin_rows)} must be rows in order within 0 to {rules.tracks - 1}")
    if rules.li1_x_offset >= rules.site_width:
        fail(f"[li1_grid] x_offset {rules.li1_x_offset} lies outside the site width {rules.site_width}")

    # phase band and stub
    if len(rules.band_nets) != len(rules.band_centres):
        fail(f"[band] has {len(rules.band_centres)} centres but {len(rules.band_nets)} nets")
    for centre in rules.band_centres:
        if 2 * centre - rules.band_width < 0 or 2 * centre + rules.band_width > 2 * rules.height:
            fail(f"[band] track at {centre} with width {rules.band_width} lies outside the site (0 to {rules.height})")
    if not rules.stub_bottom < rules.stub_top <= rules.height:
        fail(f"[pc_stub] bottom {rules.stub_bottom} and top {rules.stub_top} must lie in order within the site")

    # wells against the kit
    if not 0 < rules.nwell_bottom < rules.height:
        fail(f"[wells] nwell_bottom {rules.nwell_bottom} lies outside the site (0 to {rules.height})")
    if not 0 <= rules.implant_margin < rules.implant_split:
        fail(f"[wells] implant_margin {rules.implant_margin} must lie between 0 and implant_split {rules.implant_split}")
    if not 0 <= rules.edge_clearance < rules.height // 2:
        fail(f"[li1_grid] edge_clearance {rules.edge_clearance} must lie between 0 and half the height")
    if rules.implant_split != rules.nwell_bottom:
        fail(f"[wells] implant_split {rules.implant_split} must equal nwell_bottom {rules.nwell_bottom}")
    if rules.nwell_height < rules.nwell_min_width:
        fail(f"slice nwell from {rules.nwell_bottom} to {rules.height} is {rules.nwell_height} nm wide, "
             f"below nwell.1 ({rules.nwell_min_width} nm in {drc_path})")
    if 2 * rules.nwell_bottom < rules.nwell_min_space:
        fail(f"nwell gap between rows mirrored about VGND is {2 * rules.nwell_bottom} nm, "
             f"below nwell.2a ({rules.nwell_min_space} nm in {drc_path})")

    # latch-up reach
    for key, (reach, _, rule) in REACHES.items():
        steps = getattr(rules, f"{key}_steps")
        limit = getattr(rules, f"{key}_limit")
        if sum(steps) > limit:
            raise RuleError(f"{tech_path}: templayer {reach} grows {sum(steps)} nm in total, "
                            f"past the {rule} limit of {limit} nm")

    # devices
    if rules.device_min_width < KIT_MIN_WIDTH:
        fail(f"[devices] min_width {rules.device_min_width} is below the kit minimum of {KIT_MIN_WIDTH}")
    if rules.device_min_length < KIT_MIN_LENGTH:
        fail(f"[devices] min_length {rules.device_min_length} is below the kit minimum of {KIT_MIN_LENGTH}")


# command line

def _steps_text(steps):
    runs = []
    for step in steps:
        if runs and runs[-1][0] == step:
            runs[-1][1] += 1
        else:
            runs.append([step, 1])
    parts = [f"{step} x{count}" if count > 1 else str(step) for step, count in runs]
    return f"{', '.join(parts)} (sum {sum(steps)})"


def _rows(rules):
    kit_sources = {
        "nwell_min_width": "nwell.1",
        "nwell_min_space": "nwell.2a",
        "met1_min_space": "m1.2",
        "lu2_steps": "LU.2 ptap_reach",
        "lu3_steps": "LU.3 ntap_reach",
        "lu2_limit": "LU.2",
        "lu3_limit": "LU.3",
        "lu2_missing": "LU.2",
        "lu3_missing": "LU.3",
        "well_tie_missing": "nwell.4",
        "well_tie_rule": "nwell.4",
    }
    rows = []
    for field in fields(rules):
        value = getattr(rules, field.name)
        if field.name in ("well_templayers", "band_coefficients"):
            continue
        if field.name.endswith("_steps"):
            text = _steps_text(value)
        elif isinstance(value, tuple):
            text = " ".join(map(str, value))
        else:
            text = str(value)
        rows.append((field.name, text, kit_sources.get(field.name, "")))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plaq-rules", description="Print the resolved PLAQ slice rule table (lengths in nm).")
    parser.add_argument("--table", help="rule table (default: rules/plaq_slice.toml of the repository)")
    parser.add_argument("--pdk-root", help="PDK root (default: $PDK_ROOT)")
    options = parser.parse_args(argv)

    try:
        rules = load(table=options.table, pdk_root=options.pdk_root)
    except RuleError as error:
        print(f"plaq-rules: error: {error}", file=sys.stderr)
        return 2

    rows = _rows(rules)
    name_width = max(len(name) for name, _, _ in rows)
    value_width = max(len(text) for _, text, _ in rows)
    for name, text, source in rows:
        print(f"{name:<{name_width}}  {text:<{value_width}}  {source}".rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
