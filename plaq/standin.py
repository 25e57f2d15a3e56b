import argparse
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import benches, liberty, report
from .cells import BITS, SLICES, STAGES
from .cells.description import Bitline
from .charz.cells import word_line_parameters
from .charz.session import CharzError
from .cpus import cores
from .models import model_lines

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "standin"
LIBRARIES = ROOT / "lib"
CHARZ = ROOT / "build" / "charz"
REPORT = ROOT / "reports" / "standin.md"

# supply (V) and temperature (C)
CORNERS = {"tt": (1.80, 25), "ss": (1.60, 100)}

# the grid point of every table: PC transition and load for delays, PC and data transition for constraints
PC_SLEW = 2.0
LOAD = 10.0
DATA_SLEW = 1.0
LARGEST_LOAD = 30.0

RELATIVE = 0.05
ABSOLUTE = 0.002
ROUNDING = 1e-4

MIN_QUARTER = 10.0
ARRIVAL = 1.0
JUDGE_HIGH = 0.9
JUDGE_LOW = 0.1
RELEASE_MARGIN = 0.05
OFF_SHARE = 0.01
STEPS = 12

DELAY_STEP = 0.01
BISECTION_STEP = 0.05

# the lanes of a part, split into decks of one cell and at most LANES_A_DECK lanes: ngspice evaluates every
# device at every time step, so a deck of many lanes costs each lane the time steps of all the others (a
# plaq_mux2_x1 setup check took 7 s with 64 lanes and 0.4 s with 8, and 7 s with 8 of the 64 driven)
PARTS = {"delays": ("rise", "fall", "enable", "disable"), "setup": ("setup",), "hold": ("hold",)}
LANES_A_DECK = 8

THRESHOLDS = (
    "input_threshold_pct_rise", "output_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
)

FAILURE = re.compile(r"\berror\b|\bfailed\b|\babort|timestep too small|singular matrix|no such vector|not available",
                     re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE | re.MULTILINE)


class StandinError(RuntimeError):
    pass


# thresholds and the characterisation clock

@dataclass(frozen=True)
class Levels:
    rise: float = 0.5
    fall: float = 0.2
    rise_low: float = 0.2
    rise_high: float = 0.8
    fall_low: float = 0.1
    fall_high: float = 0.3

    def rise_ramp(self, slew):
        return slew / (self.rise_high - self.rise_low)

    def fall_ramp(self, slew):
        return slew / (self.fall_high - self.fall_low)


def levels_from(thresholds):
    values = {name: thresholds[name] / 100 for name in THRESHOLDS}
    if values["input_threshold_pct_rise"] != values["output_threshold_pct_rise"] or \
            values["input_threshold_pct_fall"] != values["output_threshold_pct_fall"]:
        raise StandinError("input and output thresholds differ, which this testbench does not model")
    return Levels(values["input_threshold_pct_rise"], values["input_threshold_pct_fall"],
                  values["slew_lower_threshold_pct_rise"], values["slew_upper_threshold_pct_rise"],
                  values["slew_lower_threshold_pct_fall"], values["slew_upper_threshold_pct_fall"])


@dataclass(frozen=True)
class Clock:
    slew: float
    levels: Levels

    @property
    def ramp(self):
        return self.levels.rise_ramp(self.slew)

    @property
    def quarter(self):
        return max(self.ramp, MIN_QUARTER)

    @property
    def period(self):
        return 2 * self.quarter + 2 * self.ramp

    @property
    def release(self):
        # the last fall is timed by the disable arcs, whose index is the falling PC's transition
        return self.levels.fall_ramp(self.slew)

    def rise(self, cycle):
        return cycle * self.period + self.quarter

    def middle(self, cycle):
        return self.rise(cycle) + self.levels.rise * self.ramp

    def mid_hold(self, cycle):
        return self.rise(cycle) + self.ramp + self.quarter / 2

    def fall(self, cycle):
        return self.rise(cycle) + self.ramp + self.quarter

    def low(self):
        return self.fall(1) + self.release

    def high_time(self):
        return (1 - self.levels.rise) * self.ramp + self.quarter + (1 - self.levels.fall) * self.ramp

    def points(self, supply):
        return [(0.0, 0.0), (self.rise(0), 0.0), (self.rise(0) + self.ramp, supply), (self.fall(0), supply),
                (self.fall(0) + self.ramp, 0.0), (self.rise(1), 0.0), (self.rise(1) + self.ramp, supply),
                (self.fall(1), supply), (self.low(), 0.0)]


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6f}n {level:.6f}" for time, level in points) + ")"


def pulse(start_50, end_20, supply, levels, slew=DATA_SLEW):
    """A rail that rises through the rise threshold at start_50 and, if end_20 is given, falls through the fall threshold then."""
    rise = levels.rise_ramp(slew)
    begin = start_50 - levels.rise * rise
    points = [(begin, 0.0), (begin + rise, supply)]
    if end_20 is not None:
        fall = levels.fall_ramp(slew)
        top = end_20 - (1 - levels.fall) * fall
        if top < begin + rise:
            raise StandinError(f"a rail falls at {top:.3f} ns before it has risen at {begin + rise:.3f} ns")
        points += [(top, supply), (top + fall, 0.0)]
    return points


def rail_points(pulses):
    points = [(0.0, 0.0)]
    for segment in pulses:
        if segment[0][0] < points[-1][0]:
            raise StandinError("rail pulses overlap")
        points += segment
    return points if len(points) > 1 else points + [(1.0, 0.0)]


# lanes of the deck

@dataclass(frozen=True)
class Lane:
    kind: str
    cell: str
    datum: tuple = None
    previous: tuple = None
    rail: str = None

    def side(self):
        model = SLICES[self.cell]
        return f"{model.label(self.datum)} after {model.label(self.previous)}"


