import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import phase_noise  # noqa: E402
from waves import WaveError  # noqa: E402
import wavefile  # noqa: E402

PERIOD = 400e-12
FIRST = 20.1e-9
SPACING = 7.25 * PERIOD
CHARGE = 1e-15


# HELPERS

def shifted_sine(time, shifts):
    """A ring node whose phase lags by each shift (s) once its impulse has passed."""
    delay = np.zeros_like(time)
    for number, shift in enumerate(shifts):
        delay += np.where(time > FIRST + number * SPACING, shift, 0.0)
    return np.sin(2 * math.pi * (time - delay) / PERIOD)


def write_runs(tmp_path, shifts, stage_rows=None, power=True):
    time = np.arange(0, FIRST + SPACING * (len(shifts) + 1), 2e-12)
    node = shifted_sine(time, shifts)
    stage_input = 0.4 * np.cos(2 * math.pi * time / PERIOD)
    current = -5e-3 * np.ones_like(time) if power else np.zeros_like(time)
    columns = {"v(p)": node / 2, "v(n)": -node / 2, "v(ip)": stage_input, "v(in)": 0 * time,
               "i(vsupply)": current, "v(vdd)": 1.2 + 0 * time}
    wavefile.write(tmp_path / "isf.txt", time, columns)
    rows = stage_rows or ["-0.5 1e-8 1000", "0 1e-8 1000", "0.5 1e-8 1000"]
    (tmp_path / "stage.txt").write_text("offset noise impedance\n" + "\n".join(rows) + "\n")
    ohm = 1000.0
    noise = math.sqrt(4 * phase_noise.BOLTZMANN * 300.15 * ohm)
    (tmp_path / "rppd.txt").write_text(f"rppd {ohm} {noise}\n")


def run(tmp_path, capsys, count):
    argv = [str(tmp_path / "isf.txt"), "--stage", str(tmp_path / "stage.txt"), "--rppd", str(tmp_path / "rppd.txt"),
            "--temp", "27", "--node", "v(p)", "v(n)", "--input", "v(ip)", "v(in)", "--current", "i(vsupply)",
            "--vdd", "v(vdd)", "--first", str(FIRST), "--spacing", str(SPACING), "--count", str(count),
            "--charge", str(CHARGE)]
    code = phase_noise.main(argv)
    output = capsys.readouterr()
    result = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return code, result


# IMPULSE RESPONSE

def test_phase_steps_recover_each_shift_with_its_sign():
    rises = np.arange(200) * PERIOD + 1e-9
    impulses = np.array([20e-9, 40e-9])
    rises = rises + np.where(rises > 20e-9, 2e-12, 0) + np.where(rises > 40e-9, -3e-12, 0)
    grid, shifts = phase_noise.phase_steps(rises, impulses)
    assert grid.deriv()(100) == pytest.approx(PERIOD, rel=1e-9)
    assert grid(0) == pytest.approx(1e-9, abs=1e-16)
    assert shifts == pytest.approx([2e-12, -3e-12], abs=1e-16)


def test_phase_steps_see_through_a_drift_of_frequency():
    # the period grows by 0.16 ps over 200 cycles, as the ring's does while the bank's open nodes settle, and a
    # cubic part adds 2 ps by the end; a fit with a constant period reads the drift as steps of up to 0.6 ps
    n = np.arange(200)
    rises = n * PERIOD + 0.5 * 0.16e-12 / 200 * n ** 2 + 2e-15 * (n / 200) ** 3 * 1e3 + 1e-9
    impulses = np.array([20e-9, 40e-9, 55e-9])
    rises = rises + np.where(rises > 20e-9, 2e-12, 0) + np.where(rises > 40e-9, -3e-12, 0) + np.where(rises > 55e-9, 1e-12, 0)
    grid, shifts = phase_noise.phase_steps(rises, impulses)
    assert shifts == pytest.approx([2e-12, -3e-12, 1e-12], abs=1e-15)


def test_a_lag_is_a_negative_phase_step_per_charge():
    time = np.arange(0, 30e-9, 1e-12)
    node = shifted_sine(time, [4e-12, -2e-12])
    impulses = FIRST + SPACING * np.arange(2)
    period, phase, per_charge = phase_noise.isf(time, node, impulses, CHARGE)
    assert 1 / period == pytest.approx(1 / PERIOD, rel=1e-6)
    expected = -2 * math.pi * np.array([4e-12, -2e-12]) / PERIOD / CHARGE
    assert per_charge == pytest.approx(expected, rel=0.02)
    assert phase[1] - phase[0] == pytest.approx(0.25, abs=0.02)


