"""Trim controller through the stock OpenROAD flow, with its violations and slack."""
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

DESIGN = "trim_ctrl"
PLATFORM = "sky130hd"
CONFIG = "flow/config.mk"
WORK = "build/flow"

# the final report's section on register-to-register setup paths
REG_TO_REG = "finish report_checks -path_delay max reg to reg"
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)$")


class FlowError(Exception):
    pass


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{where} is not a number: {value!r}")
    # OpenSTA reports 1e30 where nothing is constrained
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise FlowError(f"{where} is not a finite figure: {value!r}")
    return float(value)


def metric(path, key):
    """One figure from a metrics file that the flow writes beside its logs."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path} has no {key}")
    return _number(metrics[key], f"{key} in {path}")


def count(value, where):
    if value < 0 or value != int(value):
        raise FlowError(f"{where} is not a count: {value!r}")
    return int(value)


def drc_count(path):
    """The KLayout DRC count that the flow's drc target leaves, one integer."""
    try:
        with open(path) as handle:
            text = handle.read().strip()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None
    if not text.isdigit():
        raise FlowError(f"{path} does not hold one count: {text[:80]!r}")
    return int(text)


def section(text, title, where):
    """The lines of the one report section under title, up to the next rule of '='."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines)
              if line.strip() == title and i > 0 and lines[i - 1].startswith("=====")]
    if len(starts) != 1:
        raise FlowError(f"expected one section '{title}' in {where}, found {len(starts)}")
    body = []
    for line in lines[starts[0] + 2:]:
        if line.startswith("====="):
            break
        body.append(line)
    return body


def reg_setup_slack(path):
    """Worst setup slack of the register-to-register paths in the flow's final report."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None
    body = section(text, REG_TO_REG, path)
    slacks = []
    for line in body:
        if "slack (" not in line:
            continue
        found = SLACK.match(line)
        if not found:
            raise FlowError(f"unreadable slack line in {path}: {line.strip()!r}")
        try:
            value = float(found.group(1))
        except ValueError:
            raise FlowError(f"slack is not a number in {path}: {found.group(1)!r}") from None
        value = _number(value, f"register slack in {path}")
        # The report rounds to 10 ps, so a path that fails by less prints as -0.00.
        if (found.group(2) == "MET") != (value >= 0):
            raise FlowError(f"slack {found.group(1)} marked {found.group(2)} in {path}")
        slacks.append(value)
    if not slacks:
        raise FlowError(f"no register-to-register path in {path}")
    return min(slacks)


def figures(work=WORK):
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    route = os.path.join(logs, "5_2_route.json")
    final = os.path.join(logs, "6_report.json")

    # routing markers and antenna nets after detailed routing, then KLayout DRC
    routing = count(metric(route, "detailedroute__route__drc_errors"), "route DRC errors")
    antenna = count(metric(route, "detailedroute__antenna__violating__nets"), "antenna nets")
    drc = drc_count(os.path.join(reports, "6_drc_count.rpt"))

    # The flow loads both corners in one session, so these are the worst of slow and fast.
    return {
        "violations": routing + antenna + drc,
        "setup_slack_ns": metric(final, "finish__timing__setup__ws"),
        "reg_setup_slack_ns": reg_setup_slack(os.path.join(reports, "6_finish.rpt")),
        "hold_slack_ns": metric(final, "finish__timing__hold__ws"),
    }


def run(work=WORK, cores=3):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    makefile = os.path.join(os.environ["FLOW_HOME"], "Makefile")
    if not os.path.isfile(makefile):
        raise FlowError(f"{makefile} does not exist")
    if shutil.which("make") is None:
        raise FlowError("make is not installed")

    # start clean, so that no report of an earlier run is read
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    command = ["make", "-f", makefile,
               f"DESIGN_CONFIG={os.path.abspath(CONFIG)}",
               f"WORK_HOME={os.path.abspath(work)}",
               f"NUM_CORES={cores}"]
    log = os.path.join(work, "flow.log")
    with open(log, "w") as handle:
        for target in ("finish", "drc"):
            done = subprocess.run(command + [target], cwd=work, stdout=handle,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            if done.returncode != 0:
                raise FlowError(f"make {target} failed, see {log}")


def main():
    started = time.monotonic()
    try:
        run(cores=int(os.environ.get("FLOW_CORES", "3")))
        values = figures()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"reg_setup_slack_ns = {values['reg_setup_slack_ns']:.2f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"flow: {time.monotonic() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
