import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import waves  # noqa: E402
import wavefile  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STEP = 10e-12


# HELPERS

table = wavefile.write


def figures(capsys, *argv):
    assert waves.main([str(arg) for arg in argv]) == 0
    result = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        result.setdefault(name, []).append(float(value))
    return result


def square(time, freq, high_pct, delay=0.0, edge=20e-12):
    phase = ((time - delay) * freq) % 1 / freq
    high = high_pct / 100 / freq
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return 1.2 * (rise - fall)


def ramp(time, start, edge=20e-12):
    return 1.2 * np.clip((time - start) / edge, 0, 1)


# REAL NGSPICE OUTPUT

def test_ngspice_wrdata(capsys):
    path = CASES / "ngspice_wrdata.txt"
    assert figures(capsys, "freq", path, "--signal", "ring", "--level", 0) == {"f_vco_ghz": [pytest.approx(2.5, abs=1e-3)]}
    assert figures(capsys, "duty", path, "--signal", "v(buf)", "--level", 0.6)["duty_pct"] == [pytest.approx(30, abs=0.1)]
    assert figures(capsys, "ratio", path, "--fast", "buf", "--slow", "div", "--level", 0.6)["div_ratio"] == [pytest.approx(2, abs=1e-3)]
    power = figures(capsys, "power", path, "--current", "i(v4)", "--vdd", "vdd", "--clock", "ring", "--level", 0)
    assert power["p_mw"] == [pytest.approx(1.44, rel=1e-3)]


# FREQUENCY, RATIO, DUTY

def test_frequency(tmp_path, capsys):
    time = np.arange(0, 4e-9, STEP)
    path = table(tmp_path / "w.txt", time, {"v(outp)": 0.2 * np.sin(2 * np.pi * 2.5e9 * time)})
    assert figures(capsys, "freq", path, "--signal", "outp", "--level", 0)["f_vco_ghz"] == [pytest.approx(2.5, rel=1e-3)]


def test_ratio_is_slow_period_over_fast(tmp_path, capsys):
    time = np.arange(0, 30e-9, STEP)
    path = table(tmp_path / "w.txt", time, {"fast": square(time, 2.5e9, 50), "slow": square(time, 2.5e9 / 8, 50)})
    result = figures(capsys, "ratio", path, "--fast", "fast", "--slow", "slow", "--level", 0.6)
    assert result["div_ratio"] == [pytest.approx(8, abs=1e-3)]


def test_ratio_over_two_divided_cycles(tmp_path, capsys):
    # 7.5 ns holds two whole cycles of the divided clock (rises at 0.5, 3.7 and 6.9 ns) and one is too few
    time = np.arange(0, 7.5e-9, STEP)
    path = table(tmp_path / "w.txt", time, {"fast": square(time, 2.5e9, 50), "slow": square(time, 2.5e9 / 8, 50, 0.5e-9)})
    result = figures(capsys, "ratio", path, "--fast", "fast", "--slow", "slow", "--level", 0.6)
    assert result["div_ratio"] == [pytest.approx(8, abs=1e-3)]
    assert waves.main(["ratio", str(path), "--fast", "fast", "--slow", "slow", "--level", "0.6", "--to", "5e-9"]) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_pushing_over_nominal(tmp_path, capsys, order):
    time = np.arange(0, 8e-9, STEP)
    paths = [table(tmp_path / f"{freq}.txt", time, {"clk": square(time, freq, 50)}) for freq in (2.55e9, 2e9, 2.45e9)]
    high, nominal, low = paths[::order]
    result = figures(capsys, "push", high, nominal, low, "--signal", "clk", "--level", 0.6)
    assert result["push_pct"] == [pytest.approx(5, rel=1e-2)]


def test_pushing_under_its_own_name(tmp_path, capsys):
    time = np.arange(0, 8e-9, STEP)
    paths = [table(tmp_path / f"{freq}.txt", time, {"clk": square(time, freq, 50)}) for freq in (2.6e9, 2.5e9, 2.4e9)]
    result = figures(capsys, "push", *paths, "--name", "push_ground_pct", "--signal", "clk", "--level", 0.6)
    assert result == {"push_ground_pct": [pytest.approx(8, rel=1e-2)]}


def test_pushing_needs_every_file(tmp_path, capsys):
    time = np.arange(0, 8e-9, STEP)
    path = table(tmp_path / "w.txt", time, {"clk": square(time, 2.5e9, 50)})
    assert waves.main(["push", path, path, str(tmp_path / "none.txt"), "--signal", "clk", "--level", "0.6"]) == 1


