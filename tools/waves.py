import argparse
import math
import sys

import numpy as np

MIN_CYCLES = 3
MIN_DIVIDED_CYCLES = 2  # whole cycles of the divided clock, each holding eight of the fast one
QUALIFY = 0.9
SETTLE_BAND = 0.1
STILL_BAND = 0.05    # V of difference a ring stage must pass on both sides to count as a toggle
SUPPLY_WINDOW = 5e-9  # s, the supply current's peak is of its mean over this window


class WaveError(Exception):
    pass


# WAVEFORM FILE

class Waves:
    def __init__(self, time, columns):
        self.time = time
        self.columns = columns

    def column(self, name):
        for key in aliases(name):
            if key in self.columns:
                return self.columns[key]
        raise WaveError(f"no column {name} (have {', '.join(self.columns)})")

    def window(self, start=None, stop=None):
        keep = np.ones(len(self.time), dtype=bool)
        if start is not None:
            keep &= self.time >= start
        if stop is not None:
            keep &= self.time <= stop
        if keep.sum() < 2:
            raise WaveError(f"fewer than 2 samples between {start} and {stop}")
        return Waves(self.time[keep], {k: v[keep] for k, v in self.columns.items()})


def aliases(name):
    name = name.strip().lower()
    names = [name]
    if name.startswith("v(") and name.endswith(")"):
        names.append(name[2:-1])
    elif name.startswith("i(") and name.endswith(")"):
        names.append(name[2:-1] + "#branch")
    elif name.endswith("#branch"):
        names.append(f"i({name[:-7]})")
    elif "(" not in name:
        names.append(f"v({name})")
    return names


def read(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}")
    lines = [fields for fields in lines if fields]
    if len(lines) < 3:
        raise WaveError(f"{path} holds no waveform")

    names = [name.lower() for name in lines[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise WaveError(f"{path}: header must start with time and name each column once")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(names):
            raise WaveError(f"{path}:{number}: garbled line")
        rows.append(values)

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: NaN or infinite value")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return Waves(time, {name: data[:, i] for i, name in enumerate(names) if i})


# CROSSINGS

def crossings(time, values, level, edge):
    high = values >= level
    index = np.flatnonzero(high[1:] != high[:-1])
    if edge == "rise":
        index = index[high[index + 1]]
    elif edge == "fall":
        index = index[~high[index + 1]]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def whole_cycles(time, values, level, signal, least=MIN_CYCLES):
    rises = crossings(time, values, level, "rise")
    if len(rises) - 1 < least:
        raise WaveError(f"{signal}: {max(len(rises) - 1, 0)} whole cycles, need {least}")
    return rises


def period(time, values, level, signal, least=MIN_CYCLES):
    rises = whole_cycles(time, values, level, signal, least)
    return (rises[-1] - rises[0]) / (len(rises) - 1)


def average(time, values, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, values)
    return np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start)


# FIGURES

def frequency(waves, signal, level):
    return 1e-9 / period(waves.time, waves.column(signal), level, signal)


def ratio(waves, fast, slow, level):
    slow_period = period(waves.time, waves.column(slow), level, slow, MIN_DIVIDED_CYCLES)
    return slow_period / period(waves.time, waves.column(fast), level, fast)


def duty(waves, signal, level):
    values = waves.column(signal)
    rises = whole_cycles(waves.time, values, level, signal)
    falls = crossings(waves.time, values, level, "fall")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    high = np.sum(falls - rises[:-1])
    return 100 * high / (rises[-1] - rises[0])


def peak(time, values):
    """Greatest value, taken at the vertex of the parabola through the greatest sample and its two neighbours,
    so that a sine sampled 20 times a period reads within 0.1% of its peak rather than up to 1.2% low."""
    index = int(np.argmax(values))
    if index == 0 or index == len(values) - 1:
        return values[index]
    t = time[index - 1:index + 2] - time[index]
    a, b, c = np.polyfit(t, values[index - 1:index + 2], 2)
    if a >= 0:
        return values[index]
    vertex = min(max(-b / (2 * a), t[0]), t[2])
    return max(values[index], a * vertex ** 2 + b * vertex + c)


def swing(waves, pairs):
    return [1e3 * peak(waves.time, np.abs(waves.column(p) - waves.column(n))) for p, n in pairs]


def peak_ratios(waves, pairs, low, high):
    """Peak differential swing of each pair over the DC swing, high less the mean of low over the window."""
    dc = high - average(waves.time, waves.column(low), waves.time[0], waves.time[-1])
    if dc <= 0:
        raise WaveError(f"no DC swing: {low} sits {-1e3 * dc:.6g} mV above {high:g} V")
    return [value / (1e3 * dc) for value in swing(waves, pairs)]


def power(waves, current, vdd, clock, level):
    rises = whole_cycles(waves.time, waves.column(clock), level, clock)
    supply = -waves.column(vdd) * waves.column(current)
    watts = average(waves.time, supply, rises[0], rises[-1])
    if watts <= 0:
        raise WaveError(f"{current} delivers no power ({1e3 * watts:.6g} mW), check its sign")
    return 1e3 * watts


def running_average(time, values, window):
    """Mean over the trailing window at every sample that has a whole window behind it."""
    integral = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) * np.diff(time) / 2)))
    ends = time[time >= time[0] + window]
    if not len(ends):
        raise WaveError(f"waveform shorter than the {window:.3g} s window")
    return (np.interp(ends, time, integral) - np.interp(ends - window, time, integral)) / window


