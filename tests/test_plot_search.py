import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import plot_search  # noqa: E402

LOG = """trace 0.0 0 0
trace 60.8 4 0
trace 1001.6 2 0
trace 1852.8 3 0
trace 2704.0 3 1
window 2 267
window 3 254
window 4 244
search_band = 3
"""


def test_reads_the_trace_and_counts(tmp_path):
    path = tmp_path / "search.log"
    path.write_text(LOG)
    trace, counts = plot_search.read_log(path)
    assert trace[1] == (60.8, 4, 0) and trace[-1] == (2704.0, 3, 1)
    assert counts == {2: 267, 3: 254, 4: 244}


def test_writes_the_plot(tmp_path):
    path = tmp_path / "search.log"
    path.write_text(LOG)
    out = tmp_path / "search.png"
    plot_search.main([str(out), f"tt={path}", f"ss_hot={path}"])
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("text", [LOG.replace("window 3 254", "window 3 many"), LOG.replace("trace 2704.0 3 1\n", ""),
                                  "\n".join(line for line in LOG.splitlines() if not line.startswith("window")), ""])
def test_garbled_unfinished_or_empty_log_fails(tmp_path, text):
    path = tmp_path / "search.log"
    path.write_text(text)
    with pytest.raises(SystemExit):
        plot_search.read_log(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_search.read_log(tmp_path / "none.log")
