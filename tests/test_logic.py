import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {"tt": 1.2, "ss_cold": 1.08, "ss_hot": 1.08, "ff_cold": 1.32, "ff_hot": 1.32}
POINTS = ["point 0.650 1.90 240.0", "point 0.725 2.20 242.5", "point 0.800 2.50 245.0",
          "point 0.875 2.80 247.5", "point 0.950 3.10 250.0"]


def write_params(folder, lines=None):
    folder.mkdir()
    for corner, vdd in CORNERS.items():
        text = lines or [f"vdd {vdd}", "t_start 40.0", "c_bit 15.0 30.0 60.0", *POINTS]
        (folder / f"{corner}.txt").write_text("\n".join(text) + "\n")
    return folder


def run_bench(tmp_path, params):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run(["sh", "benches/logic.sh", str(params)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def assert_failed(result):
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "unknown_outputs =" not in result.stdout


def test_missing_parameters_fail(tmp_path):
    params = write_params(tmp_path / "params")
    (params / "ss_hot.txt").unlink()
    result = run_bench(tmp_path, params)
    assert_failed(result)
    assert "ss_hot.txt" in result.stderr


def test_unknown_key_fails(tmp_path):
    params = write_params(tmp_path / "params", ["vdd 1.2", "t_start 40.0", "c_bits 15.0 30.0 60.0", *POINTS])
    assert_failed(run_bench(tmp_path, params))


@pytest.mark.parametrize("drop", ["vdd 1.2", "point 0.950 3.10 250.0"])
def test_incomplete_parameters_fail(tmp_path, drop):
    lines = ["vdd 1.2", "t_start 40.0", "c_bit 15.0 30.0 60.0", *POINTS]
    lines.remove(drop)
    assert_failed(run_bench(tmp_path, write_params(tmp_path / "params", lines)))
