import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import rules as rule_table
from .tech import LAYERS
from .tiler import GDS, Array, Place, TilerError

ROOT = Path(__file__).resolve().parent.parent
NAME = "plaq_rom16"
CELLS = ROOT / "cells"

# PRESENT S-box, S[x] for x = 0..F
SBOX = (0xC, 0x5, 0x6, 0xB, 0x9, 0x0, 0xA, 0xD, 0x3, 0xE, 0xF, 0x8, 0x4, 0x7, 0x1, 0x2)
WORDS = 16
BITS = 4

EXTRA = {
    ("met2", "drawing"): (69, 20),
    ("via2", "drawing"): (69, 44),
    ("met3", "drawing"): (70, 20),
    ("met3", "label"): (70, 5),
    ("met3", "pin"): (70, 16),
    ("via3", "drawing"): (70, 44),
    ("met4", "drawing"): (71, 20),
    ("met4", "label"): (71, 5),
    ("met4", "pin"): (71, 16),
}

# cell widths and pin places in nm, read from the library's drawings
END, FILL2, FILL1, AND2, BUF, BIT = 920, 920, 460, 4140, 2760, 1840
COLUMN = 2 * BIT
PIN_A, PIN_A_N, PIN_B, PIN_B_N = (2530, 2210), (1610, 2210), (3010, 1870), (1130, 1870)
AND2_Y, AND2_Y_N = 460, 3680
BUF_Y, BUF_Y_N = 920, 1840
TRACKS = (350, 1010, 1670, 2330, 2990)

