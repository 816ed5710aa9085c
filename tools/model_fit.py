import argparse
import math
import sys
from pathlib import Path

import numpy as np

import waves
import windows as window_file

TARGET_GHZ = 2.5
REFERENCE = 3                       # band of f_ref
FIT_BANDS = (0, 7)                  # bands whose ring frequencies set C0
C0_RANGE = (10.0, 2000.0)           # fF searched for C0
BITS = (1, 2, 4)                    # codes with one bank bit on
FULL_SWING = 0.1                    # clk_out must pass within 10% of each rail


class FitError(Exception):
    pass


# CONTROL POINTS AND RING RUNS
# The five points are the ends and the middle of the fine-control window and the two points halfway between.
# Each transient holds band 3 to the end of the first slot and then steps through its codes every slot, and the
# ring is counted from the settling time after each step. Bands 0 and 7 follow at every point, because their
# frequencies set C0 there. The run at mid control starts from enable, as t_start is taken from it, and its
# first slot opens at record. The other four start running from their operating point, and open it at
# running_record.

def use(values):
    global LOW, MID, HIGH, POINTS, SCHEDULE, OPENS, SLOT, SETTLE
    LOW, MID, HIGH = (window_file.value(values, f"vtune_{name}") for name in ("bottom", "mid", "top"))
    if not LOW < MID < HIGH:
        raise window_file.WindowError(f"the fine-control window {LOW:g}, {MID:g}, {HIGH:g} does not rise")
    POINTS = (LOW, round((LOW + MID) / 2, 6), MID, round((MID + HIGH) / 2, 6), HIGH)
    SCHEDULE = {LOW: (3, 0, 7), POINTS[1]: (3, 0, 7), MID: (3, 0, 1, 2, 4, 5, 6, 7), POINTS[3]: (3, 0, 7),
                HIGH: (3, 0, 7)}
    SLOT = window_file.value(values, "frequency_slot")
    SETTLE = window_file.value(values, "frequency_settle")
    OPENS = {vtune: window_file.value(values, "record" if vtune == MID else "running_record") for vtune in POINTS}


def first_window(vtune):
    """(start, stop) of band 3's slot in the transient at vtune."""
    return OPENS[vtune], OPENS[vtune] + SLOT


use(window_file.read())


def windows(vtune):
    """(band, start, stop) of every measured slot of one transient."""
    found = [(SCHEDULE[vtune][0], *first_window(vtune))]
    for slot, band in enumerate(SCHEDULE[vtune][1:]):
        begin = first_window(vtune)[1] + slot * SLOT
        found.append((band, begin + SETTLE, begin + SLOT))
    return found


def ring_name(vtune):
    return f"ring_{vtune:g}"


def ring_runs():
    """vtune, second code, stop time, opening of the first slot and running (1) or from enable (0) of each
    ring run, for benches/model_ring.sp."""
    runs = []
    for vtune, codes in SCHEDULE.items():
        second = codes[2] if len(codes) > 2 else 1
        start, stop = first_window(vtune)
        runs.append(f"{vtune:g} {second} {stop + SLOT * (len(codes) - 1):.6g} {start:.6g} {int(vtune != MID)}")
    return runs


def ring_frequencies(folder):
    """{(band, vtune): GHz} from the differential output of stage 3 in every slot."""
    table = {}
    for vtune in SCHEDULE:
        run = waves.read(Path(folder) / ring_name(vtune))
        for band, start, stop in windows(vtune):
            table[(band, vtune)] = waves.frequency(run.window(start, stop), "d3", 0.0)
    return table


def first_steady_edge(time, clock, vdd, period):
    """The rising crossing of vdd/2 from which clk_out toggles on: every later half cycle passes within 10%
    of its rail and ends within one settled period. The slow single edges while the kick holds the ring do not count."""
    level = vdd / 2
    rises = waves.crossings(time, clock, level, "rise")
    edges = sorted([(t, True) for t in rises] + [(t, False) for t in waves.crossings(time, clock, level, "fall")])
    if not len(rises):
        raise FitError("clk_out never rises")
    last_bad = -1
    for k, ((begin, rising), (end, _)) in enumerate(zip(edges[:-1], edges[1:])):
        part = clock[(time >= begin) & (time <= end)]
        if not len(part) or end - begin > period:
            last_bad = k
        elif (part.max() < (1 - FULL_SWING) * vdd) if rising else (part.min() > FULL_SWING * vdd):
            last_bad = k
    steady = [t for k, (t, rising) in enumerate(edges) if rising and k > last_bad and k < len(edges) - 1]
    if not steady:
        raise FitError("clk_out never settles into full-swing cycles")
    return steady[0]


