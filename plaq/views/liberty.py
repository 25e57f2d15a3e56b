import argparse
import json
import math
import sys
from pathlib import Path

from .. import lef
from ..cells import BITS, MODELLED, SLICES, STAGES

ROOT = Path(__file__).resolve().parent.parent.parent

# rise events at 50% of the supply, fall events at 20%, because a Z to 0 output starts at the
# residual of the old high rail (about 38% of the supply) and never crosses 50%
THRESHOLDS = {
    "input_threshold_pct_rise": 50,
    "output_threshold_pct_rise": 50,
    "input_threshold_pct_fall": 20,
    "output_threshold_pct_fall": 20,
    "slew_lower_threshold_pct_rise": 20,
    "slew_upper_threshold_pct_rise": 80,
    "slew_lower_threshold_pct_fall": 10,
    "slew_upper_threshold_pct_fall": 30,
}
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINTS = ("rise_constraint", "fall_constraint")


class LibertyError(Exception):
    pass


def lef_area(name, folder):
    path = Path(folder) / f"{name}.lef"
    if not path.is_file():
        raise LibertyError(f"{path} is missing")
    found = lef.size(path.read_text())
    if not found:
        raise LibertyError(f"{path} has no SIZE")
    return found[0] * found[1]


def numbers(values, where):
    if not isinstance(values, list) or not values:
        raise LibertyError(f"{where} is not a list of numbers")
    flat = [value for row in values for value in (row if isinstance(row, list) else [row])]
    if not flat or any(not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) for value in flat):
        raise LibertyError(f"{where} holds a value that is not a finite number")
    return values


def absent(values):
    """Whether a constraint table is null in every entry, which the characterisation gives where no side
    state limits that edge. A table null in only some entries is refused by numbers()."""
    return isinstance(values, list) and bool(values) and all(
        isinstance(line, list) and line and all(value is None for value in line) for line in values)


def row(values):
    return ", ".join(f"{value:.5g}" for value in values)


def table(kind, template, group, where):
    index_1 = numbers(group.get("index_1"), f"{where} index_1")
    index_2 = numbers(group.get("index_2"), f"{where} index_2")
    values = numbers(group.get(kind), f"{where} {kind}")
    if len(values) != len(index_1) or any(not isinstance(line, list) or len(line) != len(index_2) for line in values):
        raise LibertyError(f"{where} {kind} is not {len(index_1)} by {len(index_2)}")
    scale = 1e-3 if template in ("plaq_delay", "plaq_power") else 1
    lines = [f"        {kind} ({template}) {{",
             f'          index_1 ("{row(index_1)}");',
             f'          index_2 ("{row(value * scale for value in index_2)}");',
             "          values (" + ", \\\n                  ".join(f'"{row(line)}"' for line in values) + ");",
             "        }"]
    return lines


def timing(group, cell):
    kind, related = group.get("type"), group.get("related")
    where = f"{cell} {group.get('pin')} {kind}"
    lines = ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {kind};"]
    if kind == "three_state_enable":
        present = [name for name in TABLES if name in group]
        if not present or len(present) % 2:
            raise LibertyError(f"{where} needs each delay with its transition, has {present}")
        for name in present:
            lines += table(name, "plaq_delay", group, where)
    elif kind == "three_state_disable":
        # A released rail follows the falling clock until it floats, so it takes the clock's transition.
        # OpenSTA reads cell_fall for 1 to Z and cell_rise for 0 to Z, and times 0 to Z as a rising
        # arrival, so each arc carries only the edge that was measured: the old high rail of a slice
        # (1 to Z) and the bitline that a ROM bit pulled low (0 to Z).
        follow = [list(numbers(group.get("index_1"), f"{where} index_1")) for _ in numbers(group.get("index_2"), f"{where} index_2")]
        follow = [list(line) for line in zip(*follow)]
        edge = "rise" if cell in BITS else "fall"
        group = {f"{edge}_transition": follow} | group
        for name in (f"cell_{edge}", f"{edge}_transition"):
            lines += table(name, "plaq_delay", group, where)
    elif kind in ("setup_rising", "hold_rising"):
        present = [name for name in CONSTRAINTS if not absent(group.get(name))]
        if kind == "hold_rising" and present != list(CONSTRAINTS):
            raise LibertyError(f"{where} needs both hold tables")
        if not present:
            raise LibertyError(f"{where} has no constraint table")
        if kind == "setup_rising":
            # the transistors take a datum after the PC midpoint, and the register model samples at the rise
            group = group | {name: [[max(value, 0.0) for value in line] for line in numbers(group.get(name), f"{where} {name}")]
                             for name in present}
        for name in present:
            lines += table(name, "plaq_constraint", group, where)
    else:
        raise LibertyError(f"{where}: timing type {kind!r} is not written by this generator")
    return lines + ["      }"]


