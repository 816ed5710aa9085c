#!/usr/bin/python3
"""Plot the start-up of the startup bench for the datasheet.

Reads the startup.txt that benches/startup.sp writes at each corner given and draws, one panel a corner, en,
the kick, vbn and the differential output of stage 3 from enable.

    plot_startup.py OUT.png CORNER=FILE [CORNER=FILE ...]     (at most three corners)
"""
import sys

import matplotlib

from waves import WaveError, read

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIGNALS = (("en", "v(en)"), ("kick", "v(xvco.kick)"), ("vbn", "v(xvco.vbn)"))


def main(argv):
    if len(argv) < 2 or any("=" not in a for a in argv[1:]):
        raise SystemExit(__doc__)
    runs = [a.split("=", 1) for a in argv[1:]]
    if len(runs) > 3:
        raise SystemExit("at most three corners fit the plot")
    try:
        waves = {corner: read(path) for corner, path in runs}
        columns = {corner: [w.column(name) for _, name in SIGNALS]
                   + [w.column("v(xvco.o3p)") - w.column("v(xvco.o3n)")] for corner, w in waves.items()}
    except WaveError as error:
        raise SystemExit(str(error))

    fig, axes = plt.subplots(1, len(runs), figsize=(4 * len(runs), 3.2), dpi=100, squeeze=False, sharey=True)
    for ax, (corner, w) in zip(axes[0], waves.items()):
        time = w.time * 1e9
        for (label, _), values in zip(SIGNALS, columns[corner]):
            ax.plot(time, values, lw=1, label=label)
        ax.plot(time, columns[corner][-1], lw=0.6, label="o3p - o3n")
        ax.set_title(f"Start-up at {corner}", fontsize=9)
        ax.set_xlabel("time (ns)")
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("V")
    axes[0][0].legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(argv[0])


if __name__ == "__main__":
    main(sys.argv[1:])
