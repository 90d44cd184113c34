# ----------------------------------------------------------------------------
# conftest.py
# Test set-up: import path, shared build, temporary folders
# ----------------------------------------------------------------------------

import os
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import built_views  # noqa: E402


# ----------------------------------------------------------------------------
# Shared build
# ----------------------------------------------------------------------------


@pytest.fixture(scope="session")
def library_build():
    """build/ as make left it, with missing cell views built by the Makefile's own commands."""
    try:
        return built_views.library()
    except built_views.BuildError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="session")
def case_build():
    """build/cases as make cases left it, with missing networks and plans built by its own command."""
    try:
        return built_views.cases()
    except built_views.BuildError as error:
        pytest.fail(str(error))


# ----------------------------------------------------------------------------
# Temporary folders
# ----------------------------------------------------------------------------


@pytest.fixture(scope="session", autouse=True)
def worker_temporary_folder(tmp_path_factory):
    """A TMPDIR for each test process.

    A tool started without a temporary folder of its own, such as ngspice, then
    never shares one with a tool of another xdist worker.
    """
    folder = tmp_path_factory.mktemp("tmpdir")
    saved = os.environ.get("TMPDIR")
    os.environ["TMPDIR"] = str(folder)
    tempfile.tempdir = None
    yield folder
    if saved is None:
        os.environ.pop("TMPDIR", None)
    else:
        os.environ["TMPDIR"] = saved
    tempfile.tempdir = None
