import argparse
import csv
import dataclasses
import datetime
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)")
WHERE = re.compile(r"(\w+)(?: sample (\d+))?")
REQUIRED = {"corner": ["name", "process", "vdd", "temp"], "bench": ["name"], "spec": ["name", "figure"]}

# The power bench's duty cycle and ratio have no row of their own. Band 0 at the top of the window is one of the
# settings of the duty and divider rows, so they are judged by those rows' limits.
BORROWED = {"power.duty_pct": "duty", "power.div_ratio": "divider"}


class SummaryError(Exception):
    pass


@dataclasses.dataclass
class Value:
    row: str
    corner: str
    sample: int
    value: float
    netlist: str


@dataclasses.dataclass
class Figure:
    corner: str
    bench: str
    name: str
    values: list
    row: dict = None
    failure: str = ""
    outside: str = ""


# CONFIGURATION

def load(path, within=()):
    path = Path(path)
    if path in within:
        raise SummaryError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SummaryError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise SummaryError(f"{path}: {error}")
    merged = {"corner": [], "bench": [], "spec": [], "drawn": []}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        for key, entries in load(name, (*within, path)).items():
            if key in merged:
                merged[key] += entries
    # The included files hold the specification's corners, and a crossing configuration adds its own.
    merged["included"] = [entry["name"] for entry in merged["corner"]]
    merged["drawn"] += [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    for key, needed in REQUIRED.items():
        for entry in data.get(key, []):
            if lacking := [name for name in needed if name not in entry]:
                raise SummaryError(f"{path}: a [[{key}]] entry lacks {', '.join(lacking)}")
            if key == "spec" and "." not in entry["figure"]:
                raise SummaryError(f"{path}: the figure of row {entry['name']} is not BENCH.NAME")
            merged[key].append(entry)
    return merged


def entries(config, key, names):
    table = {entry["name"]: entry for entry in config[key]}
    if unknown := [name for name in names if name not in table]:
        raise SummaryError(f"no {key} {', '.join(unknown)} in the configuration")
    return table


# VALUES

def read_values(path, rows):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise SummaryError(f"cannot read {path}: {error.strerror}")
    if not lines or lines[0] != HEADER:
        raise SummaryError(f"{path}: the header must be {','.join(HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            name, where, text, unit, netlist = fields
            value = float(text)
            place = WHERE.fullmatch(where)
        except ValueError:
            place = None
        if not place or not netlist or math.isinf(value):
            raise SummaryError(f"{path}:{number}: garbled line")
        if name not in rows or unit != rows[name].get("unit", ""):
            raise SummaryError(f"{path}:{number}: no row {name} in {unit or 'no unit'} in the specification")
        values.append(Value(name, place[1], int(place[2] or 0), value, netlist))
    return values


def printed(folder):
    # a deck's run prints into run.log and its post script into post.log; a command bench prints into command.log
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        try:
            text = (folder / log).read_text(errors="replace")
        except FileNotFoundError:
            continue
        for match in filter(None, map(PRINTED.match, text.splitlines())):
            # ngspice prints a complex measure as real,imaginary; a word in place of a number is a failed measure
            real = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", match[2])
            if match[3].strip() != "bytes.":
                found.setdefault(match[1].lower(), []).append(float(real[1]) if real else math.nan)
    return found


def read_log(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise SummaryError(f"cannot read {path}: {error.strerror}")


def fault(lines, label):
    """signoff's words on a run that failed, or an empty string for a run whose figures it printed."""
    for line in lines:
        if line.startswith(f"{label}: "):
            words = line[len(label) + 2:].strip()
            return "" if re.match(r"[a-z_]\w*=", words) else words
    return "signoff printed no result for this run"


def netlists(values, lines):
    kinds = {value.netlist for value in values}
    for line in lines:
        if line.startswith("Not a sign-off. "):
            kinds.add("schematic" if "Schematic of" in line else "layout" if "Extracted" in line else "configured")
    if not kinds:
        raise SummaryError("neither the table of values nor signoff's summary names the netlists")
    return " and ".join(sorted(kinds))


def netlist_words(config, kinds):
    """Which netlists a run simulated: drawn cells extracted, the others as signoff's summary names them."""
    drawn = config["drawn"]
    if not drawn:
        return f"the {kinds} netlists"
    return f"{', '.join(drawn)} extracted from the layout (capacitance only) and the {kinds} netlists of the other cells"


def bench_of(figure):
    return figure.split(".")[0]


def name_of(figure):
    return figure.split(".")[1]


# JUDGEMENT

def quantity(value, row):
    unit = row.get("unit", "")
    return f"{value:.5g}" + ("" if unit in ("", "%") else " ") + unit


def limit(row):
    words = [f"at {word} {quantity(row[key], row)}" for key, word in (("min", "least"), ("max", "most")) if key in row]
    return ", ".join(words) or "none"


def outside(row, value):
    if math.isnan(value):
        return "no value"
    if "min" in row and value < row["min"]:
        return "below"
    if "max" in row and value > row["max"]:
        return "above"
    return ""


def worst(row, misses):
    return max(misses, key=lambda value: abs(value - row["max" if outside(row, value) == "above" else "min"]))


def reason(row):
    return row.get("reason") or ("a stretch row" if row.get("stretch") else "no reason given")


def narrowed(row, corners):
    return bool(row.get("corners")) and not set(corners) <= set(row["corners"])


def judge(figure, corners):
    row = figure.row
    if row is None:
        return
    if not figure.values or any(math.isnan(value) for value in figure.values):
        figure.failure = "gave no value"
        return
    misses = [value for value in figure.values if outside(row, value)]
    if not misses:
        return
    far = quantity(worst(row, misses), row)
    words = f"{len(misses)} of {len(figure.values)} outside {limit(row)}, worst {far}"
    if narrowed(row, corners) or row.get("stretch"):
        figure.outside = words
    else:
        figure.failure = words


def numbers(values):
    return ", ".join("no value" if math.isnan(value) else f"{value:.5g}" for value in values)


def verdict(figure, corners):
    row = figure.row
    if row is None:
        return "printed, no row"
    bound = f"; the row binds at {', '.join(row['corners'])} alone" if narrowed(row, corners) else ""
    bound += "; a stretch row" * bool(row.get("stretch"))
    if figure.failure:
        return f"**failed**, {figure.failure}"
    if figure.outside:
        return f"{figure.outside}, not a failure{bound}"
    return f"met{bound}"


# CROSSING CORNERS

def crossing_figures(out, config, corners, benches, log):
    rows = {row["name"]: row for row in config["spec"]}
    signoff = [name for name in config["included"] if name not in corners]
    values = read_values(out / "spec" / "values.csv", rows)
    if stray := sorted({value.corner for value in values if value.corner not in corners or value.sample}):
        raise SummaryError(f"values at {', '.join(stray)}, which the run was not asked for")
    lines = read_log(log)
    figures, failed = [], []
    for corner in corners:
        for bench in benches:
            owned = {name_of(row["figure"]): row for row in rows.values() if bench_of(row["figure"]) == bench}
            owned |= {name_of(figure): rows[name] for figure, name in BORROWED.items() if bench_of(figure) == bench}
            if words := fault(lines, f"{bench} {corner}"):
                failed.append((corner, bench, words))
                continue
            shown = printed(out / "spec" / bench / corner)
            run = [Figure(corner, bench, name, shown.get(name, []), row) for name, row in owned.items()]
            run += [Figure(corner, bench, name, found) for name, found in shown.items() if name not in owned]
            for figure in run:
                judge(figure, signoff)
            figures += run
    return figures, failed, netlists(values, lines), signoff


def places(given, corners):
    if given == corners:
        return "every crossing"
    return ", ".join(given) or "none"


def deck_title(bench):
    if "deck" not in bench:
        return f"the command {bench.get('command', '')}"
    try:
        with open(bench["deck"]) as handle:
            return handle.readline().strip()
    except OSError as error:
        raise SummaryError(f"cannot read {bench['deck']}: {error.strerror}")


def crossings_note(args):
    config = load(args.config)
    corners = args.corners.split(",")
    benches = args.benches.split()
    corner_table = entries(config, "corner", corners)
    bench_table = entries(config, "bench", benches)
    figures, failed, kinds, signoff = crossing_figures(Path(args.run), config, corners, benches, args.log)
    date = datetime.date.fromtimestamp((Path(args.run) / "spec" / "values.csv").stat().st_mtime)
    failures = [figure for figure in figures if figure.failure]
    bound_elsewhere = [figure for figure in figures if figure.outside]

    text = ["# PEARL at the crossing corners", "",
            "This note is generated by tools/summary.py from the run named below. Rerun `make crossings` to refresh "
            "it rather than editing it.", "",
            "The sign-off corners pair the slow MOS corner with the low supply and the fast one with the high supply, "
            "and the rppd and cap_cmim corners follow the MOS corner. The ranges of the specification also allow the "
            "crossings below, so every bench that holds a row at the sign-off corners was run once at each of them, "
            "the swing bench with the nominal device models in place of its mismatch samples. Each bench sets its "
            "block's hardest case itself, as its title says. The rppd and cap_cmim crossings run at both ends of the "
            "supply, because the hardest supply differs between blocks (the start-up is slowest at the low end, the "
            "buffer and the divider fastest at the high end).", "",
            f"The figures come from {netlist_words(config, kinds)}, in this run of "
            f"{date.isoformat()}:", "", f"    {args.command}", "",
            "Each figure is read from the log of its run as the bench printed it. The signoff command leaves a row "
            "out of its table of row values when any run of that row fails, so the logs are the complete record. "
            "Each figure is judged against the limits of the specification row it belongs to, and the power bench's "
            "duty cycle and ratio, band 0 at the top of the window, against the duty and divider rows. A row that the "
            "specification binds at fewer corners is judged by its limits here as well, and a value outside them is "
            "named below but not counted as a failure. A figure that no row holds is listed as printed, and a bench "
            "that gave no figure at a corner is a failure.", "",
            "## Corners", "",
            "| Corner | MOS | vdd (V) | Temperature (C) | rppd | cap_cmim |", "|---|---|---|---|---|---|"]
    for name in corners:
        corner = corner_table[name]
        text.append(f"| {name} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                    f"{corner.get('res', 'typ')} | {corner.get('cap', 'typ')} |")
    text += ["", "## Benches", "", "| Bench | Deck | Figures at | No figure at |", "|---|---|---|---|"]
    for name in benches:
        missing = [corner for corner, bench, _ in failed if bench == name]
        given = [corner for corner in corners if corner not in missing]
        text.append(f"| {name} | {deck_title(bench_table[name])} | {places(given, corners)} | "
                    f"{', '.join(missing) or 'none'} |")

    text += ["", "## Failures", ""]
    text += [f"- {corner}, {bench}: the bench gave no figure (signoff: {words})." for corner, bench, words in failed]
    text += [f"- {figure.corner}, {figure.bench}.{figure.name}: {figure.failure} (row {figure.row['name']})."
             for figure in failures]
    if not failed and not failures:
        text.append("None. Every judged figure is within the limits of its row.")

    bound = [row for row in config["spec"] if (narrowed(row, signoff) or row.get("stretch"))
             and any(figure.row is row for figure in figures)]
    if bound:
        text += ["", "## Rows bound at fewer corners", "",
                 "The specification binds these rows at fewer corners or as a stretch, for the reason given. Their "
                 "figures were printed at every crossing and judged by the row's limits, and a value outside them is "
                 "named here and not counted as a failure.", "",
                 "| Row | Figure | Limit | Bound at | Reason | Values outside |", "|---|---|---|---|---|---|"]
        for row in bound:
            judged = [figure for figure in figures if figure.row is row]
            values = [value for figure in judged for value in figure.values]
            far = [value for value in values if outside(row, value)]
            words = f"{len(far)} of {len(values)}, worst {quantity(worst(row, far), row)}" if far else "none"
            text.append(f"| {row['name']} | {row['figure']} | {limit(row)} | "
                        f"{', '.join(row.get('corners', ['every corner']))} | "
                        f"{reason(row)} | {words} |")
        if bound_elsewhere:
            text.append("")
        for figure in bound_elsewhere:
            row = figure.row
            text.append(f"- {figure.corner}, {figure.bench}.{figure.name}: {figure.outside} (row {row['name']}, bound "
                        f"at {', '.join(row.get('corners', ['every corner']))}).")

    text += ["", "## Figures", ""]
    for corner in corners:
        text += [f"### {corner}", "", "| Bench | Figure | Values | Unit | Limit | Row | Judgement |",
                 "|---|---|---|---|---|---|---|"]
        for bench in benches:
            text += [f"| {bench} | | | | | | **failed**, no figure |" for run in failed if run[:2] == (corner, bench)]
            for figure in (figure for figure in figures if (figure.corner, figure.bench) == (corner, bench)):
                row = figure.row or {}
                text.append(f"| {bench} | {figure.name} | {numbers(figure.values)} | {row.get('unit', '')} | "
                            f"{limit(row) if row else ''} | {row.get('name', '')} | {verdict(figure, signoff)} |")
        text.append("")

    run_benches = set(benches)
    skipped = [entry["name"] for entry in config["bench"] if entry["name"] not in run_benches]
    unmeasured = [row["name"] for row in config["spec"]
                  if bench_of(row["figure"]) not in run_benches and row["name"] not in BORROWED.values()]
    idle = [entry["name"] for entry in config["corner"] if entry["name"] not in corners]
    text += ["## Not run", ""]
    if skipped:
        text.append(f"- These benches were not run at the crossings: {', '.join(skipped)}.")
    if unmeasured:
        text.append(f"- These rows have no figure here, as their benches were not run or are not built: "
                    f"{', '.join(unmeasured)}.")
    if idle:
        text.append(f"- These corners were not run here: {', '.join(idle)}.")
    text.append("- No mismatch sample was run, so every figure is from the nominal device models.")
    return "\n".join(text) + "\n", bool(failures or failed)


# MISMATCH

def spread_rows(config, bench):
    rows = [row for row in config["spec"] if bench_of(row["figure"]) == bench and row.get("samples")]
    if not rows:
        raise SummaryError(f"no row of bench {bench} has mismatch samples")
    return rows


def spread(found, row):
    every = {sample: figures.get(name_of(row["figure"]), []) for sample, figures in found.items()}

    # A sample whose post script stopped early prints fewer values than the others
    full = max(map(len, every.values()))
    missing = [sample for sample, values in every.items()
               if not values or len(values) < full or any(map(math.isnan, values))]
    kept = {sample: values for sample, values in every.items() if sample not in missing}
    good = np.array([value for values in kept.values() for value in values])
    misses = {sample: far for sample, values in kept.items()
              if (far := [value for value in values if outside(row, value)])}
    stats = None
    if len(good):
        stats = (np.mean(good), np.std(good, ddof=1) if len(good) > 1 else math.nan, np.min(good), np.max(good))
    return {"values": len(good), "samples": len(kept), "stats": stats, "missing": missing, "misses": misses}


def mismatch_note(args):
    config = load(args.config)
    corners = args.corners.split(",")
    entries(config, "corner", corners)
    rows = spread_rows(config, args.bench)
    out = Path(args.run)
    table = {row["name"]: row for row in config["spec"]}
    values = read_values(out / "spec" / "values.csv", table)
    if stray := sorted({f"{value.corner} sample {value.sample}" for value in values
                        if value.corner not in corners or value.sample not in range(1, args.samples + 1)}):
        raise SummaryError(f"values at {', '.join(stray)}, which the run was not asked for")
    date = datetime.date.fromtimestamp((out / "spec" / "values.csv").stat().st_mtime)
    lines = read_log(args.log)

    text = ["# PEARL swing, duty cycle and division under mismatch", "",
            "This note is generated by tools/summary.py from the run named below. Rerun `make mc` to refresh it "
            "rather than editing it.", "",
            f"The {args.bench} bench runs the whole IP in every band at mid control and in bands 0 and 7 at both "
            "ends of the fine window, and prints the peak differential swing of each stage, the clk_out duty cycle "
            f"and clk_out over div_out for each setting. We ran it with {args.samples} mismatch samples of fixed "
            "seed at typical and at the corners where the sign-off run found the extremes of the swing and the duty "
            f"cycle. The figures come from {netlist_words(config, netlists(values, lines))}, in this run of "
            f"{date.isoformat()}:", "", f"    {args.command}", "",
            "Each value is read from the log of its sample as the bench printed it. Mean, sigma and the extremes are taken over every value of a "
            "corner, so they hold the spread over the bands and the window as well as the mismatch. A value outside "
            "the limits of the specification row, and a sample that gave no value, both count as outside.", "",
            "## Results", "",
            "| Corner | Figure | Unit | Samples | Values | Mean | Sigma | Least | Greatest | Limit | Outside |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    named = []
    for corner in corners:
        found = {sample: printed(out / "spec" / args.bench / f"{corner}_sample_{sample}")
                 for sample in range(1, args.samples + 1)}
        results = [spread(found, row) for row in rows]
        for row, result in zip(rows, results):
            stats = [f"{number:.5g}" for number in result["stats"]] if result["stats"] else ["none"] * 4
            count = sum(map(len, result["misses"].values())) + len(result["missing"])
            text.append(f"| {corner} | {name_of(row['figure'])} | {row.get('unit', '')} | {result['samples']} of "
                        f"{args.samples} | {result['values']} | {' | '.join(stats)} | {limit(row)} | {count} |")
            place = (corners.index(corner), rows.index(row))
            for sample, far in result["misses"].items():
                named.append((place[0], sample, place[1], f"- {corner} sample {sample}, {row['figure']}: {len(far)} of "
                              f"its values outside {limit(row)}, worst {quantity(worst(row, far), row)}."))
            named += [(place[0], sample, place[1], f"- {corner} sample {sample}, {row['figure']}: no value, "
                       "the run failed.") for sample in result["missing"]]
    text += ["", "## Values outside the limits", ""]
    text += [line for *_, line in sorted(named)]
    text += [] if named else ["None. Every sample gave its values, and every value is within its row's limits."]

    idle = [entry["name"] for entry in config["corner"] if entry["name"] not in corners]
    text += ["", "## Not run", ""]
    if idle:
        text.append(f"- These corners were not run here with {args.samples} samples: {', '.join(idle)}.")
    text.append(f"- Only the {args.bench} bench was run with mismatch, and only on the netlists named above.")
    return "\n".join(text) + "\n", bool(named)


# COMMAND LINE

def parser():
    top = argparse.ArgumentParser(prog="summary.py")
    commands = top.add_subparsers(dest="command_name", required=True)
    for name in ("crossings", "mc"):
        sub = commands.add_parser(name)
        sub.add_argument("run", help="the --out folder of the signoff sim run")
        sub.add_argument("--config", required=True)
        sub.add_argument("--corners", required=True)
        sub.add_argument("--command", required=True)
        sub.add_argument("--out", required=True)
        sub.add_argument("--log", required=True, help="what signoff sim printed")
    commands.choices["crossings"].add_argument("--benches", required=True)
    commands.choices["mc"].add_argument("--bench", default="swing")
    commands.choices["mc"].add_argument("--samples", type=int, required=True)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        text, failed = (crossings_note if args.command_name == "crossings" else mismatch_note)(args)
    except SummaryError as error:
        print(f"summary.py {args.command_name}: {error}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    return int(failed)


if __name__ == "__main__":
    sys.exit(main())
