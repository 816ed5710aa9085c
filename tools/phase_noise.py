import argparse
import math
import sys

import numpy as np

sys.path.insert(0, __file__.rsplit("/", 1)[0])
from waves import WaveError, average, crossings, read  # noqa: E402

BOLTZMANN = 1.380649e-23
OFFSET = 1e6           # Hz, offset of the figure
NODES = 6              # ring nodes, each with its own noise and the same ISF
SETTLE = 0.8e-9        # s after an impulse before its crossings count again
LEAD = 2.0e-9          # s of crossings before an impulse that set its phase
DRIFT_ORDER = 3        # order of the grid polynomial: the period and a cubic drift of frequency


# TABLES

def read_table(path, columns):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}")
    rows = []
    for number, fields in enumerate(lines, start=1):
        if fields == ["offset", "noise", "impedance"]:
            continue
        if fields[0] == "rppd":
            fields = fields[1:]
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: garbled line")
        if len(values) != columns or not all(math.isfinite(v) for v in values):
            raise WaveError(f"{path}:{number}: garbled line")
        rows.append(values)
    if not rows:
        raise WaveError(f"{path} holds no values")
    return np.array(rows)


def stage_noise(path):
    """Noise current density of one stage output node (A^2/Hz) against the stage's input offset.

    The table holds the differential output noise (V/sqrt(Hz)) and the differential impedance. Two independent
    node currents of density S give a differential noise of S Zd^2 / 2, so S = 2 (v / Zd)^2.
    """
    table = read_table(path, 3)
    table = table[np.argsort(table[:, 0])]
    if len(table) < 3 or np.any(table[:, 2] <= 0) or np.any(table[:, 1] <= 0):
        raise WaveError(f"{path}: needs three or more points with positive noise and impedance")
    return table[:, 0], 2 * (table[:, 1] / table[:, 2]) ** 2


def rppd_ratio(path, temp):
    """Noise power of the lone resistor over 4kTR."""
    table = read_table(path, 2)
    ohm, noise = table[0]
    if ohm <= 0:
        raise WaveError(f"{path}: resistance {ohm} is not positive")
    return noise ** 2 / (4 * BOLTZMANN * (temp + 273.15) * ohm)


# IMPULSE RESPONSE

def phase_steps(rises, impulses):
    """Grid of the unperturbed crossings, as a polynomial in the cycle count, and the time shift of the rising
    crossings at each impulse.

    The crossings are fitted at once to c(n) = grid(n) + sum of the shifts of the impulses before them, leaving out
    those that fall within SETTLE after an impulse. grid is a polynomial of DRIFT_ORDER: its linear part is the
    period, and the higher parts take the slow drift of the ring's frequency, which would otherwise be read as
    phase steps.
    """
    if len(rises) < 8:
        raise WaveError(f"{len(rises)} rising crossings, too few for a phase fit")
    period = np.median(np.diff(rises))
    cycle = np.round((rises - rises[0]) / period)
    if np.any(np.diff(cycle) != 1):
        raise WaveError("a cycle is missing between rising crossings")

    keep = np.ones(len(rises), dtype=bool)
    for impulse in impulses:
        keep &= ~((rises > impulse) & (rises < impulse + SETTLE))
    for impulse in impulses:
        before = np.sum(keep & (rises < impulse) & (rises > impulse - LEAD))
        after = np.sum(keep & (rises > impulse) & (rises < impulse + SETTLE + LEAD))
        if before < 2 or after < 2:
            raise WaveError(f"impulse at {impulse:.4g} s has too few crossings around it")

    # the cycle count is scaled to 0..1 in the fit, so that the powers stay of one size
    span = cycle[-1]
    columns = [(cycle / span) ** power for power in range(DRIFT_ORDER + 1)]
    columns += [(rises > impulse).astype(float) for impulse in impulses]
    matrix = np.array(columns).T[keep]
    solution, *_ = np.linalg.lstsq(matrix, rises[keep], rcond=None)
    grid = np.polynomial.Polynomial(solution[:DRIFT_ORDER + 1], domain=[0, span], window=[0, 1])
    return grid, solution[DRIFT_ORDER + 1:]


