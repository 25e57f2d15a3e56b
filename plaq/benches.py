import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from plaq.cpus import cores

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
RUNS = ROOT / "build" / "benches"
REPORT = ROOT / "reports" / "residual.md"
NETLIST = ROOT / "build" / "extracted" / "plaq_buf_x1.spice"

# supply (V) and temperature (C)
CORNERS = {"tt": ("1.80", "25"), "ss": ("1.60", "100"), "ff": ("1.95", "-40")}

LOAD = 3e-15
SETUP_SLEW = "0.2n"
SETUP_LOADS = ("3f", "10f", "30f")
SETUP_PINS = ("a_n", "a")
SETUP_STATES = ("residual", "zero")

RESIDUAL_RESULTS = (
    "logic_errors", "residual_y", "residual_y_n", "energy_toggle", "energy_repeat",
    "charge_toggle", "charge_repeat", "delivered_toggle", "delivered_repeat",
)
SETUP_RESULTS = ("bracket_errors",) + tuple(
    f"{kind}_{pin}_{state}_{load}"
    for pin in SETUP_PINS for state in SETUP_STATES for load in SETUP_LOADS
    for kind in ("setup", "unbounded")
)

MODELS_CHECK_RESULTS = ("delay_rise", "setup_a", "cap_y")

RESULT = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
LIB = re.compile(r"^(\.lib\s+\S+\s+)(\w+)[ \t]*$", re.MULTILINE | re.IGNORECASE)
INCLUDE = re.compile(r"^(\.include\s+)(\S+)[ \t]*$", re.MULTILINE | re.IGNORECASE)

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
RESULTS_FILE = "results.txt"


class BenchError(RuntimeError):
    pass


@dataclass
class Run:
    deck: str
    corner: str
    folder: Path
    seconds: float
    results: dict
    params: dict


# results

def parse(text, expected, where="results"):
    results = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = RESULT.fullmatch(line.strip())
        if not match:
            raise BenchError(f"{where}:{number}: cannot parse {line.strip()!r}")
        name, value = match.groups()
        try:
            number_value = float(value)
        except ValueError:
            raise BenchError(f"{where}:{number}: {name} = {value!r} is not a number") from None
        if math.isnan(number_value) or math.isinf(number_value):
            raise BenchError(f"{where}:{number}: {name} is {value}")
        if name in results:
            raise BenchError(f"{where}:{number}: {name} is given twice")
        results[name] = number_value

    missing = [name for name in expected if name not in results]
    if missing:
        raise BenchError(f"{where}: missing measurement {', '.join(missing)}")
    return results


# run folder

def prepare(deck, folder, corner, params, temperature=None, narrowed=False):
    text = deck.read_text()

    # decks that signoff also runs leave the temperature to the runner
    if temperature is not None:
        if re.search(r"^\.temp\b", text, re.MULTILINE | re.IGNORECASE):
            raise BenchError(f"{deck}: sets its own .temp, so the corner's temperature cannot be given")
        title, _, rest = text.partition("\n")
        text = f"{title}\n.temp {temperature}\n{rest}"

    # a deck of the project's own runs may include the corner's FET models in place of its section
    libraries = LIB.findall(text)
    if narrowed:
        if libraries or f"/parameters_fet_{corner}.spice" not in text:
            raise BenchError(f"{deck}: expected the FET models of corner {corner} in place of a .lib section")
    elif len(libraries) != 1:
        raise BenchError(f"{deck}: expected one .lib line with a corner section, found {len(libraries)}")
    text = LIB.sub(lambda match: match.group(1) + corner, text)

    for name, value in params.items():
        pattern = re.compile(rf"^(\.param\b[^\n]*?\s){name}=\S+", re.MULTILINE | re.IGNORECASE)
        if len(pattern.findall(text)) != 1:
            raise BenchError(f"{deck}: parameter {name} is not set exactly once on a .param line")
        text = pattern.sub(lambda match: f"{match.group(1)}{name}={value}", text)

    def absolute(match):
        if match.group(2).startswith("$PDK_ROOT/"):
            return match.group(0)
        path = (deck.parent / match.group(2)).resolve()
        if not path.is_file():
            raise BenchError(f"{deck}: included file {path} is missing (run `signoff extract signoff/plaq.toml`)")
        return f"{match.group(1)}{path}"
    text = INCLUDE.sub(absolute, text)

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    copy = folder / deck.name
    copy.write_text(text)
    return copy


