import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def design():
    from velum.design import load_design
    return load_design(ROOT / "designs" / "linear_driver.toml")


@pytest.fixture
def ngspice_present():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


@pytest.fixture
def klayout_present():
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not installed")
