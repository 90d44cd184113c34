# ----------------------------------------------------------------------------
# balance.py
# Unit NMOS and PMOS widths from the inverter bench
# ----------------------------------------------------------------------------

import argparse
import math
import re
import resource
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2

from irstack.characterise import ngspice
from irstack.layout import template

BENCH = "balance bench"
CELL = "hv_inv_1"

REPO = Path(__file__).resolve().parents[2]
DECKS = Path(__file__).resolve().parent / "decks"
LIMITS = REPO / "signoff" / "irstack_hv.limits.toml"
CONFIG = REPO / "signoff" / "irstack_hv.toml"

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

CORNER = "typ_3p30V_25C"
GRID = 10                    # nm, finger width step
GATE_L = 450                 # nm
LOW = 300                    # nm, default search bounds on Wp
HIGH = 1500
FANOUT = 4
SLEW = 0.2                   # ns, 20 % to 80 %
RISE_START = 1.0             # ns
FALL_START = 4.0
STOP = 7.0
STEP = 1                     # ps
MEASURES = ("tphl", "tplh")
NGSPICE = "ngspice"


class BenchError(RuntimeError):
    def __init__(self, message):
        super().__init__(f"{BENCH}: {message}")


# ----------------------------------------------------------------------------
# Kit and corner
# ----------------------------------------------------------------------------


def kit_dir():
    try:
        return ngspice.kit_dir()
    except ngspice.RunError as error:
        raise BenchError(str(error)) from None


def model_dir(kit):
    path = kit / "libs.tech" / "ngspice" / "models"
    if not (path / "cornerMOShv.lib").is_file():
        raise BenchError(f"cornerMOShv.lib is missing from {path}")
    return path


def kit_min_width(device):
    """Least drawn width of an HV device from the kit's PCell parameters, in nm."""
    try:
        return template.least_width(device)
    except (OSError, ValueError, RuntimeError) as error:
        raise BenchError(str(error)) from error


def corner_tables(path, seen=()):
    """[[corner]] tables of a sign-off configuration and of the files it includes, paths from the project's root."""
    path = Path(path)
    if path.resolve() in seen:
        raise BenchError(f"{path} includes itself")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the corners of {path}: {error}") from error
    includes = table.get("include", [])
    tables = list(table.get("corner", []))
    for name in [includes] if isinstance(includes, str) else includes:
        tables += corner_tables(REPO / name, (*seen, path.resolve()))
    return tables


def load_corner(name, limits=CONFIG):
    """Process, supply and temperature of a corner, from the configuration and the locked file it includes."""
    found = [corner for corner in corner_tables(limits) if corner.get("name") == name]
    if not found:
        raise BenchError(f"corner {name} is not defined in {limits} or the files it includes")
    corner = {}
    for table in found:
        for key, value in table.items():
            if key in corner and corner[key] != value:
                raise BenchError(f"corner {name} has {key} = {corner[key]!r} and {value!r}")
            corner[key] = value
    try:
        process = str(corner["process"])
        vdd = float(corner["vdd"])
        temp = float(corner["temp"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"corner {name} in {limits} lacks process, vdd or temp") from error
    if not re.fullmatch(r"[a-z]{2}", process) or vdd <= 0:
        raise BenchError(f"corner {name} in {limits} has process {process!r} and vdd {vdd}")
    return {"name": name, "process": process, "vdd": vdd, "temp": temp}


def check_section(models, process):
    text = (models / "cornerMOShv.lib").read_text(errors="replace")
    if not re.search(rf"^\.lib\s+mos_{process}\s*$", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"cornerMOShv.lib has no section mos_{process}")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------


def um(value_nm):
    return f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")


def number(value):
    return f"{value:.6g}"


def render_deck(wn, wp, corner, models):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(DECKS)),
        undefined=jinja2.StrictUndefined,
    )
    ramp = SLEW / (0.8 - 0.2)
    return environment.get_template("balance.sp.j2").render(
        corner=corner,
        model_dir=str(models),
        wn=um(wn),
        wp=um(wp),
        l=um(GATE_L),
        fanout=FANOUT,
        slew=number(SLEW),
        ramp=number(ramp),
        rise_start=number(RISE_START),
        rise_end=number(RISE_START + ramp),
        fall_start=number(FALL_START),
        fall_end=number(FALL_START + ramp),
        step=number(STEP),
        stop=number(STOP),
    ) + "\n"


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------


def ngspice_version():
    try:
        result = subprocess.run([NGSPICE, "-v"], capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run {NGSPICE}: {error}") from error
    match = re.search(r"\bngspice-(\S+)", result.stdout)
    if result.returncode != 0 or not match:
        raise BenchError(f"no version in the output of '{NGSPICE} -v'")
    return f"ngspice-{match.group(1)}"


def run_ngspice(deck, folder, name, kit):
    """Run one deck in batch mode in its folder; returns (stdout, stderr)."""
    try:
        stdout, _ = ngspice.run(deck, folder, name, kit)
    except ngspice.RunError as error:
        raise BenchError(str(error)) from None
    return stdout, ""


MEASURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)(.*)$")


def parse_measures(stdout, stderr, names=MEASURES):
    """Measured values by name, in seconds, from one batch run."""
    errors = [line.strip() for line in (stdout + "\n" + stderr).splitlines()
              if re.match(r"\s*error\b", line, re.IGNORECASE) or "failed!" in line]
    if errors:
        raise BenchError("ngspice reported: " + " | ".join(errors))

    values = {}
    for line in stdout.splitlines():
        match = MEASURE_LINE.match(line.strip())
        if not match or match.group(1).lower() not in names:
            continue
        name, text, rest = match.group(1).lower(), match.group(2), match.group(3)
        if name in values:
            raise BenchError(f"measure {name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"measure {name} has no number: {line.strip()!r}") from None
        if rest.strip() and not re.fullmatch(r"\s*targ=\s*\S+\s+trig=\s*\S+\s*", rest):
            raise BenchError(f"measure {name} is garbled: {line.strip()!r}")
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"measure {name} is not a positive delay: {value}")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError("no output line for measure " + ", ".join(missing))
    return values


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Point:
    wp: int                  # nm
    tphl: float              # s
    tplh: float              # s

    @property
    def skew(self):
        return self.tplh - self.tphl


