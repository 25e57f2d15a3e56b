import itertools
import re
from dataclasses import dataclass

NEGATION = re.compile(r"!\s*([A-Za-z_]\w*)")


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
