from plaq.charz.cells import LOGIC, ROM
from plaq.charz.jobs import (
    constraint_problems, side_label, AC_FREQUENCIES, CONSTRAINT_DATA, CONSTRAINT_PC, EARLY_SLEW, ENABLE_FALL_SLEW, LARGEST_LOAD, LOADS, PC_CHARGE_SLEW,
    PC_INDEX, PIN_RAMP, RESIDUAL_LOAD,
)
from plaq.charz.search import pick_constraint, worst
from plaq.charz.session import CharzError
from plaq.charz.waves import ARRIVAL, MIN_QUARTER, fall_ramp, rise_ramp

THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "output_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 20.0, "output_threshold_pct_fall": 20.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
    "slew_lower_threshold_pct_fall": 10.0, "slew_upper_threshold_pct_fall": 30.0,
    "slew_derate_from_library": 1.0,
}



SIDE_STATES = ("every needed side state is searched at the fastest and the slowest point of the table, the table is searched on the "
               "states most restrictive at either, and every other needed state then runs once at each point with its data at the "
               "published value; a state that loses the datum there is searched at that point, and the most restrictive value is published")


def high_time(slew):
    """From the PC rise's 50% point to its fall's 20% point, with a hold quarter of at least 10 ns."""
    ramp = rise_ramp(slew)
    return 0.5 * ramp + max(ramp, MIN_QUARTER) + 0.8 * ramp

def finite(value, where):
    if value is None or value != value or value in (float("inf"), float("-inf")):
        raise CharzError(f"{where}: no figure")
    return value


# the table points at which every needed side state of a constraint is searched: the fastest and the slowest
SCREEN_CONSTRAINTS = ((CONSTRAINT_PC[0], CONSTRAINT_DATA[0]), (CONSTRAINT_PC[-1], CONSTRAINT_DATA[-1]))


def published_setups(result, name):
    arrivals = {}
    for rail in LOGIC[name].rails:
        value, _, _ = pick_constraint(result["cells"].get(name, {}).get(rail, {}))
        arrivals[rail] = max(value, 0.0) if value is not None else 0.0
    return arrivals


def arc_entries(results, kind, name, slew, load):
    """{side state: figures} of a cell's enable or enable_fall runs at one table point, over all its batches."""
    entries, batches = {}, 0
    for key, result in results.items():
        if len(key) == 5 and key[:4] == (kind, name, slew, load):
            batches += 1
            entries.update(result["logic"].get(name, {}) if kind == "enable" else result.get(name, {}))
    if not batches:
        raise CharzError(f"{name}: no {kind} run at {slew} ns and {load} fF")
    return entries


def slowest(entries, output, field, where):
    """(value, side state) of the largest figure among the side states that give this output."""
    pick = worst((label, finite(entry[field], f"{where} at {label}")) for label, entry in entries.items() if entry["output"] == output)
    if pick is None:
        raise CharzError(f"{where}: no side state gives {output}")
    return pick[1], pick[0]


def chosen_constraints(screens, name):
    """{rail: side states} of the most restrictive needed side state of each rail at each screening point.

    Of states that tie, the first is swept. The others run once at every point with their data at the
    published value and are searched where they lose the datum, so a tie needs no sweep of its own.
    """
    chosen = {}
    for screen in screens:
        for rail, entries in screen["cells"].get(name, {}).items():
            value, label, _ = pick_constraint(entries)
            if label is not None and label not in chosen.setdefault(rail, []):
                chosen[rail].append(label)
    return chosen


def limit_at(result, problem):
    """A side state's own limit at a point, or the published value where it was only run at that value."""
    name, rail, datum, previous = problem
    entries = result["cells"].get(name, {}).get(rail, {})
    entry = entries.get(side_label(LOGIC[name], datum, previous), {})
    if "limit" in entry and not entry.get("end"):
        return entry["limit"]
    return pick_constraint(entries)[0] if "held_at" in entry else None


