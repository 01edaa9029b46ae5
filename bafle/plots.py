# =============================================================================
# plots.py   Touchstone file and band plot of the LNA
# =============================================================================

from pathlib import Path

import numpy as np

from bafle import rf


def touchstone(response, path):
    """The simulated S-parameters as a two-port Touchstone file, through scikit-rf."""
    import skrf

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    s = np.stack([np.stack([response.s11, response.s12], axis=-1),
                  np.stack([response.s21, response.s22], axis=-1)], axis=-2)
    network = skrf.Network(frequency=skrf.Frequency.from_f(response.frequency, unit="hz"), s=s, z0=50,
                           name=path.stem)
    network.write_touchstone(str(path.with_suffix("")))
    written = path.with_suffix(".s2p")
    if not written.is_file():
        raise rf.RfError(f"scikit-rf wrote no {written}")
    return written


def plot(predicted, simulated, rows, path):
    """S21, S11, S22 and NF against frequency, model dashed and ngspice solid, with the rows' limits."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    limits = {row.figure: row.limit for row in rows}
    panels = (("S21 (dB)", lambda item: rf.decibels(item.s21), limits.get("s21_min_db")),
              ("S11 (dB)", lambda item: rf.reflection_db(item.s11), limits.get("s11_max_db")),
              ("S22 (dB)", lambda item: rf.reflection_db(item.s22), None),
              ("NF (dB)", lambda item: item.nf_db, limits.get("nf_max_db")))
    figure, axes = pyplot.subplots(2, 2, figsize=(10, 7), sharex=True)
    for axis, (title, value, limit) in zip(axes.flat, panels):
        axis.plot(simulated.frequency / 1e9, value(simulated), color="tab:blue", label="ngspice")
        axis.plot(predicted.frequency / 1e9, value(predicted), color="tab:orange", linestyle="--", label="model")
        if limit is not None:
            axis.axhline(limit, color="tab:red", linewidth=1, label="limit")
        axis.set_ylabel(title)
        axis.grid(True, alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("frequency (GHz)")
    axes[0][0].legend()
    figure.suptitle("LNA at tt, 27 C, 1.2 V")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return path
