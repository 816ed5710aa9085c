#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CORES = 4
PLATFORM = "ihp-sg13g2"
DESIGN = "pearl_search"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


# REPORT PARSING

def worst_slack(text, check):
    found = re.findall(rf"^worst slack {check} (\S+)[ \t]*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {check}' line, found {len(found)}")
    try:
        slack = float(found[0])
    except ValueError:
        raise FlowError(f"worst slack {check} is not a number: {found[0]}") from None
    if not math.isfinite(slack):
        raise FlowError(f"worst slack {check} is {found[0]}, so no path was timed")
    return slack


def unannotated_drivers(text):
    heads = re.findall(r"^Found (\d+) (unannotated|partially unannotated) drivers\.\n((?: \S+\n)*)", text, re.M)
    if [kind for _, kind, _ in heads] != ["unannotated", "partially unannotated"]:
        raise FlowError("parasitic annotation report not found")
    drivers = []
    for count, kind, listed in heads:
        if len(listed.split()) != int(count):
            raise FlowError(f"annotation report lists {len(listed.split())} {kind} drivers for {count}")
        drivers += listed.split()
    # The tree builder's dummy loads leave their outputs open, so they have no net to annotate
    return [pin for pin in drivers if not re.fullmatch(r"(\S+/)?clkload\d+/Y", pin)]


# The router writes an empty DRC report when it ends clean, so its last count in the log must agree
def route_violations(log_text, drc_text):
    counts = re.findall(r"Number of violations = (\d+)\.?$", log_text, re.M)
    if not counts:
        raise FlowError("no violation count in the detailed route log")
    if "Complete detail routing" not in log_text:
        raise FlowError("detailed routing did not complete")
    final = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if listed != final:
        raise FlowError(f"route log gives {final} violations and the DRC report lists {listed}")
    return final


def worst(values):
    if not values:
        raise FlowError("no corner was timed")
    return min(values)


# FLOW STEPS

def run(command, log, env, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def need(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def read(path):
    return need(path).read_text(errors="replace")


def main():
    parser = argparse.ArgumentParser(description="Run pearl_search through the stock OpenROAD flow.")
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "pearl_search.sv"))
    parser.add_argument("--out", default=str(ROOT / "build" / "flow"))
    args = parser.parse_args()

    rtl = Path(args.rtl).resolve()
    work = Path(args.out).resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not rtl.is_file():
        raise FlowError(f"{rtl} is missing")
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow in {flow_home}")

    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    env = dict(os.environ)
    env.update({
        "FLOW_HOME": str(flow_home),
        "PDK_ROOT": str(pdk_root),
        "WORK_HOME": str(work),
        "NUM_CORES": str(CORES),
        "PEARL_RTL": str(rtl),
        "PEARL_FLOW": str(FLOW),
    })

    # PLACE AND ROUTE
    start = time.monotonic()
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={CORES}", str(logs / "6_report.log")],
        work / "make.log", env, work)
    routed = time.monotonic() - start

    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))

    # SIGN-OFF TIMING
    setup, hold = {}, {}
    for corner, lib in CORNER_LIBS.items():
        env.update({
            "TIMING_LIB": str(pdk_root / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib" / lib),
            "TIMING_ODB": str(results / "6_final.odb"),
            "TIMING_SPEF": str(results / "6_final.spef"),
            "TIMING_SDC": str(FLOW / "pearl_search.sdc"),
        })
        for key in ("TIMING_LIB", "TIMING_ODB", "TIMING_SPEF"):
            need(Path(env[key]))
        text = run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit",
                    str(FLOW / "timing.tcl")], work / f"timing_{corner}.log", env, work)
        missing = unannotated_drivers(text)
        if missing:
            raise FlowError(f"no parasitics at the {corner} corner on {' '.join(missing)}")
        setup[corner] = worst_slack(text, "max")
        hold[corner] = worst_slack(text, "min")
        print(f"{corner} corner: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns")

    print(f"place and route took {routed:.0f} s, timing {time.monotonic() - start - routed:.0f} s")
    print(f"setup_slack_ns = {worst(setup.values()):.4f}")
    print(f"hold_slack_ns = {worst(hold.values()):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
