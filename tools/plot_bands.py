#!/usr/bin/python3
"""Plot the tuning curves of the bands bench for the datasheet.

Reads the bands.table files that benches/bands.sh writes (one line a setting: band, vtune, frequency in GHz)
and draws doc/bands.png: on the left every band at typical, on the right band 3 at every corner.

    plot_bands.py OUT.png CORNER=TABLE [CORNER=TABLE ...]     (tt must be among them)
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
    if "tt" not in tables:
        raise SystemExit("the typical corner tt is needed")
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for band, points in sorted(tables["tt"].items()):
        left.plot(*zip(*points), marker="o", ms=3, label=f"band {band}")
    left.set_title("All bands at tt")
    for corner, curves in tables.items():
        if 3 in curves:
            right.plot(*zip(*curves[3]), marker="o", ms=3, label=corner)
    right.set_title("Band 3 at every corner")
    for ax in (left, right):
        ax.axhline(2.5, color="grey", lw=0.8, ls="--")
        ax.set_xlabel("vtune = vdd - vctrl (V)")
        ax.set_ylabel("f VCO (GHz)")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(argv[0])


if __name__ == "__main__":
    main(sys.argv[1:])
