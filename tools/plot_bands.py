#!/usr/bin/python3
"""Plot the tuning curves of the bands bench for the datasheet.

Reads the bands.table files that benches/bands.sh writes (one line a setting: band, vtune, frequency in GHz)
and draws doc/bands.png: every band at each corner, one panel a corner, and band 3 at every corner in the last.

    plot_bands.py OUT.png CORNER=TABLE [CORNER=TABLE ...]     (at most five corners)
"""
import sys

import matplotlib

from waves import WaveError, read_bands

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    curves = read_bands(path)
    if not curves:
        raise WaveError(f"{path}: no settings")
    return {band: sorted(points) for band, points in curves.items()}


def main(argv):
    if len(argv) < 2 or any("=" not in a for a in argv[1:]):
        raise SystemExit(__doc__)
    try:
        tables = {c: read_table(p) for c, p in (a.split("=", 1) for a in argv[1:])}
    except WaveError as error:
        raise SystemExit(str(error))
    if len(tables) > 5:
        raise SystemExit("at most five corners fit the plot")
    fig, axes = plt.subplots(2, 3, figsize=(10, 6), dpi=100, sharex=True, sharey=True)
    panels = list(axes.flat)
    for ax, (corner, curves) in zip(panels, tables.items()):
        for band, points in sorted(curves.items()):
            ax.plot(*zip(*points), marker="o", ms=3, label=f"band {band}")
        ax.set_title(f"Every band at {corner}", fontsize=9)
    for corner, curves in tables.items():
        if 3 in curves:
            panels[-1].plot(*zip(*curves[3]), marker="o", ms=3, label=corner)
    panels[-1].set_title("Band 3 at every corner", fontsize=9)
    for ax in panels:
        ax.axhline(2.5, color="grey", lw=0.8, ls="--")
        ax.grid(alpha=0.3)
        if ax.lines[1:]:
            ax.legend(fontsize=6, ncol=2)
    for ax in axes[1]:
        ax.set_xlabel("vtune = vdd - vctrl (V)")
    for ax in axes[:, 0]:
        ax.set_ylabel("f VCO (GHz)")
    fig.tight_layout()
    fig.savefig(argv[0])


if __name__ == "__main__":
    main(sys.argv[1:])
