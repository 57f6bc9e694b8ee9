"""signoff command bench "trim_onchip": the on-chip trim search on the transistor channel."""

from __future__ import annotations

import os
import subprocess
import sys
from typing import Dict, List

from alcitrim import tools, trim
from alcitrim.readout import ReadoutError

from .channel import (ROOT, XSPICE_DECISION_OPTIONS, Channel, ChannelError, logic_level,
                      run_deck, tagged, with_decision_retry, with_sparse_retry)

PERIOD = 100e-6
# START late in frame 0, after its STROBE fall; the 200 nA reference steps at that fall
T_START = 98e-6
T_REFERENCE = 89e-6
# frame 1's fall starts the search, frames 2..7 decide, DONE at frame 7's fall (789 us)
SEARCH_FRAMES = 8
T_DONE_READ = 795e-6
SOURCES = ["benches/trim_sar_cosim.sv", "rtl/trim_sar.sv"]


class OnChip:
    """The channel with rtl/trim_sar.sv in the loop through d_cosim, at one corner."""

    def __init__(self, channel: Channel, vdd: float, vddl: float):
        self.channel = channel
        self.vdd, self.vddl = vdd, vddl
        self.image = os.path.join(channel.workdir, "trim_sar.vvp")
        try:
            iverilog = tools.iverilog()
        except tools.ToolError as err:
            raise ChannelError(str(err)) from None
        command = [iverilog, "-g2012", "-o", self.image] + [os.path.join(ROOT, s) for s in SOURCES]
        proc = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              check=False)
        if proc.returncode != 0 or not os.path.isfile(self.image):
            raise ChannelError("iverilog failed on the controller: "
                               + proc.stdout.decode(errors="replace").strip())

    def _deck(self, name: str, params: Dict[str, float], isen: str, control: str,
              extra: str) -> str:
        # the harness's nodesets follow code and srch: the code that the ladder sees at t = 0
        params = {"vcm": self.channel.vcm, "vdd": self.vdd, "vddl": self.vddl, "ramp": 0,
                  "rstdc": 1, "tstart": T_START, **params}
        return self.channel._deck(name, params, isen, control, extra, harness=[
            f'.model trimsar d_cosim simulation="ivlng" sim_args=["{self.image}"]',
            f".include {ROOT}/benches/frame_onchip.spice"])

    def run(self, name: str, params: Dict[str, float], isen: str, control: str,
            extra: str = "") -> str:
        def once(stem: str, more: str) -> str:
            self.channel.runs += 1
            text = self._deck(stem, params, isen, control, more)
            log = run_deck(self.channel.workdir, f"{self.channel.runs:03d}_{stem}", text)
            # d_cosim with a wrong image prints these and still exits 0
            for sign in ("unable to open input file", "mismatched"):
                if sign in log.lower():
                    raise ChannelError(f"{stem}: d_cosim: '{sign}' in the log")
            return log
        return with_sparse_retry(once, name, extra)

    def search(self, vrefc: float) -> Dict[str, int]:
        """The controller's search: the 200 nA reference steps at frame 0's STROBE fall,
        START rises at 98 us, six decisions follow. Returns the ladder code at each decision,
        COMP at each decision, and DONE, SEARCH and CODE after the sixth."""
        params = dict(vrefc=vrefc, sel=1, pincode=0, pinsrch=0, code=0, srch=0, strobe=1)
        isen = f"PWL(0 0 {T_REFERENCE!r} 0 {T_REFERENCE + 10e-9!r} 200)"
        lines = []
        for frame in range(2, SEARCH_FRAMES):
            at = frame * PERIOD + 88.5e-6
            for bit in range(6):
                lines.append(f"meas tran d{frame}t{bit} find v(t{bit}) at={at!r}")
            lines.append(f"meas tran d{frame}srch find v(srch) at={at!r}")
            lines.append(f"meas tran d{frame}comp find v(comp) at={at + 0.5e-6!r}")
        for bit in range(6):
            lines.append(f"meas tran code{bit} find v(code{bit}) at={T_DONE_READ!r}")
        lines.append(f"meas tran donev find v(done) at={T_DONE_READ!r}")
        lines.append(f"meas tran srchv find v(srch) at={T_DONE_READ!r}")
        names = [f"d{f}{s}" for f in range(2, SEARCH_FRAMES)
                 for s in [f"t{b}" for b in range(6)] + ["srch", "comp"]]
        names += [f"code{b}" for b in range(6)] + ["donev", "srchv"]
        control = "\n".join([
            "save v(comp) v(done) v(srch) " + " ".join(f"v(t{b}) v(code{b})" for b in range(6)),
            # steps of 1 us at most where nothing moves, as in a decision (DECISION_TRAN)
            f"tran 0.2u {SEARCH_FRAMES * PERIOD!r} 0 1u",
            *lines,
            *[f'echo "onchip_{n} $&{n}"' for n in names],
        ])
        # the decisions' options with their default truncation bound (ngspice would lower it
        # to 1 for the bridges), and trtol = 1 again should a STROBE edge stop the transient,
        # as in Channel.decide
        text = with_decision_retry(
            lambda stem, extra: self.run(stem, params, isen, control, extra=extra), "search",
            first=XSPICE_DECISION_OPTIONS)
        level = {n: logic_level(tagged(text, f"onchip_{n}", "search"), self.vddl, n)
                 for n in names}
        result = {"done": level["donev"], "search_after": level["srchv"],
                  "code": sum(level[f"code{b}"] << b for b in range(6))}
        for k, frame in enumerate(range(2, SEARCH_FRAMES)):
            ladder = sum(level[f"d{frame}t{b}"] << b for b in range(6))
            result[f"ladder{k}"] = ladder
            result[f"search{k}"] = level[f"d{frame}srch"]
            result[f"comp{k}"] = level[f"d{frame}comp"]
            print(f"frame {frame}: on-chip search, code {ladder:2d}, SEARCH = "
                  f"{level[f'd{frame}srch']}, COMP = {level[f'd{frame}comp']}", file=sys.stderr)
        return result


