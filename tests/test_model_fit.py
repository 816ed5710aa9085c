import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import model_fit  # noqa: E402
import wavefile  # noqa: E402
import windows  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STEP = 10e-12
VDD = 1.2
F_REF = {0.65: 2.2, 0.725: 2.35, 0.8: 2.5, 0.875: 2.66, 0.95: 2.85}
C0 = {0.65: 210.0, 0.725: 212.0, 0.8: 215.0, 0.875: 218.0, 0.95: 222.0}
C_BIT = (12.0, 25.0, 48.0)
T_EDGE = 30e-9       # first steady clk_out edge
T_EN = 2.05e-9       # en through vdd/2


# HELPERS

WINDOWS = ROOT / "tests/cases/windows.inc"


@pytest.fixture(autouse=True)
def fixed_windows():
    model_fit.use(windows.read(WINDOWS))
    yield
    model_fit.use(windows.read())


write_waves = wavefile.write


def figures(capsys, *argv):
    assert model_fit.main([str(arg) for arg in argv]) == 0
    result = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def true_frequency(band, vtune):
    return model_fit.model_frequency(F_REF[vtune], C0[vtune], C_BIT, band)


def ring_wave(vtune, stop, frequency=true_frequency):
    """A sine on d3 whose frequency follows the transient's band schedule."""
    time = np.arange(0, stop, STEP)
    schedule = model_fit.SCHEDULE[vtune]
    first = model_fit.first_window(vtune)[1]
    slot = np.clip(np.floor((time - first) / model_fit.SLOT) + 1, 0, len(schedule) - 1).astype(int)
    freq = np.array([frequency(schedule[k], vtune) for k in slot]) * 1e9
    phase = np.concatenate(([0.0], np.cumsum(freq[:-1] * STEP)))
    return time, 0.4 * np.sin(2 * math.pi * phase + 0.3)


def clock_wave(time, f_ghz, edge_at=T_EDGE):
    """en rising at 2 ns; clk_out with two slow single edges while the kick holds, then square from edge_at."""
    en = VDD * np.clip((time - 2e-9) / 0.1e-9, 0, 1)
    clock = np.where((time > 5e-9) & (time < 12e-9), VDD, 0.0)
    phase = (time - edge_at) * f_ghz * 1e9
    square = np.where(phase % 1 < 0.5, VDD, 0.0)
    clock = np.where(time >= edge_at, square, clock)
    # 20 ps edges, so that every crossing falls between samples
    kernel = np.ones(3) / 3
    return en, np.convolve(clock, kernel, mode="same")


def write_ring(folder, frequency=true_frequency, edge_at=T_EDGE):
    for vtune in model_fit.SCHEDULE:
        stop = model_fit.first_window(vtune)[1] + model_fit.SLOT * (len(model_fit.SCHEDULE[vtune]) - 1) + 1e-9
        time, d3 = ring_wave(vtune, stop, frequency)
        columns = {"d3": d3}
        if vtune == model_fit.MID:
            columns["v(en)"], columns["v(clk_out)"] = clock_wave(time, frequency(3, vtune), edge_at)
        write_waves(folder / model_fit.ring_name(vtune), time, columns)


def write_ac(path, capacitance_ff, conductance=2e-3, sign=1.0, drive=1.0):
    """An AC sweep of a node driven with drive volts, whose source delivers -i into G + jwC."""
    frequency = np.linspace(1e9, 4.5e9, 36)
    admittance = conductance + 2j * math.pi * frequency * capacitance_ff * 1e-15
    voltage = drive * np.exp(0.2j) * np.ones_like(frequency)
    current = -sign * admittance * voltage
    lines = [" frequency v(o1p) v(o1p) i(vprobe1p) i(vprobe1p)"]
    lines += [f" {f:.10e} {v.real:.10e} {v.imag:.10e} {i.real:.10e} {i.imag:.10e}"
              for f, v, i in zip(frequency, voltage, current)]
    path.write_text("\n".join(lines) + "\n")


def write_admittance(folder, sign=1.0, balance=0.0):
    """The admittance runs, with C0 at balance larger than the ring's own by balance fF."""
    for vtune in model_fit.POINTS:
        for code in (0, *model_fit.BITS):
            added = sum(c for i, c in enumerate(C_BIT) if code >> i & 1)
            write_ac(folder / model_fit.admittance_name(vtune, code), C0[vtune] + balance + added, sign=sign)


# RING RUNS

