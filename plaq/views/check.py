import argparse
import json
import math
import sys
from pathlib import Path

from .. import benches, liberty

ROOT = Path(__file__).resolve().parent.parent.parent
REPORT = ROOT / "reports" / "models_check.md"

# (figure, where in the models, bench result, scale of the bench result, relative and absolute tolerance)
# The tolerances catch a factor of 2 or a swapped edge. The output capacitance allows more, because the
# second simulation steps the rail with every device off, while the AC analysis holds it low through its tree.
FIGURES = (
    ("Z to 1 delay, PC to Y, 2 ns and 10 fF (ns)", "delay", "delay_rise", 1e9, 0.15, 0.0),
    ("capacitance of Y (fF)", "capacitance", "cap_y", 1e15, 0.30, 0.0),
    ("measured setup of A rising, 2 ns and 0.1 ns at 30 fF (ns)", "setup", "setup_a", 1e9, 0.10, 0.05),
    ("energy of a toggle from PC, 6 ns and 3 fF (fJ)", "energy", "energy_toggle", 1e15, 0.30, 0.0),
)


class CheckError(Exception):
    pass


def model_figures(library_text, charz, source="Liberty"):
    """The three figures as the tt Liberty file and the characterisation give them."""
    try:
        pin = liberty.parse(library_text, source).group("cell", "plaq_buf_x1").group("pin", "Y")
        delay = pin.timing("three_state_enable").table("cell_rise").nearest(2.0, 0.01)
        capacitance = pin.number("capacitance") * 1e3
        energy = pin.group("internal_power").table("rise_power").nearest(6.0, 0.003) * 1e3
    except liberty.ReadError as error:
        raise CheckError(f"the Liberty file cannot be read: {error}") from None
    try:
        group = next(group for group in charz["cells"]["plaq_buf_x1"]["constraints"]
                     if group["pin"] == "A" and group["type"] == "setup_rising")
        first, second = group["index_1"].index(2), group["index_2"].index(0.1)
        setup = group["rise_constraint"][first][second]
    except (KeyError, StopIteration, ValueError, IndexError, TypeError) as error:
        raise CheckError(f"the characterisation has no setup of A at 2 ns and 0.1 ns: {error}") from None
    figures = {"delay": delay, "capacitance": capacitance, "setup": setup, "energy": energy}
    if any(not isinstance(value, (int, float)) or not math.isfinite(value) for value in figures.values()):
        raise CheckError(f"a figure is not a number: {figures}")
    return figures


def compare(models, results):
    """[(figure, model value, second simulation, whether it is within tolerance)]."""
    rows = []
    for figure, key, result, scale, share, absolute in FIGURES:
        if key not in models or result not in results:
            raise CheckError(f"{figure} is missing")
        model, second = models[key], results[result] * scale
        rows.append((figure, model, second, abs(model - second) <= share * abs(second) + absolute))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plaq.views.check", description="compare three tt figures with a second simulation")
    parser.add_argument("--lib", type=Path, default=ROOT / "lib/plaq_tt.lib")
    parser.add_argument("--charz", type=Path, default=ROOT / "build/charz/tt.json")
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending",
                        help="open items; a figure outside tolerance that a plan:models_check row lists does not fail")
    options = parser.parse_args(argv)
    try:
        library_text = options.lib.read_text()
        charz = json.loads(options.charz.read_text())
        bench = benches.models_check()
        residual = benches.residual("tt")
        rows = compare(model_figures(library_text, charz, options.lib.name), bench.results | {"energy_toggle": residual.results["energy_toggle"]})
    except (OSError, json.JSONDecodeError, CheckError, benches.BenchError) as error:
        print(f"plaq.views.check: error: {error}", file=sys.stderr)
        return 2

    lines = [
        "# Second simulation of the tt models",
        "",
        f"Made by `python -m plaq.views.check` on commit {benches.commit()}. The second simulation is benches/models_check.sp "
        f"on the extracted plaq_buf_x1 (run {benches.relative(bench.folder)}), a deck apart from the characteriser's. "
        f"The energy is that of a toggle in the residual bench (benches/residual.sp, run {benches.relative(residual.folder)}), the mean of a 0 to 1 and a 1 to 0 cycle at 3 fF with a 10 ns PC ramp. "
        "The delay, the capacitance and the energy are read from lib/plaq_tt.lib, and the setup from the characterisation "
        "(build/charz/tt.json), because the Liberty file publishes the larger of the measured setup and zero.",
        "",
        "| figure | models | second simulation | within tolerance |",
        "|---|---|---|---|",
        *(f"| {figure} | {model:.4g} | {second:.4g} | {'yes' if ok else 'no'} |" for figure, model, second, ok in rows),
        "",
        "The delay runs from the recovered opposite state with the datum early. The capacitance of Y is the charge of "
        "a 0.1 V step on Y with PC low and every device on Y off. The setup is the least lead of A's 50% point before "
        "the PC midpoint that still holds the datum at mid-hold.",
        "",
    ]
    options.report.write_text("\n".join(lines))
    try:
        listed = listed_misses(options.pending)
    except OSError as error:
        print(f"plaq.views.check: error: {options.pending}: {error.strerror}", file=sys.stderr)
        return 2
    keys = {figure: key for figure, key, *_ in FIGURES}
    for figure, model, second, ok in rows:
        state = "ok" if ok else ("outside, listed in signoff/pending" if keys[figure] in listed else "OUTSIDE")
        print(f"{figure:60} {model:10.4g} {second:10.4g} {state}")
    unlisted = [figure for figure, _, _, ok in rows if not ok and keys[figure] not in listed]
    stale = [key for key in listed if key in keys.values() and all(ok for figure, _, _, ok in rows if keys[figure] == key)]
    for key in stale:
        print(f"plaq.views.check: nothing is outside tolerance under the pending row plan:models_check:{key}: remove the row")
    return 1 if unlisted or stale else 0


def listed_misses(path):
    """The figures that signoff/pending lists as known misses of this comparison."""
    return {line.split()[0][len("plan:models_check:"):] for line in Path(path).read_text().splitlines()
            if line.split() and line.split()[0].startswith("plan:models_check:")}


if __name__ == "__main__":
    sys.exit(main())
