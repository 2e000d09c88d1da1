# ==============================================================================
# tests/conftest.py          Shared fixtures of the loop tests
# ==============================================================================

import pytest

from kaitune import loop


@pytest.fixture(scope="module")
def plan():
    """The plan's loop: 4 MHz, 60 degrees, 50 uA, 0.8 GHz/V, N = 8, 150 MHz."""
    return loop.design(4e6, 60, 50e-6, 0.8e9, 8, 150e6)
