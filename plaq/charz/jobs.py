from dataclasses import dataclass

from plaq.charz import cells as netlists
from plaq.charz.cells import LOGIC, ROM, lane, load, node, previous as opposite, source
from plaq.charz.search import decide, pick_constraint, seeded, steps_for
from plaq.charz.session import CharzError, FAILURE
from plaq.charz.waves import ARRIVAL, Clock, Wave, fall_ramp, rise_ramp

CORNERS = {"tt": (1.80, 25), "ss": (1.60, 100), "ff": (1.95, -40)}

PC_INDEX = (0.1, 0.6, 2.0, 6.0, 10.0)
LOADS = (1.0, 3.0, 10.0, 30.0)
CONSTRAINT_PC = (0.1, 2.0, 10.0)
CONSTRAINT_DATA = (0.1, 1.0, 5.0)
LARGEST_LOAD = 30.0
RESIDUAL_LOAD = 3.0

EARLY_SLEW = 0.5
ENABLE_FALL_SLEW = 1.0
PIN_RAMP = 1.0
PC_CHARGE_SLEW = 2.0
RESIDUAL_SLEW = 6.0
# no looser step held every figure within 1% or 1 ps at all three corners (doc/views.rst)
ENABLE_STEP = 0.05
# an enable run's largest step follows the PC ramp within a cap: a twenty-fifth of it and ENABLE_STEP in the
# Z to 1 runs, whose rising output follows PC, and a fiftieth and FALL_STEP in the Z to 0 runs, whose old
# high rail falls in about 0.1 ns on 1 fF at every PC transition (a twenty-fifth stopped ngspice there with a
# time step too small at PC 0.1 ns). A ROM bit's bitline falls in about 10 ps on 1 fF, so its runs take a
# hundredth (doc/views.rst)
FALL_STEP = 0.02
RISE_SHARE = 25
FALL_SHARE = 50
ROM_SHARE = 100
CONSTRAINT_STEP = 0.1
RESIDUAL_STEP = 0.1
AC_FREQUENCIES = (1e6, 1e7, 1e8)
AC_FLATNESS = 0.02
WAIT_MARGIN = 0.5
PREAMBLE_WAIT = 4.0
PREAMBLE_HOLD = 5.0

QUIET = "[ 0n 0 1n 0 ]"


def pwl(wave):
    return wave if isinstance(wave, str) else wave.pwl()


def flat(level):
    return f"[ 0n {level:.6f} 1n {level:.6f} ]"


# edges

def edge(wave, time, fraction, slew, supply, rising):
    # a straight edge over the whole swing through fraction * supply at time, started from the present level
    level = wave.level
    if rising:
        span = rise_ramp(slew)
        zero = time - span * fraction
        return wave.ramp(zero + span * level / supply, span * (supply - level) / supply, supply)
    span = fall_ramp(slew)
    top = time - span * (1 - fraction)
    return wave.ramp(top + span * (supply - level) / supply, span * level / supply, 0.0)


def release(wave, start, ramp, supply, residual):
    # a rail from a previous slice follows that slice's PC down to its residual, once it has arrived.
    # The previous phase leads by a quarter of the period, so its PC falls a quarter period after this one rises.
    start = max(start, wave.points[-1][0])
    return wave.ramp(start, ramp * (supply - residual) / supply, residual)


@dataclass(frozen=True)
class Constraint:
    kind: str
    rail: str
    slew: float
    time: float = None


def logic_waves(cell, clock, supply, residual, new, constraint=None, arrivals=None, previous=None):
    previous = opposite(cell, new) if previous is None else previous
    before, after = cell.high(previous), cell.high(new)
    period = clock.begin(1)
    waves = {}

    for rail in cell.rails:
        wave = Wave()
        if rail in before:
            edge(wave, ARRIVAL, 0.5, EARLY_SLEW, supply, True)
            release(wave, clock.release(0), clock.ramp, supply, residual)

        kind = constraint.kind if constraint and constraint.rail == rail else None
        if kind == "setup_rise":
            if constraint.time is not None:
                edge(wave, clock.middle(1) - constraint.time, 0.5, constraint.slew, supply, True)
        elif kind == "setup_fall":
            if constraint.time is not None:
                edge(wave, clock.middle(1) - constraint.time, 0.2, constraint.slew, supply, False)
        elif kind == "hold_fall":
            if constraint.time is not None:
                edge(wave, period + ARRIVAL, 0.5, EARLY_SLEW, supply, True)
                edge(wave, clock.middle(1) + constraint.time, 0.2, constraint.slew, supply, False)
        elif rail in after:
            # a rail that arrives at its setup limit stays up through the measurement, since its return would be a hold test
            if arrivals is not None:
                edge(wave, clock.middle(1) - arrivals[rail], 0.5, ENABLE_FALL_SLEW, supply, True)
            else:
                edge(wave, period + ARRIVAL, 0.5, EARLY_SLEW, supply, True)
                release(wave, clock.release(1), clock.ramp, supply, residual)
        elif rail in before:
            edge(wave, period + ARRIVAL, 0.2, EARLY_SLEW, supply, False)
        waves[rail] = wave

    waves["PC"] = clock.wave(supply)
    return waves


