import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import plot_startup  # noqa: E402

NAMES = ["time", "v(en)", "v(xvco.kick)", "v(xvco.vbn)", "v(xvco.o3p)", "v(xvco.o3n)"]


def run_file(path, names=NAMES):
    time = np.linspace(0, 50e-9, 200)
    rows = np.column_stack([time] + [np.sin(time * 1e9 * k) for k in range(1, len(names))])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")
    return path


def test_writes_the_plot(tmp_path):
    out = tmp_path / "startup.png"
    plot_startup.main([str(out), f"tt={run_file(tmp_path / 'a.txt')}", f"ss_hot={run_file(tmp_path / 'b.txt')}"])
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_file_or_signal_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_startup.main([str(tmp_path / "x.png"), f"tt={tmp_path / 'none.txt'}"])
    partial = run_file(tmp_path / "a.txt", NAMES[:-1])
    with pytest.raises(SystemExit):
        plot_startup.main([str(tmp_path / "x.png"), f"tt={partial}"])


def test_too_many_corners_fails(tmp_path):
    path = run_file(tmp_path / "a.txt")
    with pytest.raises(SystemExit):
        plot_startup.main([str(tmp_path / "x.png")] + [f"c{number}={path}" for number in range(4)])