@pytest.mark.parametrize("high_pct", [30, 70])
def test_duty(tmp_path, capsys, high_pct):
    time = np.arange(0, 5e-9, STEP / 10)
    path = table(tmp_path / "w.txt", time, {"clk": square(time, 1e9, high_pct, delay=0.1e-9)})
    result = figures(capsys, "duty", path, "--signal", "clk", "--level", 0.6)
    assert result["duty_pct"] == [pytest.approx(high_pct, abs=0.05)]


def test_window_limits_the_cycles(tmp_path, capsys):
    time = np.arange(0, 8e-9, STEP)
    clock = np.where(time < 4e-9, square(time, 1e9, 50), square(time, 2e9, 50))
    path = table(tmp_path / "w.txt", time, {"clk": clock})
    assert figures(capsys, "freq", path, "--signal", "clk", "--level", 0.6, "--to", 4e-9)["f_vco_ghz"] == [pytest.approx(1)]
    assert figures(capsys, "freq", path, "--signal", "clk", "--level", 0.6, "--from", 4e-9)["f_vco_ghz"] == [pytest.approx(2)]


# SWING AND POWER

@pytest.mark.parametrize("order", [1, -1])
def test_swing_per_pair(tmp_path, capsys, order):
    time = np.arange(0, 4e-9, STEP)
    wave = np.sin(2 * np.pi * 1e9 * time + 0.3)
    columns = {"ap": 0.9 + 0.2 * wave, "an": 0.9 - 0.2 * wave, "bp": 0.9 - 0.175 * wave, "bn": 0.9 + 0.175 * wave}
    path = table(tmp_path / "w.txt", time, columns)
    pairs = ["ap,an", "bp,bn"][::order]
    result = figures(capsys, "swing", path, "--pair", pairs[0], "--pair", pairs[1])
    expected = [400, 350][::order]
    assert result["swing_mv"] == [pytest.approx(value, abs=0.5) for value in expected]


@pytest.mark.parametrize("order", [1, -1])
def test_swing_between_samples(tmp_path, capsys, order):
    # 20 samples a period with the peaks midway between samples: the greatest sample is 1.2% low
    time = np.arange(0, 4e-9, 50e-12)
    wave = np.sin(2 * np.pi * 1e9 * time + np.pi / 20)
    columns = {"ap": 0.9 + 0.2 * wave, "an": 0.9 - 0.2 * wave, "bp": 0.9 - 0.15 * wave, "bn": 0.9 + 0.15 * wave}
    path = table(tmp_path / "w.txt", time, columns)
    pairs = ["ap,an", "bp,bn"][::order]
    result = figures(capsys, "swing", path, "--pair", pairs[0], "--pair", pairs[1])
    assert result["swing_mv"] == [pytest.approx(value, rel=1e-3) for value in [400, 300][::order]]


def swing_table(path, low):
    time = np.arange(0, 4e-9, STEP)
    wave = np.sin(2 * np.pi * 1e9 * time + 0.3)
    columns = {"ap": 0.9 + 0.2 * wave, "an": 0.9 - 0.2 * wave, "bp": 0.9 - 0.175 * wave, "bn": 0.9 + 0.175 * wave,
               "v(xvco.vrep)": low(time)}
    return table(path, time, columns)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_ratio_over_the_dc_swing(tmp_path, capsys, order):
    # vrep is 0.8 V inside the window and 0.2 V outside it, so only the window's mean gives Vsw = 0.4 V
    path = swing_table(tmp_path / "w.txt", lambda time: np.where((time > 1e-9) & (time < 3e-9), 0.8, 0.2))
    pairs = ["ap,an", "bp,bn"][::order]
    result = figures(capsys, "swing", path, "--from", 1.2e-9, "--to", 2.8e-9, "--pair", pairs[0], "--pair", pairs[1],
                     "--dc-low", "xvco.vrep", "--dc-high", 1.2)
    assert result["swing_mv"] == [pytest.approx(value, abs=0.5) for value in [400, 350][::order]]
    assert result["peak_ratio"] == [pytest.approx(value, abs=2e-3) for value in [1.0, 0.875][::order]]