def main(argv: List[str]) -> int:
    if argv:
        print("usage: python3 -m benches.trim_onchip", file=sys.stderr)
        return 2
    trips: List = []

    # The tester's trip search and the final reading hold SEL low, so the controller only
    # passes the pins' static levels to the ladder: the pins' harness (frame.spice, the same
    # 2k drivers) stands in for it there. XSPICE's bridges alone made a decision 1.8 times
    # longer (doc/design-failures.md), so the controller is in the loop where it acts.
    def decide_trip(vrefc: float) -> int:
        comp = channel.decide(f"trip{len(trips) + 1}", vdd, vddl, code=31, srch=1, vrefc=vrefc,
                              isen_na=0.0)
        trips.append((vrefc, comp))
        print(f"frame {len(trips)}: trip search, VREFC = {vrefc:.5f} V, COMP = {comp}",
              file=sys.stderr)
        return comp

    try:
        channel = Channel.from_environment()
        vdd, vddl = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"])
        onchip = OnChip(channel, vdd, vddl)
        trip = trim.find_trip(decide_trip, centre=channel.vcm)
        vrefc = trip + trim.STEP_200NA
        result = onchip.search(vrefc)
        if result["done"] != 1:
            raise trim.TrimError("DONE is not 1 after the sixth decision")
        if result["search_after"] != 0:
            raise trim.TrimError("SEARCH is still 1 after DONE")
        frames = channel.readings("read", vdd, vddl, result["code"], 0, [100.0])
        if len(frames) != 1:
            raise ChannelError(f"read: {len(frames)} frames, expected 1")
    except (ChannelError, ReadoutError, trim.TrimError, KeyError) as err:
        print(f"trim_onchip failed: {err}", file=sys.stderr)
        return 1
    print(f"gain_mohm = {frames[0].reading / 100e-9 / 1e6:.5f}")
    print(f"code = {result['code']}")
    print(f"trip_mv = {(trip - channel.vcm) * 1e3:.3f}")
    print(f"done = {result['done']}")
    print(f"decisions = {len(trips) + 6}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