def test_windows_follow_the_schedule():
    assert model_fit.windows(0.8)[0] == (3, pytest.approx(53e-9), pytest.approx(59e-9))
    assert model_fit.windows(0.8)[1] == (0, pytest.approx(61e-9), pytest.approx(65e-9))
    assert model_fit.windows(0.8)[7] == (7, pytest.approx(97e-9), pytest.approx(101e-9))
    assert [band for band, _, _ in model_fit.windows(0.95)] == [3, 0, 7]
    # the runs away from mid control start running and open their first slot at running_record
    assert model_fit.windows(0.95)[0] == (3, pytest.approx(25e-9), pytest.approx(31e-9))
    assert model_fit.windows(0.95)[2] == (7, pytest.approx(39e-9), pytest.approx(43e-9))


def test_ring_frequencies(tmp_path):
    write_ring(tmp_path)
    measured = model_fit.ring_frequencies(tmp_path)
    assert len(measured) == 8 + 4 * 3
    for (band, vtune), freq in measured.items():
        assert freq == pytest.approx(true_frequency(band, vtune), rel=1e-3)
    assert measured[(0, 0.8)] > measured[(7, 0.8)]


def test_ring_missing_file(tmp_path):
    write_ring(tmp_path)
    (tmp_path / "ring_0.875").unlink()
    with pytest.raises(model_fit.waves.WaveError):
        model_fit.ring_frequencies(tmp_path)


def test_start_time_skips_the_kick_edges(tmp_path):
    write_ring(tmp_path)
    t_start = model_fit.start_time(tmp_path, VDD, true_frequency(3, 0.8))
    assert t_start == pytest.approx(1e9 * (T_EDGE - T_EN), abs=0.02)


def test_start_time_needs_full_swing():
    time = np.arange(0, 59e-9, STEP)
    _, clock = clock_wave(time, 2.5)
    # half swing around vdd/2 from 30 ns to 40 ns, full swing after
    clock = np.where((time > T_EDGE) & (time < 40e-9), 0.3 + clock / 2, clock)
    edge = model_fit.first_steady_edge(time, clock, VDD, 0.4e-9)
    assert edge == pytest.approx(40e-9, abs=20e-12)


def test_start_time_without_steady_clock():
    time = np.arange(0, 59e-9, STEP)
    clock = np.where((time > 5e-9) & (time < 12e-9), VDD, 0.0)
    with pytest.raises(model_fit.FitError):
        model_fit.first_steady_edge(time, clock, VDD, 0.4e-9)


def test_start_time_en_twice(tmp_path):
    write_ring(tmp_path)
    path = tmp_path / "ring_0.8"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("v(en)")
    rows = [line.split() for line in lines[1:]]
    for row in rows[1000:1100]:
        row[column] = "0.0"
    path.write_text("\n".join([lines[0], *(" ".join(row) for row in rows)]) + "\n")
    with pytest.raises(model_fit.FitError, match="en rises 2 times"):
        model_fit.start_time(tmp_path, VDD, 2.5)


# ADMITTANCE RUNS

def test_capacitance_known_answer(tmp_path):
    write_ac(tmp_path / "ac", 200.0)
    assert model_fit.capacitance(tmp_path / "ac", 2.5) == pytest.approx(200.0, rel=1e-9)
    write_ac(tmp_path / "ac", 200.0, drive=0.5)
    assert model_fit.capacitance(tmp_path / "ac", 2.5) == pytest.approx(200.0, rel=1e-9)


def test_capacitance_sign(tmp_path):
    write_ac(tmp_path / "ac", 200.0, sign=-1.0)
    assert model_fit.capacitance(tmp_path / "ac", 2.5) == pytest.approx(-200.0, rel=1e-9)
    write_admittance(tmp_path, sign=-1.0)
    with pytest.raises(model_fit.FitError):
        model_fit.node_capacitances(tmp_path, F_REF)


def test_capacitance_outside_sweep(tmp_path):
    write_ac(tmp_path / "ac", 200.0)
    with pytest.raises(model_fit.FitError, match="outside"):
        model_fit.capacitance(tmp_path / "ac", 5.0)