def seeds(kind, near, screens, screen_points, near_point, point, states, before=None, before_point=None):
    """{problem: (seed, spread)} of the side states searched at a point, from their limits at the neighbouring point.

    Where the row holds a point before the neighbour, the seed is extrapolated along the PC transition by
    the slope between the two. Otherwise it is extrapolated along the sum of the PC ramp and the data ramp,
    by the slope of its side state between the two screening points.
    """
    data_ramp = rise_ramp if kind == "setup_rise" else fall_ramp

    def span(slew, data):
        return rise_ramp(slew) + data_ramp(data)

    found = {}
    for problem in states:
        name, rail, datum, previous = problem
        label = side_label(LOGIC[name], datum, previous)
        entries = near["cells"].get(name, {}).get(rail, {})
        entry = entries.get(label, {})
        base = entry.get("limit", pick_constraint(entries)[0] if "held_at" in entry else None)
        if base is None:
            found[problem] = None
            continue

        earlier = limit_at(before, problem) if before is not None else None
        if earlier is not None:
            slope = (base - earlier) / (rise_ramp(near_point[0]) - rise_ramp(before_point[0]))
            change = slope * (rise_ramp(point[0]) - rise_ramp(near_point[0]))
            found[problem] = (base + change, 0.5 * abs(change))
            continue
        # a screening point at the end of its window gives no slope, and the first window is then wider
        change = span(*point) - span(*near_point)
        ends = [screen["cells"][name][rail].get(label, {}) for screen in screens]
        if all("limit" in end and not end.get("end") for end in ends):
            slope = (ends[1]["limit"] - ends[0]["limit"]) / (span(*screen_points[1]) - span(*screen_points[0]))
            found[problem] = (base + slope * change, max(abs(slope * change), 0.25 * abs(change)))
        else:
            found[problem] = (base, 0.5 * abs(change))
    return found


def states_of(entries, labels):
    """(datum, previous) of side states by their labels, in the order first named."""
    found = []
    for label in dict.fromkeys(labels):
        entry = entries[label]
        found.append((tuple(entry["datum"]), tuple(entry["previous"])))
    return found


def grid_table(rows, columns, pick):
    values, sides = [], []
    for row in rows:
        value_row, side_row = [], []
        for column in columns:
            value, side = pick(row, column)
            value_row.append(value)
            side_row.append(side)
        values.append(value_row)
        sides.append(side_row)
    return values, sides


def logic_arcs(name, results):
    arcs = []
    for output in ("Y", "Y_N"):
        def figure(kind, field):
            def pick(slew, load):
                return slowest(arc_entries(results, kind, name, slew, load), output, field, f"{name} {output} {kind} {field} at {slew} ns and {load} fF")
            return grid_table(PC_INDEX, LOADS, pick)

        cell_rise, rise_sides = figure("enable", "delay")
        rise_transition, rise_transition_sides = figure("enable", "transition")
        rise_energy, energy_sides = figure("enable", "energy")
        cell_fall, fall_sides = figure("enable_fall", "delay")
        fall_transition, fall_transition_sides = figure("enable_fall", "transition")
        arcs.append({
            "pin": output, "related": "PC", "type": "three_state_enable",
            "index_1": list(PC_INDEX), "index_2": list(LOADS),
            "cell_rise": cell_rise, "rise_transition": rise_transition, "rise_energy": rise_energy,
            "cell_fall": cell_fall, "fall_transition": fall_transition,
            "side_states": {"cell_rise": rise_sides, "rise_transition": rise_transition_sides, "cell_fall": fall_sides,
                            "fall_transition": fall_transition_sides, "rise_energy": energy_sides},
            "method": {
                "rise_energy": "fJ the PC source gives, less what it takes back, from the start of the wait in which this output rises from the recovered opposite state (a toggle) until PC is back at 0 V after its fall, on the side state with the most energy at the point",
                "cell_rise": f"from the recovered opposite state, so the rising output starts at 0 V; the datum arrives {ARRIVAL:g} ns into a wait of {MIN_QUARTER:g} ns or the PC ramp, whichever is longer, with a {EARLY_SLEW} ns (20-80) edge; delay from PC 50% to output 50%, transition 20-80",
                "cell_fall": f"the falling output is the old high rail at its residual; the rising data rails arrive with a {ENABLE_FALL_SLEW} ns (20-80) edge whose 50% point leads the PC 50% point by the published setup of their pin; delay from PC 50% to output 20%, transition 30-10",
                "side_states": "every datum after every datum of the other output is simulated at every point, and each entry is that of the slowest side state there for its own figure",
            },
        })

        disable, disable_sides = figure("enable", "disable")
        arcs.append({
            "pin": output, "related": "PC", "type": "three_state_disable",
            "index_1": list(PC_INDEX), "index_2": list(LOADS),
            "cell_rise": disable, "cell_fall": [list(row) for row in disable],
            "side_states": {"cell_rise": disable_sides, "cell_fall": disable_sides},
            "method": "index_1 is the PC fall transition (30-10); delay from the PC 20% fall crossing to the old high rail crossing its residual plus 5% of the supply, the residual taken one quarter after PC reaches 0 V; the slowest side state at each point",
        })
    return arcs