def rising_output(cell, datum):
    return "Y" if cell.output(datum) else "Y_N"


def falling_output(cell, datum):
    return "Y_N" if cell.output(datum) else "Y"


# side states

def side_states(cell):
    """(datum, previous) of every datum after every datum that gives the other output."""
    return [(datum, previous) for datum in cell.data for previous in cell.opposites(datum)]


def constraint_problems(cell, kind):
    """(rail, datum, previous) of every side state that sets the constraint, and those that set none.

    A setup or hold of a new rail is set only where the datum needs that rail, so that taking it away
    leaves the falling output with no path to VGND. A setup_fall is that of an old rail, which every
    opposite previous datum leaves, so each is judged.
    """
    problems, skipped = [], []
    for datum in cell.data:
        after = cell.high(datum)
        needed = cell.needed(datum)
        for previous in cell.opposites(datum):
            before = cell.high(previous)
            if kind == "setup_fall":
                problems += [(rail, datum, previous) for rail in cell.rails if rail in before and rail not in after]
                continue
            for rail in cell.rails:
                if rail in after:
                    (problems if rail in needed else skipped).append((rail, datum, previous))
    return problems, skipped


def side_label(cell, datum, previous):
    return f"{cell.label(datum)} after {cell.label(previous)}"


def preamble_clock(pc_slew, **options):
    # the previous datum's cycle is a preamble: its data arrive early, and its hold only has to outlast the PC rise
    return Clock(pc_slew, first_wait=PREAMBLE_WAIT, first_hold=max(rise_ramp(pc_slew), PREAMBLE_HOLD), **options)


def constraint_clock(kind, pc_slew, data_slew):
    span = rise_ramp(data_slew) if kind == "setup_rise" else fall_ramp(data_slew)
    return preamble_clock(pc_slew, quarter_floor=max(10.0, span + 5.0))


def constraint_bounds(kind, clock, data_slew):
    half = clock.ramp / 2
    start = clock.begin(1) + WAIT_MARGIN
    if kind == "setup_rise":
        passing = clock.middle(1) - start - rise_ramp(data_slew) / 2
        failing = -(half + clock.quarter / 2)
    elif kind == "setup_fall":
        passing = clock.middle(1) - start - 0.2 * fall_ramp(data_slew)
        failing = -(half + clock.quarter / 2)
    else:
        passing = half + clock.quarter / 2
        failing = clock.begin(1) + ARRIVAL + rise_ramp(EARLY_SLEW) / 2 + 0.8 * fall_ramp(data_slew) - clock.middle(1)
    return passing, failing, steps_for(passing - failing, resolution(clock))


class Bench:
    def __init__(self, session, corner, cells, lanes, residual=None, held=False):
        self.session = session
        self.corner = corner
        self.cells = cells
        self.lanes = lanes
        self.supply, self.temperature = CORNERS[corner]
        self.residual = residual
        self.sources = netlists.sources(cells, lanes, held)
        self.loads = netlists.loads(cells, lanes)
        self.current = {}

    def execute(self, text):
        lines = self.session.command(text)
        for line in lines:
            if FAILURE.search(line):
                raise CharzError(f"{self.corner}: {line.strip()}")
        return lines

    def set(self, waves, loads):
        commands = []
        for name in self.sources:
            text = pwl(waves.get(name, QUIET))
            if self.current.get(name) != text:
                commands.append(f"alter @{name}[pwl] = {text}")
                self.current[name] = text
        for name in self.loads:
            value = f"{loads.get(name, 1.0):g}f"
            if self.current.get(name) != value:
                commands.append(f"alter {name} = {value}")
                self.current[name] = value
        unknown = set(waves) - set(self.sources) | set(loads) - set(self.loads)
        if unknown:
            raise CharzError(f"no such source or load in the deck: {', '.join(sorted(unknown))}")
        if commands:
            self.execute("\n".join(commands))

    def transient(self, stop, step):
        self.execute(f"tran {step}n {stop:.6f}n 0 {step}n")

    def measure(self, measures, where, legend=None):
        if not measures:
            return {}
        text = "\n".join(f"meas {analysis} {name} {body}" for name, (analysis, body) in measures.items())
        try:
            values = self.session.measure(text, list(measures), f"{self.corner} {where}")
        except CharzError as error:
            # name the cell and side state behind a lane
            named = [f"{prefix} is {text}" for prefix, text in (legend or {}).items() if f"{prefix}_" in str(error)]
            raise CharzError(f"{error}" + (f" ({', '.join(named)})" if named else "")) from None
        return {name: values[name.lower()] for name in measures}

    # helpers for measures
    def when(self, net, level, edge, after):
        return ("tran", f"when v({net})={level:.6f} {edge}=1 td={after:.6f}n")

    def find(self, net, at):
        return ("tran", f"find v({net}) at={at:.6f}n")