def run(deck, expected, corner="tt", params=None, executable="ngspice", timeout=900, runs=RUNS, temperature=None, narrowed=False):
    deck = Path(deck)
    if shutil.which(executable) is None:
        raise BenchError(f"{executable} is not on PATH")
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{deck.stem}_{corner}_", dir=runs))
    copy = prepare(deck, folder, corner, params or {}, temperature, narrowed)

    start = time.monotonic()
    try:
        process = subprocess.run(
            [executable, "-b", copy.name], cwd=folder, capture_output=True, text=True, timeout=timeout,
        )
    except FileNotFoundError:
        raise BenchError(f"{executable} cannot be started") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{folder}: {executable} did not finish within {timeout} s") from None
    seconds = time.monotonic() - start

    log = folder / "ngspice.log"
    log.write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        tail = "\n".join((process.stdout + process.stderr).strip().splitlines()[-5:])
        raise BenchError(f"{folder}: {executable} exited with {process.returncode}\n{tail}")

    output = folder / RESULTS_FILE
    if not output.is_file():
        raise BenchError(f"{folder}: {RESULTS_FILE} was not written, see {log}")
    results = parse(output.read_text(), expected, str(output))
    return Run(deck.name, corner, folder, seconds, results, dict(params or {}))


# benches

def residual(corner, runs=RUNS, executable="ngspice"):
    supply, temperature = CORNERS[corner]
    bench = run(
        BENCHES / "residual.sp", RESIDUAL_RESULTS, corner,
        {"vdd": supply, "tc": temperature, "cload": f"{LOAD * 1e15:g}f"}, executable=executable, runs=runs,
    )
    if bench.results["logic_errors"] != 0:
        raise BenchError(f"{bench.folder}: plaq_buf_x1 gave the wrong datum {bench.results['logic_errors']:.0f} times")
    return bench


def setup(runs=RUNS, executable="ngspice", slew=SETUP_SLEW):
    if not re.fullmatch(r"[0-9]+(\.[0-9]+)?n", slew):
        raise BenchError(f"the edge of the new datum must be given in ns (such as {SETUP_SLEW}), got {slew!r}")
    supply, temperature = CORNERS["tt"]
    bench = run(
        BENCHES / "setup_residual.sp", SETUP_RESULTS, "tt",
        {"vdd": supply, "tc": temperature, "slew": slew}, executable=executable, timeout=3600, runs=runs,
    )
    if bench.results["bracket_errors"] != 0:
        raise BenchError(f"{bench.folder}: {bench.results['bracket_errors']:.0f} series do not latch even with the earliest arrival")
    return bench


def models_check(runs=RUNS, executable="ngspice"):
    """The second simulation of one delay, one setup and one output capacitance of the tt Liberty."""
    supply, temperature = CORNERS["tt"]
    return run(BENCHES / "models_check.sp", MODELS_CHECK_RESULTS, "tt", {"vdd": supply, "tc": temperature},
               executable=executable, runs=runs)


# hand estimate of the charge of a rising rail

@dataclass(frozen=True)
class Junction:
    capacitance: float
    grading: float
    potential: float

    def average(self, swing):
        # large-signal mean of a junction swept from 0 V to swing volts of reverse bias
        exponent = 1 - self.grading
        return self.capacitance * self.potential / (swing * exponent) * ((1 + swing / self.potential) ** exponent - 1)


@dataclass(frozen=True)
class Device:
    oxide: float
    overlap: float
    area: Junction
    side: Junction
    gate_side: Junction


# tt values of the model cards in libs.tech/combined/continuous/models_fet.spice, in F/m2 and F/m
DEVICES = {
    "sky130_fd_pr__nfet_01v8": Device(
        3.9 * 8.854e-12 / 4.148e-9, 2.449068e-10,
        Junction(1.35e-3, 0.44, 0.729), Junction(3.67354e-11, 9e-4, 0.2), Junction(2.38233e-10, 0.8, 0.95578),
    ),
    "sky130_fd_pr__pfet_01v8": Device(
        3.9 * 8.854e-12 / 4.23e-9, 5.248925e-11,
        Junction(7.408e-4, 0.34629, 0.6587), Junction(9.9262e-11, 0.29781, 0.7418), Junction(2.40056e-10, 0.9274, 1.4338),
    ),
}


