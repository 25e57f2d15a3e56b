import re
from pathlib import Path

from plaq.cells import BITS, SLICES
from plaq.charz.session import CharzError
from plaq.models import ModelError, model_lines

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"


LOGIC = SLICES
ROM = BITS
CELLS = tuple(LOGIC) + tuple(ROM)

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE | re.MULTILINE)


def previous(cell, datum):
    """The opposite datum that moves the most pins, first in counting order."""
    opposite = cell.opposites(datum)
    return max(opposite, key=lambda other: (sum(a != b for a, b in zip(other, datum)), [-bit for bit in other]))


def netlist(name):
    path = EXTRACTED / f"{name}.spice"
    if not path.is_file():
        raise CharzError(f"{path} is missing (run `make library`)")
    return path


def ports(name):
    match = SUBCKT.search(netlist(name).read_text())
    if not match or match.group(1) != name:
        raise CharzError(f"{netlist(name)}: no .subckt {name}")
    return match.group(2).split()


def word_line_device(name):
    # the programmed device is the one gated by WL, and ngspice names it inside the subcircuit
    devices = [line.split() for line in netlist(name).read_text().splitlines() if line[:1].upper() == "X"]
    gated = [words for words in devices if len(words) > 5 and words[2] == "WL"]
    if len(gated) != 1:
        raise CharzError(f"{netlist(name)}: expected one device gated by WL, found {len(gated)}")
    return gated[0][0].lower()


def node(prefix, rail):
    return f"{prefix}_{rail.lower()}"


def source(prefix, rail):
    return f"v{prefix}_{rail.lower()}"


def load(prefix, rail):
    return f"c{prefix}_{rail.lower()}"


def instance(name, prefix, ports_by_name, supply="vpwr"):
    nets = []
    for port in ports(name):
        if port in ("VGND", "VNB"):
            nets.append("0")
        elif port in ("VPWR", "VPB"):
            nets.append(supply)
        elif port in ports_by_name:
            nets.append(ports_by_name[port])
        else:
            raise CharzError(f"{name}: port {port} has no net in the deck")
    return f"x{prefix} " + " ".join(nets) + f" {name}"


def quiet(prefix, rail):
    return f"{source(prefix, rail)} {node(prefix, rail)} 0 PWL(0 0 1 0)"


def lane(cell, index):
    return f"{cell.prefix}{index}"


def deck(corner, supply, temperature, cells, lanes, held=False, narrowed=True, models=None):
    try:
        models = models or model_lines(corner, narrowed)
    except ModelError as error:
        raise CharzError(str(error)) from None
    lines = [
        f"* plaq characterisation, corner {corner}",
        f".param vdd={supply}",
        f".temp {temperature}",
        *models,
    ]
    lines += [f".include {netlist(name)}" for name in cells]
    lines += ["vpwr vpwr 0 {vdd}"]
    initial = []

    for name in cells:
        if name in LOGIC:
            cell = LOGIC[name]
            lines.append(f"* {name}")

            # transient lanes, one side state each
            for index in range(lanes[name]):
                prefix = lane(cell, index)
                lines += [quiet(prefix, rail) for rail in cell.rails + ("PC",)]
                nets = {rail: node(prefix, rail) for rail in cell.rails + ("PC", "Y", "Y_N")}
                lines.append(instance(name, prefix, nets))
                lines += [f"{load(prefix, rail)} {node(prefix, rail)} 0 1f" for rail in ("Y", "Y_N")]

            # held copy for the output AC analysis
            if held:
                prefix = cell.prefix + "ac"
                lines += [quiet(prefix, rail) for rail in cell.rails + ("PC",)]
                lines += [f"{source(prefix, rail)} {node(prefix, rail)} 0 DC 0 AC 0" for rail in ("Y", "Y_N")]
                nets = {rail: node(prefix, rail) for rail in cell.rails + ("PC", "Y", "Y_N")}
                lines.append(instance(name, prefix, nets))
        else:
            cell = ROM[name]
            lines.append(f"* {name}")

            # bitlines on their loads, charged to the supply at the start
            prefix = cell.prefix
            lines.append(quiet(prefix, "WL"))
            nets = {rail: node(prefix, rail) for rail in ("BL", "BL_N", "WL")}
            lines.append(instance(name, prefix, nets))
            lines += [f"{load(prefix, rail)} {node(prefix, rail)} 0 1f" for rail in ("BL", "BL_N")]
            initial += [f"v({node(prefix, rail)})={{vdd}}" for rail in ("BL", "BL_N")]

            # bitlines driven by sources
            prefix = cell.prefix + "d"
            lines += [quiet(prefix, rail) for rail in ("WL", "BL", "BL_N")]
            nets = {rail: node(prefix, rail) for rail in ("BL", "BL_N", "WL")}
            lines.append(instance(name, prefix, nets))

    if initial:
        lines.append(".ic " + " ".join(initial))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def sources(cells, lanes, held=False):
    names = []
    for name in cells:
        if name in LOGIC:
            cell = LOGIC[name]
            for index in range(lanes[name]):
                names += [source(lane(cell, index), rail) for rail in cell.rails + ("PC",)]
            if held:
                names += [source(cell.prefix + "ac", rail) for rail in cell.rails + ("PC",)]
        else:
            cell = ROM[name]
            names.append(source(cell.prefix, "WL"))
            names += [source(cell.prefix + "d", rail) for rail in ("WL", "BL", "BL_N")]
    return names


def loads(cells, lanes):
    names = []
    for name in cells:
        if name in LOGIC:
            names += [load(lane(LOGIC[name], index), rail) for index in range(lanes[name]) for rail in ("Y", "Y_N")]
        else:
            names += [load(ROM[name].prefix, rail) for rail in ("BL", "BL_N")]
    return names


def device_current(name):
    return f"@m.x{ROM[name].prefix}d.{word_line_device(name)}.msky130_fd_pr__nfet_01v8[id]"