def logic_lanes(bench, problems):
    by_cell = {}
    for problem in problems:
        by_cell.setdefault(problem[0], []).append(problem)
    batches = []
    for name, items in by_cell.items():
        count = bench.lanes[name]
        for start in range(0, len(items), count):
            index = start // count
            while len(batches) <= index:
                batches.append([])
            batches[index] += [(lane(LOGIC[name], number), item) for number, item in enumerate(items[start:start + count])]
    return batches


def one_batch(bench, states, what):
    batches = logic_lanes(bench, states)
    if len(batches) > 1:
        raise CharzError(f"{what} jobs need one lane a side state")
    return batches[0] if batches else []


def lane_waves(prefix, waves):
    return {source(prefix, rail): wave for rail, wave in waves.items()}


# residual

def residual(bench):
    cell = LOGIC["plaq_buf_x1"]
    clock = Clock(RESIDUAL_SLEW)
    supply = bench.supply
    waves, loads, measures = {}, {}, {}
    for index, (datum, output) in enumerate((((1,), "Y"), ((0,), "Y_N"))):
        prefix = lane(cell, index)
        rails = {}
        for rail in cell.rails:
            wave = Wave()
            if rail in cell.high(datum):
                edge(wave, ARRIVAL, 0.5, EARLY_SLEW, supply, True)
                wave.ramp(clock.hold(0), clock.ramp, 0.0)
            rails[rail] = wave
        rails["PC"] = clock.wave(supply, cycles=(0,))
        waves.update(lane_waves(prefix, rails))
        loads.update({load(prefix, rail): RESIDUAL_LOAD for rail in ("Y", "Y_N")})
        measures[f"residual_{output.lower()}"] = bench.find(node(prefix, output), clock.period + clock.quarter / 2)
    bench.set(waves, loads)
    bench.transient(clock.period + clock.quarter, RESIDUAL_STEP)
    values = bench.measure(measures, "residual")
    for name, value in values.items():
        if not 0.1 * supply < value < 0.9 * supply:
            raise CharzError(f"{bench.corner}: plaq_buf_x1 {name} is {value:.3f} V, not a floating rail")
    return {"y": values["residual_y"], "y_n": values["residual_y_n"], "value": (values["residual_y"] + values["residual_y_n"]) / 2}


# enable rise, disable and the ROM bits

def enable_step(pc_slew, falling=False):
    """The largest time step of a slice's Z to 1 run, or with falling its Z to 0 run."""
    if falling:
        return min(FALL_STEP, rise_ramp(pc_slew) / FALL_SHARE)
    return min(ENABLE_STEP, rise_ramp(pc_slew) / RISE_SHARE)


def rom_step(pc_slew):
    return min(ENABLE_STEP, rise_ramp(pc_slew) / ROM_SHARE)


