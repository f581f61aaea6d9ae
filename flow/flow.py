import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
NICKNAME = "cds_sequencer"
CORNERS = ("slow", "fast")
ROUTE_KEY = "detailedroute__route__drc_errors"
SLACK_LIMIT_NS = 1e6                    # OpenSTA reports an untimed design as 1e30


class FlowError(Exception):
    pass


# PARSING

def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {text!r}")
    return value


def route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route log is not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FlowError(f"route log has no key {ROUTE_KEY}")
    value = metrics[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{ROUTE_KEY} is not a count: {value!r}")
    return value


def corner_slack(text):
    slacks = {}
    for check in ("setup", "hold"):
        found = re.findall(rf"^slack {check} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"'slack {check}' line appears {len(found)} times in the OpenROAD output")
        value = parse_number(found[0], f"{check} slack")
        # Without a timed path OpenSTA gives a huge slack, which would pass.
        if abs(value) > SLACK_LIMIT_NS:
            raise FlowError(f"{check} slack of {value:g} ns means no path was timed")
        slacks[check] = value
    return min(slacks.values())


def derate_pct(sdc):
    margins = {"early": [], "late": []}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        sides = [side for side in margins if f"-{side}" in words]
        factors = [word for word in words[1:] if not word.startswith("-")]
        if len(sides) != 1 or not factors:
            raise FlowError(f"cannot read the derate in: {line.strip()}")
        factor = parse_number(factors[0], "derate factor")
        side = sides[0]
        margins[side].append(1.0 - factor if side == "early" else factor - 1.0)
    for side, found in margins.items():
        if not found:
            raise FlowError(f"the SDC has no {side} derate")
    return round(100.0 * min(min(found) for found in margins.values()), 6)


# RUNNING

def run_logged(command, log, what):
    with open(log, "a") as stream:
        stream.write("$ " + " ".join(command) + "\n")
        stream.flush()
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{what} failed with exit code {result.returncode}, see {log}")


def flow_variables(make, names):
    result = subprocess.run(make + ["-s"] + [f"print-{name}" for name in names],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make could not print {', '.join(names)}: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.split()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow gives no {name}")
    return values


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def slack_script(libraries, results):
    lines = [f"read_liberty {{{library}}}" for library in libraries]
    lines += [
        f"read_db {{{results / '6_final.odb'}}}",
        f"read_sdc {{{results / '6_final.sdc'}}}",
        f"read_spef {{{results / '6_final.spef'}}}",
        "set_propagated_clock [all_clocks]",
        'puts "slack setup [sta::worst_slack -max]"',
        'puts "slack hold [sta::worst_slack -min]"',
    ]
    return "\n".join(lines) + "\n"


def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    log.write_text("")
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]

    # FLOW
    run_logged(make + ["clean_all"], log, "make clean_all")
    run_logged(make + [f"NUM_CORES={cores}"], log, "make")

    logs = work / "logs" / PLATFORM / NICKNAME / "base"
    results = work / "results" / PLATFORM / NICKNAME / "base"
    figures = {"violations": route_violations(read_text(logs / "5_2_route.json"))}

    # SLACK BY CORNER
    # Each corner gets a session of its own: with both loaded, the fast
    # corner is timed with the slow corner's pin capacitances.
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS] + ["OPENROAD_EXE"]
    variables = flow_variables(make, names)
    openroad = variables["OPENROAD_EXE"][0]
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {results / name}")
    for corner in CORNERS:
        script = work / f"slack_{corner}.tcl"
        script.write_text(slack_script(variables[f"{corner.upper()}_LIB_FILES"], results))
        session = subprocess.run([openroad, "-no_init", "-exit", str(script)],
                                 capture_output=True, text=True)
        (work / f"slack_{corner}.log").write_text(session.stdout + session.stderr)
        if session.returncode != 0:
            raise FlowError(f"OpenROAD failed on the {corner} corner, see {work / f'slack_{corner}.log'}")
        figures[f"slack_{corner}_ns"] = corner_slack(session.stdout)

    figures["derate_pct"] = derate_pct(read_text(results / "6_final.sdc"))
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", required=True, type=Path)
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()
    if args.cores < 1:
        parser.error("--cores must be at least 1")

    try:
        figures = run_flow(args.work.resolve(), args.cores)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {figures['violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {figures[f'slack_{corner}_ns']:.3f}")
    print(f"derate_pct = {figures['derate_pct']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
