import argparse
import sys
import tomllib
from pathlib import Path

from .benches import commit

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "build" / "signoff" / "plaq" / "spec" / "table.md"
LIMITS = ROOT / "signoff" / "plaq.limits.toml"
PENDING = ROOT / "signoff" / "pending"
REPORT = ROOT / "reports" / "spec.md"

# what the stretch rows of the built benches measure against their limits
STRETCH = {
    "energy_fj": (
        "The energy rows are stretch rows and gate nothing. The mean is taken over every transition, so half of "
        "the cycles are toggles, in which the tree discharges the old high rail from its residual to VGND during "
        "wait and PC must lift the other rail from 0 V. A repeat costs a fraction of that (reports/residual.md "
        "gives 6.68 fJ a toggle and 1.23 fJ a repeat for the buffer at tt). The limits lie below what the plain "
        "2N-2N2P gate can reach while it leaks the Hamming distance of its outputs, and the variant that clears "
        "both rails in wait is a later family."
    ),
}


class ReportError(RuntimeError):
    pass


def read_table(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing (run `signoff run signoff/plaq.toml` first)")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise ReportError(f"{path}: no table of spec rows")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ReportError(f"{path}: cannot read {line!r}")
        rows.append(cells)
    return lines[0], lines[1], rows


def pending_rows(path):
    rows = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        rows[key] = reason.strip()
    return rows


def pending_reason(name, pending):
    for key, reason in pending.items():
        prefix = "plaq:spec:"
        if not key.startswith(prefix):
            continue
        pattern = key[len(prefix):]
        if pattern == name or (pattern.endswith("*") and name.startswith(pattern[:-1])):
            return reason
    return None


def write(table=TABLE, limits=LIMITS, pending=PENDING, report=REPORT, command="python -m plaq.spec_report"):
    header, rule, rows = read_table(Path(table))
    specs = tomllib.loads(Path(limits).read_text()).get("spec", [])
    if len(specs) != len(rows):
        raise ReportError(f"{table} has {len(rows)} rows and {limits} {len(specs)} spec rows")
    open_rows = pending_rows(Path(pending))

    lines = [
        "# Specification rows",
        "",
        f"Made by `{command}` from {Path(table).relative_to(ROOT) if Path(table).is_relative_to(ROOT) else table}, "
        f"which `signoff run signoff/plaq.toml` wrote on commit {commit()}. Each row holds at tt, ss and ff on the "
        "netlists of `signoff extract`, and and2_errors_mismatch in each of 30 mismatch samples at tt.",
        "",
        "| name " + header,
        "|---" + rule,
    ]
    for spec, cells in zip(specs, rows):
        lines.append(f"| {spec['name']} | " + " | ".join(cells) + " |")

    notes = {}
    stretch_missed = {}
    for spec, cells in zip(specs, rows):
        status = cells[7]
        if status.startswith("missed") and spec.get("stretch"):
            figure = spec["figure"].partition(".")[2]
            stretch_missed.setdefault(figure, []).append(f"{spec['name']} ({cells[2]} {cells[3]} at {cells[4]})")
        elif status.startswith("not measured") and not spec.get("stretch"):
            reason = pending_reason(spec["name"], open_rows)
            if reason is None:
                raise ReportError(f"{spec['name']} is not measured and has no row in {pending}")
            notes.setdefault(reason, []).append(spec["name"])
        elif status.startswith("missed"):
            reason = pending_reason(spec["name"], open_rows)
            notes.setdefault(reason or "no pending row", []).append(f"{spec['name']} ({cells[2]} {cells[3]} at {cells[4]})")

    if stretch_missed:
        lines += ["", "## Stretch rows missed", ""]
        for figure, names in stretch_missed.items():
            lines += [f"Missed: {', '.join(names)}. {STRETCH.get(figure, '')}".rstrip(), ""]
        lines.pop()
    if notes:
        lines += ["", "## Open rows", ""] + [f"- {', '.join(names)}: {reason}." for reason, names in notes.items()]
    lines += [
        "",
        "Rows marked not measured (stretch) belong to benches that are not written yet and gate nothing.",
        "",
    ]
    Path(report).write_text("\n".join(lines))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plaq.spec_report", description="write reports/spec.md from signoff's spec table")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--report", default=str(REPORT))
    options = parser.parse_args(argv)
    try:
        path = write(table=Path(options.table), report=Path(options.report))
    except ReportError as error:
        print(f"plaq.spec_report: error: {error}", file=sys.stderr)
        return 2
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