def enable(bench, pc_slew, load_ff, states=(), step=None):
    supply, residual_level = bench.supply, bench.residual
    clock = preamble_clock(pc_slew, fall_slew=pc_slew)
    period = clock.begin(1)
    waves, loads, first, labels = {}, {}, {}, {}
    stop = clock.low() + clock.quarter + 0.5

    for prefix, (name, datum, previous) in one_batch(bench, states, "enable"):
        cell = LOGIC[name]
        output = node(prefix, rising_output(cell, datum))
        pc = node(prefix, "PC")
        waves.update(lane_waves(prefix, logic_waves(cell, clock, supply, residual_level, datum, previous=previous)))
        loads.update({load(prefix, rail): load_ff for rail in ("Y", "Y_N")})
        labels[prefix] = (name, datum, previous)
        first[f"{prefix}_pc50"] = bench.when(pc, 0.5 * supply, "rise", period)
        first[f"{prefix}_o50"] = bench.when(output, 0.5 * supply, "rise", period)
        first[f"{prefix}_o20"] = bench.when(output, 0.2 * supply, "rise", period)
        first[f"{prefix}_o80"] = bench.when(output, 0.8 * supply, "rise", period)
        first[f"{prefix}_rest"] = bench.find(output, clock.low() + clock.quarter)
        first[f"{prefix}_pc20"] = bench.when(pc, 0.2 * supply, "fall", clock.fall(1))

    roms = [name for name in bench.cells if name in ROM]
    start_fall = 4.0
    for name in roms:
        cell = ROM[name]
        wordline = edge(Wave(), 1.0 + rise_ramp(pc_slew) / 2, 0.5, pc_slew, supply, True)
        waves[source(cell.prefix, "WL")] = wordline
        loads.update({load(cell.prefix, rail): load_ff for rail in ("BL", "BL_N")})
        bitline = node(cell.prefix, cell.driven)
        first[f"{cell.prefix}_wl50"] = bench.when(node(cell.prefix, "WL"), 0.5 * supply, "rise", 0.0)
        for percent in (30, 20, 10):
            first[f"{cell.prefix}_b{percent}"] = bench.when(bitline, percent / 100 * supply, "fall", 0.0)
        stop = max(stop, 1.0 + rise_ramp(pc_slew) + 12.0)
        if load_ff == LOADS[0]:
            prefix = cell.prefix + "d"
            wordline = edge(Wave(), 1.0 + rise_ramp(0.1) / 2, 0.5, 0.1, supply, True)
            edge(wordline, start_fall + 0.8 * fall_ramp(pc_slew), 0.2, pc_slew, supply, False)
            waves[source(prefix, "WL")] = wordline
            waves[source(prefix, "BL")] = flat(supply / 2)
            waves[source(prefix, "BL_N")] = flat(supply / 2)
            first[f"{prefix}_on"] = ("tran", f"find {netlists.device_current(name)} at={start_fall - 0.1}n")
            first[f"{prefix}_wl20"] = bench.when(node(prefix, "WL"), 0.2 * supply, "fall", start_fall)
            stop = max(stop, start_fall + fall_ramp(pc_slew) + 3.0)

    bench.set(waves, loads)
    bench.transient(stop, step or (rom_step(pc_slew) if roms else enable_step(pc_slew)))
    legend = {prefix: f"{name} {side_label(LOGIC[name], datum, previous)}" for prefix, (name, datum, previous) in labels.items()}
    # the energy that each lane's PC source gives from the wait of the test datum until PC is back at 0 V;
    # the last fall takes the table's 10-30% transition, three times the rise ramp, so it runs past 2 periods
    for prefix in labels:
        bench.session.command(f"let {prefix}_power = -v({node(prefix, 'PC')}) * i({source(prefix, 'PC')})")
        first[f"{prefix}_energy"] = ("tran", f"integ {prefix}_power from={period:.6f}n to={clock.low():.6f}n")
    values = bench.measure(first, f"enable {pc_slew} ns {load_ff} fF", legend)

    second = {}
    for prefix, (name, datum, previous) in labels.items():
        output = node(prefix, rising_output(LOGIC[name], datum))
        second[f"{prefix}_off"] = bench.when(output, values[f"{prefix}_rest"] + 0.05 * supply, "fall", clock.fall(1))
    for name in roms:
        if load_ff == LOADS[0]:
            prefix = ROM[name].prefix + "d"
            on = values[f"{prefix}_on"]
            if on <= 0:
                raise CharzError(f"{bench.corner} {name}: the bit device carries {on:.3g} A with WL high")
            second[f"{prefix}_off"] = ("tran", f"when {netlists.device_current(name)}={0.01 * on:.6g} fall=1 td={start_fall}n")
    values.update(bench.measure(second, f"disable {pc_slew} ns {load_ff} fF", legend))

    results = {"logic": {}, "rom": {}}
    for prefix, (name, datum, previous) in labels.items():
        get = lambda key: values[f"{prefix}_{key}"] * 1e9
        results["logic"].setdefault(name, {})[side_label(LOGIC[name], datum, previous)] = {
            "datum": list(datum), "previous": list(previous),
            "output": rising_output(LOGIC[name], datum),
            "delay": get("o50") - get("pc50"),
            "transition": get("o80") - get("o20"),
            "residual": values[f"{prefix}_rest"],
            "disable": get("off") - get("pc20"),
            "energy": values[f"{prefix}_energy"] * 1e15,
        }
    for name in roms:
        prefix = ROM[name].prefix
        get = lambda key: values[f"{prefix}_{key}"] * 1e9
        entry = {"delay": get("b20") - get("wl50"), "transition": get("b10") - get("b30")}
        if load_ff == LOADS[0]:
            entry["disable"] = values[f"{prefix}d_off"] * 1e9 - values[f"{prefix}d_wl20"] * 1e9
            entry["on_current"] = values[f"{prefix}d_on"]
        results["rom"][name] = entry
    return results