def start_time(folder, vdd, f_mid):
    """ns from the rise of en to the first steady full-swing edge of clk_out, in band 3 at mid control."""
    run = waves.read(Path(folder) / ring_name(MID))
    enables = waves.crossings(run.time, run.column("en"), vdd / 2, "rise")
    if len(enables) != 1:
        raise FitError(f"en rises {len(enables)} times in {ring_name(MID)}, expected once")
    band3 = run.window(None, first_window(MID)[1])
    edge = first_steady_edge(band3.time, band3.column("clk_out"), vdd, 1e-9 / f_mid)
    if edge <= enables[0] or edge >= first_window(MID)[0]:
        raise FitError(f"clk_out settles at {1e9 * edge:.4g} ns, outside en to the first window")
    return 1e9 * (edge - enables[0])


# ADMITTANCE RUNS

def admittance_name(vtune, code):
    return f"admittance_{vtune:g}_{code}"


def read_ac(path):
    """frequency and {name: complex column} from ngspice's wrdata of complex vectors (each name twice)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise FitError(f"{path} holds no sweep")
    names = [name.lower() for name in lines[0]]
    pairs = names[1:]
    if names[0] != "frequency" or not pairs or len(pairs) % 2 or pairs[0::2] != pairs[1::2]:
        raise FitError(f"{path}: header must be frequency and each complex vector twice")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise FitError(f"{path}: garbled line")
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: garbled line")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError(f"{path}: frequency does not increase")
    columns = {name: data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i] for i, name in enumerate(pairs[0::2])}
    return frequency, columns


def capacitance(path, f_ghz, node="v(o1p)", source="i(vprobe1p)"):
    """fF of the node at f_ghz: the imaginary part of the admittance that the probe's source drives in, over omega."""
    frequency, columns = read_ac(path)
    for name in (node, source):
        if name not in columns:
            raise FitError(f"{path}: no column {name}")
    hertz = 1e9 * f_ghz
    if not frequency[0] <= hertz <= frequency[-1]:
        raise FitError(f"{path}: {f_ghz:.4g} GHz lies outside the sweep")
    # ngspice counts a source's current from its + node through it, so the node receives -i
    admittance = -columns[source] / columns[node]
    susceptance = np.interp(hertz, frequency, admittance.imag)
    return 1e15 * susceptance / (2 * math.pi * hertz)


def node_capacitances(folder, f_ref):
    """c0 at balance at each point (fF) and the three bit capacitances (fF, mean over the points)."""
    c0, steps = {}, {code: [] for code in BITS}
    for vtune in POINTS:
        base = capacitance(Path(folder) / admittance_name(vtune, 0), f_ref[vtune])
        if base <= 0:
            raise FitError(f"node capacitance {base:.4g} fF at vtune {vtune}")
        c0[vtune] = base
        for code in BITS:
            steps[code].append(capacitance(Path(folder) / admittance_name(vtune, code), f_ref[vtune]) - base)
    c_bit = [float(np.mean(steps[code])) for code in BITS]
    if min(c_bit) <= 0:
        raise FitError(f"a bank bit adds no capacitance: {c_bit}")
    return c0, c_bit


# MODEL

def model_frequency(f_ref, c0, c_bit, band):
    c_ref = c_bit[0] + c_bit[1]
    c_band = sum(c for i, c in enumerate(c_bit) if band >> i & 1)
    return f_ref * (c0 + c_ref) / (c0 + c_band)