def test_peak_ratio_without_dc_swing_fails(tmp_path, capsys):
    path = swing_table(tmp_path / "w.txt", lambda time: np.full_like(time, 1.3))
    argv = ["swing", path, "--pair", "ap,an", "--dc-low", "xvco.vrep", "--dc-high", "1.2"]
    assert waves.main(argv) == 1
    assert capsys.readouterr().out == ""
    assert waves.main(argv[:4] + ["--dc-low", "xvco.vrep"]) == 1
    assert waves.main(argv[:4] + ["--dc-low", "vrep2", "--dc-high", "1.2"]) == 1
    assert capsys.readouterr().out == ""


def test_power_over_whole_cycles(tmp_path, capsys):
    time = np.arange(0, 6e-9, STEP)
    current = -5e-3 * (1 + 0.5 * np.sin(2 * np.pi * 1e9 * time))
    path = table(tmp_path / "w.txt", time, {"vdd": np.full_like(time, 1.2), "i(vsupply)": current, "clk": square(time, 1e9, 50)})
    result = figures(capsys, "power", path, "--current", "vsupply#branch", "--vdd", "v(vdd)", "--clock", "clk", "--level", 0.6)
    assert result["p_mw"] == [pytest.approx(6, rel=1e-3)]


def test_power_of_wrong_sign_fails(tmp_path, capsys):
    time = np.arange(0, 6e-9, STEP)
    path = table(tmp_path / "w.txt", time, {"vdd": np.full_like(time, 1.2), "i(vsupply)": np.full_like(time, 5e-3), "clk": square(time, 1e9, 50)})
    assert waves.main(["power", path, "--current", "i(vsupply)", "--vdd", "vdd", "--clock", "clk", "--level", "0.6"]) == 1
    assert "sign" in capsys.readouterr().err


# STARTUP

T_EN = 1.01e-9
T_KICK = 10.01e-9


def startup_table(path, pairs, extra=None):
    time = np.arange(0, 60e-9, STEP)
    columns = {"en": ramp(time, 1e-9), "kick": ramp(time, 1.5e-9) - ramp(time, 10e-9)}
    columns["vbn"] = np.where(time > 1e-9, 0.6 * (1 - np.exp(-(time - 1e-9) / 2e-9)), 0.0)
    columns.update(extra(time) if extra else {})
    for name, difference in pairs.items():
        columns[f"{name}p"] = 0.8 + difference(time) / 2
        columns[f"{name}n"] = 0.8 - difference(time) / 2
    return table(path, time, columns)


def growing(t_start, t_full):
    def difference(time):
        amplitude = np.where(time < t_full, 0.2, 0.4)
        return np.where(time < t_start, 0.0, amplitude * np.sin(2 * np.pi * 1e9 * (time - t_start)))
    return difference


def latched(t_start):
    def difference(time):
        hold = 0.45 * np.clip((time - 1.5e-9) / 1e-9, 0, 1) + 0.05 * np.clip((time - 2.5e-9) / 22.5e-9, 0, 1) - 0.05
        return np.where(time < t_start, hold, 0.4 * np.cos(2 * np.pi * 1e9 * (time - t_start)))
    return difference


@pytest.mark.parametrize("order", [1, -1])
def test_startup_takes_the_slowest_pair(tmp_path, capsys, order):
    pairs = dict([("a", growing(11e-9, 15e-9)), ("b", growing(11e-9, 20e-9))][::order])
    path = startup_table(tmp_path / "w.txt", pairs)
    arguments = [word for name in pairs for word in ("--pair", f"{name}p,{name}n")]
    result = figures(capsys, "startup", path, "--en", "en", "--kick", "kick", "--level", 0.6, *arguments, "--vbn", "vbn")
    assert result["t_full_ns"] == [pytest.approx(1e9 * (20.75e-9 - T_EN), abs=0.02)]
    settled = 1e-9 + 2e-9 * np.log(10)
    assert result["kick_margin_ns"] == [pytest.approx(1e9 * (T_KICK - settled), abs=0.02)]


def test_startup_ignores_the_latched_state(tmp_path, capsys):
    path = startup_table(tmp_path / "w.txt", {"a": latched(25e-9)})
    result = figures(capsys, "startup", path, "--en", "en", "--kick", "kick", "--level", 0.6, "--pair", "ap,an")
    assert result["t_full_ns"] == [pytest.approx(1e9 * (26e-9 - T_EN), abs=0.02)]


def overshoot(time):
    bump = 0.12 * np.exp(-(((time - 6e-9) / 1e-9) ** 2))
    ripple = 3e-3 * np.sin(2 * np.pi * 5e9 * time)
    drawn = 1e-3 + ripple + 2e-3 * np.exp(-(((time - 8e-9) / 0.5e-9) ** 2))
    return {"vbn": np.where(time > 1e-9, 0.6 * (1 - np.exp(-(time - 1e-9) / 0.5e-9)), 0.0) + bump,
            "vsupply#branch": -drawn}