# enable fall, with the datum at its published setup

def enable_fall(bench, pc_slew, load_ff, arrivals, states=(), step=None):
    supply = bench.supply
    clock = preamble_clock(pc_slew)
    waves, loads, measures, labels = {}, {}, {}, {}
    for prefix, (name, datum, previous) in one_batch(bench, states, "enable fall"):
        cell = LOGIC[name]
        output = node(prefix, falling_output(cell, datum))
        waves.update(lane_waves(prefix, logic_waves(cell, clock, supply, bench.residual, datum, arrivals=arrivals[name], previous=previous)))
        loads.update({load(prefix, rail): load_ff for rail in ("Y", "Y_N")})
        labels[prefix] = (name, datum, previous)
        measures[f"{prefix}_pc50"] = bench.when(node(prefix, "PC"), 0.5 * supply, "rise", clock.begin(1))
        for percent in (30, 20, 10):
            measures[f"{prefix}_o{percent}"] = bench.when(output, percent / 100 * supply, "fall", clock.begin(1))
    if not labels:
        return {}
    bench.set(waves, loads)
    bench.transient(clock.mid_hold(1), step or enable_step(pc_slew, falling=True))
    legend = {prefix: f"{name} {side_label(LOGIC[name], datum, previous)}, {falling_output(LOGIC[name], datum)} falling"
              for prefix, (name, datum, previous) in labels.items()}
    values = bench.measure(measures, f"enable fall {pc_slew} ns {load_ff} fF", legend)

    results = {}
    for prefix, (name, datum, previous) in labels.items():
        get = lambda key: values[f"{prefix}_{key}"] * 1e9
        results.setdefault(name, {})[side_label(LOGIC[name], datum, previous)] = {
            "datum": list(datum), "previous": list(previous),
            "output": falling_output(LOGIC[name], datum),
            "delay": get("o20") - get("pc50"),
            "transition": get("o10") - get("o30"),
        }
    return results


# PC charge of one unloaded rising edge

def pc_charge(bench, states=()):
    supply = bench.supply
    clock = Clock(PC_CHARGE_SLEW)
    waves, loads, measures, labels = {}, {}, {}, {}
    for prefix, (name, datum, previous) in one_batch(bench, states, "PC charge"):
        waves.update(lane_waves(prefix, logic_waves(LOGIC[name], clock, supply, bench.residual, datum, previous=previous)))
        loads.update({load(prefix, rail): 0.0 for rail in ("Y", "Y_N")})
        labels[prefix] = (name, datum, previous)
        measures[f"{prefix}_q"] = ("tran", f"integ i({source(prefix, 'PC')}) from={clock.rise(1):.6f}n to={clock.hold(1):.6f}n")
    if not labels:
        return {}
    bench.set(waves, loads)
    bench.transient(clock.hold(1) + 0.5, ENABLE_STEP)
    values = bench.measure(measures, "PC charge")
    results = {}
    for prefix, (name, datum, previous) in labels.items():
        results.setdefault(name, {})[side_label(LOGIC[name], datum, previous)] = -values[f"{prefix}_q"] / supply * 1e15
    return results


# setup and hold by bisection at the largest load

def hold_floor(pc_slew):
    """The earliest published hold: the datum's 20% point at the PC's 90% point, the end of its rise.

    A datum that leaves earlier lets the latch resolve with no tree conducting, from the charge left on
    the internal nodes, so a nominal run decides by the layout's small asymmetries and mismatch flips it.
    """
    return 0.4 * rise_ramp(pc_slew)


