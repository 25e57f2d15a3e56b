from dataclasses import dataclass


@dataclass(frozen=True)
class Slice:
    """A logic slice: a dual-rail register on its own PC whose true output takes `function` at the PC rise."""

    name: str
    pairs: tuple
    function: str

    @property
    def inputs(self):
        return [rail for pair in self.pairs for rail in (pair, f"{pair}_N")]


@dataclass(frozen=True)
class Bit:
    """A ROM bit: WL high pulls `driven` low, and the other bitline is never driven."""

    name: str
    driven: str


SLICES = {
    "plaq_buf_x1": Slice("plaq_buf_x1", ("A",), "A"),
    "plaq_and2_x1": Slice("plaq_and2_x1", ("A", "B"), "A & B"),
    "plaq_xor2_x1": Slice("plaq_xor2_x1", ("A", "B"), "A ^ B"),
}
BITS = {
    "plaq_rombit0": Bit("plaq_rombit0", "BL"),
    "plaq_rombit1": Bit("plaq_rombit1", "BL_N"),
}
MODELLED = [*SLICES, *BITS]
