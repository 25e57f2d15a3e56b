import argparse
import sys
from pathlib import Path

from ..cells import SLICES, STAGES

ROOT = Path(__file__).resolve().parent.parent.parent


def de_bruijn(symbols):
    """A sequence in which every ordered pair of the symbols follows once, starting and ending on the first."""
    count = len(symbols)
    if count == 1:
        return [symbols[0], symbols[0]]
    order, seen = [], set()

    # Hierholzer's walk on the complete graph with loops, each edge an ordered pair
    stack = [0]
    while stack:
        here = stack[-1]
        step = next((there for there in range(count) if (here, there) not in seen), None)
        if step is None:
            order.append(stack.pop())
        else:
            seen.add((here, step))
            stack.append(step)
    return [symbols[index] for index in reversed(order)]


def steps(pairs, datum):
    """The four steps of one datum: it arrives with PC low, PC rises, the rails return to 00, PC falls."""
    rails = " ".join(f"{pair}={value} {pair}_N={1 - value}" for pair, value in zip(pairs, datum))
    empty = " ".join(f"{pair}=0 {pair}_N=0" for pair in pairs)
    return [f"? PC=0 {rails}", "PC=1", empty, "? PC=0"]


def cell_vectors(model):
    return [step for datum in de_bruijn(list(model.data)) for step in steps(model.pairs, datum)]


def text():
    lines = ["# Written by plaq.views.vectors (python -m plaq.views.vectors). The four-phase vectors of each slice:",
             "# every datum arrives with PC low and follows every datum, and the steps with PC low are not judged.", ""]
    for name, model in SLICES.items():
        # signoff drives input pins only, and a bitline stage's datum arrives on its inout bitlines
        if name in STAGES:
            continue
        lines += ["[[cell]]", f'name = "{name}"', "vectors = ["]
        lines += [f'    "{step}",' for step in cell_vectors(model)]
        lines += ["]", ""]

    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plaq-vectors", description="write the slices' four-phase vectors for signoff")
    parser.add_argument("--out", type=Path, default=ROOT / "signoff/vectors.toml")
    options = parser.parse_args(argv)
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text())
    print(f"plaq-vectors: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