class Search:
    """The check of one constraint point: lanes at their data times, verdicts read at mid-hold."""

    def __init__(self, bench, kind, pc_slew, data_slew):
        self.bench, self.kind, self.pc_slew, self.data_slew = bench, kind, pc_slew, data_slew
        self.clock = constraint_clock(kind, pc_slew, data_slew)
        self.passing, self.failing, self.steps = constraint_bounds(kind, self.clock, data_slew)
        if kind == "hold_fall":
            self.failing = max(self.failing, hold_floor(pc_slew))
            self.steps = steps_for(self.passing - self.failing, resolution(self.clock))

    def check(self, items, times):
        bench, supply, clock = self.bench, self.bench.supply, self.clock
        waves, loads, measures = {}, {}, {}
        for (prefix, (name, rail, datum, previous)), time in zip(items, times):
            cell = LOGIC[name]
            rule = Constraint(self.kind, rail, self.data_slew, time)
            waves.update(lane_waves(prefix, logic_waves(cell, clock, supply, bench.residual, datum, rule, previous=previous)))
            loads.update({load(prefix, output): LARGEST_LOAD for output in ("Y", "Y_N")})
            measures[f"{prefix}_y"] = bench.find(node(prefix, "Y"), clock.mid_hold(1))
            measures[f"{prefix}_y_n"] = bench.find(node(prefix, "Y_N"), clock.mid_hold(1))
        bench.set(waves, loads)
        bench.transient(clock.mid_hold(1) + 0.01, CONSTRAINT_STEP)
        values = bench.measure(measures, f"{self.kind} {self.pc_slew} ns {self.data_slew} ns")
        verdicts = []
        for prefix, (name, rail, datum, previous) in items:
            high, low = ("y", "y_n") if LOGIC[name].output(datum) else ("y_n", "y")
            verdicts.append(values[f"{prefix}_{high}"] >= 0.9 * supply and values[f"{prefix}_{low}"] <= 0.1 * supply)
        return verdicts

    def title(self, item):
        prefix, (name, rail, datum, previous) = item
        return (f"{name} {rail} at {side_label(LOGIC[name], datum, previous)} "
                f"({self.kind}, PC {self.pc_slew} ns, data {self.data_slew} ns, {self.bench.corner})")

    def entry(self, problem, entry):
        name, rail, datum, previous = problem
        if self.kind == "hold_fall" and entry.get("end"):
            entry["floor"] = True
        return entry | {"datum": list(datum), "previous": list(previous)}

    def result(self, cells):
        return {"cells": cells, "steps": self.steps, "passing": self.passing, "failing": self.failing, "quarter": self.clock.quarter}


def resolution(clock):
    return max(0.01, 0.01 * clock.ramp)


def constraint(bench, kind, pc_slew, data_slew, problems=()):
    search = Search(bench, kind, pc_slew, data_slew)
    results = {}
    for batch in logic_lanes(bench, list(problems)):
        decided = decide(search.check, batch, search.passing, search.failing, search.steps, search.title, kind == "hold_fall")
        for (prefix, problem), entry in decided.items():
            name, rail, datum, previous = problem
            results.setdefault(name, {}).setdefault(rail, {})[side_label(LOGIC[name], datum, previous)] = search.entry(problem, entry)
    return search.result(results)


def search_resolution(seed):
    # the stand-in's tolerance is 5% or 2 ps, so a seeded search ends within 2% of its value and never finer than 2 ps
    return max(0.002, 0.02 * abs(seed))


def seeded_window(seed, spread):
    half = max(4 * search_resolution(seed), spread)
    return seed + half, seed - half, False


def record(search, results, decided):
    widened = 0
    for (prefix, problem), entry in decided.items():
        name, rail, datum, previous = problem
        widened += entry.pop("widened", 0) > 0
        results.setdefault(name, {}).setdefault(rail, {})[side_label(LOGIC[name], datum, previous)] = search.entry(problem, entry)
    return widened


def constraint_seeded(bench, kind, pc_slew, data_slew, seeds):
    """The limits of side states searched from windows around seeds, {problem: (seed, spread)}.

    A side state without a seed is searched over the whole window.
    """
    search = Search(bench, kind, pc_slew, data_slew)
    results, widened = {}, 0
    for batch in logic_lanes(bench, list(seeds)):
        unseeded = [item for item in batch if seeds[item[1]] is None]
        if unseeded:
            record(search, results, decide(search.check, unseeded, search.passing, search.failing, search.steps, search.title,
                                           kind == "hold_fall"))
        # a seed outside the whole window starts from its nearer end
        windows = {item: seeded_window(min(max(seeds[item[1]][0], search.failing), search.passing), seeds[item[1]][1])
                   for item in batch if seeds[item[1]] is not None}
        if windows:
            widened += record(search, results, seeded(search.check, list(windows), windows, (search.passing, search.failing), search.title,
                                                      search_resolution))
    result = search.result(results)
    result["widened"], result["searches"] = widened, len(seeds)
    return result