def test_startup_reports_vbn_overshoot_and_supply_peak(tmp_path, capsys):
    path = startup_table(tmp_path / "w.txt", {"a": growing(11e-9, 15e-9)}, overshoot)
    result = figures(capsys, "startup", path, "--en", "en", "--kick", "kick", "--level", 0.6, "--pair", "ap,an",
                     "--vbn", "vbn", "--supply", "i(vsupply)")
    assert result["vbn_peak_ratio"] == [pytest.approx(0.72 / 0.6, abs=0.01)]
    # The 5 ns mean of the bump holds 2 mA x 0.5 ns x sqrt(pi) and none of the ripple
    assert result["idd_peak_ma"] == [pytest.approx(1 + 2 * 0.5 * np.sqrt(np.pi) / 5, abs=0.01)]
    assert result["idd_settled_ma"] == [pytest.approx(1.0, abs=0.01)]


def test_startup_supply_of_the_wrong_sign_fails(tmp_path):
    reverse = lambda time: {"vsupply#branch": -overshoot(time)["vsupply#branch"]}
    path = startup_table(tmp_path / "w.txt", {"a": growing(11e-9, 15e-9)}, reverse)
    with pytest.raises(waves.WaveError):
        waves.startup(waves.read(path), "en", "kick", 0.6, [("ap", "an")], supply="i(vsupply)")


def reenable(time):
    en = ramp(time, 1e-9) - ramp(time, 20e-9) + ramp(time, 25e-9)
    kick = ramp(time, 1.5e-9) - ramp(time, 10e-9) + ramp(time, 25.5e-9) - ramp(time, 34e-9)
    return {"en": en, "kick": kick}


def test_startup_counts_from_the_last_enable(tmp_path, capsys):
    path = startup_table(tmp_path / "w.txt", {"a": growing(35e-9, 38e-9)}, reenable)
    result = figures(capsys, "startup", path, "--en", "en", "--kick", "kick", "--level", 0.6, "--pair", "ap,an")
    assert result["t_full_ns"] == [pytest.approx(1e9 * (38.75e-9 - 25.01e-9), abs=0.02)]


def test_startup_counts_toggles_under_the_kick(tmp_path, capsys):
    early = lambda time: np.where(time < 5e-9, 0.0, 0.3 * np.sin(2 * np.pi * 1e9 * (time - 5e-9)))
    path = startup_table(tmp_path / "w.txt", {"a": growing(11e-9, 15e-9), "b": early})
    result = figures(capsys, "startup", path, "--en", "en", "--kick", "kick", "--level", 0.6, "--pair", "ap,an",
                     "--pair", "bp,bn")
    assert result["kick_toggles"] == [9]
    quiet = startup_table(tmp_path / "q.txt", {"a": growing(11e-9, 15e-9)})
    assert figures(capsys, "startup", quiet, "--en", "en", "--kick", "kick", "--level", 0.6, "--pair", "ap,an")["kick_toggles"] == [0]


def test_startup_without_oscillation_fails(tmp_path):
    path = startup_table(tmp_path / "w.txt", {"a": latched(70e-9)})
    with pytest.raises(waves.WaveError):
        waves.startup(waves.read(path), "en", "kick", 0.6, [("ap", "an")])


# BANDS

RANGES = [(2.20, 2.40), (2.30, 2.45), (2.42, 2.60), (2.55, 2.75), (2.70, 2.90), (2.95, 3.10), (3.05, 3.25), (3.20, 3.40)]
OVERLAPS = [100 * 0.10 / 0.15, 100 * 0.03 / 0.15, 100 * 0.05 / 0.18, 25, 0, 100 * 0.05 / 0.15, 25]


def band_table(path, ranges, falling=()):
    lines = ["# band vtune freq_ghz"]
    for band, (low, high) in enumerate(ranges):
        for vtune in (0.0, 0.3, 0.6, 0.9, 1.2):
            shape = (vtune / 1.2) ** 2
            freq = high - (high - low) * shape if band in falling else low + (high - low) * shape
            lines.append(f"{band} {vtune:.2f} {freq:.6f}")
    path.write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    return str(path)


