import argparse
import json
import re
import subprocess
import sys
import time
from decimal import Decimal
from pathlib import Path

from ..benches import commit
from ..cells import BITS, LIBRARY, SLICES
from .balance import worst

ROOT = Path(__file__).resolve().parent.parent.parent
REPORT = ROOT / "reports" / "core_qa.md"
BIN = ROOT / "build" / "venv" / "bin"
CELLS = LIBRARY


def counts(found):
    return ", ".join(f"{key} {value}" for key, value in sorted(found["counts"].items())
                     if isinstance(value, (int, float)) and not key.startswith("least_"))


def timed(command):
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result, time.monotonic() - start


def verdict(name):
    path = ROOT / "build" / "qa" / f"{name}.json"
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        sys.exit(f"core_report: {path}: {error}")


def signoff_line(result, what):
    lines = [line for line in result.stdout.splitlines() if line.startswith(("PASS", "FAIL", "ERROR", "OPEN"))]
    if result.returncode or not lines:
        sys.exit(f"core_report: {what} did not pass:\n{result.stdout[-2000:]}")
    return lines[0].split()[0]


def pin_access_section():
    """The routed block's mcon landings on slice pins against the access points of plaq-pins."""
    sys.path.insert(0, str(ROOT / "block"))
    import access

    definition = ROOT / "build" / "block" / "plaq_block.def"
    netlist = (ROOT / "block" / "plaq_block.v").read_text()
    landings = access.vias(definition.read_text(), access.lef_sizes(ROOT / "build" / "lef"))
    found = json_access()
    connections = {}
    for master, instance, body in re.findall(r"^\s*(plaq_\w+)\s+(\w+)\s*\((.*?)\);", netlist, re.M | re.S):
        for pin, net in re.findall(r"\.(\w+)\((\w+)\)", body):
            connections[(instance, net)] = pin
    inside = other = 0
    differences = []
    for net, instance, master, x, y in landings:
        pin = connections.get((instance, net))
        points = found.get(master, {}).get(pin)
        if points is None:
            differences.append(f"{instance} ({master}) {net}: no plaq-pins record of pin {pin}")
        elif (x, y) in points:
            inside += 1
        else:
            other += 1
            differences.append(f"{instance} ({master}) {pin} at ({x}, {y}) nm")
    lines = [
        "## Pin access against the routed block",
        "",
        f"Of the {len(landings)} mcon landings on slice pins in the routed block (build/block/plaq_block.def, read by block/access.py), "
        f"{inside} lie on an access point that plaq-pins reports for that pin and {other} do not.",
        "The flow asks the router for one access point a pin, so the DEF shows the point the router used and not every point its pin access found, and the comparison runs from the router's side only.",
        "",
    ]
    if differences:
        lines += ["Landings on no access point of plaq-pins:", "", *(f"- {text}" for text in differences), ""]
    return lines


def wells_section():
    """plaq-wells on its own arrays and on those of plaq-abutment, beside signoff's DRC, and Magic's reach."""
    from . import wells, wells_magic
    from .verdict import load_rules

    own, own_seconds = timed([str(BIN / "plaq-wells")])
    abutment_arrays = sorted(str(path) for path in (ROOT / "build" / "arrays").glob("plaq_abut_*.gds"))
    if not abutment_arrays:
        sys.exit("core_report: build/arrays holds no array of plaq-abutment")
    other, other_seconds = timed([str(BIN / "plaq-wells"), *abutment_arrays, "--out", str(ROOT / "build" / "qa" / "plaq-wells-abutment.json")])
    if 2 in (own.returncode, other.returncode):
        sys.exit(f"core_report: plaq-wells could not run:\n{own.stderr}{other.stderr}")
    drc, drc_seconds = timed(["signoff", "run", "signoff/wells.toml", "--only", "drc"])
    own_verdict, other_verdict = verdict("plaq-wells"), verdict("plaq-wells-abutment")
    cell = "plaq_and2_x1"
    rows = wells_magic.study(cell, ROOT / "build" / "arrays", ROOT / "build" / "gds")
    rules = ["nwell.4", "LU.2", "LU.3"]

    def found(entry):
        return ", ".join(f"{rule} {entry[rule]}" for rule in rules)

    return [
        "## Wells",
        "",
        f"plaq-wells builds one array a slice: three rows, each from plaq_end to a tap {2 * wells.pitch(load_rules())} nm on "
        "(twice the deck's reach on the site grid) and on to plaq_end again, with the slices upright and mirrored in turn. "
        "It also judged the arrays that plaq-abutment wrote.",
        "",
        "| command | judged | verdict | findings | counts | wall time (s) |",
        "|---|---|---|---|---|---|",
        f"| plaq-wells | its arrays of the {len(wells.CELLS)} cells with diffusion | {own_verdict['verdict']} | {len(own_verdict['findings'])} | {counts(own_verdict)} | {own_seconds:.1f} |",
        f"| plaq-wells build/arrays/plaq_abut_*.gds | the arrays of plaq-abutment | {other_verdict['verdict']} | {len(other_verdict['findings'])} | {counts(other_verdict)} | {other_seconds:.1f} |",
        "",
        "| signoff run | judged | drc | wall time (s) | plaq-wells over signoff's drc |",
        "|---|---|---|---|---|",
        f"| signoff/wells.toml --only drc | the arrays of plaq-wells | {signoff_line(drc, 'drc of the wells arrays')} | {drc_seconds:.1f} | {own_seconds / drc_seconds:.2f} |",
        "",
        f"The second method (`python -m plaq.qa.wells_magic`): the array of {cell} with its tap where tapcell puts it, "
        "and the same array with the tap one and two sites further from the row end, each judged by plaq-wells and by Magic's DRC "
        "(style drc(full), the kit's startup file). Agree means that every box of one lies in a box of the other of the same rule, both ways.",
        "",
        "| array | sites further | plaq-wells | Magic | agree |",
        "|---|---|---|---|---|",
        *(f"| {name} | {extra} | {found(ours)} | {found(theirs)} | {'yes' if agree else 'no'} |" for name, extra, ours, theirs, agree in rows),
        "",
    ]


