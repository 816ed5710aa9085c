import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import plot_bands  # noqa: E402


def test_reads_the_curves_sorted_by_vtune(tmp_path):
    t = tmp_path / "bands.table"
    t.write_text("3 0.95 2.9\n3 0.65 2.2\n0 0.8 3.4\n3 0.8 2.5\n")
    curves = plot_bands.read_table(t)
    assert curves[3] == [(0.65, 2.2), (0.8, 2.5), (0.95, 2.9)]
    assert curves[0] == [(0.8, 3.4)]


def test_writes_the_plot(tmp_path):
    t = tmp_path / "bands.table"
    t.write_text("3 0.65 2.2\n3 0.8 2.5\n3 0.95 2.9\n")
    out = tmp_path / "bands.png"
    plot_bands.main([str(out), f"tt={t}", f"ss_hot={t}"])
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("text", ["3 0.8\n", "3 0.8 fail\n", "9 0.8 2.5\n", ""])
def test_garbled_or_empty_table_fails(tmp_path, text):
    t = tmp_path / "bands.table"
    t.write_text(text)
    with pytest.raises(SystemExit):
        plot_bands.main([str(tmp_path / "x.png"), f"tt={t}"])


def test_missing_table_or_too_many_corners_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_bands.main([str(tmp_path / "x.png"), f"tt={tmp_path / 'none.table'}"])
    t = tmp_path / "bands.table"
    t.write_text("3 0.8 2.5\n")
    with pytest.raises(SystemExit):
        plot_bands.main([str(tmp_path / "x.png")] + [f"c{number}={t}" for number in range(6)])