def toggles(values, band):
    """Zero crossings of a difference, counted only when it passes from beyond -band to beyond +band or back."""
    outside = np.sign(values) * (np.abs(values) > band)
    signs = outside[outside != 0]
    return int(np.count_nonzero(signs[1:] != signs[:-1]))


def first_after(times, start, what):
    later = times[times > start]
    if not len(later):
        raise WaveError(f"no {what}")
    return later[0]


def peak_events(time, values, start):
    zeros = np.flatnonzero((values[1:] >= 0) != (values[:-1] >= 0)) + 1
    zeros = zeros[time[zeros - 1] > start]
    events = []
    for begin, end in zip(zeros[:-1], zeros[1:]):
        part = values[begin:end]
        i = np.argmax(np.abs(part))
        events.append((time[begin + i], part[i]))
    return events


def settled_peaks(events, start, pair):
    tops = [v for t, v in events if t >= start and v > 0]
    bottoms = [v for t, v in events if t >= start and v < 0]
    if min(len(tops), len(bottoms)) < MIN_CYCLES:
        raise WaveError(f"{pair}: fewer than {MIN_CYCLES} settled peaks of each sign")
    return np.mean(tops), np.mean(bottoms)


def settle_time(time, values, start, final):
    outside = np.flatnonzero((np.abs(values - final) > SETTLE_BAND * abs(final)) & (time > start))
    if not len(outside):
        return start
    i = outside[-1]
    if i == len(time) - 1:
        raise WaveError("vbn never settles")
    edge = final + math.copysign(SETTLE_BAND * abs(final), values[i] - final)
    return time[i] + (edge - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])