def capacitance(cell, data, pin):
    try:
        value = data["capacitance"][pin]["value"]
    except (KeyError, TypeError):
        raise LibertyError(f"{cell} has no capacitance of {pin}") from None
    if not isinstance(value, (int, float)) or not value > 0:
        raise LibertyError(f"{cell} capacitance of {pin} is {value!r}")
    return f"      capacitance : {value * 1e-3:.6g};"


def groups(data, cell, pin, kinds):
    found = [group for group in data.get("arcs", []) + data.get("constraints", []) if group.get("pin") == pin and group.get("type") in kinds]
    return [line for group in found for line in timing(group, cell)]


def power(data, cell, pin):
    """The energy from PC of the cycle in which the output rises, as its rise_power from PC, in pJ."""
    found = [group for group in data.get("arcs", []) if group.get("pin") == pin and group.get("type") == "three_state_enable"]
    if len(found) != 1 or "rise_energy" not in found[0]:
        raise LibertyError(f"{cell} {pin} has no energy of its rising enable")
    group = found[0] | {"rise_power": [[value * 1e-3 for value in line] for line in numbers(found[0]["rise_energy"], f"{cell} {pin} rise_energy")]}
    lines = table("rise_power", "plaq_power", group, f"{cell} {pin} internal_power")
    return ["      internal_power () {", '        related_pin : "PC";', *lines, "      }"]


def mirrored(data, stage, bitline):
    """The constraints of the rail whose bit cell pulls this bitline, on the bitline with every edge swapped."""
    rail = stage.pulling(bitline)
    found = []
    for group in data.get("constraints", []):
        if group.get("pin") != rail:
            continue
        swapped = {key: value for key, value in group.items() if key not in CONSTRAINTS}
        for edge, other in zip(CONSTRAINTS, reversed(CONSTRAINTS)):
            if other in group:
                swapped[edge] = group[other]
        found.append(swapped | {"pin": bitline})
    return found


def stage_lines(name, data, heaviest):
    """A bitline stage: its bitlines are inout pins, three-state while PC is low, and the characterisation's
    lanes name them Y and Y_N."""
    stage = STAGES[name]
    lines = ["    ff (IQ, IQN) {", '      clocked_on : "PC";', f'      next_state : "{stage.outputs[0]}";', "    }",
             "    pin (PC) {", "      direction : input;", "      clock : true;", "      related_ground_pin : VGND;",
             "      related_power_pin : VPWR;", capacitance(name, data, "PC"), "    }"]
    for bitline, lane, function in zip(stage.outputs, ("Y", "Y_N"), ("IQ", "IQN")):
        lines += [f"    pin ({bitline}) {{", "      direction : inout;", "      related_ground_pin : VGND;",
                  "      related_power_pin : VPWR;", capacitance(name, data, lane), f"      max_capacitance : {heaviest:.6g};",
                  f'      function : "{function}";', '      three_state : "!PC";']
        timed = groups(data, name, lane, ("three_state_enable", "three_state_disable"))
        if not timed:
            raise LibertyError(f"{name} {bitline} has no enable or disable arc")
        constraints = mirrored(data, stage, bitline)
        if not constraints:
            raise LibertyError(f"{name} {bitline} has no constraint of the rail {stage.pulling(bitline)} that pulls it")
        lines += timed + [line for group in constraints for line in timing(group, name)] + power(data, name, lane) + ["    }"]
    return lines