# floorplan
DECODER = END + 12 * FILL2
DRIVER = DECODER + AND2 + FILL2
ARRAY = DRIVER + BUF + FILL2
SPINES = ARRAY + BITS * COLUMN
WIDTH = SPINES + 3 * FILL2 + END
LOW = [END + AND2 * k for k in range(4)]
HIGH = [END + 2 * FILL2 + AND2 * k for k in range(4)]
REGISTER = [END + 4 * AND2 + BUF * i for i in range(4)]
SHIELDS = [ARRAY - BIT // 2 + COLUMN * j for j in range(BITS + 1)]
PHASES = [SPINES + 345 + 690 * k for k in range(4)]
GROUND_STRAP, POWER_STRAP = END // 2, WIDTH - END // 2

WIRE3 = WIRE4 = 330
WIRE2 = 200


class TableError(Exception):
    pass


def parse_table(words):
    """Sixteen four-bit words from the words of a command line or a file (0xC, C, 12 and 0b1100 are read)."""
    values = []
    for word in words:
        text = word.strip().rstrip(",")
        if not text:
            continue
        try:
            value = int(text, 0) if text.lower().startswith(("0x", "0b", "0o")) else int(text, 16)
        except ValueError:
            raise TableError(f"word {len(values)} is {text!r}, which is not a number") from None
        if not 0 <= value < 1 << BITS:
            raise TableError(f"word {len(values)} is {text}, outside 0..15")
        values.append(value)
    if len(values) != WORDS:
        raise TableError(f"the table has {len(values)} words, and the ROM holds exactly {WORDS}")
    return tuple(values)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    words = []
    for line in path.read_text().splitlines():
        words += line.split("#", 1)[0].replace(",", " ").split()
    return parse_table(words)


def bit(table, word, column):
    return (table[word] >> column) & 1


def low_inputs(k):
    """Address nets on A, A_N, B and B_N of the low predecoder gate that asserts for A1 A0 = k."""
    a0, a0_n = ("addr0", "addr0_n") if k & 1 else ("addr0_n", "addr0")
    a1, a1_n = ("addr1", "addr1_n") if k & 2 else ("addr1_n", "addr1")
    return a0, a0_n, a1, a1_n


def high_inputs(k):
    a2, a2_n = ("addr2", "addr2_n") if k & 1 else ("addr2_n", "addr2")
    a3, a3_n = ("addr3", "addr3_n") if k & 2 else ("addr3_n", "addr3")
    return a2, a2_n, a3, a3_n


# schematic

LIBRARY = ("plaq_buf_x1", "plaq_and2_x1", "plaq_buf_x2", "plaq_rombit0", "plaq_rombit1", "plaq_bitline_x2")
PORTS = ([f"A{i}" for i in range(4)] + [f"A{i}_N" for i in range(4)] + [f"D{b}" for b in range(BITS)]
         + [f"D{b}_N" for b in range(BITS)] + [f"pc{k}" for k in range(4)] + ["VGND", "VPWR"])


def subcircuit(name, cells=CELLS):
    path = Path(cells) / name / f"{name}.cdl"
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    lines, inside = [], False
    for line in path.read_text().splitlines():
        if line.upper().startswith(f".SUBCKT {name.upper()} "):
            inside = True
        if inside:
            lines.append(line)
        if inside and line.upper().startswith(".ENDS"):
            return "\n".join(lines)
    raise TableError(f"{path} has no subcircuit {name}")


def netlist(table, cells=CELLS):
    # plaq_end ties every well to its rail, so the bodies are on VPWR and VGND and the block has no well ports
    supplies = "VGND VPWR VPWR VGND"
    lines = [f"* {NAME}: 16 words of 4 bits, dual-rail ROM slice",
             "* table " + " ".join(f"{value:X}" for value in table), ""]
    lines += [subcircuit(name, cells) + "\n" for name in LIBRARY]
    lines.append(f".SUBCKT {NAME} {' '.join(PORTS)}")
    lines.append("*.PININFO " + " ".join(
        f"{port}:{'I' if port[0] in 'Ap' else 'B' if port[0] == 'V' else 'O'}" for port in PORTS))

    lines.append("* address register")
    for i in range(4):
        lines.append(f"XREG{i} A{i} A{i}_N pc0 addr{i} addr{i}_n {supplies} plaq_buf_x1")

    lines.append("* predecoders")
    for k in range(4):
        lines.append(f"XLOW{k} {' '.join(low_inputs(k))} pc1 low{k} low{k}_n {supplies} plaq_and2_x1")
    for k in range(4):
        lines.append(f"XHIGH{k} {' '.join(high_inputs(k))} pc1 high{k} high{k}_n {supplies} plaq_and2_x1")

    for word in range(WORDS):
        low, high = word & 3, word >> 2
        lines.append(f"* word {word}")
        lines.append(f"XDEC{word} low{low} low{low}_n high{high} high{high}_n pc2 sel{word} sel{word}_n "
                     f"{supplies} plaq_and2_x1")
        lines.append(f"XDRV{word} sel{word} sel{word}_n pc3 wl{word} wl{word}_n {supplies} plaq_buf_x2")
        for column in range(BITS):
            cell = f"plaq_rombit{bit(table, word, column)}"
            lines.append(f"XBIT{word}_{column} D{column} D{column}_N wl{word} {supplies} {cell}")
        for column in range(BITS):
            lines.append(f"XDUM{word}_{column} VGND VGND wl{word}_n {supplies} plaq_rombit0")

    lines.append("* bitline stages")
    for column in range(BITS):
        lines.append(f"XSENSE{column} D{column} D{column}_N pc0 {supplies} plaq_bitline_x2")
    lines += [f".ENDS {NAME}", ""]
    return "\n".join(lines)


# layout

def floorplan(table):
    fills = lambda width: [Place("plaq_fill_2")] * (width // FILL2) + [Place("plaq_fill_1")] * (width % FILL2 // FILL1)
    spine = fills(3 * FILL2)
    # one plaq_tap inside each row keeps every diffusion within the deck's latch-up reach of a tap
    tap = Place("plaq_tap")
    bitlines = [Place("plaq_end")] + fills(ARRAY - END)
    for column in range(BITS):
        bitlines += [Place("plaq_bitline_x2", phase=0), tap if column == 0 else Place("plaq_fill_2")]
    rows = [bitlines + spine + [Place("plaq_end")]]
    for word in range(WORDS):
        row = [Place("plaq_end")] + fills(DECODER - END)
        row += [Place("plaq_and2_x1", phase=2), tap, Place("plaq_buf_x2", phase=3), Place("plaq_fill_2")]
        for column in range(BITS):
            row += [Place(f"plaq_rombit{bit(table, word, column)}"), Place("plaq_rombit0")]
        rows.append(row + spine + [Place("plaq_end")])
    register = [Place("plaq_end")] + [Place("plaq_and2_x1", phase=1)] * 4 + [Place("plaq_buf_x1", phase=0)] * 4
    rows.append(register + [tap] + fills(WIDTH - 2 * END - REGISTER[-1] - BUF) + [Place("plaq_end")])
    high = [Place("plaq_end")] + fills(HIGH[0] - END) + [Place("plaq_and2_x1", phase=1)] * 4
    rows.append(high + [tap] + fills(WIDTH - 2 * END - HIGH[-1] - AND2) + [Place("plaq_end")])
    return rows


class Rom:
    def __init__(self, table=SBOX, gds=GDS):
        self.table = tuple(table)
        self.array = Array(NAME, floorplan(self.table), gds)
        self.layout, self.top = self.array.layout, self.array.top
        self.height = self.array.rules.height
        self.pins = {}
        self._register()
        self._predecoders()
        self._words()
        self._bitlines()
        self._supplies()
        self._labels()

    # drawing helpers, in row-local nm with row 0 upright

    def layer(self, name, purpose="drawing"):
        return self.layout.layer(*(LAYERS.get((name, purpose)) or EXTRA[(name, purpose)]))

    def y(self, row, y):
        return row * self.height + (self.height - y if row % 2 else y)

    def rect(self, layer, row, left, bottom, right, top, purpose="drawing"):
        y1, y2 = sorted((self.y(row, bottom), self.y(row, top)))
        box = db.Box(min(left, right), y1, max(left, right), y2)
        self.top.shapes(self.layer(layer, purpose)).insert(box)
        return box

    def centred(self, layer, row, x, y, width, height):
        return self.rect(layer, row, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def mcon(self, row, x, y):
        self.centred("mcon", row, x, y, 170, 170)
        self.centred("met1", row, x, y, 290, 230)

    def via1(self, row, x, y):
        self.centred("met1", row, x, y, 320, 290)
        self.centred("via", row, x, y, 150, 150)
        self.centred("met2", row, x, y, 320, 260)

    def via2(self, row, x, y):
        self.centred("met2", row, x, y, 370, 280)
        self.centred("via2", row, x, y, 200, 200)
        self.centred("met3", row, x, y, 330, 330)

    def via3(self, row, x, y):
        self.centred("met3", row, x, y, 380, 330)
        self.centred("via3", row, x, y, 200, 200)
        self.centred("met4", row, x, y, 330, 330)

    def jog(self, row, x, y, track):
        """met2 from a via1 at (x, y) to a via2 on the met3 track."""
        self.via1(row, x, y)
        self.rect("met2", row, x - WIRE2 // 2, min(y, track), x + WIRE2 // 2, max(y, track))
        self.via2(row, x, track)

    def track(self, row, y, xs):
        left, right = min(xs) - 200, max(xs) + 200
        if right - left < 730:
            right = left + 730
        self.rect("met3", row, left, y - WIRE3 // 2, right, y + WIRE3 // 2)

    def riser(self, row, x):
        """Via stack from a met1 strap to met4, returning the absolute y of its via3."""
        self.via1(row, x, 3000)
        self.via2(row, x, 3000)
        self.rect("met3", row, x - WIRE3 // 2, 2830, x + WIRE3 // 2, 3560)
        self.via3(row, x, 3350)
        return self.y(row, 3350)

    def vertical(self, layer, x, ys, width):
        bottom, top = min(ys) - width // 2, max(ys) + width // 2
        self.top.shapes(self.layer(layer)).insert(db.Box(x - width // 2, bottom, x + width // 2, top))

    def gate_inputs(self, row, cell, nets, tracks):
        """Jogs from the AND2 at `cell` to its four inputs' tracks, returning {net: (x, track)}."""
        found = {}
        for (x, y), net in zip((PIN_A, PIN_A_N, PIN_B, PIN_B_N), nets):
            self.mcon(row, cell + x, y)
            self.jog(row, cell + x, y, tracks[net])
            found.setdefault(net, []).append(cell + x)
        return found

    # address register and predecoders

    def _register(self):
        row = WORDS + 1
        tracks = {"addr0": TRACKS[3], "addr0_n": TRACKS[1], "addr1": TRACKS[2], "addr1_n": TRACKS[0]}
        taps = {net: [] for net in tracks}
        for k in range(4):
            for net, xs in self.gate_inputs(row, LOW[k], low_inputs(k), tracks).items():
                taps[net] += xs
        for i in range(2):
            for strap, net in ((BUF_Y, f"addr{i}"), (BUF_Y_N, f"addr{i}_n")):
                x = REGISTER[i] + strap
                self.via1(row, x, max(tracks[net], 800))
                self.jog(row, x, max(tracks[net], 800), tracks[net])
                taps[net].append(x)
        for net, xs in taps.items():
            self.track(row, tracks[net], xs)

        # A2 and A3 rise on met4 to the high predecoder's row
        self.address = {}
        for i in (2, 3):
            for strap, net in ((BUF_Y, f"addr{i}"), (BUF_Y_N, f"addr{i}_n")):
                x = REGISTER[i] + strap
                self.address[net] = (x, self.riser(row, x))

    def _predecoders(self):
        self.bus = {}
        low_row, high_row = WORDS + 1, WORDS + 2
        for k in range(4):
            self.bus[f"low{k}"] = [LOW[k] + AND2_Y, [self.riser(low_row, LOW[k] + AND2_Y)]]
            self.bus[f"low{k}_n"] = [LOW[k] + AND2_Y_N, [self.riser(low_row, LOW[k] + AND2_Y_N)]]
            self.bus[f"high{k}"] = [HIGH[k] + AND2_Y, [self.riser(high_row, HIGH[k] + AND2_Y)]]
            self.bus[f"high{k}_n"] = [HIGH[k] + AND2_Y_N, [self.riser(high_row, HIGH[k] + AND2_Y_N)]]

        tracks = {"addr2": TRACKS[3], "addr2_n": TRACKS[1], "addr3": TRACKS[2], "addr3_n": TRACKS[0]}
        taps = {net: [] for net in tracks}
        for k in range(4):
            for net, xs in self.gate_inputs(high_row, HIGH[k], high_inputs(k), tracks).items():
                taps[net] += xs
        for net, (x, riser) in self.address.items():
            self.via3(high_row, x, tracks[net])
            self.vertical("met4", x, [riser, self.y(high_row, tracks[net])], WIRE4)
            taps[net].append(x)
        for net, xs in taps.items():
            self.track(high_row, tracks[net], xs)

    # decoders, drivers, wordlines and bit cells

    def _words(self):
        for word in range(WORDS):
            row = word + 1
            low, high = word & 3, word >> 2
            nets = (f"low{low}", f"low{low}_n", f"high{high}", f"high{high}_n")
            tracks = dict(zip(nets, (TRACKS[3], TRACKS[4], TRACKS[2], TRACKS[1])))
            for net, xs in self.gate_inputs(row, DECODER, nets, tracks).items():
                x, ys = self.bus[net]
                self.via3(row, x, tracks[net])
                ys.append(self.y(row, tracks[net]))
                self.track(row, tracks[net], xs + [x])

            # sel to the driver's A over met3, since the driver's straps cut met1
            self.via1(row, DECODER + AND2_Y, 800)
            self.jog(row, DECODER + AND2_Y, 800, TRACKS[0])
            self.track(row, TRACKS[0], [DECODER + AND2_Y, DRIVER + 1380])
            self.via2(row, DRIVER + 1380, TRACKS[0])
            self.rect("met2", row, DRIVER + 1380, TRACKS[0] - WIRE2 // 2, DRIVER + 2300 + WIRE2 // 2, TRACKS[0] + WIRE2 // 2)
            self.rect("met2", row, DRIVER + 2300 - WIRE2 // 2, TRACKS[0], DRIVER + 2300 + WIRE2 // 2, 1530)
            self.via1(row, DRIVER + 2300, 1530)
            self.mcon(row, DRIVER + 2300, 1530)

            # sel_n to A_N on met1 from the decoder's Y_N strap
            self.rect("met1", row, DECODER + AND2_Y_N, 1445, DRIVER + 460, 1615)
            self.mcon(row, DRIVER + 460, 1530)

            # both wordlines run the whole array, so the false one replicates the true one's wire
            end = SPINES - 300
            for y in (2210, 2890):
                self.mcon(row, DRIVER + 2300, y)
                self.rect("met1", row, DRIVER + 2300, y - 115, end, y + 115)
            for column in range(BITS):
                cell = ARRAY + COLUMN * column
                self.mcon(row, cell + BIT // 2, 2210)
                dummy = cell + BIT
                self.rect("li1", row, dummy + 835, 2300, dummy + 1005, 2975)
                self.mcon(row, dummy + BIT // 2, 2890)
                for x in (460, 1380):
                    self.mcon(row, dummy + x, 810)
                    self.rect("met1", row, dummy + x - 145, 0, dummy + x + 145, 900)

        for net, (x, ys) in self.bus.items():
            self.vertical("met4", x, ys, WIRE4)

    def _bitlines(self):
        self.data = {}
        for column in range(BITS):
            cell = ARRAY + COLUMN * column
            for x, y, net in ((460, 2210, f"D{column}"), (1380, 2890, f"D{column}_N")):
                self.mcon(0, cell + x, y)
                self.via1(0, cell + x, y)
                self.via2(0, cell + x, y)
                ys = [self.y(0, y)]
                for word in range(WORDS):
                    self.mcon(word + 1, cell + x, 810)
                    self.via1(word + 1, cell + x, 810)
                    self.via2(word + 1, cell + x, 810)
                    ys.append(self.y(word + 1, 810))
                self.vertical("met3", cell + x, ys, WIRE3)
                self.data[net] = (cell + x, min(ys))

        # grounded shields beside every pair, tied at each VGND rail they cross
        for x in SHIELDS:
            self.vertical("met3", x, [0, (WORDS + 1) * self.height], WIRE3)
            for row in range(0, WORDS + 1, 2):
                self.via1(row, x, 0)
                self.via2(row, x, 0)

    def _supplies(self):
        rows = WORDS + 3
        self.phase = []
        for k, x in enumerate(PHASES):
            ys = []
            for row in range(rows):
                y = self.array.band_centres(row)[k]
                self.top.shapes(self.layer("via2")).insert(db.Box(x - 100, y - 100, x + 100, y + 100))
                self.top.shapes(self.layer("met3")).insert(db.Box(x - 165, y - 365, x + 165, y + 365))
                self.top.shapes(self.layer("via3")).insert(db.Box(x - 100, y - 100, x + 100, y + 100))
                ys.append(y)
            self.vertical("met4", x, ys, WIRE4)
            self.phase.append((x, max(ys)))
        for x, first in ((GROUND_STRAP, 0), (POWER_STRAP, 1)):
            ys = []
            for rail in range(first, rows + 1, 2):
                self.via1(0, x, rail * self.height)
                self.via2(0, x, rail * self.height)
                self.centred("met3", 0, x, rail * self.height, 330, 730)
                self.via3(0, x, rail * self.height)
                ys.append(rail * self.height)
            self.vertical("met4", x, ys, WIRE4)
            self.pins["VGND" if first == 0 else "VPWR"] = ("met4", db.Box(x - 165, max(ys) - 1000, x + 165, max(ys)))

    def _labels(self):
        row = WORDS + 1
        for i in range(4):
            for name, x in ((f"A{i}", 2300), (f"A{i}_N", 460)):
                box = self.rect("li1", row, REGISTER[i] + x - 315, 1445, REGISTER[i] + x + 315, 1615, "pin")
                self.pins[name] = ("li1", box)
        for net, (x, y) in self.data.items():
            self.pins[net] = ("met3", db.Box(x - 165, y, x + 165, y + 1000))
        for k, (x, y) in enumerate(self.phase):
            self.pins[f"pc{k}"] = ("met4", db.Box(x - 165, y - 1000, x + 165, y + 165))
        for name, (layer, box) in self.pins.items():
            if layer != "li1":
                self.top.shapes(self.layer(layer, "pin")).insert(box)
            self.top.shapes(self.layer(layer, "label")).insert(db.Text(name, db.Trans(box.center())))

    @property
    def width(self):
        return self.array.width

    def write_gds(self, path):
        return self.array.write_gds(path)

    def lef(self):
        um = lambda value: f"{value / 1000:.3f}"
        rect = lambda box: f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"
        height = self.array.height
        lines = ['VERSION 5.7 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
                 f"MACRO {NAME}", "  CLASS BLOCK ;", f"  FOREIGN {NAME} ;", "  ORIGIN 0.000 0.000 ;",
                 f"  SIZE {um(self.width)} BY {um(height)} ;", "  SYMMETRY X Y ;"]
        for name in PORTS:
            if name not in self.pins:
                continue
            layer, box = self.pins[name]
            direction = {"A": "INPUT", "p": "INPUT", "D": "OUTPUT", "V": "INOUT"}[name[0]]
            use = {"VGND": "GROUND", "VPWR": "POWER"}.get(name, "CLOCK" if name.startswith("pc") else "SIGNAL")
            lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                      f"      LAYER {layer} ;", f"        {rect(box)}", "    END", f"  END {name}"]
        lines.append("  OBS")
        for metal in ("li1", "met1", "met2", "met3", "met4"):
            pins = db.Region([box for layer, box in self.pins.values() if layer == metal])
            key = (metal, "drawing")
            index = self.layout.layer(*(LAYERS.get(key) or EXTRA[key]))
            drawn = db.Region(self.top.begin_shapes_rec(index)).merged()
            if drawn.is_empty():
                continue
            # blank each layer's area around its pins, keeping a rule space so the abstract stays legal
            cover = db.Region(drawn.bbox()) - pins.sized(140)
            lines.append(f"    LAYER {metal} ;")
            for part in cover.decompose_trapezoids_to_region().each():
                lines.append(f"      {rect(part.bbox())}")
        lines += ["  END", f"END {NAME}", "", "END LIBRARY", ""]
        return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plaq-rom", description="tile the 16-word dual-rail ROM slice from a table")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--table", nargs="+", metavar="WORD", help="sixteen words, 0 to F (default: the PRESENT S-box)")
    source.add_argument("--table-file", type=Path, metavar="FILE", help="a file of sixteen words")
    parser.add_argument("--gds", type=Path, help="write the layout here")
    parser.add_argument("--cdl", type=Path, help="write the schematic here")
    parser.add_argument("--lef", type=Path, help="write the abstract here")
    parser.add_argument("--cells", type=Path, default=GDS, help="folder of the library's GDS")
    options = parser.parse_args(argv)
    try:
        if options.table_file:
            table = read_table(options.table_file)
        elif options.table and len(options.table) == 1 and Path(options.table[0]).is_file():
            table = read_table(options.table[0])
        elif options.table:
            table = parse_table(options.table)
        else:
            table = SBOX
        if options.cdl:
            text = netlist(table)
            options.cdl.parent.mkdir(parents=True, exist_ok=True)
            options.cdl.write_text(text)
            print(f"plaq-rom: wrote {options.cdl}")
        if options.gds or options.lef:
            rom = Rom(table, options.cells)
            if options.gds:
                print(f"plaq-rom: wrote {rom.write_gds(options.gds)} ({rom.width / 1000:.2f} x {rom.array.height / 1000:.2f} um)")
            if options.lef:
                options.lef.parent.mkdir(parents=True, exist_ok=True)
                options.lef.write_text(rom.lef())
                print(f"plaq-rom: wrote {options.lef}")
    except (TableError, TilerError, rule_table.RuleError) as error:
        print(f"plaq-rom: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
