import sys

import pytest

from komring.spice import ROOT


@pytest.fixture
def tb_plant():
    """tb/plant.py, the cocotb adapter of the logic's bench, imported from its own folder."""
    sys.path.insert(0, str(ROOT / "tb"))
    try:
        import plant
        yield plant
    finally:
        sys.path.remove(str(ROOT / "tb"))
