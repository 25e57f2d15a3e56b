import math
import os
import re
import select
import shutil
import subprocess
from pathlib import Path

from plaq.benches import SPICEINIT


class CharzError(RuntimeError):
    pass


# an answer ends with this echo, so a command that prints nothing still ends its read
SENTINEL = "@@plaq-charz-done@@"

# a read that sees no output for this many polls means that ngspice has stopped answering
POLL_SECONDS = 0.5
IDLE_POLLS = 1200
MAX_LINES = 200000

MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.IGNORECASE)
FAILURE = re.compile(r"\berror\b|\bfailed\b|\babort|timestep too small|singular matrix|no such vector|not available", re.IGNORECASE)


def parse_measures(lines, names, where="ngspice"):
    for line in lines:
        if FAILURE.search(line):
            raise CharzError(f"{where}: {line.strip()}")

    values = {}
    for line in lines:
        match = MEASURE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name, text = match.group(1).lower(), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise CharzError(f"{where}: {name} = {text!r} is not a number") from None
        if math.isnan(value) or math.isinf(value):
            raise CharzError(f"{where}: {name} is {text}")
        if name in values:
            raise CharzError(f"{where}: {name} is given twice")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise CharzError(f"{where}: no value for {', '.join(missing)}")
    return values


class Session:
    def __init__(self, folder, executable="ngspice"):
        self.folder = Path(folder)
        self.executable = executable
        self.process = None
        self.loaded = None
        self.count = 0

    def start(self):
        if shutil.which(self.executable) is None:
            raise CharzError(f"{self.executable} is not on PATH")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        try:
            self.process = subprocess.Popen(
                [self.executable, "-p"], cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT, bufsize=0,
            )
        except OSError as error:
            raise CharzError(f"{self.executable} cannot be started: {error}") from None
        self.buffer = b""
        self.log = open(self.folder / "session.log", "a")

    def close(self):
        if self.process is None:
            return
        try:
            self.process.stdin.write(b"quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=30)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
            self.process.wait()
        self.process = None
        self.log.close()

    def __enter__(self):
        self.start()
        return self

    def __exit__(self, *exc):
        self.close()

    def _line(self):
        idle = 0
        while b"\n" not in self.buffer:
            ready, _, _ = select.select([self.process.stdout], [], [], POLL_SECONDS)
            if not ready:
                idle += 1
                if idle >= IDLE_POLLS:
                    raise CharzError(f"{self.folder}: ngspice gave no answer after {IDLE_POLLS} polls")
                continue
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                code = self.process.poll()
                raise CharzError(f"{self.folder}: ngspice ended (exit {code}), see {self.folder / 'session.log'}")
            self.buffer += chunk
        line, self.buffer = self.buffer.split(b"\n", 1)
        return line.decode(errors="replace")

    def command(self, text):
        if self.process is None:
            self.start()
        self.count += 1
        marker = f"{SENTINEL}{self.count}"
        try:
            self.process.stdin.write((text.rstrip("\n") + f"\necho {marker}\n").encode())
        except OSError:
            raise CharzError(f"{self.folder}: ngspice does not take commands (exit {self.process.poll()})") from None
        self.log.write(text.rstrip("\n") + "\n")

        lines = []
        while True:
            try:
                line = self._line()
            except CharzError as error:
                tail = " | ".join(line.strip() for line in lines[-4:] if line.strip())
                raise CharzError(f"{error}{': ' + tail if tail else ''}") from None
            if line.strip() == marker:
                break
            if marker not in line:
                lines.append(line)
                self.log.write("| " + line + "\n")
            if len(lines) > MAX_LINES:
                raise CharzError(f"{self.folder}: more than {MAX_LINES} lines without an end of answer")
        self.log.flush()
        return lines

    def load(self, deck, name):
        lines = self.command(f"source {Path(deck).resolve()}")
        for line in lines:
            if FAILURE.search(line):
                raise CharzError(f"{deck}: {line.strip()}")
        self.loaded = name

    def measure(self, text, names, where):
        return parse_measures(self.command(text), [name.lower() for name in names], where)