def lanes():
    found = []
    for name, model in SLICES.items():
        for datum in model.data:
            for previous in model.opposites(datum):
                found.append(Lane("rise", name, datum, previous))
                found.append(Lane("fall", name, datum, previous))
                # a rail that the datum does not need sets no constraint (the characteriser skips it too)
                for rail in sorted(model.needed(datum)):
                    found.append(Lane("setup", name, datum, previous, rail))
                    found.append(Lane("hold", name, datum, previous, rail))
    for name in BITS:
        found.append(Lane("enable", name))
        found.append(Lane("disable", name))
    return found


def pin_of(model, rail):
    """The Liberty pin of a rail's constraints: a bitline stage's rail stands for the bit cell that pulls the other bitline."""
    return model.pulled(rail) if isinstance(model, Bitline) else rail


def rail_of(model, pin):
    return model.pulling(pin) if isinstance(model, Bitline) else pin


def edges(model):
    """The constraint tables of a rail's setup, of its release and of the PC high time; a stage's datum falls."""
    if isinstance(model, Bitline):
        return "fall_constraint", "rise_constraint", "fall_constraint"
    return "rise_constraint", "fall_constraint", "rise_constraint"


def pull_devices(model, prefix, nets, extracted):
    """A bitline stage's bit cells: an nfet of the bit's size on each bitline, gated by the rail that stands for it."""
    if not isinstance(model, Bitline):
        return []
    try:
        junction = word_line_parameters(next(iter(BITS)), extracted)
    except CharzError as error:
        raise StandinError(f"{error} (sizing the bit cells of {model.name})") from None
    return [f"x{prefix}_{rail.lower()}_pull {nets[model.pulled(rail)]} {nets[rail]} 0 0 sky130_fd_pr__nfet_01v8 "
            f"w={model.device_w:g} l=0.15 {junction}" for rail in model.rails]


def part_lanes(part):
    """(prefix, lane) of every lane of a part, numbered over the whole library so that prefixes never repeat."""
    return [(f"l{number}", lane) for number, lane in enumerate(lanes()) if lane.kind in PARTS[part]]


def split_decks(corner, levels, setups, extracted=EXTRACTED, size=LANES_A_DECK):
    """The decks of one corner: each part's lanes by cell, in runs of at most `size` lanes."""
    decks = []
    for part in PARTS:
        by_cell = {}
        for prefix, lane in part_lanes(part):
            by_cell.setdefault(lane.cell, []).append((prefix, lane))
        for cell, items in by_cell.items():
            for start in range(0, len(items), size):
                decks.append(Deck(corner, part, levels, setups, extracted, items[start:start + size],
                                  f"{part}_{cell}_{start // size}"))
    return decks


def ports(name, extracted=EXTRACTED):
    path = Path(extracted) / f"{name}.spice"
    if not path.is_file():
        raise StandinError(f"{path} is missing (run `make library`)")
    match = SUBCKT.search(path.read_text())
    if not match or match.group(1) != name:
        raise StandinError(f"{path}: no .subckt {name}")
    return match.group(2).split()


def instance(name, prefix, nets, extracted):
    words = []
    for port in ports(name, extracted):
        if port in ("VGND", "VNB"):
            words.append("0")
        elif port in ("VPWR", "VPB"):
            words.append("vpwr")
        elif port in nets:
            words.append(nets[port])
        else:
            raise StandinError(f"{name}: port {port} has no net in the testbench")
    return f"x{prefix} " + " ".join(words) + f" {name}"


def clamp(text):
    return f"max(0, min(1, {text}))"