def constraint_table(name, rail, results, kind, notes):
    def pick(slew, data):
        entries = results[(kind, name, slew, data)]["cells"].get(name, {}).get(rail, {})
        value, label, note = pick_constraint(entries)
        if note and value is not None:
            notes.append(f"{kind} of {rail} at PC {slew} ns and data {data} ns: {note}")
        return value, label
    return grid_table(CONSTRAINT_PC, CONSTRAINT_DATA, pick)


def skipped_states(name, kind):
    cell = LOGIC[name]
    return [f"{rail} at {side_label(cell, datum, previous)}" for rail, datum, previous in constraint_problems(cell, kind)[1]]


def logic_constraints(name, results):
    cell = LOGIC[name]
    entries = []
    for rail in cell.rails:
        notes = []
        rise, rise_sides = constraint_table(name, rail, results, "setup_rise", notes)
        fall, fall_sides = constraint_table(name, rail, results, "setup_fall", notes)
        steps = {str((slew, data)): results[("setup_rise", name, slew, data)]["steps"] for slew in CONSTRAINT_PC for data in CONSTRAINT_DATA}
        entries.append({
            "pin": rail, "related": "PC", "type": "setup_rising",
            "index_1": list(CONSTRAINT_PC), "index_2": list(CONSTRAINT_DATA),
            "rise_constraint": rise, "fall_constraint": fall,
            "side_states": {"rise_constraint": rise_sides, "fall_constraint": fall_sides},
            "method": {
                "load": LARGEST_LOAD,
                "rise_constraint": "the rail rises with its 50% point at the PC 50% point minus t; the least t that still holds the new datum at mid-hold (correct rail >= 90% of the supply, the other <= 10%); measured value, to be published as max(value, 0)",
                "fall_constraint": "the rail is an old rail falling from the residual with its 20% point at the PC 50% point minus t; the least t that still holds the new datum at mid-hold; measured value",
                "bisection": "at the two screening points over the whole window to 10 ps or 1% of the PC ramp, whichever is larger; elsewhere from a window seeded at the neighbouring point, ending within 2% of the value and never finer than 2 ps",
                "side_states": SIDE_STATES,
                "steps": steps,
                "not_needed": [state for state in skipped_states(name, "setup_rise") if state.startswith(f"{rail} at ")],
            },
            "notes": notes,
        })

        notes = []
        hold, hold_sides = constraint_table(name, rail, results, "hold_fall", notes)
        whole = [[high_time(slew) for _ in CONSTRAINT_DATA] for slew in CONSTRAINT_PC]
        entries.append({
            "pin": rail, "related": "PC", "type": "hold_rising",
            "index_1": list(CONSTRAINT_PC), "index_2": list(CONSTRAINT_DATA),
            "rise_constraint": whole, "fall_constraint": hold,
            "side_states": {"fall_constraint": hold_sides},
            "method": {
                "load": LARGEST_LOAD,
                "fall_constraint": "the datum rail arrives early and falls with its 20% point at the PC 50% point plus t; the least t that still holds the datum at mid-hold, and never less than the PC's 90% point (t = 0.4 R), where the latch would resolve with no tree conducting",
                "side_states": SIDE_STATES,
                "rise_constraint": "not simulated: the whole time PC is high, 0.5 R + Q + 0.8 R with R = index_1 / 0.6 and the hold quarter Q = max(R, 10 ns), from the PC rise 50% point to the PC fall 20% point, because a rail that rises while PC is high flips the slice",
                "not_needed": [state for state in skipped_states(name, "hold_fall") if state.startswith(f"{rail} at ")],
            },
            "notes": notes,
        })
    return entries


