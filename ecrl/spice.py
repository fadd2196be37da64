import math
import os
import queue
import re
import shlex
import shutil
import subprocess
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ecrl import bins

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ecrl.limits.toml"
MODELS = bins.MODELS

# a hung simulator must fail the run, never stall CI; signoff allows a bench 30 minutes
GUARD = 1800

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.()#@\[\]]*)\s*=\s*(\S+)")
FAILURES = (
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"\bfailed\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"not available or has zero length", re.IGNORECASE),
    re.compile(r"\baborted\b", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"\bignored\b", re.IGNORECASE),
)

# ngspice falls back from dynamic to true gmin stepping and then to source stepping, and a
# solve that fails them all ends in its own error line
STEPPING = re.compile(r"^\s*warning: (dynamic|true) gmin stepping failed\s*$", re.IGNORECASE)
RECOVERED = re.compile(r"^\s*note: (true gmin|source) stepping completed\s*$", re.IGNORECASE)
NEXT_POINT = re.compile(r"^\s*note: starting dynamic gmin stepping\s*$", re.IGNORECASE)

# the settings signoff's own simulations use, so that both read a deck alike
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Result:
    figures: dict
    folder: Path
    seconds: float


def corners(path=LIMITS):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SimulationError(f"{path}: {error}") from None
    found = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise SimulationError(f"{path}: a [[corner]] lacks name, process, vdd or temp") from None
        found[corner.name] = corner
    if not found:
        raise SimulationError(f"{path} names no corner")
    return found


def corner(name, path=LIMITS):
    table = corners(path)
    if name not in table:
        raise SimulationError(f"no corner {name} in {path}; there are {', '.join(table)}")
    return table[name]


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / MODELS
    if not path.is_file():
        raise SimulationError(f"no combined models at {path}")
    return path


def header(corner, includes=()):
    lines = [f".lib {models()} {corner.process}",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}",
             ".option seed=1"]
    for path in includes:
        path = Path(path)
        if not path.is_file():
            raise SimulationError(f"no netlist at {path}")
        lines.append(f".include {path.resolve()}")
    return "\n".join(lines) + "\n"


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        value = number(match.group(2))
        if value is None:
            raise SimulationError(f"figure {match.group(1)} reads '{match.group(2)}', not a number")
        found[match.group(1).lower()] = value
    return found


def recovered(lines):
    """whether a fallback completes before the solver starts on its next point"""
    for line in lines:
        if RECOVERED.search(line):
            return True
        if NEXT_POINT.search(line):
            return False
    return False


def failures(text):
    """lines that mark a failed run; a failed gmin step is forgiven only when its fallback completes"""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        if not any(pattern.search(line) for pattern in FAILURES):
            continue
        if STEPPING.search(line) and recovered(lines[index + 1:]):
            continue
        found.append(line.strip())
    return found


def judge(status, stdout, stderr, expect=()):
    """the figures of a finished run, or SimulationError for any sign of a failed one"""
    if status != 0:
        said = (stderr.strip() or stdout.strip()).splitlines()
        raise SimulationError(f"ngspice exited {status}: {said[-1] if said else 'no message'}")
    bad = failures(stderr) + failures(stdout)
    if bad:
        raise SimulationError(f"ngspice reported: {bad[0]}")
    found = figures(stdout)
    missing = [name for name in expect if name.lower() not in found]
    if missing:
        raise SimulationError(f"no figure {', '.join(missing)} in the output")
    return found


def model_bins(deck, folder, parameters=None):
    """the model-bin check on a deck and its included netlists, before ngspice starts"""
    try:
        bins.check_deck(deck, folder, parameters=parameters)
    except bins.BinError as error:
        raise SimulationError(str(error)) from None