class Deck:
    """One ngspice run: the lanes of one part, by default all of them, else those given as (prefix, lane)."""

    def __init__(self, corner, part, levels, setups, extracted=EXTRACTED, lanes=None, name=None):
        self.corner = corner
        self.part = part
        self.name = name or part
        self.supply, self.temperature = CORNERS[corner]
        self.levels = levels
        self.clock = Clock(PC_SLEW, levels)
        self.setups = setups
        self.extracted = Path(extracted)
        self.lanes = lanes if lanes is not None else part_lanes(part)
        if not self.lanes:
            raise StandinError(f"{corner} {self.name}: a deck with no lanes")
        self.circuit, self.initial, self.saved = [], [], ["pc"]
        self.delays, self.followers, self.bounds = {}, [], {}
        self.judges = []
        for prefix, lane in self.lanes:
            getattr(self, f"add_{lane.kind}")(prefix, lane)

    # times in ns
    @property
    def early(self):
        return self.clock.period + ARRIVAL

    def node(self, prefix, rail):
        return f"{prefix}_{rail.lower()}"

    def slice_lane(self, prefix, lane, load, rails):
        model = SLICES[lane.cell]
        nets = {rail: self.node(prefix, rail) for rail in model.rails + model.outputs}
        nets["PC"] = "pc"
        for rail in model.rails:
            if rail in rails:
                self.circuit += rails[rail]
            else:
                self.circuit.append(f"v{prefix}_{rail.lower()} {nets[rail]} 0 {pwl(rail_points([]))}")
        self.circuit.append(instance(lane.cell, prefix, {key: value for key, value in nets.items() if key in model.ports}, self.extracted))
        self.circuit += pull_devices(model, prefix, nets, self.extracted)
        self.circuit += [f"c{prefix}_{rail.lower()} {nets[rail]} 0 {load:g}f" for rail in model.outputs]

    def before(self, lane, rail):
        # the opposite datum of cycle 0, back to 00 at mid-hold
        if rail in SLICES[lane.cell].high(lane.previous):
            return [pulse(ARRIVAL, self.clock.mid_hold(0), self.supply, self.levels)]
        return []

    def source(self, prefix, rail, pulses):
        return [f"v{prefix}_{rail.lower()} {self.node(prefix, rail)} 0 {pwl(rail_points(pulses))}"]

    def moving(self, prefix, rail, pulses, expression):
        base = f"{self.node(prefix, rail)}_base"
        return [f"v{prefix}_{rail.lower()}_base {base} 0 {pwl(rail_points(pulses))}",
                f"b{prefix}_{rail.lower()} {self.node(prefix, rail)} 0 V = max(v({base}), {self.supply} * {expression})"]

    def add_rise(self, prefix, lane):
        model = SLICES[lane.cell]
        rails = {}
        for rail in model.rails:
            pulses = self.before(lane, rail)
            if rail in model.high(lane.datum):
                pulses.append(pulse(self.early, self.clock.mid_hold(1), self.supply, self.levels))
            rails[rail] = self.source(prefix, rail, pulses)
        self.slice_lane(prefix, lane, LOAD, rails)

        output = self.node(prefix, model.rising(lane.datum))
        self.saved.append(output)
        start = self.clock.rise(1)
        for name, level in (("o50", self.levels.rise), ("o20", self.levels.rise_low), ("o80", self.levels.rise_high)):
            self.delays[f"{prefix}_{name}"] = f"when v({output})={level * self.supply:.6f} rise=1 td={start:.6f}n"
        self.delays[f"{prefix}_rest"] = f"find v({output}) at={self.clock.low() + self.clock.quarter:.6f}n"
        self.followers.append((f"{prefix}_off", f"{prefix}_rest + {RELEASE_MARGIN * self.supply:.6f}", output, self.clock.fall(1)))

    def add_fall(self, prefix, lane):
        model = SLICES[lane.cell]
        rails = {}
        for rail in model.rails:
            pulses = self.before(lane, rail)
            if rail in model.high(lane.datum):
                pulses.append(pulse(self.clock.middle(1) - self.setups[(lane.cell, rail)], None, self.supply, self.levels))
            rails[rail] = self.source(prefix, rail, pulses)
        self.slice_lane(prefix, lane, LOAD, rails)

        output = self.node(prefix, model.falling(lane.datum))
        self.saved.append(output)
        start = self.clock.fall(0) + self.clock.ramp
        for name, level in (("o20", self.levels.fall), ("o30", self.levels.fall_high), ("o10", self.levels.fall_low)):
            self.delays[f"{prefix}_{name}"] = f"when v({output})={level * self.supply:.6f} fall=1 td={start:.6f}n"
        self.delays[f"{prefix}_start"] = f"find v({output}) at={self.clock.rise(1):.6f}n"

    def judge(self, prefix, lane):
        model = SLICES[lane.cell]
        at = self.clock.mid_hold(1)
        self.saved += [self.node(prefix, output) for output in model.outputs]
        self.judges.append((prefix, self.node(prefix, model.rising(lane.datum)), self.node(prefix, model.falling(lane.datum)), at))

    def add_setup(self, prefix, lane):
        model = SLICES[lane.cell]
        rails = {}
        for rail in model.rails:
            pulses = self.before(lane, rail)
            if rail == lane.rail:
                ramp = self.levels.rise_ramp(DATA_SLEW)
                edge = clamp(f"(time - {self.clock.middle(1) * 1e-9:.6e} + v({prefix}_t) * 1e-9) / {ramp * 1e-9:.6e} + {self.levels.rise}")
                rails[rail] = self.moving(prefix, rail, pulses, edge)
                continue
            if rail in model.high(lane.datum):
                pulses.append(pulse(self.early, None, self.supply, self.levels))
            rails[rail] = self.source(prefix, rail, pulses)
        self.slice_lane(prefix, lane, LARGEST_LOAD, rails)

        # from the early arrival of the other rails to an arrival at the judging time
        passing = self.clock.middle(1) - self.early
        failing = self.clock.middle(1) - self.clock.mid_hold(1)
        self.bounds[prefix] = (passing, failing)
        self.circuit.append(f"v{prefix}_t {prefix}_t 0 {passing:.6f}")
        self.judge(prefix, lane)

    def add_hold(self, prefix, lane):
        model = SLICES[lane.cell]
        rails = {}
        for rail in model.rails:
            pulses = self.before(lane, rail)
            if rail == lane.rail:
                rise, fall = self.levels.rise_ramp(DATA_SLEW), self.levels.fall_ramp(DATA_SLEW)
                up = clamp(f"(time - {self.early * 1e-9:.6e}) / {rise * 1e-9:.6e} + {self.levels.rise}")
                down = clamp(f"({self.clock.middle(1) * 1e-9:.6e} + v({prefix}_t) * 1e-9 - time) / {fall * 1e-9:.6e} + {self.levels.fall}")
                rails[rail] = self.moving(prefix, rail, pulses, f"min({up}, {down})")
                continue
            if rail in model.high(lane.datum):
                pulses.append(pulse(self.early, None, self.supply, self.levels))
            rails[rail] = self.source(prefix, rail, pulses)
        self.slice_lane(prefix, lane, LARGEST_LOAD, rails)

        # from a return at the judging time to a return that starts as soon as the rail is up
        passing = self.clock.mid_hold(1) - self.clock.middle(1)
        top = self.early + (1 - self.levels.rise) * self.levels.rise_ramp(DATA_SLEW)
        earliest = top + 0.5 + (1 - self.levels.fall) * self.levels.fall_ramp(DATA_SLEW)
        failing = earliest - self.clock.middle(1)
        self.bounds[prefix] = (passing, failing)
        self.circuit.append(f"v{prefix}_t {prefix}_t 0 {passing:.6f}")
        self.judge(prefix, lane)

    def bit_nets(self, prefix, lane):
        nets = {rail: self.node(prefix, rail) for rail in ("BL", "BL_N", "WL")}
        return nets

    def add_enable(self, prefix, lane):
        # the bitlines start at the supply on their loads
        nets = self.bit_nets(prefix, lane)
        start = 1.0
        ramp = self.levels.rise_ramp(PC_SLEW)
        self.circuit.append(f"v{prefix}_wl {nets['WL']} 0 {pwl([(0.0, 0.0), (start, 0.0), (start + ramp, self.supply)])}")
        self.circuit.append(instance(lane.cell, prefix, nets, self.extracted))
        self.circuit += [f"c{prefix}_{rail.lower()} {nets[rail]} 0 {LOAD:g}f" for rail in ("BL", "BL_N")]
        self.initial += [f"v({nets[rail]})={self.supply}" for rail in ("BL", "BL_N")]

        bitline = nets[BITS[lane.cell].driven]
        self.saved += [nets["WL"], bitline]
        self.delays[f"{prefix}_wl50"] = f"when v({nets['WL']})={self.levels.rise * self.supply:.6f} rise=1"
        for name, level in (("b20", self.levels.fall), ("b30", self.levels.fall_high), ("b10", self.levels.fall_low)):
            self.delays[f"{prefix}_{name}"] = f"when v({bitline})={level * self.supply:.6f} fall=1"

    def add_disable(self, prefix, lane):
        # bitlines held at half the supply, and the bit device's current read through its bitline's source
        nets = self.bit_nets(prefix, lane)
        up, down = 1.0, 6.0
        ramp = self.levels.fall_ramp(PC_SLEW)
        wordline = [(0.0, 0.0), (up, 0.0), (up + 0.1, self.supply), (down, self.supply), (down + ramp, 0.0)]
        self.circuit.append(f"v{prefix}_wl {nets['WL']} 0 {pwl(wordline)}")
        for rail in ("BL", "BL_N"):
            self.circuit.append(f"v{prefix}_{rail.lower()} {nets[rail]} 0 {self.supply / 2:.6f}")
        self.circuit.append(instance(lane.cell, prefix, nets, self.extracted))
        # 1 V a 100 uA of current into the bitline
        self.circuit.append(f"h{prefix} {prefix}_id 0 v{prefix}_{BITS[lane.cell].driven.lower()} -1e4")

        self.saved += [nets["WL"], f"{prefix}_id"]
        self.delays[f"{prefix}_on"] = f"find v({prefix}_id) at={down - 0.1:.6f}n"
        self.delays[f"{prefix}_wl20"] = f"when v({nets['WL']})={self.levels.fall * self.supply:.6f} fall=1 td={down:.6f}n"
        self.followers.append((f"{prefix}_off", f"{prefix}_on * {OFF_SHARE}", f"{prefix}_id", down))

    def text(self):
        clock = self.clock
        lines = [
            f"* plaq stand-in for signoff arcs, {self.part} at {self.corner}",
            "",
            f".param vdd={self.supply:.2f} tc={self.temperature}",
            ".temp {tc}",
            *model_lines(self.corner),
            *[f".include {(self.extracted / f'{name}.spice').resolve()}" for name in dict.fromkeys(lane.cell for _, lane in self.lanes)],
            "",
            "vpwr vpwr 0 {vdd}",
            f"vpc pc 0 {pwl(clock.points(self.supply))}",
            "",
            *self.circuit,
        ]
        if self.initial:
            lines.append(".ic " + " ".join(self.initial))

        control = ["", ".control", "save " + " ".join(f"v({net})" for net in dict.fromkeys(self.saved))]
        if self.part == "delays":
            control += self.delay_control()
        else:
            control += self.bisection_control()
        control += [".endc", "", ".end"]
        return "\n".join(lines + control) + "\n", self.expected()

    def expected(self):
        if self.part == "delays":
            return ["pc50", "pc20", *self.delays, *(name for name, *_ in self.followers)]
        return [f"{prefix}_{name}" for prefix, *_ in self.judges for name in ("pass", "pass_end", "fail_end")]

    def delay_control(self):
        clock = self.clock
        stop = clock.low() + clock.quarter + 0.5
        control = [f"tran {DELAY_STEP / 5}n {stop:.6f}n 0 {DELAY_STEP}n"]
        control.append(f"meas tran pc50 when v(pc)={self.levels.rise * self.supply:.6f} rise=1 td={clock.rise(1):.6f}n")
        control.append(f"meas tran pc20 when v(pc)={self.levels.fall * self.supply:.6f} fall=1 td={clock.fall(1):.6f}n")
        control += [f"meas tran {name} {body}" for name, body in self.delays.items()]
        for name, level, net, after in self.followers:
            control.append(f"let {name}_level = {level}")
            control.append(f"meas tran {name} when v({net})=$&{name}_level fall=1 td={after:.6f}n")
        return control + chunked_print(self.expected(), benches.RESULTS_FILE)

    def bisection_control(self):
        # every lane is bisected at once, each through its own time source
        clock = self.clock
        prefixes = [prefix for prefix, *_ in self.judges]
        control = []
        for prefix in prefixes:
            passing, failing = self.bounds[prefix]
            control += [f"let {prefix}_pass = {passing:.6f}", f"let {prefix}_fail = {failing:.6f}"]
        run = f"tran {BISECTION_STEP / 5}n {clock.mid_hold(1) + 0.05:.6f}n 0 {BISECTION_STEP}n"

        def measure(flag):
            body = [run]
            for prefix, high, low, at in self.judges:
                body += [
                    f"meas tran {prefix}_h find v({high}) at={at:.6f}n",
                    f"meas tran {prefix}_l find v({low}) at={at:.6f}n",
                    f"let {flag.format(prefix=prefix)} = ({prefix}_h ge {JUDGE_HIGH * self.supply:.6f}) & ({prefix}_l le {JUDGE_LOW * self.supply:.6f})",
                ]
            return body

        # both ends of every window first
        for end, flag in (("pass", "{prefix}_at_pass"), ("fail", "{prefix}_at_fail")):
            for prefix in prefixes:
                control.append(f"let {prefix}_{end}_end = 0")
            control += [f"alter v{prefix}_t dc = $&{prefix}_{end}" for prefix in prefixes]
            control += measure(flag)
            control += [f"let {prefix}_{end}_end = {prefix}_at_{end}" for prefix in prefixes]
            control.append("destroy all")

        control.append(f"repeat {STEPS}")
        for prefix in prefixes:
            control += [f"let {prefix}_middle = ({prefix}_pass + {prefix}_fail) / 2", f"alter v{prefix}_t dc = $&{prefix}_middle"]
        control += measure("{prefix}_ok")
        for prefix in prefixes:
            control += [
                f"let {prefix}_pass = {prefix}_ok * {prefix}_middle + (1 - {prefix}_ok) * {prefix}_pass",
                f"let {prefix}_fail = {prefix}_ok * {prefix}_fail + (1 - {prefix}_ok) * {prefix}_middle",
            ]
        control += ["destroy all", "end"]
        return control + chunked_print(self.expected(), benches.RESULTS_FILE)


