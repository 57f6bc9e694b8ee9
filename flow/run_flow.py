"""signoff command bench "flow": the trim controller through the kit's stock OpenROAD flow."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
PLATFORM, DESIGN, VARIANT = "ihp-sg13g2", "trim_sar", "base"
# placement threads spin on 80 cells: 8 threads took 289 CPU-s, one thread 144, same wall time
NUM_CORES = 1
OR_SEED = 1
FLOW_TIMEOUT_S = 900
STA_TIMEOUT_S = 120
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

ROUTE_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def route_violations(text: str) -> int:
    """The last count of the detailed router's violations in a route log."""
    count = None
    for line in text.splitlines():
        if "DRT-0199" not in line:
            continue
        match = ROUTE_LINE.search(line)
        if not match:
            raise FlowError(f"garbled router line: {line!r}")
        count = int(match.group(1))
    if count is None:
        raise FlowError("no '[INFO DRT-0199] Number of violations' line in the route log")
    return count


def slacks(text: str) -> dict:
    """Setup and hold slack (ns) from one OpenSTA run of slack.tcl."""
    found = {}
    for name in ("constrained", "setup_slack_ns", "hold_slack_ns"):
        lines = [line for line in text.splitlines() if re.match(rf"{name}\s*=", line)]
        if len(lines) != 1:
            raise FlowError(f"{len(lines)} lines of {name} in the OpenSTA output")
        match = re.fullmatch(rf"{name} = {NUMBER}", lines[0].strip())
        if not match:
            raise FlowError(f"garbled OpenSTA line: {lines[0]!r}")
        found[name] = float(match.group(1))
    if found.pop("constrained") != 1:
        raise FlowError("OpenSTA's check_setup found an unconstrained endpoint or clock")
    for name, value in found.items():
        # an unconstrained design reads as slack 1e30 s
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{name} = {value}: no constrained path")
    return found


def run(command: list, log_path: str, timeout: int, env: dict = None) -> str:
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                              timeout=timeout, env=env)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise FlowError(f"{command[0]}: {err}") from err
    with open(log_path, "w") as log:
        log.write(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.stderr.write((done.stdout + done.stderr)[-3000:])
        raise FlowError(f"{' '.join(command[:2])} exited with {done.returncode}; "
                        f"log {log_path}")
    return done.stdout


def flow(folder: str) -> dict:
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    # every run starts from the RTL
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(WORK, stage, PLATFORM, DESIGN, VARIANT),
                      ignore_errors=True)
    run(["make", "-f", os.path.join(flow_home, "Makefile"), "DESIGN_CONFIG=flow/config.mk",
         f"NUM_CORES={NUM_CORES}", f"OR_SEED={OR_SEED}", f"FLOW_VARIANT={VARIANT}"],
        os.path.join(folder, "flow.log"), FLOW_TIMEOUT_S)

    route_log = os.path.join(WORK, "logs", PLATFORM, DESIGN, VARIANT, "5_2_route.log")
    try:
        with open(route_log) as log:
            figures = {"route_violations": route_violations(log.read())}
    except OSError as err:
        raise FlowError(f"no route log: {err}") from err

    results = os.path.join(WORK, "results", PLATFORM, DESIGN, VARIANT)
    for corner, liberty in CORNERS.items():
        env = dict(os.environ, RESULTS=results,
                   LIBERTY=os.path.join(flow_home, "platforms", PLATFORM, "lib", liberty))
        text = run(["sta", "-no_init", "-exit", "flow/slack.tcl"],
                   os.path.join(folder, f"sta_{corner}.log"), STA_TIMEOUT_S, env)
        for name, value in slacks(text).items():
            kind = name.split("_")[0]
            figures[f"{kind}_slack_{corner}_ns"] = value
    return figures


def main() -> int:
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or WORK)
    os.makedirs(folder, exist_ok=True)
    try:
        figures = flow(folder)
    except FlowError as err:
        print(f"flow bench failed: {err}", file=sys.stderr)
        return 1
    for name in ("route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
                 "setup_slack_fast_ns", "hold_slack_fast_ns"):
        value = figures[name]
        print(f"{name} = {value}" if name == "route_violations" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