def rail_capacitance(netlist, rail, swing, load, moving=("PC",)):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing (run `signoff extract signoff/plaq.toml`)")
    parts = {"load": load, "wiring": 0.0, "gates": 0.0, "overlaps": 0.0, "junctions": 0.0}
    micron = 1e-6

    def still(net):
        return net != rail and net not in moving

    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].upper().startswith("C") and rail in words[1:3]:
            other = words[2] if words[1] == rail else words[1]
            if still(other):
                parts["wiring"] += float(words[3])
        elif words[0].upper().startswith("X") and len(words) > 6 and words[5] in DEVICES:
            drain, gate, source = words[1:4]
            device = DEVICES[words[5]]
            sizes = dict(word.split("=") for word in words[6:])
            width, length = float(sizes["w"]) * micron, float(sizes["l"]) * micron

            if gate == rail:
                parts["gates"] += device.oxide * width * length
                parts["overlaps"] += device.overlap * width * sum(still(net) for net in (drain, source))
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                if net != rail:
                    continue
                parts["junctions"] += (
                    device.area.average(swing) * float(sizes[area]) * micron ** 2
                    + device.side.average(swing) * (float(sizes[perimeter]) * micron - width)
                    + device.gate_side.average(swing) * width
                )
                if still(gate):
                    parts["overlaps"] += device.overlap * width

    if not parts["junctions"]:
        raise BenchError(f"{netlist}: no device of the kit touches {rail}")
    return parts


# report

def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f"cannot read the commit: {error}") from None
    suffix = " with uncommitted changes in the tree" if status.stdout.strip() else ""
    return head.stdout.strip() + suffix


def relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def hand_check(bench):
    supply = float(CORNERS[bench.corner][0])
    parts = rail_capacitance(NETLIST, "Y", supply, LOAD)
    total = sum(parts.values())
    measured = bench.results["delivered_toggle"]
    clock = sum(rail_capacitance(NETLIST, "PC", supply, 0.0, moving=("Y",)).values())
    return parts, total, total * supply, measured, clock * supply