def cell_lines(name, data, area, heaviest):
    lines = [f"  cell ({name}) {{", f"    area : {area:.4f};"]
    for pg, kind in (("VGND", "primary_ground"), ("VPWR", "primary_power"), ("VNB", "pwell"), ("VPB", "nwell")):
        lines += [f"    pg_pin ({pg}) {{", f"      pg_type : {kind};", f"      voltage_name : {pg};", "    }"]
    if name in STAGES:
        return lines + stage_lines(name, data, heaviest) + ["  }"]
    if name in SLICES:
        model = SLICES[name]
        lines += ["    ff (IQ, IQN) {", '      clocked_on : "PC";', f'      next_state : "{model.function}";', "    }"]
        for pin in model.inputs:
            lines += [f"    pin ({pin}) {{", "      direction : input;", "      related_ground_pin : VGND;",
                      "      related_power_pin : VPWR;", capacitance(name, data, pin)]
            lines += groups(data, name, pin, ("setup_rising", "hold_rising")) + ["    }"]
        lines += ["    pin (PC) {", "      direction : input;", "      clock : true;", "      related_ground_pin : VGND;",
                  "      related_power_pin : VPWR;", capacitance(name, data, "PC"), "    }"]
        outputs = tuple(zip(model.outputs, ("IQ", "IQN")))
        enable = "!PC"
    else:
        bit = BITS[name]
        lines += ["    pin (WL) {", "      direction : input;", "      related_ground_pin : VGND;",
                  "      related_power_pin : VPWR;", capacitance(name, data, "WL"), "    }"]
        outputs = tuple((line, "0" if line == bit.driven else None) for line in bit.bitlines)
        enable = "!WL"
    for pin, function in outputs:
        lines += [f"    pin ({pin}) {{", "      direction : output;", "      related_ground_pin : VGND;",
                  "      related_power_pin : VPWR;", capacitance(name, data, pin), f"      max_capacitance : {heaviest:.6g};"]
        if function is None:
            # the bitline that this programming never drives
            lines += ['      function : "0";', '      three_state : "1";']
        else:
            lines += [f'      function : "{function}";', f'      three_state : "{enable}";']
            timed = groups(data, name, pin, ("three_state_enable", "three_state_disable"))
            if not timed:
                raise LibertyError(f"{name} {pin} has no enable or disable arc")
            lines += timed
            if name in SLICES:
                lines += power(data, name, pin)
        lines.append("    }")
    return lines + ["  }"]


