# ----------------------------------------------------------------------------
# tests/conftest.py : shared fixtures for the measurement tests
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from chivra import spice

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def run_case(tmp_path):
    """Run one deck of tests/cases in its own folder and return that folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")

    def run(name):
        folder = tmp_path / Path(name).stem
        log = spice.run((CASES / name).read_text(), folder)
        (folder / "run.log").write_text(log)
        return folder

    return run
