
import pytest

from zoma.cell import nldm

@pytest.fixture(scope="module")
def corner(kit):
    return nldm.open_corner(kit, "tt")
