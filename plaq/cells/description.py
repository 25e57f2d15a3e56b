import functools
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

NEGATION = re.compile(r"!\s*([A-Za-z_]\w*)")
SCHEMATICS = Path(__file__).resolve().parents[2] / "cells"
NFET = "sky130_fd_pr__nfet_01v8"


class DescriptionError(RuntimeError):
    pass


@functools.cache
def pull_down(name, folder=SCHEMATICS):
    """(drain, gate, source) of every nfet in the cell's CDL."""
    path = Path(folder) / name / f"{name}.cdl"
    if not path.is_file():
        raise DescriptionError(f"{path} is missing")
    devices, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            inside = len(words) > 1 and words[1] == name
        elif keyword == ".ENDS":
            inside = False
        elif inside and keyword.startswith("M") and len(words) > 5 and words[5] == NFET:
            devices.append((words[1], words[2], words[3]))
    if not devices:
        raise DescriptionError(f"{path} has no nfet in .SUBCKT {name}")
    return tuple(devices)


def evaluate(expression, values):
    """A Liberty function of 0/1 pins, with ! & | ^ and parentheses."""
    python = NEGATION.sub(r"(1 - \1)", expression)
    return int(eval(python, {"__builtins__": {}}, dict(values)))


@dataclass(frozen=True)
class Slice:
    """A logic slice: a dual-rail register on its own PC whose true output takes `function` at the PC rise."""

    name: str
    prefix: str
    ports: tuple
    pairs: tuple
    function: str
    outputs: tuple = ("Y", "Y_N")

    @property
    def rails(self):
        return tuple(rail for pair in self.pairs for rail in (pair, f"{pair}_N"))

    @property
    def inputs(self):
        return list(self.rails)

    @property
    def three_state(self):
        return self.outputs

    @property
    def rail_pairs(self):
        return tuple((pair, f"{pair}_N") for pair in self.pairs) + (self.outputs,)

    @property
    def legal(self):
        return " & ".join(f"({pair} ^ {pair}_N)" for pair in self.pairs)

    @property
    def data(self):
        return tuple(itertools.product((0, 1), repeat=len(self.pairs)))

    def output(self, datum):
        return evaluate(self.function, zip(self.pairs, datum))

    def high(self, datum):
        return {pair if bit else f"{pair}_N" for pair, bit in zip(self.pairs, datum)}

    def rising(self, datum):
        return self.outputs[0] if self.output(datum) else self.outputs[1]

    def falling(self, datum):
        return self.outputs[1] if self.output(datum) else self.outputs[0]

    def opposites(self, datum):
        return [other for other in self.data if self.output(other) != self.output(datum)]

    def label(self, datum):
        return "".join(f"{pair}={bit}" for pair, bit in zip(self.pairs, datum))

    def reaches_ground(self, datum, rails, folder=SCHEMATICS):
        """Whether the tree joins the falling output to VGND through devices gated by `rails`, not through the rising output."""
        falling, rising = self.falling(datum), self.rising(datum)
        edges = [(drain, source) for drain, gate, source in pull_down(self.name, folder) if gate in rails]
        reached, frontier = {falling}, [falling]
        while frontier:
            net = frontier.pop()
            for first, second in edges:
                for here, there in ((first, second), (second, first)):
                    if here == net and there not in reached and there != rising:
                        reached.add(there)
                        frontier.append(there)
        return "VGND" in reached

    def needed(self, datum, folder=SCHEMATICS):
        """The rails of the datum without which the falling output has no path to VGND."""
        high = self.high(datum)
        if not self.reaches_ground(datum, high, folder):
            raise DescriptionError(f"{self.name} at {self.label(datum)}: the tree does not pull {self.falling(datum)} down")
        return {rail for rail in high if not self.reaches_ground(datum, high - {rail}, folder)}


@dataclass(frozen=True)
class Bitline(Slice):
    """A bitline stage: a slice's latch with no pull-down tree, its outputs on the bidirectional pins BL and BL_N.

    Its datum is active low. A bit cell pulls one bitline down while PC rises, and the stage latches the
    other one high. The rails of its one pair are not pins: each stands for the gate of a bit-cell device (an
    nfet_01v8 of width `device_w`), the true rail for the one that pulls the false bitline, so the datum 1
    leaves the true bitline high. A rail's constraints are those of the bitline it pulls with every edge
    swapped: its setup is the latest pull-down, the earliest release of the pull-down ends its hold, and a
    new pull-down while PC is high flips the latch.
    """

    device_w: float = 0.42

    def pulled(self, rail):
        """The bitline that the device of this rail pulls down."""
        return self.outputs[1] if rail == self.rails[0] else self.outputs[0]

    def pulling(self, bitline):
        """The rail whose device pulls this bitline."""
        return next(rail for rail in self.rails if self.pulled(rail) == bitline)

    @property
    def inputs(self):
        return []

    @property
    def rail_pairs(self):
        return (self.outputs,)

    def needed(self, datum, folder=SCHEMATICS):
        # the stage has no tree: the one pull-down of the datum is all that resolves the latch
        return set(self.high(datum))


@dataclass(frozen=True)
class RomBit:
    """A ROM bit: WL high pulls `driven` low, and the other bitline is never driven."""

    name: str
    prefix: str
    ports: tuple
    driven: str
    word_line: str = "WL"
    bitlines: tuple = ("BL", "BL_N")

    @property
    def three_state(self):
        return self.bitlines

    @property
    def rail_pairs(self):
        return (self.bitlines,)

    @property
    def undriven(self):
        return next(bitline for bitline in self.bitlines if bitline != self.driven)


@dataclass(frozen=True)
class Passive:
    """A cell with rails and wells only, or a tap."""

    name: str
    ports: tuple
    lef_class: str

    @property
    def rail_pairs(self):
        return ()
