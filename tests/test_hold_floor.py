from plaq import liberty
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
