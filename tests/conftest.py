import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
NETS = CASES / "nets" / "sky130A"


def pytest_collection_modifyitems(config, items):
    if shutil.which("ngspice"):
        return
    # without ngspice a simulation test can't run, and that is a failure, never a skip
    for item in items:
        if "ngspice" in item.keywords:
            item.add_marker(pytest.mark.usefixtures("ngspice_required"))


@pytest.fixture
def ngspice_required():
    pytest.fail("ngspice is not on PATH")


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def nets():
    return NETS