def search(delays, low=LOW, high=HIGH, grid=GRID):
    """Grid point of Wp between low and high (nm) with the least rise-fall skew.

    delays(wp) returns a Point. A wider PMOS speeds the rise and slows the
    fall, so the rise must be the slower edge at low and the faster at high.
    The bounds fix the number of bisection steps, ceil(log2(n)) for n grid
    steps between them.
    """
    if low % grid or high % grid or low >= high:
        raise BenchError(f"bounds {low} and {high} nm are not ordered points of the {grid} nm grid")

    def evaluate(wp):
        point = delays(wp)
        if point.wp != wp or not all(math.isfinite(t) and t > 0 for t in (point.tphl, point.tplh)):
            raise BenchError(f"no valid delays at Wp = {um(wp)} um: {point}")
        return point

    lower = evaluate(low)
    upper = evaluate(high)
    trials = [lower, upper]
    if lower.skew < 0:
        raise BenchError(f"root not bracketed: at Wp = {um(low)} um the rise is faster than the fall")
    if upper.skew > 0:
        raise BenchError(f"root not bracketed: at Wp = {um(high)} um the rise is slower than the fall")
    for point in trials:
        if point.skew == 0:
            return point, trials

    # bisection
    steps = math.ceil(math.log2((high - low) // grid))
    for _ in range(steps):
        if high - low <= grid:
            break
        middle = low + (high - low) // (2 * grid) * grid
        point = evaluate(middle)
        trials.append(point)
        if point.skew > 0:
            low, lower = middle, point
        elif point.skew < 0:
            high, upper = middle, point
        else:
            return point, trials
    if high - low != grid:
        raise BenchError(f"bisection left {low} to {high} nm after {steps} steps")

    best = lower if abs(lower.skew) <= abs(upper.skew) else upper
    return best, trials


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------


def bench_delays(wn, corner, folder, kit):
    models = model_dir(kit)
    check_section(models, corner["process"])

    def delays(wp):
        name = f"wp{wp}nm"
        stdout, stderr = run_ngspice(render_deck(wn, wp, corner, models), folder, name, kit)
        try:
            values = parse_measures(stdout, stderr)
        except BenchError as error:
            raise BenchError(f"{folder / name}.sp: {error}") from error
        return Point(wp, values["tphl"], values["tplh"])

    return delays


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def balance(folder, corner_name=CORNER, low=LOW, high=HIGH, limits=LIMITS):
    kit = kit_dir()
    corner = load_corner(corner_name, limits)
    wn = kit_min_width("nmosHV")
    least = kit_min_width("pmosHV")
    if low < least:
        raise BenchError(f"the lower bound {um(low)} um is below the kit's least PMOS width {um(least)} um")
    version = ngspice_version()
    start = cpu_seconds()
    point, trials = search(bench_delays(wn, corner, Path(folder), kit), low, high)
    return {
        "bench": BENCH,
        "cell": CELL,
        "corner": corner,
        "ngspice": version,
        "wn": wn,
        "wp": point.wp,
        "l": GATE_L,
        "point": point,
        "trials": trials,
        "cpu_s": cpu_seconds() - start,
    }


def result_toml(result):
    corner = result["corner"]
    point = result["point"]
    lines = [
        "# result.toml",
        "# Generated by irstack.characterise.balance, do not edit.",
        "",
        f'bench   = "{result["bench"]}"',
        f'cell    = "{result["cell"]}"',
        f'corner  = "{corner["name"]}"',
        f'process = "{corner["process"]}"',
        f"vdd     = {corner['vdd']:g}",
        f"temp    = {corner['temp']:g}",
        f'ngspice = "{result["ngspice"]}"',
        f"fanout  = {FANOUT}",
        f"slew    = {SLEW:g}    # ns, 20 % to 80 %",
        "",
        f"wn      = {um(result['wn'])}    # um",
        f"wp      = {um(result['wp'])}",
        f"l       = {um(result['l'])}",
        f"ratio   = {result['wp'] / result['wn']:.3f}",
        f"tphl    = {point.tphl * 1e9:.6f}    # ns",
        f"tplh    = {point.tplh * 1e9:.6f}",
        f"cpu_s   = {result['cpu_s']:.1f}",
    ]
    for trial in result["trials"]:
        lines += [
            "",
            "[[trial]]",
            f"wp   = {um(trial.wp)}",
            f"tphl = {trial.tphl * 1e9:.6f}",
            f"tplh = {trial.tplh * 1e9:.6f}",
        ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Unit widths from the {CELL} {BENCH}")
    parser.add_argument("--out", default="build/balance/result.toml")
    parser.add_argument("--run", help="run folder (default: run/ beside --out)")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--low", type=float, default=LOW / 1000, help="least Wp in um")
    parser.add_argument("--high", type=float, default=HIGH / 1000, help="greatest Wp in um")
    parser.add_argument("--limits", default=str(LIMITS))
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    folder = Path(arguments.run) if arguments.run else out.parent / "run"
    try:
        result = balance(folder, arguments.corner, round(arguments.low * 1000),
                         round(arguments.high * 1000), arguments.limits)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    text = result_toml(result)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