@pytest.mark.parametrize("order", [1, -1])
def test_bands(tmp_path, capsys, order):
    path = band_table(tmp_path / "bands.txt", RANGES[::order], falling={0})
    result = figures(capsys, "bands", path)
    assert result["cover_lo_ghz"] == [pytest.approx(2.20)]
    assert result["cover_hi_ghz"] == [pytest.approx(2.90)]
    assert result["overlap_pct"] == [pytest.approx(value, abs=0.01) for value in OVERLAPS[::order]]
    assert result["p_mid"] == [pytest.approx(75, abs=0.01)] + [pytest.approx(25, abs=0.01)] * 7
    # f = low + (high - low) (v / 1.2)^2 has the slope (high - low) / 1.2 at v = 0.6
    slopes = [1e3 * (high - low) / 1.2 * (-1 if band == 0 else 1)
              for band, (low, high) in enumerate(RANGES[::order])]
    assert result["kvco_mhz_v"] == [pytest.approx(slope, rel=1e-4) for slope in slopes]


def test_kvco_through_unequal_points():
    # f = 2 + 3 (v - 0.6) + 5 (v - 0.6)^2 has slope 3 GHz/V at 0.6 V, from any three points
    curve = lambda v: 2 + 3 * (v - 0.6) + 5 * (v - 0.6) ** 2
    assert waves.kvco(*[(v, curve(v)) for v in (0.5, 0.6, 0.9)]) == pytest.approx(3000)
    assert waves.kvco(*[(v, 2 + 0.4 * v) for v in (0.65, 0.8, 0.95)]) == pytest.approx(400)


def test_bands_without_2p5_cover_nothing(tmp_path, capsys):
    path = band_table(tmp_path / "bands.txt", [(low + 1, high + 1) for low, high in RANGES])
    result = figures(capsys, "bands", path)
    assert result["cover_lo_ghz"] == result["cover_hi_ghz"] == [2.5]


# BAD INPUT

def wave_file(tmp_path, mangle):
    time = np.arange(0, 4e-9, STEP)
    path = tmp_path / "w.txt"
    table(path, time, {"clk": square(time, 1e9, 50)})
    lines = path.read_text().splitlines()
    path.write_text("\n".join(mangle(lines)) + "\n")
    return str(path)


BAD_WAVES = {
    "garbled": lambda lines: lines[:50] + [lines[50][:20] + "x" + lines[50][21:]] + lines[51:],
    "short row": lambda lines: lines[:50] + [lines[50][:17]] + lines[51:],
    "nan": lambda lines: lines[:50] + [lines[50][:17] + " nan"] + lines[51:],
    "second header": lambda lines: lines + lines,
    "too short": lambda lines: lines[:250],
    "header only": lambda lines: lines[:1],
}


@pytest.mark.parametrize("case", BAD_WAVES)
def test_bad_waveform_fails(tmp_path, capsys, case):
    path = wave_file(tmp_path, BAD_WAVES[case])
    with pytest.raises(waves.WaveError):
        waves.frequency(waves.read(path), "clk", 0.6)
    assert waves.main(["freq", path, "--signal", "clk", "--level", "0.6"]) == 1
    assert capsys.readouterr().out == ""


def test_missing_file_fails(tmp_path, capsys):
    assert waves.main(["freq", str(tmp_path / "none.txt"), "--signal", "clk", "--level", "0.6"]) == 1
    assert waves.main(["bands", str(tmp_path / "none.txt")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    path = wave_file(tmp_path, lambda lines: lines)
    with pytest.raises(waves.WaveError, match="no column"):
        waves.frequency(waves.read(path), "outp", 0.6)


@pytest.mark.parametrize("line", ["3 0.6", "3 0.6 nan", "8 0.6 2.5", "x 0.6 2.5", "3 0.6 2.5 1"])
def test_bad_band_table_fails(tmp_path, capsys, line):
    path = tmp_path / "bands.txt"
    band_table(path, RANGES)
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(waves.WaveError):
        waves.bands(str(path))
    assert waves.main(["bands", str(path)]) == 1
    assert capsys.readouterr().out == ""


def test_band_without_a_mid_point_fails(tmp_path):
    path = tmp_path / "bands.txt"
    band_table(path, RANGES)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("2 0.60")) + "\n")
    with pytest.raises(waves.WaveError, match="band 2 has no point at mid control"):
        waves.bands(str(path))


def test_band_with_too_few_points_fails(tmp_path):
    path = tmp_path / "bands.txt"
    band_table(path, RANGES)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith(("5 0.00", "5 0.30", "5 0.60"))) + "\n")
    with pytest.raises(waves.WaveError, match="band 5"):
        waves.bands(str(path))
