import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
WORK = ROOT / "build/flow"
STAGE = "ihp-sg13g2/cedtick_seq/base"
CORNERS = ("slow", "fast")
DERATE = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
# a slack this large means that no path was timed
UNTIMED_NS = 1e6


class FlowError(RuntimeError):
    pass


def metrics(text, what):
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{what} metrics are not JSON: {error}") from None
    if not isinstance(table, dict):
        raise FlowError(f"{what} metrics are not a table")
    return table


def route_violations(text):
    """Violations left by detailed routing, from the metrics that the route step writes: DRC and antenna."""
    table = metrics(text, "route")
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = table.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics give no count for {key}")
        counts.append(value)
    return sum(counts)


def corner_slacks(text):
    """Setup and hold slack of each corner, in ns, from the report that flow/corner_slack.tcl writes."""
    slacks = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 2 and fields[0] == "corner":
            corner = fields[1]
            if corner in slacks:
                raise FlowError(f"line {number}: corner {corner} appears twice")
            slacks[corner] = {}
            continue
        if len(fields) != 2 or fields[0] not in ("setup_slack_ns", "hold_slack_ns") or corner is None:
            raise FlowError(f"line {number}: cannot read {line!r}")
        check = fields[0].removesuffix("_slack_ns")
        if check in slacks[corner]:
            raise FlowError(f"line {number}: {check} slack of {corner} appears twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise FlowError(f"line {number}: {fields[1]!r} is not a number") from None
        if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
            raise FlowError(f"line {number}: {check} slack of {corner} is {fields[1]}, so no path was timed")
        slacks[corner][check] = value
    if sorted(slacks) != sorted(CORNERS):
        raise FlowError(f"corners {', '.join(slacks) or 'none'} in the slack report, expected {', '.join(CORNERS)}")
    for corner, values in slacks.items():
        if sorted(values) != ["hold", "setup"]:
            raise FlowError(f"corner {corner} lacks a setup or a hold slack")
    return slacks


def worst(slacks):
    """Worst setup and hold slack over the corners."""
    return (min(values["setup"] for values in slacks.values()),
            min(values["hold"] for values in slacks.values()))


def check_metrics(setup, hold, text):
    """The flow's own worst slacks over every corner must agree with the per-corner report."""
    table = metrics(text, "final")
    for name, value in (("setup", setup), ("hold", hold)):
        key = f"finish__timing__{name}__ws"
        if not isinstance(table.get(key), (int, float)):
            raise FlowError(f"final metrics give no {key}")
        if abs(table[key] - value) > max(0.01, 1e-5 * abs(value)):
            raise FlowError(f"worst {name} slack {value} ns differs from the flow's {key} = {table[key]}")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def run_flow():
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # up to the final report with its extraction and timing of both corners. The GDS is not streamed
    # because nothing reads it, and the flow's own make lvs fails as installed, so it is left out.
    target = WORK / "logs" / STAGE / "6_report.log"
    # one thread: the global placer spends seconds spinning threads on a design of 15 cells
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "NUM_CORES=1",
               str(target)]
    # no clock limit of its own, because a loaded machine slows every step; signoff's bench time-out stays
    with open(WORK / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = (WORK / "flow.log").read_text().splitlines()[-15:]
        raise FlowError("the flow failed, see build/flow/flow.log:\n" + "\n".join(tail))


def main():
    started = time.monotonic()
    try:
        run_flow()
        violations = route_violations(read(WORK / "logs" / STAGE / "5_2_route.json"))
        slacks = corner_slacks(read(WORK / "reports" / STAGE / "6_corner_slack.rpt"))
        setup, hold = worst(slacks)
        check_metrics(setup, hold, read(WORK / "logs" / STAGE / "6_report.json"))
        constraints = read(WORK / "results" / STAGE / "6_1_fill.sdc")
        if not all(line in constraints for line in DERATE):
            raise FlowError("the final timing ran without the 5% derate")
    except FlowError as error:
        sys.exit(f"flow: {error}")

    for corner, values in slacks.items():
        print(f"# {corner}: setup slack {values['setup']:.4f} ns, hold slack {values['hold']:.4f} ns")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# flow: {time.monotonic() - started:.0f} s wall, {children.ru_utime + children.ru_stime:.0f} s CPU")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