def isf(time, node, impulses, charge):
    """Mean period, phase of each impulse within the cycle (0 to 1) and its phase advance per charge (rad/C)."""
    rises = crossings(time, node, 0.0, "rise")
    grid, shifts = phase_steps(rises, impulses)
    slope = grid.deriv()
    # the cycle count at each impulse on the grid shifted by the impulses before it, by Newton's method
    target = impulses - np.concatenate(([0.0], np.cumsum(shifts)[:-1]))
    count = (target - grid(0)) / slope(0)
    for _ in range(8):
        count -= (grid(count) - target) / slope(count)
    last = grid.domain[1]
    period = (grid(last) - grid(0)) / last
    return period, np.mod(count, 1.0), -2 * math.pi * shifts / slope(count) / charge


def cycle_mean(phase, values):
    """Mean over one cycle of a periodic function sampled at scattered phases."""
    order = np.argsort(phase)
    x = np.concatenate((phase[order], [phase[order][0] + 1]))
    y = np.concatenate((values[order], [values[order][0]]))
    return np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2 / (x[-1] - x[0])


def phase_noise(per_charge, phase, density):
    """Hajimiri and Lee's white-noise phase noise at OFFSET, in dBc/Hz."""
    mean = cycle_mean(phase, per_charge ** 2 * density)
    return 10 * math.log10(NODES * mean / (2 * (2 * math.pi * OFFSET) ** 2))


# BENCH

def measure(args):
    waves = read(args.isf)
    time = waves.time
    node = waves.column(args.node_p) - waves.column(args.node_n)
    stage_in = waves.column(args.input_p) - waves.column(args.input_n)

    last = time[-1] - SETTLE - LEAD
    impulses = args.first + args.spacing * np.arange(args.count)
    if impulses[-1] > last:
        raise WaveError(f"the run ends at {time[-1]:.4g} s, before the crossings after impulse {args.count}")

    period, phase, per_charge = isf(time, node, impulses, args.charge)
    offsets, densities = stage_noise(args.stage)
    density = np.interp(np.interp(impulses, time, stage_in), offsets, densities)
    level = phase_noise(per_charge, phase, density)

    start, stop = args.first - LEAD, impulses[-1] + SETTLE + LEAD
    watts = -average(time, waves.column(args.vdd) * waves.column(args.current), start, stop)
    if watts <= 0:
        raise WaveError(f"{args.current} delivers no power, check its sign")

    frequency = 1 / period
    print(f"f_ghz = {frequency * 1e-9:.5g}")
    print(f"isf_per_fc_max = {np.max(np.abs(per_charge)) * 1e-15:.4g}")
    print(f"rppd_noise_ratio = {rppd_ratio(args.rppd, args.temp):.4g}")
    print(f"p_mw = {watts * 1e3:.4g}")
    print(f"pn_1mhz_dbc = {level:.2f}")
    print(f"fom_db = {-level + 20 * math.log10(frequency / OFFSET) - 10 * math.log10(watts / 1e-3):.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("isf")
    parser.add_argument("--stage", required=True)
    parser.add_argument("--rppd", required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--node", nargs=2, metavar=("P", "N"), required=True)
    parser.add_argument("--input", nargs=2, metavar=("P", "N"), required=True)
    parser.add_argument("--current", required=True)
    parser.add_argument("--vdd", required=True)
    parser.add_argument("--first", type=float, required=True)
    parser.add_argument("--spacing", type=float, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--charge", type=float, required=True)
    args = parser.parse_args(argv)
    args.node_p, args.node_n = args.node
    args.input_p, args.input_n = args.input
    try:
        measure(args)
    except WaveError as error:
        print(f"phase_noise.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
