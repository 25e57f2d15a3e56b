import argparse
import json
import sys
from pathlib import Path

from plaq.charz.jobs import CORNERS

# delays and transitions within 1% or 1 ps, constraints within 5% or 2 ps
ARC_TOLERANCE = (0.01, 0.001)
CONSTRAINT_TOLERANCE = (0.05, 0.002)
ARC_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_energy")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


class CompareError(RuntimeError):
    pass


def tables(document, where):
    """{(cell, pin, type, table): rows} of every arc and constraint table of a CORNER.json document."""
    found = {}
    try:
        for cell, entry in document["cells"].items():
            for group, names in (("arcs", ARC_TABLES), ("constraints", CONSTRAINT_TABLES)):
                for timing in entry[group]:
                    for name in names:
                        if name in timing:
                            found[(cell, timing["pin"], timing["type"], name)] = (timing["index_1"], timing["index_2"], timing[name])
    except (KeyError, TypeError) as error:
        raise CompareError(f"{where}: not a characterisation document ({error!r})") from None
    return found


def within(old, new, tolerance):
    relative, absolute = tolerance
    return abs(new - old) <= max(absolute, relative * max(abs(old), abs(new)))


def differences(old, new, where="tables"):
    """(key, point, old, new) of every entry outside its tolerance, and the keys that only one side has."""
    before, after = tables(old, f"{where} (old)"), tables(new, f"{where} (new)")
    missing = sorted(set(before) ^ set(after))
    found = []
    for key in sorted(set(before) & set(after)):
        tolerance = CONSTRAINT_TOLERANCE if key[3] in CONSTRAINT_TABLES else ARC_TOLERANCE
        (index_1, index_2, rows), (_, _, new_rows) = before[key], after[key]
        if len(rows) != len(new_rows) or any(len(a) != len(b) for a, b in zip(rows, new_rows)):
            raise CompareError(f"{where}: {' '.join(key)} has another shape")
        for row, (values, new_values) in enumerate(zip(rows, new_rows)):
            for column, (value, new_value) in enumerate(zip(values, new_values)):
                if (value is None) != (new_value is None):
                    found.append((key, (index_1[row], index_2[column]), value, new_value))
                elif value is not None and not within(value, new_value, tolerance):
                    found.append((key, (index_1[row], index_2[column]), value, new_value))
    return found, missing


def load(folder, corner):
    path = Path(folder) / f"{corner}.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CompareError(f"{path}: {getattr(error, 'strerror', None) or error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plaq.charz.compare",
                                     description="list the entries of two characterisations that differ by more than 1% or 1 ps "
                                                 "(delays, transitions, energies) or 5% or 2 ps (constraints)")
    parser.add_argument("old", type=Path, help="folder of the earlier CORNER.json files")
    parser.add_argument("new", type=Path, help="folder of the later CORNER.json files")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    options = parser.parse_args(argv)

    count = 0
    try:
        for corner in options.corners:
            found, missing = differences(load(options.old, corner), load(options.new, corner), corner)
            for key in missing:
                print(f"{corner} {' '.join(key)}: only in one of the two")
            for key, point, value, new_value in found:
                change = "none" if value is None or new_value is None else f"{new_value - value:+.4f}"
                print(f"{corner} {' '.join(key)} at {point[0]:g}, {point[1]:g}: {value} -> {new_value} ({change})")
            count += len(found) + len(missing)
    except CompareError as error:
        print(f"plaq.charz.compare: error: {error}", file=sys.stderr)
        return 2
    print(f"{count} entries outside tolerance")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