def startup(waves, en, kick, level, pairs, vbn=None, supply=None, settle=20e-9):
    time = waves.time
    rises = crossings(time, waves.column(en), level, "rise")
    if not len(rises):
        raise WaveError(f"no rising edge on {en}")
    t_en = rises[-1]
    t_kick = first_after(crossings(time, waves.column(kick), level, "fall"), t_en, f"falling edge on {kick} after {en}")
    settle_start = time[-1] - settle
    if settle_start <= t_kick:
        raise WaveError(f"settle window starts before {kick} falls")

    # Half cycles count only from the first zero crossing after kick falls, because
    # the latched state during kick holds a large difference that is not oscillation.
    t_full = t_kick
    # The ring must stay latched while kick is above 90% of vdd (level is vdd/2)
    t_release = first_after(crossings(time, waves.column(kick), 1.8 * level, "fall"), t_en, f"release of {kick}")
    held_still = (time >= t_en) & (time <= t_release)
    still = 0
    for p, n in pairs:
        d = waves.column(p) - waves.column(n)
        still = max(still, toggles(d[held_still], STILL_BAND))
        events = peak_events(time, d, t_kick)
        top, bottom = settled_peaks(events, settle_start, f"{p},{n}")
        missed = [i for i, (t, v) in enumerate(events) if v < QUALIFY * top and v > QUALIFY * bottom]
        held = events[missed[-1] + 1:] if missed else events
        if len(held) < 2 or held[1][0] >= settle_start:
            raise WaveError(f"{p},{n}: swing does not hold before the settle window")
        t_full = max(t_full, held[1][0])

    figures = [("t_full_ns", 1e9 * (t_full - t_en)), ("kick_toggles", still)]
    after = time >= t_en
    if vbn is not None:
        bias = waves.column(vbn)
        final = average(time, bias, settle_start, time[-1])
        if final <= 0:
            raise WaveError(f"{vbn} settles at {final:.6g} V")
        figures.append(("kick_margin_ns", 1e9 * (t_kick - settle_time(time, bias, t_en, final))))
        figures.append(("vbn_peak_ratio", np.max(bias[after]) / final))
    if supply is not None:
        drawn = -waves.column(supply)
        settled = average(time, drawn, settle_start, time[-1])
        if settled <= 0:
            raise WaveError(f"{supply} delivers no current ({1e3 * settled:.6g} mA), check its sign")
        smooth = running_average(time[after], drawn[after], SUPPLY_WINDOW)
        figures.append(("idd_peak_ma", 1e3 * np.max(smooth)))
        figures.append(("idd_settled_ma", 1e3 * settled))
    return figures


def pushing(paths, signal, level, start, stop, name="push_pct"):
    high, nominal, low = (frequency(read(path).window(start, stop), signal, level) for path in paths)
    return [(name, 100 * abs(high - low) / nominal)]


