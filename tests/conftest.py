# =============================================================================
# conftest.py   shared fixtures
# =============================================================================

import importlib.util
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


@pytest.fixture(scope="session")
def bench_script():
    """A script of benches/ loaded as a module, as signoff or a designer would run it."""
    def load(name):
        spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module
    return load
