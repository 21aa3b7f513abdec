import pytest

from zoma import kit as kitmod


@pytest.fixture(scope="session")
def kit():
    return kitmod.open_kit()
