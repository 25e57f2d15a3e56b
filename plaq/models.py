import os
import re
from pathlib import Path

COMBINED = "$PDK_ROOT/sky130A/libs.tech/combined"
LIBRARY = f"{COMBINED}/sky130.lib.spice"

# the files of a corner section that FET netlists need, in the section's order
FET_FILES = (
    re.compile(r"continuous/parameters_fet_\w+\.spice"),
    re.compile(r"continuous/parameters_res_\w+\.spice"),
    re.compile(r"continuous/parameters_cap_\w+\.spice"),
    re.compile(r"continuous/models_global\.spice"),
    re.compile(r"continuous/models_fet\.spice"),
)

PARAM = re.compile(r"^\.param\s+\w+\s*=\s*\S+\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class ModelError(RuntimeError):
    pass


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    path = Path(LIBRARY.replace("$PDK_ROOT", root))
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    return path


def section(corner, library=None):
    """The lines of the kit's .lib section of a corner, without its .lib and .endl lines."""
    path = Path(library) if library else kit_library()
    lines = path.read_text().splitlines()
    start = next((index for index, line in enumerate(lines) if line.split()[:2] == [".lib", corner]), None)
    if start is None:
        raise ModelError(f"{path}: no section {corner}")
    for index in range(start + 1, len(lines)):
        if lines[index].split()[:2] == [".endl", corner]:
            return lines[start + 1:index]
    raise ModelError(f"{path}: section {corner} has no .endl")


def narrow(corner, library=None):
    """The corner's switch parameters and its FET parameter and model files, included in place.

    The section also loads the BJT, diode, resistor, capacitor and legacy discrete models, which cost
    most of a load and which a netlist of nfet_01v8 and pfet_01v8 never names.
    """
    body = section(corner, library)
    params, includes = [], []
    for line in body:
        text = line.strip()
        if PARAM.match(text) and not includes:
            params.append(text)
        match = INCLUDE.match(text)
        if match:
            includes.append(match.group(1))
    if not params:
        raise ModelError(f"section {corner} sets no parameters before its includes")

    chosen = []
    for pattern in FET_FILES:
        found = [name for name in includes if pattern.fullmatch(name)]
        if len(found) != 1:
            raise ModelError(f"section {corner}: expected one include of {pattern.pattern}, found {len(found)}")
        chosen.append(found[0])
    return params + [f".include {COMBINED}/{name}" for name in chosen]


def model_lines(corner, narrowed=True):
    if narrowed:
        return narrow(corner)
    return [f".lib {LIBRARY} {corner}"]