def read_bands(path):
    """The bands table, one line a setting (band, vtune, frequency), as {band: [(vtune, frequency), ...]}."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}")
    points = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        try:
            band, vtune, freq = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            band = None
        if band not in range(8) or len(fields) != 3 or not math.isfinite(vtune * freq):
            raise WaveError(f"{path}:{number}: garbled line")
        points.setdefault(band, []).append((vtune, freq))
    return points


def bands(path):
    points = read_bands(path)

    # Fine ranges
    ranges, mids, slopes = [], [], []
    for band in range(8):
        table = sorted(points.get(band, []))
        vtunes = [v for v, f in table]
        freqs = [f for v, f in table]
        if len(table) < 3 or len(set(vtunes)) != len(vtunes):
            raise WaveError(f"{path}: band {band} needs 3 or more distinct vtune points")
        if len(table) % 2 == 0:
            raise WaveError(f"{path}: band {band} has no point at mid control, the median of its vtune points")
        low, high = sorted((freqs[0], freqs[-1]))
        if high <= low:
            raise WaveError(f"{path}: band {band} has no fine range")
        ranges.append((low, high))
        mids.append(np.interp(np.median(vtunes), vtunes, freqs))
        slopes.append(kvco(table[0], table[len(table) // 2], table[-1]))

    # Coverage around 2.5 GHz
    cover = (2.5, 2.5)
    merged = []
    for low, high in sorted(ranges):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= 2.5 <= high:
            cover = (low, high)

    figures = [("cover_lo_ghz", cover[0]), ("cover_hi_ghz", cover[1])]
    for (low0, high0), (low1, high1) in zip(ranges[:-1], ranges[1:]):
        shared = max(0.0, min(high0, high1) - max(low0, low1))
        figures.append(("overlap_pct", 100 * shared / min(high0 - low0, high1 - low1)))
    for (low, high), mid in zip(ranges, mids):
        figures.append(("p_mid", 100 * (mid - low) / (high - low)))
    figures += [("kvco_mhz_v", slope) for slope in slopes]
    return figures


def kvco(bottom, mid, top):
    """MHz/V at mid control, the slope there of the parabola through three (vtune, GHz) points."""
    (v0, f0), (v1, f1), (v2, f2) = bottom, mid, top
    slope = (f0 * (v1 - v2) / ((v0 - v1) * (v0 - v2)) + f1 * (2 * v1 - v0 - v2) / ((v1 - v0) * (v1 - v2))
             + f2 * (v1 - v0) / ((v2 - v0) * (v2 - v1)))
    return 1e3 * slope


# COMMAND LINE

def pair(text):
    names = text.split(",")
    if len(names) != 2 or not all(names):
        raise argparse.ArgumentTypeError(f"pair must be P,N: {text}")
    return tuple(names)


def parser():
    top = argparse.ArgumentParser(prog="waves.py")
    commands = top.add_subparsers(dest="command", required=True)

    def command(name, figure=None):
        sub = commands.add_parser(name)
        sub.add_argument("file")
        sub.add_argument("--from", dest="start", type=float)
        sub.add_argument("--to", dest="stop", type=float)
        if figure:
            sub.add_argument("--name", default=figure)
        return sub

    sub = command("freq", "f_vco_ghz")
    sub.add_argument("--signal", required=True)
    sub.add_argument("--level", type=float, required=True)

    sub = command("ratio", "div_ratio")
    sub.add_argument("--fast", required=True)
    sub.add_argument("--slow", required=True)
    sub.add_argument("--level", type=float, required=True)

    sub = command("duty", "duty_pct")
    sub.add_argument("--signal", required=True)
    sub.add_argument("--level", type=float, required=True)

    sub = command("swing", "swing_mv")
    sub.add_argument("--pair", type=pair, action="append", required=True)
    sub.add_argument("--dc-low", help="node whose mean over the window is the low level of the DC swing")
    sub.add_argument("--dc-high", type=float, help="V, the high level of the DC swing")

    sub = command("power", "p_mw")
    sub.add_argument("--current", required=True)
    sub.add_argument("--vdd", required=True)
    sub.add_argument("--clock", required=True)
    sub.add_argument("--level", type=float, required=True)

    sub = command("startup")
    sub.add_argument("--en", required=True)
    sub.add_argument("--kick", required=True)
    sub.add_argument("--level", type=float, required=True)
    sub.add_argument("--pair", type=pair, action="append", required=True)
    sub.add_argument("--vbn")
    sub.add_argument("--supply")
    sub.add_argument("--settle", type=float, default=20e-9)

    sub = commands.add_parser("push")
    sub.add_argument("high")
    sub.add_argument("nominal")
    sub.add_argument("low")
    sub.add_argument("--name", default="push_pct")
    sub.add_argument("--from", dest="start", type=float)
    sub.add_argument("--to", dest="stop", type=float)
    sub.add_argument("--signal", required=True)
    sub.add_argument("--level", type=float, required=True)

    sub = commands.add_parser("bands")
    sub.add_argument("table")
    return top


def figures(args):
    if args.command == "bands":
        return bands(args.table)
    if args.command == "push":
        return pushing((args.high, args.nominal, args.low), args.signal, args.level, args.start, args.stop,
                       args.name)
    waves = read(args.file)
    if args.start is not None or args.stop is not None:
        waves = waves.window(args.start, args.stop)
    if args.command == "freq":
        return [(args.name, frequency(waves, args.signal, args.level))]
    if args.command == "ratio":
        return [(args.name, ratio(waves, args.fast, args.slow, args.level))]
    if args.command == "duty":
        return [(args.name, duty(waves, args.signal, args.level))]
    if args.command == "swing":
        found = [(args.name, value) for value in swing(waves, args.pair)]
        if (args.dc_low is None) != (args.dc_high is None):
            raise WaveError("--dc-low and --dc-high go together")
        if args.dc_low is not None:
            found += [("peak_ratio", value) for value in peak_ratios(waves, args.pair, args.dc_low, args.dc_high)]
        return found
    if args.command == "power":
        return [(args.name, power(waves, args.current, args.vdd, args.clock, args.level))]
    return startup(waves, args.en, args.kick, args.level, args.pair, args.vbn, args.supply, args.settle)


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        results = figures(args)
    except WaveError as error:
        print(f"waves.py {args.command}: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
