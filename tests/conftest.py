import pytest

from motlay import kit as kits


@pytest.fixture(scope="session")
def sky130():
    return kits.load("sky130")
