import argparse
import sys
from pathlib import Path

from . import lef, rules
from .cells import CELLS, DESCRIPTIONS, Passive
from .tech import Technology



def main(argv=None):
    parser = argparse.ArgumentParser(prog="plaq-build", description="write the GDS and LEF of the slices")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--gds", default="build/gds", help="folder for CELL.gds")
    parser.add_argument("--lef", default="build/lef", help="folder for CELL.lef and the site LEF")
    parser.add_argument("--table", help="the slice rule table (default: rules/plaq_slice.toml)")
    args = parser.parse_args(argv)

    try:
        technology = Technology(args.table)
    except rules.RuleError as error:
        print(f"plaq-build: error: {error}", file=sys.stderr)
        return 2
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        print(f"plaq-build: error: no generator for {', '.join(unknown)}", file=sys.stderr)
        return 2

    gds, abstracts = Path(args.gds), Path(args.lef)
    abstracts.mkdir(parents=True, exist_ok=True)
    (abstracts / "plaq_site.lef").write_text(lef.site(technology.rules))
    for name in args.cells or sorted(CELLS):
        cell = CELLS[name].build(technology)
        cell.write_gds(gds / f"{name}.gds")
        description = DESCRIPTIONS[name]
        kind = description.lef_class if isinstance(description, Passive) else "CORE"
        (abstracts / f"{name}.lef").write_text(lef.macro(cell, kind))
        print(f"{name:16} {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
