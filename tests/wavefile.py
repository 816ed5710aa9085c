import numpy as np


def write(path, time, columns):
    """A waveform file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f" {value: .12e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return str(path)
