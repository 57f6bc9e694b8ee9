"""signoff command bench "controller": the trim controller's Icarus benches."""

from __future__ import annotations

import os
import re
import subprocess
import sys

from alcitrim import tools

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# an Icarus run of the whole bench takes a few seconds
TIMEOUT_S = 300

# bench: its sources, then the figures that it must print once each
BENCHES = {
    "tb_trim_sar": (["rtl/tb_trim_sar.sv", "rtl/trim_sar.sv", "model/alcitrim.sv"],
                    ["searches", "neighbour_codes", "checks", "failures"]),
    "tb_reset": (["rtl/tb_reset.sv", "rtl/trim_sar.sv"],
                 ["unknown_outputs_unreset", "unknown_outputs"]),
    "tb_states": (["rtl/tb_states.sv", "rtl/trim_sar.sv"],
                  ["flop_states", "states_slow", "states_stuck"]),
}
# every value of the 14 flops (state, result, test_bit), each with COMP at 0 and at 1
FLOP_STATES = 2 ** 14 * 2


class BenchError(Exception):
    pass


def figures(text: str, names: list) -> dict:
    """The integer figures `name = N` in a bench's output; each name exactly once."""
    found = {}
    for line in text.splitlines():
        for name in names:
            if not re.match(rf"{name}\s*=", line):
                continue
            match = re.fullmatch(rf"{name} = (\d+)", line.strip())
            if not match:
                raise BenchError(f"garbled figure line: {line!r}")
            if name in found:
                raise BenchError(f"{name} printed twice")
            found[name] = int(match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure line for {', '.join(missing)}")
    return found


def judge(bench: str, found: dict) -> None:
    """Figures that show the bench itself could not work."""
    if bench == "tb_trim_sar" and found["checks"] == 0:
        raise BenchError("tb_trim_sar made no check")
    if bench == "tb_states" and found["flop_states"] != FLOP_STATES:
        raise BenchError(f"tb_states started from {found['flop_states']} states, "
                         f"expected {FLOP_STATES}")
    if bench == "tb_reset" and found["unknown_outputs_unreset"] == 0:
        raise BenchError("tb_reset saw no unknown on a controller never reset: "
                         "its count cannot see one")


def run(command: list) -> str:
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise BenchError(f"{command[0]}: {err}") from err
    if done.stderr:
        sys.stderr.write(done.stderr)
    if done.returncode != 0:
        sys.stderr.write(done.stdout)
        raise BenchError(f"{os.path.basename(command[0])} exited with {done.returncode}")
    return done.stdout


def run_bench(bench: str, sources: list, names: list, folder: str) -> dict:
    program = os.path.join(folder, bench + ".vvp")
    # model/ holds the include files of the real-number model
    try:
        iverilog, vvp = tools.iverilog(), tools.vvp()
    except tools.ToolError as err:
        raise BenchError(str(err)) from None
    run([iverilog, "-g2012", "-I", os.path.join(ROOT, "model"), "-o", program] + sources)
    text = run([vvp, "-n", program])
    with open(os.path.join(folder, bench + ".log"), "w") as log:
        log.write(text)
    # the benches' own lines (failed checks, $finish) go to the log and stderr
    for line in text.splitlines():
        if not any(re.match(rf"{name}\s*=", line) for name in names):
            print(f"{bench}: {line}", file=sys.stderr)
    found = figures(text, names)
    judge(bench, found)
    return found


def main() -> int:
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build",
                                                                           "controller"))
    os.makedirs(folder, exist_ok=True)
    status = 0
    for bench, (sources, names) in BENCHES.items():
        try:
            found = run_bench(bench, sources, names, folder)
        except BenchError as err:
            print(f"controller bench {bench} failed: {err}", file=sys.stderr)
            status = 1
            continue
        for name in names:
            print(f"{name} = {found[name]}")
    return status


if __name__ == "__main__":
    sys.exit(main())