def fitted_c0(f_ref, c_bit, measured):
    """fF of C0 that best gives the ring's own frequencies {band: GHz} of FIT_BANDS from f_ref and the bits.

    The admittance at balance overstates C0, because the next stage's Cgd counts there with the Miller factor of
    its full gain, which the ring only passes through. C0 is therefore taken from the ring's frequencies, in the
    least squares of the logarithms of the model's errors.
    """
    if missing := [band for band in FIT_BANDS if band not in measured]:
        raise FitError(f"no ring frequency in band {missing[0]} to fit C0")

    def cost(c0):
        return sum(math.log(model_frequency(f_ref, c0, c_bit, band) / measured[band]) ** 2 for band in FIT_BANDS)

    grid = np.geomspace(*C0_RANGE, 2001)
    best = int(np.argmin([cost(c0) for c0 in grid]))
    if best in (0, len(grid) - 1):
        raise FitError(f"no C0 within {C0_RANGE[0]:g} to {C0_RANGE[1]:g} fF fits bands {FIT_BANDS}")
    low, high = grid[best - 1], grid[best + 1]
    for _ in range(60):
        left, right = low + (high - low) / 3, high - (high - low) / 3
        if cost(left) < cost(right):
            high = right
        else:
            low = left
    return (low + high) / 2


