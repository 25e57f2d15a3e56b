import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
LAYER_MAP = "platforms/sky130hd/sky130hd.lyt"


def main():
    parser = argparse.ArgumentParser(description="Merge the routed block's DEF with the cells' GDS.")
    parser.add_argument("--def", dest="def_path", type=Path, default=ROOT / "build/block/plaq_block.def")
    parser.add_argument("--gds", type=Path, default=ROOT / "build/block/plaq_block.gds")
    parser.add_argument("--cells", type=Path, default=ROOT / "build")
    options = parser.parse_args()

    def_path = options.def_path.resolve()
    design = re.search(r"^\s*DESIGN (\S+)", def_path.read_text(), re.M)
    if not design:
        sys.exit(f"merge: {def_path} names no design")

    # the flow's LEF/DEF layer map, read in place
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            sys.exit(f"merge: {name} is not set")
    technology = db.Technology()
    technology.load(str(Path(os.environ["FLOW_HOME"]) / LAYER_MAP))
    load = technology.load_layout_options
    config = load.lefdef_config

    # Relative LEF paths are resolved against the technology's base path, and a
    # wrong base misplaces the flipped rows, so every path is made absolute.
    lefs = [Path(os.environ["PDK_ROOT"]) / TECH_LEF, options.cells / "lef/plaq_site.lef"]
    lefs += sorted(path for path in (options.cells / "lef").glob("plaq_*.lef") if path.name != "plaq_site.lef")
    gds = sorted((options.cells / "gds").glob("plaq_*.gds"))
    for path in lefs + gds:
        if not path.is_file():
            sys.exit(f"merge: {path} is missing")
    config.lef_files = [str(path.resolve()) for path in lefs]
    config.read_lef_with_def = True
    config.macro_layout_files = [str(path.resolve()) for path in gds]
    config.macro_resolution_mode = 2
    load.lefdef_config = config

    layout = db.Layout()
    layout.read(str(def_path), load)
    top = layout.cell(design[1])
    if top is None:
        sys.exit(f"merge: {def_path} gave no top cell {design[1]}")

    # every placed cell must come from its GDS, never from its abstract
    drawn = {path.stem for path in gds}
    placed = {layout.cell(index).name for index in top.called_cells()}
    ghosts = sorted(name for name in placed if name.startswith("plaq_") and name not in drawn)
    if ghosts:
        sys.exit(f"merge: no GDS for {', '.join(ghosts)}")

    options.gds.parent.mkdir(parents=True, exist_ok=True)
    top.write(str(options.gds))
    print(f"merge: wrote {options.gds} ({len(placed)} cells under {top.name})")


if __name__ == "__main__":
    main()
