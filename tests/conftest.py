# =============================================================================
# conftest.py   shared fixtures
# =============================================================================

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_DRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
sys.path.insert(0, str(ROOT))

from bafle import bench, design, ngspice  # noqa: E402
from bafle import stack as stacks  # noqa: E402


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def stack():
    return stacks.read_stack(stacks.default_stack_path())


@pytest.fixture(scope="session")
def spirals():
    return design.spiral_table(design.load(ROOT / "design" / "lna.toml"))


@pytest.fixture(scope="session")
def committed_block(tmp_path_factory):
    """The block drawn from the committed design, with the schematic and the spiral cells beside it; read only."""
    from bafle.layout import block

    folder = tmp_path_factory.mktemp("committed_block")
    data = design.load(ROOT / "design" / "lna.toml")
    block.write(design.lna_sizes(data), design.spiral_table(data), folder / "lna.gds")
    for path in (ROOT / "netlist").glob("*.spice"):
        shutil.copy(path, folder / path.name)
    return folder


@pytest.fixture(scope="session")
def committed_extraction(committed_block, stack):
    """The own extraction of the committed block."""
    from bafle import extract

    return extract.block_netlist(committed_block / "lna.gds", "lna", committed_block / "lna.spice", stack,
                                 committed_block)


@pytest.fixture(scope="session")
def bench_script():
    """A script of benches/ loaded as a module, as signoff or a designer would run it."""
    def load(name):
        spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module
    return load


@pytest.fixture(scope="session")
def bench_on_cell(root):
    """A committed bench run unchanged, with a stand-in cell of the lna ports in place of the LNA."""
    def run(deck_name, cell, folder, corner=None):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cell.spice").write_text(cell)
        text = (root / "benches" / deck_name).read_text()
        deck = bench.corner_deck(text, corner or bench.Corner(), files=("cell.spice",), root=folder)
        ngspice.run(deck, folder / "run", deck_name)
        return folder / "run"
    return run


@pytest.fixture(scope="session")
def post_figures(bench_script):
    """A post script's exit code, the figures it printed and its error text, for a run folder."""
    def run(capsys, name, folder):
        code = bench_script(name).main([f"{name}.py", str(folder)])
        out, err = capsys.readouterr()
        figures = {key: float(value) for key, _, value in (line.partition(" = ") for line in out.splitlines())}
        return code, figures, err
    return run


@pytest.fixture(scope="session")
def kit_deck():
    """The kit's KLayout DRC run on one GDS file in one process and one thread, and the one report it leaves.

    run_drc.py hands its thread count (--density_thr, by default every core) to each KLayout run. With 8
    threads, KLayout 0.30.8 here ended with a segmentation fault (exit 11) after the extra rules had written
    their report in 3 of 10 runs on the layout of the least NMOS test, and run_drc.py then stopped with a
    traceback and left two reports unmerged; with one thread none of 44 runs did. A run counts only where the deck printed its
    verdict with the matching exit code (0 clean, 1 with violations) and left exactly one report; any other
    ending fails the test with the deck's own output.
    """
    def run(path, run_dir, *options, deck=KIT_DRC):
        assert Path(deck).is_file(), f"the kit's DRC deck {deck} is missing"
        done = subprocess.run([sys.executable, str(deck), f"--path={path}", f"--run_dir={run_dir}", "--mp=1",
                               "--density_thr=1", *options], capture_output=True, text=True, check=False)
        output = done.stdout[-3000:] + done.stderr[-3000:]
        verdict = {0: "KLayout DRC Check Passed", 1: "Violated rules are"}.get(done.returncode)
        assert verdict is not None and verdict in done.stderr, f"the deck ended with {done.returncode}:\n{output}"
        assert "Traceback" not in done.stderr, f"the deck stopped with a traceback:\n{output}"
        reports = sorted(Path(run_dir).glob("*.lyrdb"))
        assert len(reports) == 1, f"the deck left {len(reports)} reports:\n{output}"
        return reports[0]
    return run