def residual_section(benches):
    lines = [
        "## Residual and charge per cycle",
        "",
        "The testbench benches/residual.sp drives the extracted plaq_buf_x1 with a trapezoidal power clock of "
        "40 ns (four quarters of 10 ns) and 3 fF on each rail. Its inputs follow the previous phase, which leads by "
        "a quarter, and the data run 0 1 1 0 0 1 0 1 1 0 over ten cycles. The residual is the old high rail in the "
        "middle of the next wait, taken where the next datum repeats, so the pull-down tree leaves it alone. "
        "Energy is the integral of v(PC) i(PC) over a whole cycle, and each figure is the mean of the two polarities.",
        "",
        "| corner | supply (V) | temperature (C) | residual Y (V) | residual Y_N (V) | energy, toggle (fJ) | energy, repeat (fJ) | run |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for bench in benches:
        supply, temperature = CORNERS[bench.corner]
        values = bench.results
        lines.append(
            f"| {bench.corner} | {supply} | {temperature} | {values['residual_y']:.3f} | {values['residual_y_n']:.3f} "
            f"| {values['energy_toggle'] * 1e15:.2f} | {values['energy_repeat'] * 1e15:.2f} | {relative(bench.folder)} |"
        )

    lines += [
        "",
        "The net charge is what the clock source gives and never takes back within the cycle. The delivered charge "
        "is what it gives while it rises and holds.",
        "",
        "| corner | net, toggle (fC) | net, repeat (fC) | delivered, toggle (fC) | delivered, repeat (fC) |",
        "|---|---|---|---|---|",
    ]
    for bench in benches:
        values = bench.results
        lines.append(
            f"| {bench.corner} | {values['charge_toggle'] * 1e15:.2f} | {values['charge_repeat'] * 1e15:.3f} "
            f"| {values['delivered_toggle'] * 1e15:.2f} | {values['delivered_repeat'] * 1e15:.2f} |"
        )

    typical = next((bench for bench in benches if bench.corner == "tt"), None)
    if typical:
        parts, total, charge, measured, clock = hand_check(typical)
        lines += [
            "",
            "## Charge of a toggle against C V",
            "",
            "In a toggle the new high rail (Y) charges from 0 V to the supply through its pfet, while every net "
            "around it stays put except PC, which rises with it. The charge is therefore close to C V, with C the "
            "sum below. The wiring is every extracted capacitor on Y except the one to PC. Gates are Cox W L of the "
            "two devices that Y drives, and overlaps are the gate-to-diffusion overlap towards nets that do not move. "
            "Junctions are the three diffusions on Y, each with its area, side and gate-edge parts averaged over a "
            "swing of the full supply. Device constants are the tt values of the kit's model cards.",
            "",
            "| part | capacitance (fF) |",
            "|---|---|",
        ]
        lines += [f"| {name} | {value * 1e15:.2f} |" for name, value in parts.items()]
        lines += [
            f"| total | {total * 1e15:.2f} |",
            "",
            f"At tt this gives {charge * 1e15:.2f} fC against {measured * 1e15:.2f} fC delivered by PC in a toggle "
            f"({relative(typical.folder)}), a ratio of {measured / charge:.2f}. The C V estimate leaves out the "
            f"PC pin's own wiring and junctions ({clock * 1e15:.2f} fC by the same method) and the inversion charge "
            "of the conducting pfet.",
        ]
    return lines


def setup_section(bench):
    values = bench.results
    lines = [
        "## Setup against the PC rise",
        "",
        f"The testbench benches/setup_residual.sp gives plaq_buf_x1 one new datum as a {bench.params['slew'][:-1]} ns edge and moves its "
        "arrival (the 50% point) against the start of the PC rise at tt. The slice has latched when, at the end of "
        "evaluate, the rail of the new datum is above 90% of the supply and the other below 10%. Twelve bisection "
        "steps between the start of wait and the end of evaluate give the latest arrival that latches, to 5 ps. "
        "A positive setup is an arrival before the rise, and a negative one is after it. From residual, cycle 0 "
        "latches the opposite datum, so its high rail floats at the residual when the new datum arrives. From 0 V, "
        "both rails start at 0 V as the characteriser starts them. The A_N rows are case 1 of issue 5 (old Y = 1, "
        "new datum 0).",
        "",
        f"The figures below come from the run in {relative(bench.folder)}.",
        "",
        "| pin | load (fF) | from residual (ns) | from 0 V (ns) | residual minus 0 V (ns) |",
        "|---|---|---|---|---|",
    ]
    for pin in SETUP_PINS:
        for load in SETUP_LOADS:
            cells = []
            for state in SETUP_STATES:
                if values[f"unbounded_{pin}_{state}_{load}"]:
                    cells.append(None)
                else:
                    cells.append(values[f"setup_{pin}_{state}_{load}"] * 1e9)
            text = ["no limit" if cell is None else f"{cell:.3f}" for cell in cells]
            difference = "n/a" if None in cells else f"{cells[0] - cells[1]:.3f}"
            lines.append(f"| {pin.upper()} | {load[:-1]} | {text[0]} | {text[1]} | {difference} |")
    lines += [
        "",
        "No limit means that the slice latched the new datum even when it arrived at the end of evaluate, because "
        "the latch resolved to that side by itself from 0 V. A positive difference means that the residual state "
        "needs the datum earlier.",
        "",
        "Every setup is negative. The pull-down tree overpowers the latch pfet of the same width, so a late datum "
        "flips the slice even with PC near its top, and the arrival is limited only by the time left to bring the "
        "new rail within 10% of the supply before the end of evaluate.",
    ]
    return lines


def write_report(path, command, residuals, setups):
    lines = [
        "# Residual, charge and setup of plaq_buf_x1",
        "",
        f"Made by `{command}` on commit {commit()}, with ngspice in batch mode on one thread and the extracted "
        f"netlist {relative(NETLIST)}.",
        "",
    ]
    if residuals:
        lines += residual_section(residuals) + [""]
    if setups:
        lines += setup_section(setups) + [""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plaq.benches", description="run the residual and setup benches of plaq_buf_x1")
    parser.add_argument("benches", nargs="+", choices=("residual", "setup"))
    parser.add_argument("--report", default=str(REPORT), help="markdown report (default: reports/residual.md)")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable")
    parser.add_argument("--slew", default=SETUP_SLEW, help=f"edge of the new datum in the setup bench (default: {SETUP_SLEW})")
    options = parser.parse_args(argv)
    chosen = list(dict.fromkeys(options.benches))

    try:
        with ThreadPoolExecutor(max_workers=cores()) as pool:
            corners = [pool.submit(residual, corner, executable=options.ngspice) for corner in CORNERS] if "residual" in chosen else []
            timing = pool.submit(setup, executable=options.ngspice, slew=options.slew) if "setup" in chosen else None
            residuals = [future.result() for future in corners]
            setups = timing.result() if timing else None
        for bench in residuals + ([setups] if setups else []):
            print(f"{bench.deck:20} {bench.corner}  {bench.seconds:6.1f} s  {relative(bench.folder)}")
        command = "python -m plaq.benches " + " ".join(argv if argv is not None else sys.argv[1:])
        write_report(Path(options.report), command, residuals, setups)
    except BenchError as error:
        print(f"plaq.benches: error: {error}", file=sys.stderr)
        return 2
    print(f"wrote {relative(options.report)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