def chunked_print(names, path, size=60):
    lines = []
    for start in range(0, len(names), size):
        redirect = ">" if start == 0 else ">>"
        lines.append(f"print {' '.join(names[start:start + size])} {redirect} {path}")
    return lines


# Liberty

@dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    def at(self, first, second, where):
        for axis, point, name in ((self.index_1, first, "index_1"), (self.index_2, second, "index_2")):
            if not any(math.isclose(value, point, rel_tol=1e-9) for value in axis):
                raise StandinError(f"{where}: {name} has no point {point:g}")
        row = next(n for n, value in enumerate(self.index_1) if math.isclose(value, first, rel_tol=1e-9))
        column = next(n for n, value in enumerate(self.index_2) if math.isclose(value, second, rel_tol=1e-9))
        return self.values[row][column]


def read_liberty(text, where="Liberty"):
    """({(cell, pin, timing_type, table): Table}, {threshold: value})."""
    tables = {}
    try:
        library = liberty.parse(text, where)
        for cell in library.groups("cell"):
            for pin in cell.groups("pin"):
                for timing in pin.timings():
                    kind = timing.value("timing_type")
                    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint"):
                        if not timing.groups(table):
                            continue
                        key = (cell.name, pin.name, kind, table)
                        if key in tables:
                            raise StandinError(f"{where}: {cell.name} {pin.name} has two {kind} groups")
                        found = timing.table(table)
                        tables[key] = Table(found.index_1, found.index_2, found.values)
        thresholds = {name: library.number(name) for name in THRESHOLDS}
    except liberty.ReadError as error:
        raise StandinError(str(error)) from None
    return tables, thresholds


