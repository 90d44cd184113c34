# ----------------------------------------------------------------------------
# ngspice.py
# Decks, batch runs and output readers
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import jinja2
import numpy

NGSPICE = "ngspice"
DECKS = Path(__file__).resolve().parent / "decks"

ERROR_LINE = re.compile(r"^\s*(error\b|.*\bfailed!|.*simulation interrupted|.*timestep too small|.*singular matrix"
                        r"|.*too many args)",
                        re.IGNORECASE)
PRINT_LINE = re.compile(r"^([\w().#:]+)\s*=\s*(\S+)\s*$")
BREAKPOINT = re.compile(r"^\s*\d+\s*: condition met: stop\b")


class RunError(RuntimeError):
    """A deck that did not run, or output that was not read."""


class CharacteriseError(RuntimeError):
    """A failed run or measure, with the cell, arc and corner named."""

    def __init__(self, cell, arc, corner, message):
        self.cell, self.arc, self.corner = cell, arc, corner
        super().__init__(f"{cell} {arc} at {corner}: {message}")


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------


def kit_dir():
    root = os.environ.get("PDK_ROOT", "")
    path = Path(root) / "ihp-sg13g2"
    if not root or not path.is_dir():
        raise RunError(f"the kit was not found under PDK_ROOT ({root or 'unset'})")
    return path


def model_file(kit, name="cornerMOShv.lib"):
    path = kit / "libs.tech" / "ngspice" / "models" / name
    if not path.is_file():
        raise RunError(f"{name} is missing from {path.parent}")
    return path


def check_section(models, section):
    text = models.read_text(errors="replace")
    if not re.search(rf"^\.lib\s+{re.escape(section)}\s*$", text, re.IGNORECASE | re.MULTILINE):
        raise RunError(f"{models.name} has no section {section}")


def spiceinit(kit):
    path = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise RunError(f"the kit's ngspice set-up {path} is missing")
    return path


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------


def render(template, **values):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(DECKS)),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
    )
    return environment.get_template(template).render(**values) + "\n"


def subckt_ports(netlist, cell):
    """Port order of a cell's .subckt line in a netlist file."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise RunError(f"cannot read the netlist {netlist}: {error}") from None
    lines = text.replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise RunError(f"{netlist} has no .subckt {cell}")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


def prepare(deck, folder, name, kit):
    """Deck and set-up file of one run in its folder, and the environment to run it in."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)

    # Runs of one cell share a folder, so the set-up file is replaced whole
    # and a starting ngspice never reads it half written.
    copy = folder / f".spiceinit.{name}"
    shutil.copyfile(spiceinit(kit), copy)
    os.replace(copy, folder / ".spiceinit")

    # The kit's .spiceinit loads the OSDI models from $PDK_ROOT/$PDK.
    return dict(os.environ, PDK_ROOT=str(kit.parent), PDK=kit.name, OMP_NUM_THREADS="1")


def check_output(stdout):
    """Fails on any error line of ngspice's output."""
    errors = [line.strip() for line in stdout.splitlines() if ERROR_LINE.match(line)]

    # A breakpoint of the deck's own stop command ends the transient early,
    # and ngspice reports that as an interruption.
    if stopped(stdout):
        errors = [line for line in errors if line != "tran simulation interrupted"]
    if errors:
        raise RunError("ngspice reported: " + " | ".join(errors[:3]))


def run(deck, folder, name, kit):
    """Run one deck in batch mode in its own folder; returns stdout and CPU seconds."""
    folder = Path(folder)
    environment = prepare(deck, folder, name, kit)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as handle:
            process = subprocess.Popen([NGSPICE, "-b", f"{name}.sp"], cwd=folder, env=environment,
                                       stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise RunError(f"{NGSPICE} is not on PATH") from None
    stdout = log.read_text(errors="replace")
    if process.returncode != 0:
        raise RunError(f"ngspice exited with {process.returncode} on {folder / name}.sp")
    check_output(stdout)
    return stdout, usage.ru_utime + usage.ru_stime


class Session:
    """One ngspice process in pipe mode that runs the transients of one circuit in turn.

    The circuit and its models are read once, and each transient starts
    afresh from its own operating point, so a run in a session gives the
    same waves as the same deck run alone.
    """

    MARK = "irstack-session-done"

    def __init__(self, deck, folder, name, kit):
        self.folder, self.name, self.count = Path(folder), name, 0
        environment = prepare(deck, self.folder, name, kit)
        self.log = open(self.folder / f"{name}.log", "w")
        try:
            self.process = subprocess.Popen([NGSPICE, "-p", f"{name}.sp"], cwd=self.folder, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1, errors="replace")
        except FileNotFoundError:
            self.log.close()
            raise RunError(f"{NGSPICE} is not on PATH") from None
        self.command(["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"])

    def command(self, lines):
        """ngspice's output of some control lines; fails on an error line or an ended process."""
        self.count += 1
        marker = f"{self.MARK} {self.count}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise RunError(f"ngspice of {self.folder / self.name}.sp ended before its commands") from None
        found = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise RunError(f"ngspice of {self.folder / self.name}.sp ended before {lines[-1]!r} finished")
            self.log.write(line)
            if line.strip() == marker:
                break
            found.append(line)
        stdout = "".join(found)
        check_output(stdout)
        return stdout

    def close(self):
        """Ends the process; returns its CPU seconds."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        self.log.write(self.process.stdout.read())
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.log.close()
        if self.process.returncode != 0:
            raise RunError(f"ngspice exited with {self.process.returncode} on {self.folder / self.name}.sp")
        return usage.ru_utime + usage.ru_stime

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()


def stopped(stdout):
    """Whether a breakpoint of the deck's stop commands ended its transient."""
    return any(BREAKPOINT.match(line) for line in stdout.splitlines())


def read_prints(stdout, names):
    """Values of 'name = number' lines, each printed exactly once."""
    wanted = {name.lower() for name in names}
    values = {}
    for line in stdout.splitlines():
        match = PRINT_LINE.match(line.strip())
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        if name in values:
            raise RunError(f"{name} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise RunError(f"{name} has no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise RunError(f"{name} is not finite: {line.strip()!r}")
        values[name] = value
    missing = sorted(wanted - set(values))
    if missing:
        raise RunError("no output line for " + ", ".join(missing))
    return values


def read_table(path, names, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    scale names the first column: time for a transient, the swept source's
    name (such as v-sweep) for a DC sweep. Its values must rise.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise RunError(f"{path} holds no data")
    header = lines[0].split()
    expected = [scale, *names]
    if [word.lower() for word in header] != [word.lower() for word in expected]:
        raise RunError(f"{path} has columns {' '.join(header[:4])} ..., not {' '.join(expected[:4])} ...")
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != len(expected) for row in rows):
        raise RunError(f"{path} has rows of unlike length")
    try:
        data = numpy.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise RunError(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(expected):
        raise RunError(f"{path} has rows of unlike length")
    if not numpy.all(numpy.isfinite(data)):
        raise RunError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if numpy.any(numpy.diff(time) <= 0):
        raise RunError(f"{path} has {scale} points out of order")
    return time, {name: data[:, index + 1] for index, name in enumerate(names)}
