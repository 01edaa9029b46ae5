# =============================================================================
# conftest.py   shared fixtures
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bafle import design, spiral  # noqa: E402


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def stack():
    return spiral.read_stack(spiral.default_stack_path())


@pytest.fixture(scope="session")
def spirals():
    return design.spiral_table(design.load(ROOT / "design" / "lna.toml"))