def test_missing_cycle_fails():
    rises = np.delete(np.arange(50) * PERIOD, 20)
    with pytest.raises(WaveError):
        phase_noise.phase_steps(rises, np.array([5e-9]))


def test_cycle_mean_of_a_scattered_sine_square():
    phase = np.random.default_rng(1).permutation(np.arange(48) / 48)
    assert phase_noise.cycle_mean(phase, np.sin(2 * math.pi * phase) ** 2) == pytest.approx(0.5, rel=1e-6)


def test_phase_noise_known_answer():
    level = phase_noise.phase_noise(np.full(8, 1e13), np.arange(8) / 8, np.full(8, 1e-22))
    expected = 10 * math.log10(6 * 1e26 * 1e-22 / (2 * (2 * math.pi * 1e6) ** 2))
    assert level == pytest.approx(expected, abs=1e-9)
    assert phase_noise.phase_noise(np.full(8, 2e13), np.arange(8) / 8, np.full(8, 1e-22)) == pytest.approx(
        expected + 20 * math.log10(2), abs=1e-9)


# BENCH

def test_bench_figures(tmp_path, capsys):
    shifts = [1e-12, -1e-12, 2e-12, 0.5e-12]
    write_runs(tmp_path, shifts)
    code, result = run(tmp_path, capsys, len(shifts))
    assert code == 0
    assert result["f_ghz"] == pytest.approx(2.5, rel=1e-4)
    assert result["rppd_noise_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert result["p_mw"] == pytest.approx(6.0, rel=1e-6)
    per_charge = 2 * math.pi * np.array(shifts) / PERIOD / CHARGE
    assert result["isf_per_fc_max"] == pytest.approx(np.max(np.abs(per_charge)) * 1e-15, rel=0.03)
    assert result["fom_db"] == pytest.approx(
        -result["pn_1mhz_dbc"] + 20 * math.log10(2.5e9 / 1e6) - 10 * math.log10(6.0), abs=0.02)


def test_worst_impulse_in_both_orders(tmp_path, capsys):
    write_runs(tmp_path, [3e-12, -1e-12])
    _, first = run(tmp_path, capsys, 2)
    write_runs(tmp_path, [-1e-12, 3e-12])
    _, second = run(tmp_path, capsys, 2)
    assert first["isf_per_fc_max"] == pytest.approx(second["isf_per_fc_max"], rel=0.03)
    assert first["isf_per_fc_max"] == pytest.approx(2 * math.pi * 3e-12 / PERIOD / CHARGE * 1e-15, rel=0.03)


def test_garbled_stage_table_fails(tmp_path, capsys):
    write_runs(tmp_path, [1e-12, 1e-12], stage_rows=["-0.5 1e-8 1000", "0 nonsense 1000", "0.5 1e-8 1000"])
    code, result = run(tmp_path, capsys, 2)
    assert code == 1 and not result


def test_empty_stage_noise_fails(tmp_path, capsys):
    write_runs(tmp_path, [1e-12, 1e-12], stage_rows=["-0.5  1000", "0  1000", "0.5  1000"])
    code, result = run(tmp_path, capsys, 2)
    assert code == 1 and not result


def test_missing_run_fails(tmp_path, capsys):
    write_runs(tmp_path, [1e-12, 1e-12])
    (tmp_path / "isf.txt").unlink()
    code, result = run(tmp_path, capsys, 2)
    assert code == 1 and not result


def test_run_too_short_for_its_impulses_fails(tmp_path, capsys):
    write_runs(tmp_path, [1e-12, 1e-12])
    code, result = run(tmp_path, capsys, 6)
    assert code == 1 and not result


def test_supply_that_delivers_nothing_fails(tmp_path, capsys):
    write_runs(tmp_path, [1e-12, 1e-12], power=False)
    code, result = run(tmp_path, capsys, 2)
    assert code == 1 and not result


def test_stage_table_gives_node_density(tmp_path):
    (tmp_path / "stage.txt").write_text("offset noise impedance\n0.2 2e-8 500\n-0.2 1e-8 1000\n0 1e-8 500\n")
    offsets, density = phase_noise.stage_noise(tmp_path / "stage.txt")
    assert list(offsets) == [-0.2, 0, 0.2]
    assert density == pytest.approx([2e-22, 8e-22, 3.2e-21])
