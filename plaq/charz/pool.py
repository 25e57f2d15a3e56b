import os
import threading
import time
from dataclasses import dataclass, field

from plaq.charz.session import CharzError, Session


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


@dataclass
class Job:
    corner: str
    key: tuple
    work: object
    needs: tuple = ()
    state: str = "waiting"
    result: object = None
    seconds: float = 0.0
    session: int = None


@dataclass
class Corner:
    name: str
    deck: object
    prepare: object
    jobs: list = field(default_factory=list)

    def unstarted(self):
        return [job for job in self.jobs if job.state == "waiting"]


class Pool:
    def __init__(self, corners, folder, sessions, executable="ngspice"):
        self.corners = {corner.name: corner for corner in corners}
        self.folder = folder
        self.sessions = max(1, sessions)
        self.executable = executable
        self.lock = threading.Condition()
        self.error = None
        self.loads = []

    def done(self, corner, key):
        job = next((job for job in self.corners[corner].jobs if job.key == key), None)
        if job is None:
            raise CharzError(f"{corner}: no job {key}")
        return job.result

    def _ready(self, job):
        states = {other.key: other.state for other in self.corners[job.corner].jobs}
        return all(states.get(key) == "done" for key in job.needs)

    def _next(self, current):
        while not self.error:
            name = current
            if name is None or not self.corners[name].unstarted():
                # move to the corner with the most jobs left to start, the first named on a tie
                left = [(len(corner.unstarted()), -index, corner.name) for index, corner in enumerate(self.corners.values())]
                count, _, name = max(left)
                if not count:
                    return None, None
            corner = self.corners[name]
            for job in corner.unstarted():
                if self._ready(job):
                    job.state = "running"
                    return corner, job
            if not any(job.state == "running" for job in corner.jobs):
                raise CharzError(f"{name}: jobs wait on work that never runs")
            self.lock.wait()
        return None, None

    def _worker(self, number):
        session = Session(self.folder / f"s{number}", self.executable)
        current = list(self.corners)[number % len(self.corners)]
        bench = None
        try:
            while True:
                with self.lock:
                    corner, job = self._next(current)
                if job is None:
                    return
                if bench is None or session.loaded != corner.name:
                    started = time.monotonic()
                    session.close()
                    session.load(corner.deck, corner.name)
                    bench = corner.prepare(session)
                    self.loads.append((number, corner.name, time.monotonic() - started))
                current = corner.name
                started = time.monotonic()
                bench.residual = self._residual(corner)
                try:
                    job.result = job.work(bench, self)
                except ValueError as error:
                    raise CharzError(f"{corner.name} {' '.join(map(str, job.key))}: {error}") from None
                except CharzError as error:
                    raise CharzError(f"{corner.name} {' '.join(map(str, job.key))}: {error}") from None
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
        job = next((job for job in corner.jobs if job.key == ("residual",)), None)
        return job.result["value"] if job is not None and job.state == "done" else None

    def run(self):
        count = min(self.sessions, sum(len(corner.jobs) for corner in self.corners.values()))
        threads = [threading.Thread(target=self._worker, args=(number,), daemon=True) for number in range(count)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        if self.error:
            raise self.error
        missing = [(job.corner, job.key) for corner in self.corners.values() for job in corner.jobs if job.state != "done"]
        if missing:
            raise CharzError(f"jobs that did not run: {missing[:5]}")