def required():
    """(cell, pin, timing_type, table) of every table that the stand-in judges and that must be there."""
    keys = []
    for name, model in SLICES.items():
        for output in model.outputs:
            keys += [(name, output, "three_state_enable", table) for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
        setup, release, high = edges(model)
        for rail in model.rails:
            pin = pin_of(model, rail)
            keys += [(name, pin, "setup_rising", setup), (name, pin, "hold_rising", release), (name, pin, "hold_rising", high)]
    for name, bit in BITS.items():
        keys += [(name, bit.driven, "three_state_enable", table) for table in ("cell_fall", "fall_transition")]
    return keys


def disabled_pins():
    return [(name, output) for name, model in SLICES.items() for output in model.outputs] + [(name, bit.driven) for name, bit in BITS.items()]


def disable_keys(tables):
    # a disable arc may carry one edge or both, so every table that is there is judged
    return [(cell, pin, "three_state_disable", table) for cell, pin in disabled_pins()
            for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
            if (cell, pin, "three_state_disable", table) in tables]


def check_tables(tables, where):
    missing = [" ".join(key) for key in required() if key not in tables]
    for cell, pin in disabled_pins():
        if not any((cell, pin, "three_state_disable", table) in tables for table in ("cell_rise", "cell_fall")):
            missing.append(f"{cell} {pin} three_state_disable cell_rise or cell_fall")
    if missing:
        raise StandinError(f"{where}: missing table {', '.join(missing)}")


def measured_setups(document, where):
    found = {}
    try:
        for name, model in SLICES.items():
            for group in document["cells"][name]["constraints"]:
                if group["type"] != "setup_rising":
                    continue
                table = Table(group["index_1"], group["index_2"], group["rise_constraint"])
                value = table.at(PC_SLEW, DATA_SLEW, f"{where}: {name} {group['pin']} setup")
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise StandinError(f"{where}: {name} {group['pin']} setup at ({PC_SLEW:g}, {DATA_SLEW:g}) is {value!r}")
                found[(name, group["pin"])] = float(value)
    except (KeyError, TypeError, IndexError) as error:
        raise StandinError(f"{where}: cannot read the measured setups: {error!r}") from None
    missing = [f"{name} {rail}" for name, model in SLICES.items() for rail in model.rails if (name, rail) not in found]
    if missing:
        raise StandinError(f"{where}: no measured setup of {', '.join(missing)}")
    return found


# simulation

@dataclass(frozen=True)
class Unbounded:
    bound: float


@dataclass
class Simulation:
    corner: str
    folders: dict
    seconds: dict
    figures: dict
    sides: dict
    notes: list
    starts: list


def worst(candidates):
    chosen = None
    for side, value in candidates:
        if chosen is None or value > chosen[1]:
            chosen = (side, value)
    return chosen


def figures_from(runs):
    """{(cell, pin, timing_type, table): ns} and the side state of each, from the raw measurements in seconds
    of each deck, given as (deck, {name: value})."""
    figures, sides, notes, starts, unbounded = {}, {}, [], [], {}
    candidates = {}

    def offer(key, side, value):
        candidates.setdefault(key, []).append((side, value))

    for deck, values, prefix, lane in ((deck, values, prefix, lane) for deck, values in runs for prefix, lane in deck.lanes):
        ns = lambda name, values=values: values[name] * 1e9
        if lane.kind == "rise":
            pin = SLICES[lane.cell].rising(lane.datum)
            offer((lane.cell, pin, "three_state_enable", "cell_rise"), lane.side(), ns(f"{prefix}_o50") - ns("pc50"))
            offer((lane.cell, pin, "three_state_enable", "rise_transition"), lane.side(), ns(f"{prefix}_o80") - ns(f"{prefix}_o20"))
            release = ns(f"{prefix}_off") - ns("pc20")
            offer((lane.cell, pin, "three_state_disable", "cell_rise"), lane.side(), release)
            offer((lane.cell, pin, "three_state_disable", "cell_fall"), lane.side(), release)
        elif lane.kind == "fall":
            pin = SLICES[lane.cell].falling(lane.datum)
            offer((lane.cell, pin, "three_state_enable", "cell_fall"), lane.side(), ns(f"{prefix}_o20") - ns("pc50"))
            offer((lane.cell, pin, "three_state_enable", "fall_transition"), lane.side(), ns(f"{prefix}_o10") - ns(f"{prefix}_o30"))
            start = values[f"{prefix}_start"]
            if start < deck.levels.fall_high * deck.supply:
                raise StandinError(f"{deck.corner} {lane.cell} {pin} at {lane.side()}: the falling output starts at {start:.3f} V, "
                                   "below the upper slew threshold")
            starts.append(start)
        elif lane.kind in ("setup", "hold"):
            passed, bounded = values[f"{prefix}_pass_end"] > 0.5, values[f"{prefix}_fail_end"] > 0.5
            title = f"{deck.corner} {lane.cell} {lane.rail} {lane.kind} at {lane.side()}"
            if not passed:
                raise StandinError(f"{title}: the slice loses the datum even at the passing end of the window "
                                   f"({deck.bounds[prefix][0]:.3f} ns)")
            model = SLICES[lane.cell]
            setup, release, _ = edges(model)
            pin = pin_of(model, lane.rail)
            key = (lane.cell, pin, "setup_rising", setup) if lane.kind == "setup" else (lane.cell, pin, "hold_rising", release)
            candidates.setdefault(key, [])
            if bounded:
                notes.append(f"{title}: no limit, the slice holds the datum at the failing end ({deck.bounds[prefix][1]:.3f} ns)")
                unbounded.setdefault(key, deck.bounds[prefix][1])
                continue
            offer(key, lane.side(), values[f"{prefix}_pass"])
        elif lane.kind == "enable":
            pin = BITS[lane.cell].driven
            offer((lane.cell, pin, "three_state_enable", "cell_fall"), "WL=1", ns(f"{prefix}_b20") - ns(f"{prefix}_wl50"))
            offer((lane.cell, pin, "three_state_enable", "fall_transition"), "WL=1", ns(f"{prefix}_b10") - ns(f"{prefix}_b30"))
        elif lane.kind == "disable":
            pin = BITS[lane.cell].driven
            if values[f"{prefix}_on"] <= 0:
                raise StandinError(f"{deck.corner} {lane.cell}: the bit device carries no current with WL high")
            release = ns(f"{prefix}_off") - ns(f"{prefix}_wl20")
            offer((lane.cell, pin, "three_state_disable", "cell_rise"), "WL=1", release)
            offer((lane.cell, pin, "three_state_disable", "cell_fall"), "WL=1", release)

    for key, found in candidates.items():
        chosen = worst(found)
        if chosen is None:
            figures[key], sides[key] = Unbounded(unbounded[key]), "no side state gives a limit"
        else:
            figures[key], sides[key] = chosen[1], chosen[0]
    return figures, sides, notes, starts


def run_part(deck, runs, executable):
    Path(runs).mkdir(parents=True, exist_ok=True)
    path = Path(runs) / f"standin_{deck.name}_{deck.corner}.sp"
    text, expected = deck.text()
    path.write_text(text)
    try:
        bench = benches.run(path, expected, deck.corner, executable=executable, timeout=1800, runs=runs, narrowed=True)
    except benches.BenchError as error:
        raise StandinError(str(error)) from None
    for line in (bench.folder / "ngspice.log").read_text().splitlines():
        if FAILURE.search(line):
            raise StandinError(f"{bench.folder}: {line.strip()}")
    return bench


def simulate(corner, levels, setups, runs=RUNS, executable="ngspice", extracted=EXTRACTED, pool=None):
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    decks = split_decks(corner, levels, setups, extracted)
    if pool is None:
        with ThreadPoolExecutor(max_workers=min(len(decks), cores())) as own:
            benches_run = list(own.map(lambda deck: run_part(deck, runs, executable), decks))
    else:
        benches_run = [future.result() for future in [pool.submit(run_part, deck, runs, executable) for deck in decks]]
    figures, sides, notes, starts = figures_from([(deck, bench.results) for deck, bench in zip(decks, benches_run)])
    folders = {deck.name: bench.folder for deck, bench in zip(decks, benches_run)}
    seconds = {deck.name: bench.seconds for deck, bench in zip(decks, benches_run)}
    return Simulation(corner, folders, seconds, figures, sides, notes, starts)


# comparison

@dataclass
class Row:
    cell: str
    pin: str
    timing: str
    table: str
    point: str
    reference: float
    value: float
    source: str
    side: str = ""
    bound: float = None

    @property
    def difference(self):
        return None if self.value is None else self.reference - self.value

    @property
    def within(self):
        # with no limit in its window, the slice held at the window's end, which must not lie after the Liberty value
        if self.value is None:
            return self.bound is not None and self.reference >= self.bound
        if self.source == "formula":
            return abs(self.reference - self.value) <= ROUNDING * max(1.0, abs(self.value))
        return within(self.reference, self.value)


def within(reference, simulated, relative=RELATIVE, absolute=ABSOLUTE):
    return abs(reference - simulated) <= max(relative * abs(simulated), absolute)


def compare(tables, setups, figures, sides, levels):
    clock = Clock(PC_SLEW, levels)
    delay_point = f"{PC_SLEW:g} ns, {LOAD:g} fF"
    constraint_point = f"{PC_SLEW:g} ns, {DATA_SLEW:g} ns"
    rows = []
    for key in required() + disable_keys(tables):
        cell, pin, timing, table = key
        where = f"{cell} {pin} {timing} {table}"
        if timing in ("three_state_enable", "three_state_disable"):
            liberty = tables[key].at(PC_SLEW, LOAD * 1e-3, where)
            if timing == "three_state_disable" and table.endswith("transition"):
                rows.append(Row(cell, pin, timing, table, delay_point, liberty, PC_SLEW, "formula"))
                continue
            if key not in figures:
                raise StandinError(f"no simulated figure for {where}")
            rows.append(Row(cell, pin, timing, table, delay_point, liberty, figures[key], "ngspice", sides.get(key, "")))
            continue

        liberty = tables[key].at(PC_SLEW, DATA_SLEW, where)
        model = SLICES[cell]
        high = edges(model)[2]
        if timing == "hold_rising" and table == high:
            rows.append(Row(cell, pin, timing, table, constraint_point, liberty, clock.high_time(), "formula"))
        elif timing == "hold_rising":
            row = Row(cell, pin, timing, table, constraint_point, liberty, None, "ngspice", sides.get(key, ""))
            rows.append(hold_row(row, figures.get(key), clock.ramp * (0.9 - levels.rise)))
        else:
            measured = setups[(cell, rail_of(model, pin))]
            rows.append(limit_row(Row(cell, pin, timing, f"{table} (measured, CORNER.json)", constraint_point, measured, None,
                                      "ngspice", sides.get(key, "")), figures.get(key)))
            rows.append(Row(cell, pin, timing, f"{table} (published)", constraint_point, liberty, max(measured, 0.0), "formula"))
    return rows


def hold_row(row, figure, floor):
    """A falling datum's hold is never published before the PC's 90% point, so a limit below it is judged as that point."""
    limit = figure.bound if isinstance(figure, Unbounded) else figure
    if limit is None or limit >= floor:
        return limit_row(row, figure)
    row.value, row.source = floor, "ngspice, PC 90%"
    return row


def limit_row(row, figure):
    if isinstance(figure, Unbounded):
        row.bound = figure.bound
    else:
        row.value = figure
    return row


def published_setups(tables):
    return {(cell, rail): max(tables[(cell, pin_of(model, rail), "setup_rising", edges(model)[0])].at(
                PC_SLEW, DATA_SLEW, f"{cell} {pin_of(model, rail)} setup"), 0.0)
            for cell, model in SLICES.items() for rail in model.rails}


# report

def number(value):
    return "none" if value is None else f"{value:.4f}"


def simulated(row):
    return f"no limit to {row.bound:.4f}" if row.value is None and row.bound is not None else number(row.value)


def table_lines(rows):
    header = ("cell", "pin", "table", "point", "Liberty", "stand-in", "difference", "within", "from", "side state")
    return report.table(header, [
        (row.cell, row.pin, f"{row.timing} {row.table}", row.point, number(row.reference), simulated(row),
         number(row.difference), "yes" if row.within else "no", row.source, row.side)
        for row in rows
    ])


def write_report(path, command, simulations, results, seconds):
    lines = [
        "# Stand-in for signoff arcs",
        "",
        f"Made by `{command}` on commit {benches.commit()}, in {seconds:.0f} s of wall time. The lanes of each part (delays, setup and hold) "
        f"are split into ngspice runs of one cell and at most {LANES_A_DECK} lanes, run side by side in a pool sized from the CPU affinity, "
        "each on one thread and each loading the models once. signoff arcs cannot re-simulate the slices, so this re-simulation of one grid point "
        "of every table stands in for it.",
        "",
        "The testbenches are generated by plaq/standin.py into build/standin/standin_PART_CELL_N_CORNER.sp, apart from the characteriser. "
        "Every slice lane drives the extracted netlist with the characterisation's PC clock (wait Q, rise R, hold Q, fall R, "
        f"with R the transition over the 20-80% span and Q = max(R, {MIN_QUARTER:g} ns)), two cycles long. Cycle 0 evaluates "
        f"an opposite datum, whose rails rise {ARRIVAL:g} ns into the wait and return to 00 at mid-hold. Cycle 1 evaluates the datum "
        "under test. The last PC fall has the index as its 30-10% transition, because the disable arcs are timed from it. "
        "Every datum and every opposite datum before it is simulated, a setup or hold on each rail that the datum needs "
        "(the description's needed rails, as in the characteriser), and each figure is that of the slowest side state, "
        "or the most restrictive for a constraint. Data edges have a transition of "
        f"{DATA_SLEW:g} ns. Thresholds are read from the Liberty header.",
        "",
        "| table | point and method |",
        "|---|---|",
        f"| three_state_enable cell_rise, rise_transition | {PC_SLEW:g} ns and {LOAD:g} fF on each rail, the datum {ARRIVAL:g} ns into the wait of cycle 1, so the rising output starts at 0 V; PC 50% to output 50%, slew 20-80% |",
        f"| three_state_enable cell_fall, fall_transition | {PC_SLEW:g} ns and {LOAD:g} fF, the old high rail at its residual, each datum rail arriving with its 50% point ahead of the PC 50% point by its published setup; PC 50% to output 20%, slew 30-10% |",
        f"| three_state_disable cell_rise, cell_fall | the Z to 1 lanes at {PC_SLEW:g} ns and {LOAD:g} fF; PC 20% on its fall to the released rail crossing its residual (one quarter after PC reaches 0 V) plus {RELEASE_MARGIN:.0%} of the supply |",
        "| three_state_disable transitions | the index itself, the falling PC's 30-10% transition (formula) |",
        f"| setup_rising rise_constraint | {PC_SLEW:g} ns PC and {DATA_SLEW:g} ns data, {LARGEST_LOAD:g} fF; the least lead of the rail's 50% point before the PC 50% point that leaves the right rail above {JUDGE_HIGH:.0%} and the other below {JUDGE_LOW:.0%} of the supply at mid-hold, by {STEPS} bisection steps. It is compared with the measured setup of the characterisation, and the published value with the larger of that and zero |",
        f"| hold_rising fall_constraint | the same point and judgement; the least delay of the rail's 20% fall point after the PC 50% point |",
        "| hold_rising rise_constraint | the PC high time 0.5 R + Q + 0.8 R from the rise's 50% point to the fall's 20% point (formula) |",
        "| bitline stage | each bitline pulled by an nfet of the ROM bit's size and junctions whose gate is the datum's rail, so the setup_rising fall_constraint is the gate's setup, the hold_rising rise_constraint its release and the hold_rising fall_constraint the PC high time |",
        f"| ROM bit three_state_enable | WL rising with {PC_SLEW:g} ns (20-80%), the bitlines starting at the supply on {LOAD:g} fF; WL 50% to bitline 20%, slew 30-10% |",
        f"| ROM bit three_state_disable | bitlines held at half the supply, WL falling with {PC_SLEW:g} ns (30-10%); WL 20% to the bit device's current falling below {OFF_SHARE:.0%} of its on current |",
        "",
        f"A figure is within tolerance when it lies within {RELATIVE:.0%} or {ABSOLUTE * 1e3:g} ps of the stand-in, whichever is larger. "
        f"A formula row must agree to {ROUNDING:g} of its value, the rounding of the Liberty file. Times are in ns.",
        "",
    ]
    for simulation in simulations:
        rows = results[simulation.corner]
        outside = [row for row in rows if not row.within]
        supply, temperature = CORNERS[simulation.corner]
        lines += [
            f"## {simulation.corner} ({supply:.2f} V, {temperature} C)",
            "",
            "Runs under build/standin: " + ", ".join(
                f"{part} {sum(1 for name in simulation.seconds if name.startswith(part + '_'))} runs "
                f"({sum(value for name, value in simulation.seconds.items() if name.startswith(part + '_')):.0f} s of ngspice time)"
                for part in PARTS) + f". {len(rows) - len(outside)} of {len(rows)} figures are within tolerance.",
            "",
            *table_lines(rows),
            "",
        ]
        if outside:
            lines += ["Outside tolerance: " + ", ".join(f"{row.cell} {row.pin} {row.timing} {row.table}" for row in outside) + ".", ""]
        if simulation.starts:
            lines += [f"The Z to 0 outputs start from {min(simulation.starts):.3f} to {max(simulation.starts):.3f} V at the PC rise.", ""]
        if simulation.notes:
            lines += ["Lanes that set no limit inside their window:", "", *[f"- {note}" for note in simulation.notes], ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def load_corner(corner, libraries, charz):
    library = Path(libraries) / f"plaq_{corner}.lib"
    try:
        text = library.read_text()
    except OSError as error:
        raise StandinError(f"cannot read {library}: {error}") from None
    tables, thresholds = read_liberty(text, str(library))
    check_tables(tables, str(library))
    document = Path(charz) / f"{corner}.json"
    try:
        measured = measured_setups(json.loads(document.read_text()), str(document))
    except (OSError, json.JSONDecodeError) as error:
        raise StandinError(f"cannot read {document}: {error}") from None
    return tables, levels_from(thresholds), measured


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plaq.standin",
                                     description="re-simulate one grid point of every timing table of the slices against the Liberty files")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--lib", type=Path, default=LIBRARIES, help="folder of plaq_CORNER.lib (default: lib)")
    parser.add_argument("--charz", type=Path, default=CHARZ, help="folder of CORNER.json (default: build/charz)")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the decks and runs (default: build/standin)")
    parser.add_argument("--report", type=Path, default=REPORT, help="markdown report (default: reports/standin.md)")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending",
                        help="open items; a figure outside tolerance that a plan:standin row lists does not fail")
    options = parser.parse_args(argv)
    corners = list(dict.fromkeys(options.corners))

    started = time.monotonic()
    try:
        inputs = {corner: load_corner(corner, options.lib, options.charz) for corner in corners}
        # the corners only wait on their decks, which share one pool of ngspice runs
        with ThreadPoolExecutor(max_workers=cores()) as runs, ThreadPoolExecutor(max_workers=len(corners)) as pool:
            futures = {corner: pool.submit(simulate, corner, inputs[corner][1], published_setups(inputs[corner][0]),
                                           options.runs, options.ngspice, EXTRACTED, runs) for corner in corners}
            simulations = [futures[corner].result() for corner in corners]
        results = {}
        for simulation in simulations:
            tables, levels, measured = inputs[simulation.corner]
            results[simulation.corner] = compare(tables, measured, simulation.figures, simulation.sides, levels)
    except StandinError as error:
        print(f"plaq.standin: error: {error}", file=sys.stderr)
        return 2
    seconds = time.monotonic() - started

    for simulation in simulations:
        for name, folder in simulation.folders.items():
            print(f"{simulation.corner} {name}: {simulation.seconds[name]:.0f} s, {benches.relative(folder)}")
        print(f"{'cell':14} {'pin':4} {'table':48} {'point':16} {'Liberty':>9} {'ngspice':>9} {'difference':>10}  within")
        for row in results[simulation.corner]:
            print(f"{row.cell:14} {row.pin:4} {row.timing + ' ' + row.table:48} {row.point:16} {number(row.reference):>9} "
                  f"{simulated(row):>9} {number(row.difference):>10}  {'yes' if row.within else 'NO'}"
                  f"{' (formula)' if row.source == 'formula' else ''}")
        for note in simulation.notes:
            print(f"note: {note}")
    command = "python -m plaq.standin" + (" " + " ".join(argv if argv is not None else sys.argv[1:])).rstrip()
    write_report(options.report, command.strip(), simulations, results, seconds)
    outside = [f"{corner}/{row.cell}/{row.pin}/{row.timing}/{row.table}" for corner, rows in results.items() for row in rows if not row.within]
    total = sum(len(rows) for rows in results.values())
    print(f"{total - len(outside)} of {total} figures within tolerance, {seconds:.0f} s; wrote {benches.relative(options.report)}")
    try:
        listed = listed_misses(options.pending)
    except OSError as error:
        print(f"plaq.standin: error: {options.pending}: {error.strerror}", file=sys.stderr)
        return 2
    unlisted = [key for key in outside if key not in listed]
    stale = sorted(key for key in listed if key.split("/")[0] in corners and key not in outside)
    for key in outside:
        print(f"{'listed in signoff/pending' if key in listed else 'OUTSIDE TOLERANCE'}: {key}")
    for key in stale:
        print(f"plaq.standin: nothing is outside tolerance under the pending row plan:standin:{key}: remove the row")
    return 1 if unlisted or stale else 0


def listed_misses(path):
    """The figures that signoff/pending lists as known misses of the stand-in, as CORNER/CELL/PIN/TIMING/TABLE."""
    keys = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("plan:standin:"):
            keys.add(words[0][len("plan:standin:"):])
    return keys


if __name__ == "__main__":
    sys.exit(main())