def write_parameters(path, heading, vdd, t_start, c_bit, points):
    lines = [f"# {heading}", f"vdd {vdd:g}", f"t_start {t_start:.3f}", "c_bit " + " ".join(f"{c:.3f}" for c in c_bit)]
    lines += [f"point {vtune:g} {f_ref:.5f} {c0:.3f}" for vtune, f_ref, c0 in points]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """(vdd, t_start, c_bit, [(vtune, f_ref, c0)]) of a parameter file, as strictly as the model reads it."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")
    found, points = {}, []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or line.startswith("#"):
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise FitError(f"{path}:{number}: garbled line")
        if fields[0] == "point" and len(values) == 3:
            points.append(tuple(values))
        elif fields[0] in ("vdd", "t_start") and len(values) == 1 or fields[0] == "c_bit" and len(values) == 3:
            found[fields[0]] = values
        else:
            raise FitError(f"{path}:{number}: garbled line")
    if len(found) != 3 or len(points) != len(POINTS):
        raise FitError(f"{path} is incomplete")
    return found["vdd"][0], found["t_start"][0], found["c_bit"], points


def fit(folder, vdd, heading, out):
    """Measure the block runs in folder, write the parameter file, and return its figures and the transistor table."""
    measured = ring_frequencies(folder)
    f_ref = {vtune: measured[(REFERENCE, vtune)] for vtune in POINTS}
    t_start = start_time(folder, vdd, f_ref[MID])
    balance, c_bit = node_capacitances(folder, f_ref)
    c0 = {vtune: fitted_c0(f_ref[vtune], c_bit, {band: measured[(band, vtune)] for band in FIT_BANDS
                                                   if (band, vtune) in measured}) for vtune in POINTS}
    points = [(vtune, f_ref[vtune], c0[vtune]) for vtune in POINTS]
    write_parameters(out, heading, vdd, t_start, c_bit, points)

    figures = [("t_start_ns", t_start)]
    figures += [(f"f_ref_{tag(vtune)}_ghz", f_ref[vtune]) for vtune in POINTS]
    figures += [(f"c0_{tag(vtune)}_ff", c0[vtune]) for vtune in POINTS]
    figures += [("c0_balance_mid_ff", balance[MID])]
    figures += [(f"c_bit{i}_ff", c) for i, c in enumerate(c_bit)]
    return figures, measured


# COMPARISON

def tag(vtune):
    return {LOW: "lo", MID: "mid", HIGH: "hi"}.get(vtune, f"{round(1000 * vtune)}")


def write_table(path, table):
    Path(path).write_text("".join(f"{band} {vtune:g} {freq:.6f}\n" for (band, vtune), freq in sorted(table.items())))


def read_table(path):
    """{(band, vtune): GHz} of a table written by write_table."""
    try:
        points = waves.read_bands(path)
    except waves.WaveError as error:
        raise FitError(str(error))
    table = {}
    for band, settings in points.items():
        for vtune, freq in settings:
            if (band, vtune) in table or freq <= 0:
                raise FitError(f"{path}: band {band} at {vtune:g} is repeated or not positive")
            table[(band, vtune)] = freq
    if not table:
        raise FitError(f"{path} is empty")
    return table


def comparison_points(measured):
    """The settings that the model is judged at: every band at mid control and bands 0 and 7 at both ends."""
    wanted = [(band, MID) for band in range(8)] + [(band, vtune) for band in (0, 7) for vtune in (LOW, HIGH)]
    if missing := [point for point in wanted if point not in measured]:
        raise FitError(f"no transistor frequency for {missing}")
    return wanted


def errors(model, transistors):
    """Per-point and worst |model - transistors| / transistors in %, over the comparison points."""
    figures = []
    for band, vtune in comparison_points(transistors):
        if (band, vtune) not in model:
            raise FitError(f"no model frequency for band {band} at {vtune:g}")
        error = 100 * abs(model[(band, vtune)] - transistors[(band, vtune)]) / transistors[(band, vtune)]
        figures.append((f"err_b{band}_{tag(vtune)}_pct", error))
    figures.append(("f_error_pct", max(value for _, value in figures)))
    return figures


def margin(f_low, f_high, target=TARGET_GHZ):
    """Distance of the target from the nearer end of a fine range, in % of the range; negative outside."""
    if not f_high > f_low > 0:
        raise FitError(f"the fine range {f_low:.4g} to {f_high:.4g} GHz does not rise with vtune")
    return 100 * min(target - f_low, f_high - target) / (f_high - f_low)


def icarus_value(path, name):
    """The number that an Icarus run printed once as 'name = number'."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")
    found = [line.split("=", 1)[1].strip() for line in lines if line.split("=", 1)[0].strip() == name and "=" in line]
    if len(found) != 1:
        raise FitError(f"{path}: '{name} = number' printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise FitError(f"{path}: {name} = {found[0]} is no number")
    if not math.isfinite(value):
        raise FitError(f"{path}: {name} is not finite")
    return value


# COMMAND LINE

def parser():
    top = argparse.ArgumentParser(prog="model_fit.py")
    commands = top.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("fit")
    sub.add_argument("folder")
    sub.add_argument("--vdd", type=float, required=True)
    sub.add_argument("--heading", required=True)
    sub.add_argument("--params", required=True)
    sub.add_argument("--table", required=True)

    sub = commands.add_parser("points")
    sub.add_argument("table")

    commands.add_parser("runs")
    commands.add_parser("vtunes")

    sub = commands.add_parser("compare")
    sub.add_argument("model")
    sub.add_argument("transistors")

    sub = commands.add_parser("margin")
    sub.add_argument("search")
    sub.add_argument("low")
    sub.add_argument("high")

    sub = commands.add_parser("value")
    sub.add_argument("file")
    sub.add_argument("name")
    return top


def run(args):
    if args.command == "fit":
        figures, measured = fit(args.folder, args.vdd, args.heading, args.params)
        write_table(args.table, measured)
        figures += [(f"f_b{band}_{tag(vtune)}_ghz", measured[(band, vtune)]) for band, vtune in comparison_points(measured)]
        return figures
    if args.command == "points":
        return [f"{band} {vtune:g}" for band, vtune in comparison_points(read_table(args.table))]
    if args.command == "runs":
        return ring_runs()
    if args.command == "vtunes":
        return [" ".join(f"{vtune:g}" for vtune in POINTS)]
    if args.command == "compare":
        return errors(read_table(args.model), read_table(args.transistors))
    if args.command == "margin":
        band = icarus_value(args.search, "search_band")
        if band not in range(8):
            raise FitError(f"{args.search}: search_band = {band:g} is no band")
        f_low, f_high = icarus_value(args.low, "f_ghz"), icarus_value(args.high, "f_ghz")
        return [("search_band", band), ("search_f_lo_ghz", f_low), ("search_f_hi_ghz", f_high),
                ("search_margin_pct", margin(f_low, f_high))]
    return [f"{icarus_value(args.file, args.name):.9g}"]


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        results = run(args)
    except (FitError, waves.WaveError) as error:
        print(f"model_fit.py {args.command}: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(result if isinstance(result, str) else f"{result[0]} = {result[1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
