import re
from pathlib import Path

from plaq.cells import BITS, SLICES, STAGES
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


def stage_outputs(cell, prefix):
    """A bitline stage's pins on the lane's output nodes, so that its bitlines stand where a slice's Y and Y_N do."""
    if cell.name not in STAGES:
        return {}
    return dict(zip(cell.outputs, (node(prefix, "Y"), node(prefix, "Y_N"))))


def pull_devices(cell, prefix):
    """The bit-cell devices that pull a bitline stage's outputs, each gated by the rail that stands for it,
    with the drain junction that the extracted ROM bit gives its programmed device."""
    if cell.name not in STAGES:
        return []
    junction = word_line_parameters(next(iter(BITS)))
    lines = []
    for rail in cell.rails:
        pulled = node(prefix, "Y_N" if cell.pulled(rail) == cell.outputs[1] else "Y")
        lines.append(f"x{prefix}_{rail.lower()}_pull {pulled} {node(prefix, rail)} 0 0 sky130_fd_pr__nfet_01v8 "
                     f"w={cell.device_w:g} l=0.15 {junction}")
    return lines


def word_line_parameters(name, folder=None):
    """Junction parameters of a ROM bit's programmed device as the extraction gives them, its bitline side as the drain."""
    path = Path(folder) / f"{name}.spice" if folder is not None else netlist(name)
    if not path.is_file():
        raise CharzError(f"{path} is missing (run `make library`)")
    gated = [line.split() for line in path.read_text().splitlines()
             if line[:1].upper() == "X" and len(line.split()) > 5 and line.split()[2] == "WL"]
    if len(gated) != 1:
        raise CharzError(f"{path}: expected one device gated by WL, found {len(gated)}")
    words = gated[0]
    values = {word.split("=")[0].lower(): word.split("=")[1] for word in words if "=" in word}
    if words[1] in ("BL", "BL_N"):
        bitline, ground = ("ad", "pd"), ("as", "ps")
    elif words[3] in ("BL", "BL_N"):
        bitline, ground = ("as", "ps"), ("ad", "pd")
    else:
        raise CharzError(f"{path}: the WL device has no terminal on a bitline")
    try:
        return (f"ad={values[bitline[0]]} pd={values[bitline[1]]} as={values[ground[0]]} ps={values[ground[1]]}")
    except KeyError as error:
        raise CharzError(f"{path}: the WL device has no {error.args[0]}") from None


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
                lines.append(instance(name, prefix, nets | stage_outputs(cell, prefix)))
                lines += pull_devices(cell, prefix)
                lines += [f"{load(prefix, rail)} {node(prefix, rail)} 0 1f" for rail in ("Y", "Y_N")]

            # held copy for the output AC analysis
            if held:
                prefix = cell.prefix + "ac"
                lines += [quiet(prefix, rail) for rail in cell.rails + ("PC",)]
                lines += [f"{source(prefix, rail)} {node(prefix, rail)} 0 DC 0 AC 0" for rail in ("Y", "Y_N")]
                nets = {rail: node(prefix, rail) for rail in cell.rails + ("PC", "Y", "Y_N")}
                lines.append(instance(name, prefix, nets | stage_outputs(cell, prefix)))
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
