import threading
import time
from dataclasses import dataclass

from plaq.charz.session import CharzError, Session
from plaq.cpus import cores  # noqa: F401, the characteriser's default session count

# ready jobs of one rank that make a held deck worth a second model load, for each session on it
SHARE = 3


@dataclass
class Job:
    corner: str
    key: tuple
    work: object
    deck: str
    needs: tuple = ()
    rank: int = 0
    state: str = "waiting"
    result: object = None
    seconds: float = 0.0
    session: int = None


@dataclass
class Deck:
    """A netlist that sessions load once and run jobs on. write() gives its path when it is first loaded."""

    name: str
    corner: str
    write: object
    prepare: object
    path: object = None
    lanes: int = 0


class Pool:
    def __init__(self, decks, jobs, folder, sessions, executable="ngspice"):
        self.decks = {deck.name: deck for deck in decks}
        self.jobs = {(job.corner, job.key): job for job in jobs}
        missing = sorted({job.deck for job in jobs} - set(self.decks))
        if missing:
            raise CharzError(f"jobs name decks that do not exist: {', '.join(missing)}")
        unknown = [(job.corner, need) for job in jobs for need in job.needs if (job.corner, need) not in self.jobs]
        if unknown:
            raise CharzError(f"jobs wait on jobs that do not exist: {unknown[:3]}")
        self.folder = folder
        self.sessions = max(1, sessions)
        self.executable = executable
        self.lock = threading.Condition()
        self.error = None
        self.loads = []
        self.loaded = {}

    def done(self, corner, key):
        job = self.jobs.get((corner, key))
        if job is None:
            raise CharzError(f"{corner}: no job {key}")
        if job.state != "done":
            raise CharzError(f"{corner}: job {key} has not run")
        return job.result

    def _ready(self, job):
        return job.state == "waiting" and all(self.jobs[(job.corner, need)].state == "done" for need in job.needs)

    def _choose(self, ready, current):
        """The lowest rank first, so that screening and long searches start early. A model load takes
        longer than most table jobs, so within a rank a session keeps its deck while it has work, then
        takes a deck that no other session holds, and joins a held deck only where it has at least
        SHARE ready jobs for each session on it; else it tries the next rank, or waits."""
        holders = {}
        for deck in self.loaded.values():
            holders[deck] = holders.get(deck, 0) + 1
        for rank in sorted({job.rank for job in ready}):
            tier = [job for job in ready if job.rank == rank]
            counts = {}
            for job in tier:
                counts[job.deck] = counts.get(job.deck, 0) + 1
            mine = [job for job in tier if job.deck == current]
            free = [job for job in tier if job.deck not in holders]
            shared = [job for job in tier if counts[job.deck] >= SHARE * holders.get(job.deck, 0)]
            for found in (mine, free, shared):
                if found:
                    return found[0]
        if not any(job.state == "running" for job in self.jobs.values()):
            return ready[0]
        return None

    def _next(self, current, number):
        while not self.error:
            ready = [job for job in self.jobs.values() if self._ready(job)]
            job = self._choose(ready, current) if ready else None
            if job is not None:
                job.state = "running"
                self.loaded[number] = job.deck
                return job
            if not any(job.state == "waiting" for job in self.jobs.values()):
                self.loaded.pop(number, None)
                return None
            if not any(job.state == "running" for job in self.jobs.values()):
                raise CharzError("jobs wait on work that never runs")
            self.lock.wait()
        return None

    def _deck_path(self, deck):
        with self.lock:
            if deck.path is None:
                deck.path = deck.write()
            return deck.path

    def _worker(self, number):
        session = Session(self.folder / f"s{number}", self.executable)
        current, bench = None, None
        try:
            while True:
                with self.lock:
                    job = self._next(current, number)
                if job is None:
                    return
                deck = self.decks[job.deck]
                if bench is None or session.loaded != deck.name:
                    started = time.monotonic()
                    path = self._deck_path(deck)
                    session.close()
                    session.load(path, deck.name)
                    bench = deck.prepare(session)
                    self.loads.append((number, deck.name, time.monotonic() - started))
                current = deck.name
                started = time.monotonic()
                bench.residual = self._residual(job.corner)
                try:
                    job.result = job.work(bench, self)
                except (ValueError, CharzError) as error:
                    raise CharzError(f"{job.corner} {' '.join(map(str, job.key))}: {error}") from None
                job.seconds = time.monotonic() - started
                job.session = number
                with self.lock:
                    job.state = "done"
                    self.lock.notify_all()
        except Exception as error:
            with self.lock:
                if self.error is None:
                    self.error = error if isinstance(error, CharzError) else CharzError(f"session {number}: {type(error).__name__}: {error}")
                self.lock.notify_all()
        finally:
            session.close()

    def _residual(self, corner):
        job = self.jobs.get((corner, ("residual",)))
        return job.result["value"] if job is not None and job.state == "done" else None

    def run(self):
        count = min(self.sessions, len(self.jobs))
        threads = [threading.Thread(target=self._worker, args=(number,), daemon=True) for number in range(count)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        if self.error:
            raise self.error
        missing = [key for key, job in self.jobs.items() if job.state != "done"]
        if missing:
            raise CharzError(f"jobs that did not run: {missing[:5]}")
