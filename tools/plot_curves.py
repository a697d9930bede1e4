#!/usr/bin/env python3
"""Plots gain, S11 and noise figure against frequency from the curves bench, one line per corner."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from readme_table import views  # noqa: E402


def read_columns(path, count):
    """wrdata writes (x, y) pairs per vector; returns x and the y columns."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or len(data) < 10:
        raise ValueError(f"{path}: expected {count} vectors, got {data.shape[1]} columns and {len(data)} rows")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def main(run_folder, out, *corners):
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 7.2), sharex=True)
    for corner in corners:
        folder = pathlib.Path(run_folder) / corner
        freq, (gain, s11) = read_columns(folder / "curves_ac.txt", 2)
        noise_freq, (nf,) = read_columns(folder / "curves_noise.txt", 1)
        axes[0].semilogx(freq / 1e6, gain, label=corner)
        axes[1].semilogx(freq / 1e6, s11, label=corner)
        axes[2].semilogx(noise_freq / 1e6, nf, label=corner)
    for axis, label, limit in zip(axes, ("gain, pad to OUT (dB)", "S11 (dB)", "NF (dB)"), (14, -8, 4)):
        axis.set_ylabel(label)
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
        axis.axvspan(170, 900, color="0.92", zorder=0)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].legend(fontsize=8)
    axes[2].set_xlabel("frequency (MHz)")
    drawn, _ = views("signoff/lintu.toml")
    view = f"{', '.join(drawn)} extracted" if drawn else "schematic with wire loads"
    axes[0].set_title(f"LINTU, {view} (dashed: the specification's limits)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: plot_curves.py RUN_FOLDER OUT.png CORNER ...")
    main(*sys.argv[1:])