@pytest.mark.parametrize("damage", ["header", "number", "short", "missing"])
def test_capacitance_garbled(tmp_path, damage):
    path = tmp_path / "ac"
    write_ac(path, 200.0)
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = " frequency v(o1p) i(vprobe1p) i(vprobe1p) v(o1p)"
    elif damage == "number":
        lines[5] = lines[5].replace("e", "x", 1)
    elif damage == "short":
        lines[5] = " ".join(lines[5].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    if damage == "missing":
        path.unlink()
    with pytest.raises(model_fit.FitError):
        model_fit.capacitance(path, 2.5)


def test_node_capacitances(tmp_path):
    write_admittance(tmp_path)
    c0, c_bit = model_fit.node_capacitances(tmp_path, F_REF)
    assert c0 == pytest.approx(C0, rel=1e-9)
    assert c_bit == pytest.approx(C_BIT, rel=1e-9)


# FIT AND PARAMETER FILE

def test_model_frequency():
    assert model_fit.model_frequency(2.5, 200.0, C_BIT, 3) == pytest.approx(2.5)
    assert model_fit.model_frequency(2.5, 200.0, C_BIT, 0) == pytest.approx(2.5 * 237 / 200)
    assert model_fit.model_frequency(2.5, 200.0, C_BIT, 7) == pytest.approx(2.5 * 237 / 285)
    assert model_fit.model_frequency(2.5, 200.0, C_BIT, 4) == pytest.approx(2.5 * 237 / 248)


def test_fitted_c0_known_answer():
    measured = {band: model_fit.model_frequency(2.5, 215.0, C_BIT, band) for band in (0, 7)}
    assert model_fit.fitted_c0(2.5, C_BIT, measured) == pytest.approx(215.0, rel=1e-6)
    measured = {band: model_fit.model_frequency(2.5, 108.0, C_BIT, band) for band in (0, 7)}
    assert model_fit.fitted_c0(2.5, C_BIT, measured) == pytest.approx(108.0, rel=1e-6)


def test_fitted_c0_lies_between_the_single_band_fits():
    # band 0 as from 200 fF and band 7 as from 230 fF, and the other way round
    for c0_band0, c0_band7 in ((200.0, 230.0), (230.0, 200.0)):
        measured = {0: model_fit.model_frequency(2.5, c0_band0, C_BIT, 0),
                    7: model_fit.model_frequency(2.5, c0_band7, C_BIT, 7)}
        assert 200.5 < model_fit.fitted_c0(2.5, C_BIT, measured) < 229.5


def test_fitted_c0_needs_both_bands():
    with pytest.raises(model_fit.FitError, match="band 7"):
        model_fit.fitted_c0(2.5, C_BIT, {0: 2.8})
    with pytest.raises(model_fit.FitError, match="band 0"):
        model_fit.fitted_c0(2.5, C_BIT, {7: 2.1})


def test_fitted_c0_outside_its_range():
    # bands that hardly move from band 3 ask for a C0 far beyond the range
    with pytest.raises(model_fit.FitError, match="no C0"):
        model_fit.fitted_c0(2.5, C_BIT, {0: 2.51, 7: 2.49})


def test_fit_gives_back_the_parameters(tmp_path):
    write_ring(tmp_path)
    write_admittance(tmp_path, balance=45.0)
    out = tmp_path / "params.txt"
    figures, measured = model_fit.fit(tmp_path, VDD, "Generated for a test", out)
    assert out.read_text().splitlines()[0] == "# Generated for a test"
    vdd, t_start, c_bit, points = model_fit.read_parameters(out)
    assert vdd == VDD
    assert t_start == pytest.approx(1e9 * (T_EDGE - T_EN), abs=0.02)
    assert c_bit == pytest.approx(C_BIT, abs=0.1)
    for (vtune, f_ref, c0), expected in zip(points, model_fit.POINTS):
        assert vtune == expected
        assert f_ref == pytest.approx(F_REF[vtune], rel=1e-3)
        assert c0 == pytest.approx(C0[vtune], rel=2e-3)
    assert dict(figures)["c_bit2_ff"] == pytest.approx(48.0, abs=0.1)
    assert dict(figures)["c0_balance_mid_ff"] == pytest.approx(C0[0.8] + 45.0, rel=1e-6)
    assert measured[(7, 0.95)] == pytest.approx(true_frequency(7, 0.95), rel=1e-3)


@pytest.mark.parametrize("damage", ["key", "count", "number"])
def test_read_parameters_garbled(tmp_path, damage):
    out = tmp_path / "params.txt"
    model_fit.write_parameters(out, "test", VDD, 30.0, C_BIT, [(v, F_REF[v], C0[v]) for v in model_fit.POINTS])
    text = out.read_text()
    text = {"key": text.replace("t_start", "t_begin"), "count": text.replace("point 0.95", "# point 0.95"),
            "number": text.replace("c_bit 12.000", "c_bit 12,000")}[damage]
    out.write_text(text)
    with pytest.raises(model_fit.FitError):
        model_fit.read_parameters(out)


# COMPARISON AND MARGIN

def table(values):
    return {(band, vtune): freq for band, vtune, freq in values}


def comparison_table(scale=1.0, worst=None):
    found = {point: 2.0 + 0.1 * point[0] for point in [(b, 0.8) for b in range(8)] + [(b, v) for b in (0, 7) for v in (0.65, 0.95)]}
    return {point: freq * scale for point, freq in found.items()}


def test_errors_known_answer():
    transistors = comparison_table()
    model = dict(transistors)
    model[(0, 0.95)] = transistors[(0, 0.95)] * 1.04
    model[(7, 0.65)] = transistors[(7, 0.65)] * 0.98
    found = dict(model_fit.errors(model, transistors))
    assert found["err_b0_hi_pct"] == pytest.approx(4.0)
    assert found["err_b7_lo_pct"] == pytest.approx(2.0)
    assert found["err_b3_mid_pct"] == 0
    assert found["f_error_pct"] == pytest.approx(4.0)
    assert len(found) == 13


def test_errors_worst_in_both_orders():
    transistors = comparison_table()
    for first, second in (((0, 0.65), (5, 0.8)), ((5, 0.8), (0, 0.65))):
        model = dict(transistors)
        model[first] *= 1.01
        model[second] *= 0.97
        assert dict(model_fit.errors(model, transistors))["f_error_pct"] == pytest.approx(3.0)


def test_errors_relative_to_the_transistors():
    transistors = comparison_table()
    model = dict(transistors)
    model[(3, 0.8)] = 2 * transistors[(3, 0.8)]
    assert dict(model_fit.errors(model, transistors))["f_error_pct"] == pytest.approx(100.0)


def test_errors_missing_point():
    transistors = comparison_table()
    model = dict(transistors)
    del model[(6, 0.8)]
    with pytest.raises(model_fit.FitError):
        model_fit.errors(model, transistors)
    del transistors[(7, 0.95)]
    with pytest.raises(model_fit.FitError):
        model_fit.errors(transistors, transistors)


def test_margin():
    assert model_fit.margin(2.0, 3.0) == pytest.approx(50.0)
    assert model_fit.margin(2.4, 3.4) == pytest.approx(10.0)
    assert model_fit.margin(1.6, 2.6) == pytest.approx(10.0)
    assert model_fit.margin(2.6, 3.6) == pytest.approx(-10.0)
    with pytest.raises(model_fit.FitError):
        model_fit.margin(3.0, 2.0)


def test_points_and_runs_follow_the_window(tmp_path, capsys):
    assert model_fit.POINTS == (0.65, 0.725, 0.8, 0.875, 0.95)
    assert model_fit.main(["runs"]) == 0
    runs = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert {vtune: (code, float(stop), float(first), running) for vtune, code, stop, first, running in runs} == {
        "0.65": ("7", pytest.approx(43e-9), pytest.approx(25e-9), "1"),
        "0.725": ("7", pytest.approx(43e-9), pytest.approx(25e-9), "1"),
        "0.8": ("1", pytest.approx(101e-9), pytest.approx(53e-9), "0"),
        "0.875": ("7", pytest.approx(43e-9), pytest.approx(25e-9), "1"),
        "0.95": ("7", pytest.approx(43e-9), pytest.approx(25e-9), "1")}
    path = tmp_path / "windows.inc"
    path.write_text(".param vtune_bottom = 0.55\n.param vtune_mid = 0.7\n.param vtune_top = 0.85\n.param record = 50n\n"
                    ".param running_record = 20n\n.param frequency_slot = 5n\n.param frequency_settle = 2n\n")
    model_fit.use(windows.read(path))
    assert model_fit.POINTS == (0.55, 0.625, 0.7, 0.775, 0.85)
    assert model_fit.windows(0.7)[2] == (1, pytest.approx(62e-9), pytest.approx(65e-9))
    assert model_fit.main(["vtunes"]) == 0
    assert capsys.readouterr().out == "0.55 0.625 0.7 0.775 0.85\n"


def test_window_that_does_not_rise_fails(tmp_path):
    path = tmp_path / "windows.inc"
    path.write_text(".param vtune_bottom = 0.95\n.param vtune_mid = 0.8\n.param vtune_top = 0.65\n.param record = 53n\n"
                    ".param running_record = 25n\n.param frequency_slot = 6n\n.param frequency_settle = 2n\n")
    with pytest.raises(windows.WindowError):
        model_fit.use(windows.read(path))


def test_table_round_trip(tmp_path):
    path = tmp_path / "table"
    values = comparison_table()
    model_fit.write_table(path, values)
    assert model_fit.read_table(path) == pytest.approx(values, rel=1e-6)
    path.write_text("3 0.8 2.5\n3 0.8 2.6\n")
    with pytest.raises(model_fit.FitError):
        model_fit.read_table(path)
    path.write_text("3 0.8 abc\n")
    with pytest.raises(model_fit.FitError):
        model_fit.read_table(path)


# ICARUS OUTPUT

@pytest.mark.parametrize("text, fails", [
    ("f_ghz = 2.5\n$finish called\n", False),
    ("$finish called\n", True),
    ("f_ghz = 2.5\nf_ghz = 2.6\n", True),
    ("f_ghz = 2.5x\n", True),
    ("f_ghz = nan\n", True),
])
def test_icarus_value(tmp_path, text, fails):
    path = tmp_path / "run.log"
    path.write_text(text)
    if fails:
        with pytest.raises(model_fit.FitError):
            model_fit.icarus_value(path, "f_ghz")
    else:
        assert model_fit.icarus_value(path, "f_ghz") == 2.5


def test_command_line(tmp_path, capsys):
    search, low, high = (tmp_path / name for name in ("search", "low", "high"))
    search.write_text("search_band = 3\n")
    low.write_text("f_ghz = 2.25\n")
    high.write_text("f_ghz = 2.95\n")
    found = figures(capsys, "margin", search, low, high)
    assert found["search_band"] == 3
    assert found["search_margin_pct"] == pytest.approx(100 * 0.25 / 0.7)
    assert model_fit.main(["margin", str(search), str(tmp_path / "none"), str(high)]) == 1
    search.write_text("search_band = 9\n")
    assert model_fit.main(["margin", str(search), str(low), str(high)]) == 1


# THE MODEL IN ICARUS

@pytest.fixture(scope="module")
def model_testbench(tmp_path_factory):
    # A module's fixture comes before the autouse one of each test, so it sets the windows itself.
    model_fit.use(windows.read(WINDOWS))
    folder = tmp_path_factory.mktemp("icarus")
    params = folder / "params.txt"
    model_fit.write_parameters(params, "test", VDD, 30.0, C_BIT, [(v, F_REF[v], C0[v]) for v in model_fit.POINTS])
    binary = folder / "tb.vvp"
    subprocess.run([shutil.which("iverilog") or "iverilog", "-g2012", "-o", binary, ROOT / "model/pearl_vco_model.sv",
                    ROOT / "tb/pearl_vco_model_tb.sv"], check=True)
    return binary, params


@pytest.mark.parametrize("band, vtune", [(3, 0.8), (0, 0.95), (7, 0.65), (5, 0.7625)])
def test_model_follows_its_equation(model_testbench, tmp_path, band, vtune):
    binary, params = model_testbench
    run = subprocess.run(["vvp", "-n", binary, f"+params={params}", f"+vctrl={VDD - vtune}", f"+band={band}"],
                         capture_output=True, text=True, check=True)
    (tmp_path / "run.log").write_text(run.stdout)
    f_ref = np.interp(vtune, model_fit.POINTS, [F_REF[v] for v in model_fit.POINTS])
    c0 = np.interp(vtune, model_fit.POINTS, [C0[v] for v in model_fit.POINTS])
    expected = model_fit.model_frequency(f_ref, c0, C_BIT, band)
    assert model_fit.icarus_value(tmp_path / "run.log", "f_ghz") == pytest.approx(expected, rel=1e-5)


def test_model_refuses_a_garbled_file(model_testbench, tmp_path):
    binary, params = model_testbench
    broken = tmp_path / "params.txt"
    broken.write_text(params.read_text().replace("c_bit", "c_bits"))
    run = subprocess.run(["vvp", "-n", binary, f"+params={broken}", "+vctrl=0.4", "+band=3"], capture_output=True, text=True)
    assert run.returncode != 0
    assert "f_ghz" not in run.stdout
