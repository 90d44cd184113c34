# ----------------------------------------------------------------------------
# built_views.py
# Cell views in build/, missing ones built first
# ----------------------------------------------------------------------------

import fcntl
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
BUILD     = ROOT / "build"
LIBRARY   = ROOT / "cells" / "cells.toml"
CASE_FILE = ROOT / "tests" / "cases" / "expressions.toml"
LOCK      = BUILD / ".tests.lock"
SITE      = "build/lef/irstack_hv_site.lef"
KLAYOUT   = os.environ.get("KLAYOUT", "klayout")

# views of one cell, by the Makefile step that writes them
NETWORKS = ("network/{}.json", "plan/{}.json", "stick/{}.txt")
LAYOUTS  = ("gds/{}.gds",)
LEFS     = ("lef/{}.lef",)


class BuildError(RuntimeError):
    """A Makefile step that failed while the tests built a missing view."""


def cell_names(path):
    with open(path, "rb") as handle:
        return [name for name in tomllib.load(handle) if name != "units"]


def missing(folder, cells, patterns):
    return [cell for cell in cells if not all((folder / pattern.format(cell)).is_file() for pattern in patterns)]


def environment():
    """The variables that the Makefile exports to its steps."""
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    return dict(os.environ, PDK_ROOT=kit, KLAYOUT_PATH=f"{kit}/ihp-sg13g2/libs.tech/klayout", PYTHONPATH=str(ROOT))


def make_step(*arguments):
    """One step of the Makefile, run in the repository as make runs it."""
    command = [sys.executable, "-m", *arguments]
    print(f"built_views: python {' '.join(command[1:])}", file=sys.stderr)
    done = subprocess.run(command, cwd=ROOT, env=environment(), capture_output=True, text=True)
    if done.returncode != 0:
        raise BuildError(f"{arguments[0]} failed ({done.returncode}) while building what build/ lacks:\n"
                         f"{done.stdout[-2000:]}{done.stderr[-2000:]}")


class BuildLock:
    """Holds build/.tests.lock, so that a second xdist worker waits for the first one's build."""

    def __enter__(self):
        BUILD.mkdir(exist_ok=True)
        self.handle = open(LOCK, "w")
        fcntl.flock(self.handle, fcntl.LOCK_EX)
        return self

    def __exit__(self, *_):
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        self.handle.close()


# ----------------------------------------------------------------------------
# Library and case set
# ----------------------------------------------------------------------------


def network_step(cells):
    """Builds the missing networks, plans and sticks of the library; returns the cells built."""
    built = missing(BUILD, cells, NETWORKS)
    if built:
        make_step("irstack.build", "--out", "build", *built)
    return built


def networks():
    """build/ with the network, plan and stick of every library cell."""
    with BuildLock():
        network_step(cell_names(LIBRARY))
    return BUILD


def library():
    """build/ with every library cell's network, plan, stick, layout and LEF, and the site LEF."""
    cells = cell_names(LIBRARY)
    with BuildLock():
        built = network_step(cells)

        # A cell built again is drawn again, and its LEF follows.
        redraw = set(built) | set(missing(BUILD, cells, LAYOUTS))
        layouts = [cell for cell in cells if cell in redraw]
        if layouts:
            make_step("irstack.layout.runs", "--jobs", str(len(os.sched_getaffinity(0))), "--klayout", KLAYOUT,
                      "--plans", "build/plan", "--out", "build/gds", *layouts)

        if not (ROOT / SITE).is_file():
            make_step("irstack.views.lef", "--site", SITE)
        rewrite = set(layouts) | set(missing(BUILD, cells, LEFS))
        for cell in cells:
            if cell in rewrite:
                make_step("irstack.views.lef", f"build/gds/{cell}.gds", f"build/lef/{cell}.lef",
                          "--network", f"build/network/{cell}.json")
    return BUILD


def cases():
    """build/cases with the network, plan and stick of every case in tests/cases/expressions.toml."""
    cells = cell_names(CASE_FILE)
    with BuildLock():
        built = missing(BUILD / "cases", cells, NETWORKS)
        if built:
            make_step("irstack.build", "--recipes", "tests/cases/expressions.toml", "--units", "cells/cells.toml",
                      "--out", "build/cases", *built)
    return BUILD / "cases"
