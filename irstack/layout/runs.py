# ----------------------------------------------------------------------------
# runs.py
# Parallel KLayout runs of the layout stage
# ----------------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

DRAW = Path(__file__).resolve().with_name("draw.py")

# KLayout exits with 0 when a start-up macro fails, such as the kit's PCell
# library loader, so these lines in a run's output fail the run as well.
ALARMS = ("ERROR:", "Traceback (most recent call last)")


def named(cell, line):
    """The line with the cell's name in front, unless it starts with the name already."""
    if line == cell or line.startswith((f"{cell}:", f"{cell} ")):
        return line
    return f"{cell}: {line}"


class Run:
    def __init__(self, cell, passed, lines):
        self.cell = cell
        self.passed = passed
        self.lines = lines


def draw(cell, plans, out, klayout="klayout"):
    """Draw one cell in a KLayout process with a temporary folder of its own."""
    gds = Path(out) / f"{cell}.gds"
    gds.unlink(missing_ok=True)
    command = [klayout, "-zz", "-r", str(DRAW),
               "-rd", f"plan={Path(plans) / f'{cell}.json'}", "-rd", f"out={gds}"]

    # The kit's PCell loader writes, imports and deletes fixed file names in
    # the temporary folder, so runs that share one delete each other's files.
    folder = tempfile.mkdtemp(prefix=f"irstack-{cell}-")
    try:
        process = subprocess.run(command, env=dict(os.environ, TMPDIR=folder), stdout=subprocess.PIPE,
                                 stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        return Run(cell, False, [f"KLayout did not start ({error})"])
    finally:
        shutil.rmtree(folder, ignore_errors=True)

    lines = process.stdout.splitlines()
    if process.returncode != 0:
        lines.append(f"KLayout ended with status {process.returncode}")
    elif not gds.is_file():
        lines.append(f"KLayout wrote no {gds}")
    elif any(line.lstrip().startswith(ALARMS) for line in lines):
        lines.append("KLayout reported an error, the layout is discarded")
    else:
        return Run(cell, True, lines)
    gds.unlink(missing_ok=True)
    return Run(cell, False, lines)


def draw_all(cells, plans, out, jobs, klayout="klayout", stdout=None, stderr=None):
    """Draw every cell with `jobs` workers; returns the runs in the order of `cells`."""
    stdout = stdout or sys.stdout
    stderr = stderr or sys.stderr
    Path(out).mkdir(parents=True, exist_ok=True)
    lock = threading.Lock()

    def one(cell):
        run = draw(cell, plans, out, klayout)
        with lock:
            stream = stdout if run.passed else stderr
            for line in run.lines:
                stream.write(named(cell, line) + "\n")
            stream.flush()
        return run

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, cells))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw cells from their plans, each in its own KLayout run.")
    parser.add_argument("--plans", default="build/plan")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--klayout", default="klayout")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"--jobs must be at least 1, not {args.jobs}")
    repeated = sorted({cell for cell in args.cells if args.cells.count(cell) > 1})
    if repeated:
        parser.error(f"cells given more than once: {' '.join(repeated)}")

    runs = draw_all(args.cells, args.plans, args.out, args.jobs, args.klayout)
    failed = [run.cell for run in runs if not run.passed]
    if failed:
        sys.stderr.write(f"layouts: {len(failed)} of {len(runs)} cells failed: {' '.join(failed)}\n")
        return 1
    print(f"layouts: {len(runs)} cells drawn with {min(args.jobs, len(runs))} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
