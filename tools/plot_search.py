#!/usr/bin/python3
"""Plot the band search against the model for the datasheet.

Reads the search.log that the model bench's search testbench prints at each corner given ('trace TIME_NS BAND
DONE' at every change, 'window CODE COUNT' for every counted code) and draws the band code against time, each
window labelled with its count.

    plot_search.py OUT.png CORNER=FILE [CORNER=FILE ...]
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_log(path):
    trace, counts = [], {}
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error.strerror}")
    for fields in lines:
        if not fields or fields[0] not in ("trace", "window"):
            continue
        try:
            if fields[0] == "trace" and len(fields) == 4:
                trace.append((float(fields[1]), int(fields[2]), int(fields[3])))
            elif fields[0] == "window" and len(fields) == 3:
                counts[int(fields[1])] = int(fields[2])
            else:
                raise ValueError
        except ValueError:
            raise SystemExit(f"{path}: garbled line: {' '.join(fields)}")
    if not trace or not trace[-1][2]:
        raise SystemExit(f"{path}: the search never finished")
    if not counts:
        raise SystemExit(f"{path}: no window counts")
    return trace, counts


def main(argv):
    if len(argv) < 2 or any("=" not in a for a in argv[1:]):
        raise SystemExit(__doc__)
    runs = {corner: read_log(path) for corner, path in (a.split("=", 1) for a in argv[1:])}

    fig, axes = plt.subplots(len(runs), 1, figsize=(7, 1.1 + 1.3 * len(runs)), dpi=100, sharex=True,
                             squeeze=False)
    for ax, (corner, (trace, counts)) in zip(axes[:, 0], runs.items()):
        times = [t for t, _, _ in trace]
        codes = [code for _, code, _ in trace]
        ax.step(times + [times[-1] + 300], codes + [codes[-1]], where="post")
        # the first segment is the reset value, before en
        for (start, code, done), (stop, _, _) in zip(trace[1:], trace[2:]):
            if code in counts and not done and stop > start:
                ax.annotate(str(counts[code]), ((start + stop) / 2, code), textcoords="offset points",
                            xytext=(0, 3), ha="center", fontsize=7)
        ax.set_ylim(-0.5, 8.5)
        ax.set_yticks(range(0, 8, 2))
        ax.set_ylabel(f"band at {corner}", fontsize=8)
        ax.grid(alpha=0.3)
    axes[0, 0].set_title("Band search against the model at mid control, div_out counts of each window", fontsize=9)
    axes[-1, 0].set_xlabel("time (ns)")
    fig.tight_layout()
    fig.savefig(argv[0])


if __name__ == "__main__":
    main(sys.argv[1:])
