import argparse
import json
import subprocess
import sys
import time
from pathlib import Path

from ..benches import commit

ROOT = Path(__file__).resolve().parent.parent.parent
REPORT = ROOT / "reports" / "core_qa.md"
BIN = ROOT / "build" / "venv" / "bin"
CELLS = ["plaq_buf_x1", "plaq_and2_x1", "plaq_xor2_x1", "plaq_rombit0", "plaq_rombit1", "plaq_tap", "plaq_fill_1", "plaq_fill_2"]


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plaq.qa.core_report", description="run the QA commands over the library and write reports/core_qa.md")
    parser.add_argument("--report", type=Path, default=REPORT)
    options = parser.parse_args(argv)

    gds = [str(ROOT / "build" / "gds" / f"{cell}.gds") for cell in CELLS]
    grid, grid_seconds = timed([str(BIN / "plaq-grid"), *gds])
    abutment, abutment_seconds = timed([str(BIN / "plaq-abutment")])
    cells, cells_seconds = timed(["signoff", "run", "signoff/plaq.toml", "--only", "drc"])
    arrays, arrays_seconds = timed(["signoff", "run", "signoff/arrays.toml", "--only", "drc"])
    grid_verdict, abutment_verdict = verdict("plaq-grid"), verdict("plaq-abutment")
    if grid.returncode == 2 or abutment.returncode == 2:
        sys.exit(f"core_report: a check could not run:\n{grid.stderr}{abutment.stderr}")

    def counts(found):
        return ", ".join(f"{key} {value}" for key, value in sorted(found["counts"].items())
                         if value is not None and not key.startswith("least_"))

    least = sorted((key[6:], value) for key, value in abutment_verdict["counts"].items() if key.startswith("least_") and value is not None)

    lines = [
        "# Core QA",
        "",
        f"Made by `python -m plaq.qa.core_report` on commit {commit()}, on the library that `make library` built into build/gds. "
        "Each command ran once, with the wall time of its whole process.",
        "",
        "| command | judged | verdict | findings | counts | wall time (s) |",
        "|---|---|---|---|---|---|",
        f"| plaq-grid | the eight row cells | {grid_verdict['verdict']} | {len(grid_verdict['findings'])} | {counts(grid_verdict)} | {grid_seconds:.1f} |",
        f"| plaq-abutment | the arrays it builds of the eight row cells | {abutment_verdict['verdict']} | {len(abutment_verdict['findings'])} | {counts(abutment_verdict)} | {abutment_seconds:.1f} |",
        "",
        "The least distance from a junction that plaq-abutment found for each layer, in nm (layers with none near an edge are left out): "
        + ", ".join(f"{name.replace('_', ' ')} {value}" for name, value in least) + ".",
        "",
        "The kit's DRC inside signoff (its KLayout deck and Magic's full rules) on the same cells:",
        "",
        "| signoff run | judged | drc | wall time (s) | QA command over signoff's drc |",
        "|---|---|---|---|---|",
        f"| signoff/plaq.toml --only drc | the eight row cells | {signoff_line(cells, 'drc of the cells')} | {cells_seconds:.1f} | plaq-grid {grid_seconds / cells_seconds:.2f} |",
        f"| signoff/arrays.toml --only drc | the arrays of plaq-abutment | {signoff_line(arrays, 'drc of the arrays')} | {arrays_seconds:.1f} | plaq-abutment {abutment_seconds / arrays_seconds:.2f} |",
        "",
        "Findings, if any, are listed in build/qa/plaq-grid.json and build/qa/plaq-abutment.json.",
        "",
    ]
    options.report.write_text("\n".join(lines))
    print(f"core_report: wrote {options.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