def logic_capacitance(name, results):
    cell = LOGIC[name]
    pins = results[("input_capacitance", name)].get(name, {})
    capacitance = {}
    for rail in cell.inputs:
        states = pins[rail]
        rise = sum(state["rise"] for state in states.values()) / len(states)
        fall = sum(state["fall"] for state in states.values()) / len(states)
        capacitance[rail] = {
            "rise": rise, "fall": fall, "value": (rise + fall) / 2,
            "method": f"charge drawn from the pin's source over a {PIN_RAMP} ns 0 to supply ramp (and returned on the fall), over the supply, PC held low, other rails at 0 V, mean over the recovered states after each legal datum",
        }

    charges = {}
    for key, result in results.items():
        if key[:2] == ("pc_charge", name):
            charges.update(result.get(name, {}))
    chosen = worst(charges.items())
    if chosen is None:
        raise CharzError(f"{name}: no PC charge run")
    capacitance["PC"] = {
        "value": chosen[1], "side_state": chosen[0],
        "method": f"charge of one unloaded PC rising edge (index {PC_CHARGE_SLEW} ns) from the recovered opposite state, over the supply, largest over the side states",
    }

    outputs = results[("output_capacitance", name)][name]
    for output in ("Y", "Y_N"):
        chosen = worst((label, entry["value"], entry) for label, entry in outputs[output].items())
        capacitance[output] = {
            "value": chosen[1], "side_state": chosen[0], "spread": chosen[2]["spread"],
            "method": f"AC analysis at the held state: PC at 0 V, the datum holding {output} low through its tree, the other output at the residual, latch pfet off; C = -Im(I)/(2 pi f) at {AC_FREQUENCIES[1]:g} Hz, flat within 2% from {AC_FREQUENCIES[0]:g} to {AC_FREQUENCIES[-1]:g} Hz; largest over the side states",
        }
    return capacitance


def rom_cell(name, results):
    cell = ROM[name]
    table = lambda field: grid_table(PC_INDEX, LOADS, lambda s, c: (finite(results[("enable", name, s, c)]["rom"][name][field], f"{name} {field}"), "WL=1"))[0]
    disable = [[finite(results[("enable", name, s, LOADS[0])]["rom"][name]["disable"], f"{name} disable") for _ in LOADS] for s in PC_INDEX]
    pins = results[("input_capacitance", name)][name]
    capacitance = {
        rail: {
            "rise": pins[rail]["rise"], "fall": pins[rail]["fall"], "value": (pins[rail]["rise"] + pins[rail]["fall"]) / 2,
            "method": f"charge over a {PIN_RAMP} ns 0 to supply ramp, over the supply, WL low and the other rails at 0 V",
        }
        for rail in ("WL", "BL", "BL_N")
    }
    return {
        "capacitance": capacitance,
        "arcs": [
            {
                "pin": cell.driven, "related": "WL", "type": "three_state_enable",
                "index_1": list(PC_INDEX), "index_2": list(LOADS),
                "cell_fall": table("delay"), "fall_transition": table("transition"),
                "method": "the bitline starts at the supply on its load (.ic), WL rises with index_1 (20-80); delay from WL 50% to bitline 20%, transition 30-10",
            },
            {
                "pin": cell.driven, "related": "WL", "type": "three_state_disable",
                "index_1": list(PC_INDEX), "index_2": list(LOADS),
                "cell_rise": disable, "cell_fall": [list(row) for row in disable],
                "method": "bitline held at half the supply by an ideal source; delay from the WL 20% fall crossing (index_1 is the WL fall transition, 30-10) to the bit device's drain current falling below 1% of its on current; the load does not enter, so every column repeats",
            },
        ],
        "constraints": [],
    }


def corner_json(corner, supply, temperature, cells, results):
    residual = results[("residual",)]
    document = {
        "corner": corner, "vdd": supply, "temp": temperature,
        "residual": {"plaq_buf_x1": residual["value"], "method": f"plaq_buf_x1 at {RESIDUAL_LOAD} fF a rail, old high rail in the middle of the next wait, mean of Y ({residual['y']:.4f} V) and Y_N ({residual['y_n']:.4f} V)"},
        "thresholds": THRESHOLDS,
        "grid": {
            "pc_transition": list(PC_INDEX), "load": list(LOADS),
            "constraint_pc_transition": list(CONSTRAINT_PC), "constraint_data_transition": list(CONSTRAINT_DATA),
            "largest_load": LARGEST_LOAD, "units": {"time": "ns", "capacitance": "fF"},
        },
        "cells": {},
    }
    for name in cells:
        if name in LOGIC:
            document["cells"][name] = {
                "capacitance": logic_capacitance(name, results),
                "arcs": logic_arcs(name, results),
                "constraints": logic_constraints(name, results),
            }
        else:
            document["cells"][name] = rom_cell(name, results)
    check_figures(document, corner)
    return document


def check_figures(document, corner):
    def walk(value, path):
        if isinstance(value, dict):
            for key, item in value.items():
                walk(item, f"{path}.{key}")
        elif isinstance(value, list):
            for index, item in enumerate(value):
                walk(item, f"{path}[{index}]")
        elif isinstance(value, float) and (value != value or abs(value) == float("inf")):
            raise CharzError(f"{corner}: {path} is {value}")
    walk(document, corner)