def library(data, lef_folder, source):
    corner = data.get("corner")
    if corner not in ("tt", "ss", "ff"):
        raise LibertyError(f"{source}: corner {corner!r} is not tt, ss or ff")
    for key in ("vdd", "temp"):
        if not isinstance(data.get(key), (int, float)):
            raise LibertyError(f"{source}: {key} is missing")
    stated = data.get("thresholds")
    if stated is not None and {key: stated.get(key) for key in THRESHOLDS} != THRESHOLDS:
        raise LibertyError(f"{source}: its thresholds {stated} are not the library's {THRESHOLDS}")
    cells = data.get("cells")
    if not isinstance(cells, dict) or sorted(cells) != sorted(MODELLED):
        raise LibertyError(f"{source}: cells {sorted(cells or {})} are not {sorted(MODELLED)}")

    first = next(group for group in cells[MODELLED[0]]["arcs"] if group.get("type") == "three_state_enable")
    constraint = next(group for group in cells[MODELLED[0]]["constraints"])
    heaviest = max(numbers(first["index_2"], "index_2")) * 1e-3
    vdd, temp = data["vdd"], data["temp"]
    lines = [
        f"/* PLAQ slices at {corner} ({vdd:g} V, {temp:g} C), written by plaq.views.liberty from {source}. */",
        "/* Rise delays run from 50% to 50% and fall delays from 20% to 20% of the supply. A Z to 0 output starts at the */",
        "/* residual of the old high rail with the datum at its setup limit, so it never crosses 50%. Slews are 20-80% */",
        "/* rising and 30-10% falling. Setup is the larger of the measured limit and zero. A disable arc's transition */",
        "/* is the falling PC's, which the released rail follows until it floats, and it holds the measured edge alone: */",
        "/* 1 to Z for a slice's old high rail, 0 to Z for a ROM bit's bitline. A setup with no fall_constraint */",
        "/* has no side state in which a late-falling old rail changes the datum. The rise_power of an output is the */",
        "/* net energy that PC gives from the wait in which that output rises from the opposite datum until PC is */",
        "/* back at 0 V, in pJ, its load included. No fall_power is given, so a toggle counts once. */",
        f"library (plaq_{corner}) {{",
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        f"  nom_temperature : {temp:g};",
        f"  nom_voltage : {vdd:g};",
        f"  voltage_map (VPWR, {vdd:g});",
        "  voltage_map (VGND, 0);",
        f"  voltage_map (VPB, {vdd:g});",
        "  voltage_map (VNB, 0);",
        f"  operating_conditions ({corner}) {{",
        "    process : 1;",
        f"    temperature : {temp:g};",
        f"    voltage : {vdd:g};",
        "  }",
        f"  default_operating_conditions : {corner};",
        *(f"  {key} : {value};" for key, value in THRESHOLDS.items()),
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_output_pin_cap : 0;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  lu_table_template (plaq_delay) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(first["index_1"])}");',
        f'    index_2 ("{row(value * 1e-3 for value in first["index_2"])}");',
        "  }",
        "  power_lut_template (plaq_power) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(first["index_1"])}");',
        f'    index_2 ("{row(value * 1e-3 for value in first["index_2"])}");',
        "  }",
        "  lu_table_template (plaq_constraint) {",
        "    variable_1 : related_pin_transition;",
        "    variable_2 : constrained_pin_transition;",
        f'    index_1 ("{row(constraint["index_1"])}");',
        f'    index_2 ("{row(constraint["index_2"])}");',
        "  }",
    ]
    for name in MODELLED:
        lines += cell_lines(name, cells[name], lef_area(name, lef_folder), heaviest)
    return "\n".join(lines + ["}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plaq-liberty", description="write the Liberty files from the characterisation")
    parser.add_argument("--charz", type=Path, default=ROOT / "build/charz", help="folder of CORNER.json")
    parser.add_argument("--lef", type=Path, default=ROOT / "lef", help="folder of the cells' LEF, for the areas")
    parser.add_argument("--out", type=Path, default=ROOT / "build/lib")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    options = parser.parse_args(argv)
    try:
        texts = {}
        for corner in options.corners:
            source = options.charz / f"{corner}.json"
            try:
                data = json.loads(source.read_text())
            except FileNotFoundError:
                raise LibertyError(f"{source} is missing (python -m plaq.charz writes it)") from None
            except json.JSONDecodeError as error:
                raise LibertyError(f"{source}: {error}") from None
            if data.get("corner") != corner:
                raise LibertyError(f"{source} holds corner {data.get('corner')!r}")
            texts[corner] = library(data, options.lef, source.relative_to(ROOT) if source.is_relative_to(ROOT) else source)
    except (LibertyError, KeyError, StopIteration) as error:
        print(f"plaq-liberty: error: {error}", file=sys.stderr)
        return 2
    options.out.mkdir(parents=True, exist_ok=True)
    for corner, text in texts.items():
        (options.out / f"plaq_{corner}.lib").write_text(text)
        print(f"plaq-liberty: wrote {options.out / f'plaq_{corner}.lib'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
