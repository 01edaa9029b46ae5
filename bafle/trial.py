# =============================================================================
# trial.py   one search trial drawn, extracted and evaluated
# =============================================================================

import dataclasses
import hashlib
import tomllib
from pathlib import Path

from . import bias, design as designs, extract, gmid, headroom, lna, netlist as netlists, resizing, sizing
from . import synthesis
from .layout import block

SOURCE = "trial.toml"


class TrialError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Drawn:
    """A trial's block as drawn and extracted in its own folder."""

    folder: Path
    load: lna.Parasitics        # on the nets that the model draws
    routing: float              # F, routing on the ten nodes of the wiring budget


# ----------------------------------------------------------------- the design file of a trial

def design_text(choices, spirals, tables, stack):
    """design/lna.toml of a trial's choices and spirals, as `bafle design` would write it, and its sized design."""
    text, design, _ = sizing.design_file(choices, spirals, tables, stack, SOURCE)
    return text, design


# ----------------------------------------------------------------- drawn and extracted

def draw(text, stack, folder):
    """The block of a design file drawn, netlisted and extracted in folder, and the model's load from it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = tomllib.loads(text)
    sizes = designs.lna_sizes(data, SOURCE)
    table = designs.spiral_table(data, source=SOURCE)
    (folder / SOURCE).write_text(text)
    for name, item in table.items():
        (folder / f"{designs.cell_name(name)}.spice").write_text(netlists.spiral_netlist(name, item, SOURCE))
    schematic = folder / "lna.spice"
    schematic.write_text(netlists.lna_netlist(sizes, SOURCE))
    block.write(sizes, table, folder / "lna.gds", SOURCE)
    result = extract.block_netlist(folder / "lna.gds", "lna", schematic, stack, folder, "lna.gds")
    (folder / "lna_extracted.spice").write_text(result.text)
    held, _ = lna.held_load(extract.wiring_load(result.text, stack=stack))
    routing = next(row[2] for row in extract.budget_rows(result, stack) if row[1] == "sum")
    return Drawn(folder, held, routing)


def keep_refused(text, folder):
    """The design file of a trial whose block was refused, kept beside the run folders by its content's hash."""
    kept = Path(folder).parent / "refused" / f"{hashlib.sha256(text.encode()).hexdigest()[:16]}.toml"
    kept.parent.mkdir(parents=True, exist_ok=True)
    kept.write_text(text)
    return kept


def candidate(values, choices, library, tables, stack, gammas, corners, mismatch_data, aims, folder):
    """The candidate of one trial's values evaluated on its own block's extraction, or (None, reason)."""
    try:
        spirals = {name: library.synthesize(values[name]).spiral for name in sizing.SPIRAL_RANGES}
        trial_choices = resizing.with_bias(choices, values)
        text, _ = design_text(trial_choices, spirals, tables, stack)
    except (synthesis.SynthesisError, bias.BiasError, gmid.GmidError, headroom.HeadroomError,
            designs.DesignError) as error:
        return None, f"no design: {error}"
    try:
        drawn = draw(text, stack, folder)
    except (block.BlockError, extract.ExtractError, designs.DesignError) as error:
        kept = keep_refused(text, folder)
        return None, f"no block: {error} ({kept.name})"
    item = resizing.candidate(values, choices, library, tables, stack, gammas, corners, mismatch_data, aims,
                              drawn.load)
    if item is None:
        return None, "the model gives no figures on the block's load"
    return item, None