def json_access():
    """{cell: {pin: {(x, y)}}} of the access points common to every context, from the verdict of plaq-pins."""
    found = {}
    for cell, pins in verdict("plaq-pins")["counts"].get("access", {}).items():
        found[cell] = {pin: {(point["x"], point["y"]) for point in entry["points"]} for pin, entry in pins.items()}
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plaq.qa.core_report", description="run the QA commands over the library and write reports/core_qa.md")
    parser.add_argument("--report", type=Path, default=REPORT)
    options = parser.parse_args(argv)

    gds = [str(ROOT / "build" / "gds" / f"{cell}.gds") for cell in CELLS]
    grid, grid_seconds = timed([str(BIN / "plaq-grid"), *gds])
    pins, pins_seconds = timed([str(BIN / "plaq-pins")])
    abutment, abutment_seconds = timed([str(BIN / "plaq-abutment")])
    balance, balance_seconds = timed([str(BIN / "plaq-balance")])
    cells, cells_seconds = timed(["signoff", "run", "signoff/plaq.toml", "--only", "drc"])
    arrays, arrays_seconds = timed(["signoff", "run", "signoff/arrays.toml", "--only", "drc"])
    grid_verdict, pins_verdict, abutment_verdict = verdict("plaq-grid"), verdict("plaq-pins"), verdict("plaq-abutment")
    balance_verdict = verdict("plaq-balance")
    if 2 in (grid.returncode, pins.returncode, abutment.returncode, balance.returncode):
        sys.exit(f"core_report: a check could not run:\n{grid.stderr}{pins.stderr}{abutment.stderr}{balance.stderr}")
    widest = worst([{"pair": f"{cell} {entry['pair']}", "imbalance": Decimal(entry["imbalance_percent"])}
                    for cell, entries in balance_verdict["counts"]["balance"].items() for entry in entries])

    least = sorted((key[6:], value) for key, value in abutment_verdict["counts"].items() if key.startswith("least_") and value is not None)

    lines = [
        "# Core QA",
        "",
        f"Made by `python -m plaq.qa.core_report` on commit {commit()}, on the library that `make library` built into build/gds. "
        "Each command ran once, with the wall time of its whole process.",
        "",
        "| command | judged | verdict | findings | counts | wall time (s) |",
        "|---|---|---|---|---|---|",
        f"| plaq-grid | the {len(LIBRARY)} row cells | {grid_verdict['verdict']} | {len(grid_verdict['findings'])} | {counts(grid_verdict)} | {grid_seconds:.1f} |",
        f"| plaq-pins | the {len(SLICES) + len(BITS)} cells with signal pins, each in four contexts | {pins_verdict['verdict']} | {len(pins_verdict['findings'])} | {counts(pins_verdict)} | {pins_seconds:.1f} |",
        f"| plaq-abutment | the arrays it builds of the {len(LIBRARY)} row cells | {abutment_verdict['verdict']} | {len(abutment_verdict['findings'])} | {counts(abutment_verdict)} | {abutment_seconds:.1f} |",
        f"| plaq-balance | the {len(LIBRARY)} row cells, from their extracted netlists | {balance_verdict['verdict']} | {len(balance_verdict['findings'])} | cells {balance_verdict['counts']['cells']}, pairs {balance_verdict['counts'].get('pairs', 0)}, widest {widest['pair']} {widest['imbalance']}% | {balance_seconds:.1f} |",
        "",
        "The least distance from a junction that plaq-abutment found for each layer, in nm (layers with none near an edge are left out): "
        + ", ".join(f"{name.replace('_', ' ')} {value}" for name, value in least) + ".",
        "",
        "The kit's DRC inside signoff (its KLayout deck and Magic's full rules) on the same cells:",
        "",
        "| signoff run | judged | drc | wall time (s) | QA command over signoff's drc |",
        "|---|---|---|---|---|",
        f"| signoff/plaq.toml --only drc | the {len(LIBRARY)} row cells | {signoff_line(cells, 'drc of the cells')} | {cells_seconds:.1f} | plaq-grid {grid_seconds / cells_seconds:.2f}, plaq-pins {pins_seconds / cells_seconds:.2f} |",
        f"| signoff/arrays.toml --only drc | the arrays of plaq-abutment | {signoff_line(arrays, 'drc of the arrays')} | {arrays_seconds:.1f} | plaq-abutment {abutment_seconds / arrays_seconds:.2f} |",
        "",
        "Findings, if any, are listed in build/qa/plaq-grid.json, build/qa/plaq-pins.json, build/qa/plaq-abutment.json and build/qa/plaq-balance.json, "
        "and every pair of plaq-balance in reports/balance.md.",
        "",
        *pin_access_section(),
        *wells_section(),
    ]
    options.report.write_text("\n".join(lines))
    print(f"core_report: wrote {options.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