def constraint_point(bench, kind, pc_slew, data_slew, swept, problems):
    """The sweep's result at this point, made safe for every other needed side state.

    Each side state that the sweep left out runs once with its data at the published value of its rail.
    A state that loses the datum there is searched at this point, so the most restrictive value is published.
    """
    search = Search(bench, kind, pc_slew, data_slew)
    cells = {name: {rail: dict(entries) for rail, entries in rails.items()} for name, rails in swept["cells"].items()}
    published = {(name, rail): pick_constraint(entries)[0] for name, rails in cells.items() for rail, entries in rails.items()}
    others = [problem for problem in problems
              if side_label(LOGIC[problem[0]], problem[2], problem[3]) not in cells.get(problem[0], {}).get(problem[1], {})
              and published.get((problem[0], problem[1])) is not None]

    failed = []
    for batch in logic_lanes(bench, others):
        times = [published[(problem[0], problem[1])] for _, problem in batch]
        for (prefix, problem), time, passed in zip(batch, times, search.check(batch, times)):
            name, rail, datum, previous = problem
            label = side_label(LOGIC[name], datum, previous)
            if passed:
                cells[name][rail][label] = {"held_at": time, "datum": list(datum), "previous": list(previous)}
            else:
                failed.append(problem)

    # a state that lost the datum at the published value has its limit on the restrictive side of it
    widened = 0
    for batch in logic_lanes(bench, failed):
        windows = {}
        for item in batch:
            value = published[(item[1][0], item[1][1])]
            windows[item] = (value + max(4 * search_resolution(value), 0.05 + 0.1 * abs(value)), value, True)
        decided = seeded(search.check, batch, windows, (search.passing, search.failing), search.title, search_resolution)
        for (prefix, problem), entry in decided.items():
            name, rail, datum, previous = problem
            widened += entry.pop("widened") > 0
            cells[name][rail][side_label(LOGIC[name], datum, previous)] = search.entry(problem, entry) | {"failed_at": published[(name, rail)]}
    result = search.result(cells)
    result["held"], result["searched"] = len(others) - len(failed), len(failed)
    result["searches"] = swept.get("searches", 0) + len(failed)
    result["widened"] = swept.get("widened", 0) + widened
    return result


# capacitances

def input_capacitance(bench):
    supply = bench.supply
    clock = Clock(PC_CHARGE_SLEW)
    start = clock.period + ARRIVAL
    rise_window = (start, start + PIN_RAMP + 1.0)
    fall_window = (start + 4.0, start + 4.0 + PIN_RAMP + 1.0)
    results = {}

    # a bitline stage's rails are the gates of the bit cells, which are no pins of the stage
    problems = [(name, rail, datum) for name in bench.cells if name in LOGIC and LOGIC[name].inputs
                for rail in LOGIC[name].rails for datum in LOGIC[name].data]
    for batch in logic_lanes(bench, problems):
        waves, loads, measures = {}, {}, {}
        for prefix, (name, rail, datum) in batch:
            cell = LOGIC[name]
            rails = {}
            for other in cell.rails:
                wave = Wave()
                if other in cell.high(datum):
                    edge(wave, ARRIVAL, 0.5, EARLY_SLEW, supply, True)
                    wave.ramp(clock.hold(0), clock.ramp, 0.0)
                if other == rail:
                    wave.ramp(rise_window[0], PIN_RAMP, supply).ramp(fall_window[0], PIN_RAMP, 0.0)
                rails[other] = wave
            rails["PC"] = clock.wave(supply, cycles=(0,))
            waves.update(lane_waves(prefix, rails))
            loads.update({load(prefix, output): 0.0 for output in ("Y", "Y_N")})
            current = f"i({source(prefix, rail)})"
            measures[f"{prefix}_rise"] = ("tran", f"integ {current} from={rise_window[0]:.6f}n to={rise_window[1]:.6f}n")
            measures[f"{prefix}_fall"] = ("tran", f"integ {current} from={fall_window[0]:.6f}n to={fall_window[1]:.6f}n")
        bench.set(waves, loads)
        bench.transient(fall_window[1] + 0.5, ENABLE_STEP)
        values = bench.measure(measures, "input capacitance")
        for prefix, (name, rail, datum) in batch:
            results.setdefault(name, {}).setdefault(rail, {})[LOGIC[name].label(datum)] = {
                "rise": -values[f"{prefix}_rise"] / supply * 1e15,
                "fall": values[f"{prefix}_fall"] / supply * 1e15,
            }

    # ROM bits with WL low, each rail swung in turn with the others at 0 V
    waves, measures, order = {}, {}, ("WL", "BL", "BL_N")
    for name in bench.cells:
        if name not in ROM:
            continue
        prefix = ROM[name].prefix + "d"
        for number, rail in enumerate(order):
            begin = 2.0 + 6.0 * number
            waves[source(prefix, rail)] = Wave().ramp(begin, PIN_RAMP, supply).ramp(begin + 3.0, PIN_RAMP, 0.0)
            current = f"i({source(prefix, rail)})"
            measures[f"{prefix}_{rail.lower()}_rise"] = ("tran", f"integ {current} from={begin}n to={begin + PIN_RAMP + 1.0}n")
            measures[f"{prefix}_{rail.lower()}_fall"] = ("tran", f"integ {current} from={begin + 3.0}n to={begin + 4.0 + PIN_RAMP}n")
    if measures:
        bench.set(waves, {})
        bench.transient(2.0 + 6.0 * len(order) + 1.0, ENABLE_STEP)
        values = bench.measure(measures, "ROM capacitance")
        for name in bench.cells:
            if name in ROM:
                prefix = ROM[name].prefix + "d"
                results[name] = {rail: {
                    "rise": -values[f"{prefix}_{rail.lower()}_rise"] / supply * 1e15,
                    "fall": values[f"{prefix}_{rail.lower()}_fall"] / supply * 1e15,
                } for rail in order}
    return results


