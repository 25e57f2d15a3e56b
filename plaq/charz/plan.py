from plaq.charz import jobs
from plaq.charz.cells import LOGIC, deck
from plaq.charz.pool import Deck, Job


class Plan:
    """The decks and jobs of one corner, for a pool of ngspice sessions: a deck is written when a session
    first loads it, with the lanes that its jobs need, and a job reads the results of the jobs it waits on."""

    def __init__(self, corner, run):
        self.corner = corner
        self.run = run
        self.supply, self.temperature = jobs.CORNERS[corner]
        self.decks, self.jobs = [], []
        self.pool = None

    def deck(self, name, cells, lanes, held=False, saved=()):
        deck_name = f"{self.corner} {name}"
        path = self.run / f"{deck_name.replace(' ', '_')}.sp"
        entry = Deck(deck_name, self.corner, None, None)

        def write():
            count = lanes() if callable(lanes) else lanes
            entry.lanes = count
            counts = {cell: count for cell in cells if cell in LOGIC}
            path.write_text(deck(self.corner, f"{self.supply:.2f}", f"{self.temperature}", cells, counts, held))
            return path

        def prepare(session):
            if saved:
                session.command("save all " + " ".join(saved))
            return jobs.Bench(session, self.corner, cells, {cell: entry.lanes for cell in cells if cell in LOGIC}, held=held)

        entry.write, entry.prepare = write, prepare
        self.decks.append(entry)
        return deck_name

    def job(self, key, work, deck_name, needs=(), rank=3):
        self.jobs.append(Job(self.corner, key, work, deck_name, tuple(needs), rank))

    def done(self, key):
        return self.pool.done(self.corner, key)