def run(deck, folder, expect=(), guard=GUARD):
    """runs one deck in its own folder, one thread, and returns its printed figures"""
    tool = shutil.which("ngspice")
    if tool is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    model_bins(deck, folder)

    # the record lets the stage timer count this process
    command = [tool, "-b", "deck.sp"]
    (folder / "ngspice.cmd").write_text(shlex.join(command) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.time()
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=guard, env=environment)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran over {guard} s in {folder}") from None
    seconds = time.time() - start
    (folder / "ngspice.log").write_text(result.stdout)
    (folder / "ngspice.err").write_text(result.stderr)
    try:
        found = judge(result.returncode, result.stdout, result.stderr, expect)
    except SimulationError as error:
        raise SimulationError(f"{folder}: {error}") from None
    return Result(found, folder, seconds)


class Session:
    """one ngspice process in pipe mode, fed commands while the models stay loaded"""

    MARK = "@@ecrl"

    def __init__(self, deck, folder, guard=GUARD, commands=20000, parameters=None):
        tool = shutil.which("ngspice")
        if tool is None:
            raise SimulationError("ngspice is not on PATH")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.sp").write_text(deck)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.deck = deck
        self.parameters = dict(parameters or {})
        model_bins(deck, self.folder, self.parameters)
        command = [tool, "-p"]
        (self.folder / "ngspice.cmd").write_text(shlex.join(command) + " < commands\n")
        self.guard = guard
        self.left = commands
        self.count = 0
        self.closed = False
        self.transcript = open(self.folder / "ngspice.log", "w")
        environment = dict(os.environ, OMP_NUM_THREADS="1")

        # stderr joins stdout, so an error always lands before the mark of its own command
        self.process = subprocess.Popen(command, cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1, env=environment)
        self.lines = queue.Queue()
        threading.Thread(target=self._pump, args=(self.process.stdout, self.lines), daemon=True).start()
        self.send("source deck.sp")

    def alter(self, values):
        """new parameter values, checked against the model bins, then the circuit read afresh"""
        parameters = dict(self.parameters, **values)
        try:
            model_bins(self.deck, self.folder, parameters)
        except SimulationError as error:
            self.fail(str(error))
        self.parameters = parameters
        return self.send(*(f"alterparam {name}={value:g}" for name, value in values.items()), "reset")

    @staticmethod
    def _pump(stream, sink):
        for line in stream:
            sink.put(line)
        sink.put(None)

    def fail(self, message):
        self.close(quiet=True)
        raise SimulationError(f"{self.folder}: {message}")

    def send(self, *commands):
        """runs commands and returns their output; any sign of failure raises"""
        if self.closed or self.process.poll() is not None:
            self.fail(f"ngspice has exited ({self.process.returncode})")
        self.left -= len(commands)
        if self.left < 0:
            self.fail("the session's command count is spent")
        self.count += 1
        mark = f"{self.MARK}{self.count}"
        text = "".join(f"{line}\n" for line in commands) + f"echo {mark}\n"
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            self.fail("ngspice closed its input")

        output = []
        deadline = time.time() + self.guard
        while True:
            try:
                line = self.lines.get(timeout=max(deadline - time.time(), 0.01))
            except queue.Empty:
                self.fail(f"ngspice ran over {self.guard} s")
            if line is None:
                self.fail(f"ngspice exited during '{commands[0]}'")
            self.transcript.write(line)
            if line.strip() == mark:
                break
            output.append(line)
        said = "".join(output)
        bad = failures(said)
        if bad:
            self.fail(f"ngspice reported: {bad[0]}")
        return said

    def close(self, quiet=False):
        """ends the process; an error printed late or a failed exit still fails the session"""
        if self.closed:
            return self.process.returncode
        self.closed = True
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        late = []
        while True:
            try:
                line = self.lines.get(timeout=5)
            except queue.Empty:
                break
            if line is None:
                break
            late.append(line)
        self.transcript.writelines(late)
        self.transcript.close()
        if quiet:
            return self.process.returncode
        bad = failures("".join(late))
        if bad:
            raise SimulationError(f"{self.folder}: ngspice reported: {bad[0]}")
        if self.process.returncode != 0:
            raise SimulationError(f"{self.folder}: ngspice exited {self.process.returncode}")
        return self.process.returncode