def output_capacitance(bench):
    supply = bench.supply
    results = {}
    names = [name for name in bench.cells if name in LOGIC]
    for output in ("Y", "Y_N"):
        other = "Y_N" if output == "Y" else "Y"
        settings = {name: [datum for datum in LOGIC[name].data if rising_output(LOGIC[name], datum) == other] for name in names}
        for index in range(max(len(data) for data in settings.values())):
            waves, commands, measures, active = {}, [], {}, []
            for name in names:
                cell, prefix = LOGIC[name], LOGIC[name].prefix + "ac"
                if index >= len(settings[name]):
                    continue
                datum = settings[name][index]
                active.append((name, datum))
                for rail in cell.rails:
                    waves[source(prefix, rail)] = flat(supply if rail in cell.high(datum) else 0.0)
                waves[source(prefix, "PC")] = QUIET
                commands += [
                    f"alter @{source(prefix, output)}[dc] = 0", f"alter @{source(prefix, output)}[acmag] = 1",
                    f"alter @{source(prefix, other)}[dc] = {bench.residual:.6f}", f"alter @{source(prefix, other)}[acmag] = 0",
                    f"let {prefix}_c = -imag(i({source(prefix, output)}))",
                ]
                for number, frequency in enumerate(AC_FREQUENCIES):
                    measures[f"{prefix}_f{number}"] = ("ac", f"find {prefix}_c at={frequency:g}")
            for name in names:
                if not any(item[0] == name for item in active):
                    prefix = LOGIC[name].prefix + "ac"
                    commands += [f"alter @{source(prefix, rail)}[acmag] = 0" for rail in ("Y", "Y_N")]
            bench.set(waves, {})
            bench.execute("\n".join(command for command in commands if not command.startswith("let")))
            bench.execute(f"ac dec 1 {AC_FREQUENCIES[0]:g} {AC_FREQUENCIES[-1]:g}")
            bench.execute("\n".join(command for command in commands if command.startswith("let")))
            values = bench.measure(measures, f"{output} AC")
            for name, datum in active:
                prefix = LOGIC[name].prefix + "ac"
                figures = [values[f"{prefix}_f{number}"] / (6.283185307179586 * frequency) * 1e15 for number, frequency in enumerate(AC_FREQUENCIES)]
                middle = figures[1]
                if middle <= 0 or max(abs(figure - middle) for figure in figures) > AC_FLATNESS * middle:
                    raise CharzError(f"{bench.corner} {name} {output}: the AC capacitance is not flat ({', '.join(f'{f:.3f}' for f in figures)} fF)")
                results.setdefault(name, {}).setdefault(output, {})[LOGIC[name].label(datum)] = {
                    "value": middle, "spread": [min(figures), max(figures)],
                }
    return results
