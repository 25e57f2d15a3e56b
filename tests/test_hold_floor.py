from plaq import liberty, report
from plaq.charz import jobs
from plaq.charz.cells import LOGIC, ROOT, deck, lane
from plaq.charz.session import Session
from plaq.models import LIBRARY

XOR2 = "plaq_xor2_x1"
SAMPLES = 30
SEED = 20261221
PC, DATA = 10.0, 1.0


def published_hold(rail):
    library = liberty.read(ROOT / "lib" / "plaq_ss.lib")
    timing = library.group("cell", XOR2).group("pin", rail).timing("hold_rising", "PC")
    return timing.table("fall_constraint").nearest(PC, DATA)


def test_the_published_hold_loses_no_mismatch_sample(tmp_path):
    # A=0 B=0 after A=1 B=0, the side state of the probe that flipped samples before the hold floor
    hold = published_hold("A_N")
    assert hold >= jobs.hold_floor(PC) - 1e-4
    problem = (XOR2, "A_N", (0, 0), (1, 0))
    cells, lanes = ["plaq_buf_x1", XOR2], {"plaq_buf_x1": 2, XOR2: SAMPLES}
    supply, temperature = jobs.CORNERS["ss"]
    path = tmp_path / "mismatch.sp"
    path.write_text(deck("ss", f"{supply:.2f}", f"{temperature}", cells, lanes, models=[f".lib {LIBRARY} ss_mm"]))

    with Session(tmp_path / "s") as session:
        session.command(f"setseed {SEED}")
        session.load(path, "ss_mm")
        bench = jobs.Bench(session, "ss", cells, lanes)
        bench.residual = jobs.residual(bench)["value"]
        search = jobs.Search(bench, "hold_fall", PC, DATA)
        seen = {}
        measure = bench.measure
        bench.measure = lambda measures, where, legend=None: seen.setdefault("levels", measure(measures, where, legend))
        items = [(lane(LOGIC[XOR2], index), problem) for index in range(SAMPLES)]
        verdicts = search.check(items, [hold] * SAMPLES)
        levels = {name: value for name, value in seen["levels"].items() if name.endswith("_y_n")}

    assert len(set(round(value, 9) for value in levels.values())) > 1, "every copy gave the same level: no mismatch was drawn"
    assert sum(not verdict for verdict in verdicts) == 0, f"{verdicts.count(False)} of {SAMPLES} samples lost the datum at {hold:.3f} ns"


def residual_bench_level(corner):
    found = report.rows((ROOT / "reports" / "residual.md").read_text(), "corner")
    assert found, "reports/residual.md has no table of residuals"
    header, rows = found
    row = next(row for row in rows if row[0] == corner)
    return (float(row[header.index("residual Y (V)")]) + float(row[header.index("residual Y_N (V)")])) / 2


def test_a_constraint_search_starts_from_the_residual_that_the_preamble_leaves(tmp_path):
    # the old high rail just before the PC of the datum under test rises, after the short preamble and after a
    # whole first cycle, each against the residual bench at tt (3 fF a rail, where the search has 30 fF)
    buffer = LOGIC["plaq_buf_x1"]
    cells, lanes = ["plaq_buf_x1"], {"plaq_buf_x1": 2}
    path = tmp_path / "start.sp"
    path.write_text(deck("tt", "1.80", "25", cells, lanes))
    short = jobs.constraint_clock("setup_rise", PC, DATA)
    whole = jobs.Clock(PC, quarter_floor=short.quarter_floor)
    assert short.begin(1) < whole.begin(1) == whole.period
    starts = {}
    with Session(tmp_path / "s") as session:
        session.load(path, "tt")
        bench = jobs.Bench(session, "tt", cells, lanes)
        bench.residual = jobs.residual(bench)["value"]
        for name, clock in (("short", short), ("whole", whole)):
            waves = jobs.logic_waves(buffer, clock, bench.supply, bench.residual, (1,), jobs.Constraint("setup_rise", "A", DATA, None), previous=(0,))
            prefix = lane(buffer, 0)
            bench.set(jobs.lane_waves(prefix, waves), {f"c{prefix}_y": jobs.LARGEST_LOAD, f"c{prefix}_y_n": jobs.LARGEST_LOAD})
            bench.transient(clock.rise(1), jobs.CONSTRAINT_STEP)
            starts[name] = bench.measure({"start": bench.find(f"{prefix}_y_n", clock.rise(1) - 0.1)}, "start level")["start"]

    print(f"start of the search: {starts}, residual bench {residual_bench_level('tt'):.4f} V")
    assert abs(starts["short"] - starts["whole"]) <= 0.01 * starts["whole"]
    assert abs(starts["short"] - residual_bench_level("tt")) <= 0.1 * residual_bench_level("tt")
