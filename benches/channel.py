"""The transistor channel in ngspice, one run a frame sequence, for the command benches.

A command bench of signoff includes $SIGNOFF_HEADER (the corner's models, temperature and
supplies) and $SIGNOFF_NETLIST (the leaf cells) in its own decks and works in $SIGNOFF_DIR
(the configuration's "command" benches). Each run here writes a deck there with the top cell,
the sensor model and the common frame harness, runs ngspice in batch mode on one thread, and
fails loudly: a non-zero exit, an ngspice error line or a missing value raises ChannelError.
"""

from __future__ import annotations

import glob
import math
import os
import re
import subprocess
from dataclasses import dataclass
from typing import Callable, Dict, List, Sequence, Tuple, TypeVar

from alcitrim import readout, tools
from alcitrim.readout import logic_level

T = TypeVar("T")

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TIMEOUT_S = 1800
OP_FAILED = "the operating point could not be simulated"
# a comparator decision's transient (Channel.decide), and its retry, at the configuration's
# reltol (1e-4). ngspice's default (1e-3) kept OUT at STROBE within 10 uV but not the latch:
# it decided 0 with OUT 25 mV above VREFC (fast, trip search, 2026-12-21); its trips moved by
# up to 26 mV and the fast trim ended 11 % low. The quiet stretches take 1 us steps at most
DECISION_OPTIONS = ".option maxord=2 cshunt=1e-16"
# a decision's transient: up to 1 us steps where nothing moves (0.2 us before): OUT at STROBE
# the same to the microvolt, the fast trip decisions the same at 0.1 mV spacing and tt's
# decisions at codes 30 and 31 the same, in 17 % fewer iterations (2026-12-21)
DECISION_TRAN = "tran 0.2u 89.5u 0 1u"
DECISION_RETRY_OPTIONS = ".option maxord=2 trtol=1"
# with XSPICE devices in the deck ngspice lowers trtol to 1 unless xtrtol says otherwise: the
# decision options' default bound there too
XSPICE_DECISION_OPTIONS = DECISION_OPTIONS + " xtrtol=7"
# readings (Channel.readings) at ngspice's default reltol: the linearity deck's nonlinearity
# moved from 0.00453 to 0.00454 % FS and its gains by 0.01 %, in 37 % less time (tt,
# 2026-12-21); a reading of microvolts asks for more (the model bench's zero-input frames)
READING_OPTIONS = ".option reltol=1e-3"


class ChannelError(RuntimeError):
    """A simulation that failed or printed nothing usable."""


def command_environment() -> Tuple[str, str, str]:
    """A signoff command bench's header, netlist and run folder ($SIGNOFF_HEADER,
    $SIGNOFF_NETLIST, $SIGNOFF_DIR); ChannelError where one is not set."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise ChannelError(f"{missing} is not set: run this as a signoff command bench") from None


def write_spiceinit(folder: str) -> None:
    """ngspice reads .spiceinit from its working folder: load the kit's compiled models."""
    try:
        pdk = tools.pdk_root()
    except tools.ToolError as err:
        raise ChannelError(str(err)) from None
    osdi = sorted(glob.glob(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi",
                                         "*.osdi")))
    if not osdi:
        raise ChannelError(f"no compiled models under {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi")
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="ascii") as handle:
        handle.write("* written by benches/channel.py: the kit's compiled device models\n")
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
        for path in osdi:
            handle.write(f"osdi {path}\n")


@dataclass
class Channel:
    """The channel at one corner: header and netlist from signoff, supplies set per run."""

    header: str
    netlist: str
    workdir: str
    runs: int = 0
    vcm: float = 1.65

    @classmethod
    def from_environment(cls) -> "Channel":
        header, netlist, workdir = command_environment()
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise ChannelError(f"{path} does not exist")
        write_spiceinit(workdir)
        # an own row's `at = {vcm = ...}` reaches a command bench as SIGNOFF_VCM
        vcm = float(os.environ.get("SIGNOFF_VCM", "1.65"))
        return cls(header, netlist, workdir, vcm=vcm)

    def _deck(self, name: str, params: Dict[str, float], isen_na: str, control: str,
              extra: str = "", harness: Sequence[str] = ()) -> str:
        """The deck: the top cell, the sensor and a harness (frame.spice unless given)."""
        params = {"vcm": self.vcm, **params}
        lines = [
            f"alcitrim {name}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT}/cells/alcitrim.spice",
            f".include {ROOT}/benches/sensor.spice",
            *(harness or [f".include {ROOT}/benches/frame.spice"]),
            ".param " + " ".join(f"{k}={v!r}" for k, v in params.items()),
            f"viset iset 0 {isen_na}",
            extra,
            ".control",
            "set num_threads=1",
            control,
            ".endc",
            ".end",
            "",
        ]
        return "\n".join(lines)

    def run(self, name: str, params: Dict[str, float], isen_na: str, control: str,
            extra: str = "") -> str:
        """Run one deck; return its log text.

        The configuration selects KLU, which is four times faster than Sparse on the
        extracted diff_core but now and then cannot find an operating point that Sparse finds
        (trim decision at code 32, fast, 2026-12-20). A deck whose operating point fails is
        run once more with Sparse; both logs are kept, and a second failure fails."""
        return with_sparse_retry(
            lambda stem, more: self._run_once(stem, params, isen_na, control, more),
            name, extra)

    def _run_once(self, name: str, params: Dict[str, float], isen_na: str, control: str,
                  extra: str) -> str:
        self.runs += 1
        stem = f"{self.runs:03d}_{name}"
        return run_deck(self.workdir, stem, self._deck(name, params, isen_na, control, extra))

    def decide(self, name: str, vdd: float, vddl: float, code: int, srch: int, vrefc: float,
               isen_na: float) -> int:
        """COMP after the STROBE of the first integrate phase (88 us), read at 89.5 us, where
        the run ends: the converter's tracking window, which opens there, has no bearing on
        the decision. The frame starts from the reset phase's operating point."""
        params = dict(vdd=vdd, vddl=vddl, code=code, srch=srch, vrefc=vrefc, strobe=1,
                      rstdc=1, ramp=0)
        control = "\n".join([
            DECISION_TRAN,
            "meas tran compv find v(comp) at=89.5u",
            'echo "decision_comp $&compv"',
        ])
        # The operating point starts from the harness's nodesets (benches/nodesets.spice,
        # through frame.spice). Second-order gear with the default truncation-error bound and
        # 0.1 fF from every node to ground (cshunt, a solver aid far under any wire load):
        # 27 % less time than trtol = 1, the same OUT to 7 digits at STROBE (code 32, tt,
        # 2026-12-20). Without cshunt, a decision close to the trip stopped the transient at
        # STROBE's edge ('timestep too small'); should one still stop there, the decision
        # is run again with trtol = 1, the setting that carried every decision before, and
        # both logs are kept
        text = with_decision_retry(
            lambda stem, extra: self.run(stem, params, f"{isen_na!r}", control, extra=extra),
            name)
        return logic_level(tagged(text, "decision_comp", name), vddl, f"{name}: COMP")

    def decision_noise(self, vdd: float, vddl: float) -> Tuple[float, float, float]:
        """Noise of one comparator decision, referred to its input, in V rms (design review
        DR11): the preamplifier's differential output noise over 1 Hz..10 MHz (OUT's noise and
        the preamplifier's own, band-limited by the preamplifier) divided by the
        preamplifier's DC gain from VREFC, both at the same operating point: the integrate
        phase at zero input, with the noise bench's noiseless DC path across C1. The latch's
        own noise, divided by the preamplifier's gain, is left out.
        Returns (sigma, output noise in V rms, gain)."""
        params = dict(vdd=vdd, vddl=vddl, code=31, srch=1, vrefc=1.65, strobe=0, rstdc=0,
                      ramp=0)
        # the comparator's inner nodes op and om (cells/comparator.spice keeps the names)
        output = "v(xdut.xcmp.op,xdut.xcmp.om)"
        control = "\n".join([
            "alter vvrefc ac 1",
            "op",
            # the gain at 1 Hz, far under the preamplifier's 35 kHz band limit: its DC gain.
            # ngspice's .tf, which gave the same 13.7442 at tt, stops with a segmentation
            # fault once the harness's nodesets are in the deck (ngspice 45, Sparse)
            "ac lin 1 1 1",
            f"let preamp_gain = mag({output})",
            'echo "preamp_gain $&preamp_gain"',
            f"noise {output} vvrefc dec 20 1 10meg",
            "setplot noise2",
            'echo "preamp_noise_v $&onoise_total"',
        ])
        # KLU, which the configuration selects for speed, breaks .noise: Sparse here
        text = self.run("decision_noise", params, "dc 0", control,
                        extra="rdcpath in xdut.v1 20g noisy=0\n.option sparse")
        noise = tagged(text, "preamp_noise_v", "decision_noise")
        gain = tagged(text, "preamp_gain", "decision_noise")
        return decision_sigma(noise, gain), noise, gain

    def readings(self, name: str, vdd: float, vddl: float, code: int, srch: int,
                 steps_na: List[float], frames_each: int = 1,
                 extra: str = READING_OPTIONS) -> List[readout.Frame]:
        """Normal mode (STROBE low): each current of steps_na for frames_each frames,
        changing at a frame's start. Returns every whole frame, read by alcitrim.readout.
        A frame's reading does not depend on the frame before it (the reset phase clears C1
        and settles X): in the sign-off runs of 2026-12-20 the first and second frames of a
        current agreed within 0.03 uV, so one frame a current serves."""
        period = 100e-6
        points = []
        for k, value in enumerate(steps_na):
            t0 = k * frames_each * period
            points += [(t0, value), (t0 + frames_each * period - 10e-9, value)]
        pwl = "PWL(" + " ".join(f"{t!r} {v!r}" for t, v in points) + ")"
        tstop = len(steps_na) * frames_each * period
        params = dict(vdd=vdd, vddl=vddl, code=code, srch=srch, vrefc=1.65, strobe=0,
                      rstdc=1, ramp=0)
        data = os.path.join(self.workdir, f"{self.runs + 1:03d}_{name}.dat")
        control = "\n".join([
            "save v(out) v(rst)",
            f"tran 0.2u {tstop!r}",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=12",
            f"wrdata {data} v(out) v(rst)",
        ])
        # a run at the readings' looser reltol that stops ('timestep too small', as some long
        # deck runs at 1e-3 did) goes once more at the configuration's 1e-4, to the same file
        if extra == READING_OPTIONS:
            again_where_stopped(
                lambda: self.run(name, params, pwl, control, extra=extra),
                lambda: self.run(name + "_reltol", params, pwl, control))
        else:
            self.run(name, params, pwl, control, extra=extra)
        return readout.frames(readout.read_wrdata(data))

    def range_frame(self, name: str, vdd: float, vddl: float, code: int, rangecode: int,
                    current_na: float) -> Tuple[float, int]:
        """One frame from the operating point in range `rangecode` at a steady current: its
        reading (OUT's in range 0, OUTR's in a gear) and OVR at the integrate sample. The
        register is held at the code and OVR's latch cleared while the operating point is
        solved (held_state)."""
        params = dict(vdd=vdd, vddl=vddl, code=code, srch=0, vrefc=1.65, strobe=0, rstdc=1,
                      ramp=0, rangecode=rangecode)
        data = os.path.join(self.workdir, f"{self.runs + 1:03d}_{name}.dat")
        control = "\n".join([
            "save v(out) v(outr) v(rst) v(ovr) v(vddl)",
            "tran 0.2u 100u",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=12",
            f"wrdata {data} v(out) v(outr) v(rst) v(ovr) v(vddl)",
        ])
        self.run(name, params, f"{current_na!r}", control, extra=held_state(rangecode))
        trace = readout.read_wrdata(data)
        frame = readout.frames(trace, out="outr" if rangecode else "out")[0]
        at = frame.t_integrate_end - readout.AHEAD
        ovr = logic_level(readout.value_at(trace.time, trace["ovr"], at),
                          readout.value_at(trace.time, trace["vddl"], at), f"{name}: OVR")
        return frame.reading, ovr


def bench_deck(path: str, header: str, netlist: str, includes: Sequence[str] = (),
               control: Sequence[str] = ()) -> str:
    """A plain bench deck (its title line first) as a command bench runs it: signoff's header
    and cells in place of the deck's own cell includes, its other relative includes made
    absolute (from benches/), more files after the cells, and lines that open its control
    section (variables that the section reads)."""
    with open(path, encoding="ascii") as handle:
        lines = handle.read().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    out += [f".include {include}" for include in includes]
    local = {os.path.basename(include) for include in includes}
    for line in lines[1:]:
        low = line.strip().lower()
        if low.startswith(".include cells/"):
            continue
        if low.startswith(".include ") and "/" not in low.split()[1]:
            name = line.split()[1]
            if name in local:
                continue
            line = f".include {os.path.join(ROOT, 'benches', name)}"
        out.append(line)
        if low == ".control":
            out += list(control)
    return "\n".join(out) + "\n"


def held_state(rangecode: int) -> str:
    """.ic lines that hold the range register at `rangecode` and OVR's latch cleared while the
    operating point is solved; the transient starts from that state, which the latches keep."""
    lines = []
    for bit in range(3):
        on = (rangecode >> bit) & 1
        lines.append(f".ic v(xdut.xgears.xreg.x{bit})={{{on}*vdd}} "
                     f"v(xdut.xgears.xreg.y{bit})={{{1 - on}*vdd}}")
    lines.append(".ic v(xdut.ovr_h)=0 v(xdut.xovr.qb)={vdd}")
    return "\n".join(lines)


def with_sparse_retry(run_once: Callable[[str, str], str], name: str, extra: str = "") -> str:
    """run_once(name, extra) runs one deck and returns its log. Where KLU finds no operating
    point, the same deck runs once more as NAME_sparse with Sparse; a second failure fails."""
    try:
        return run_once(name, extra)
    except ChannelError as err:
        if OP_FAILED not in str(err).lower():
            raise
    return run_once(name + "_sparse", extra + "\n.option sparse")


def again_where_stopped(first: Callable[[], T], again: Callable[[], T]) -> T:
    """first(); where a transient of it stopped ('timestep too small', which run_deck raises
    as a ChannelError), again() instead. Any other failure, and a stop in again(), fails."""
    try:
        return first()
    except ChannelError as err:
        if "timestep too small" not in str(err).lower():
            raise
    return again()


def with_decision_retry(run: Callable[[str, str], str], name: str,
                        first: str = DECISION_OPTIONS) -> str:
    """run(stem, extra) runs a deck with a comparator decision and returns its log: first with
    FIRST, the decision options; where a STROBE edge stops the transient, once more as
    NAME_trtol1 with trtol = 1. Both logs are kept; a second stop fails."""
    return again_where_stopped(lambda: run(name, first),
                               lambda: run(name + "_trtol1", DECISION_RETRY_OPTIONS))


def decision_sigma(output_noise: float, gain: float) -> float:
    """Input-referred rms of a decision: the preamplifier's output noise over its DC gain.
    A gain under 1 is no preamplifier at all (a wrong node or a dead bias): that fails."""
    if not (math.isfinite(output_noise) and math.isfinite(gain)):
        raise ChannelError(f"decision noise: output noise {output_noise!r}, gain {gain!r}")
    if output_noise <= 0:
        raise ChannelError(f"decision noise: output noise {output_noise!r} V is not positive")
    if gain < 1:
        raise ChannelError(f"decision noise: preamplifier gain {gain!r} is under 1")
    return output_noise / gain


def tagged(text: str, tag: str, name: str) -> float:
    match = re.search(rf"^{tag}\s+(\S+)\s*$", text, re.M)
    if not match:
        raise ChannelError(f"{name}: ngspice printed no {tag}")
    try:
        return float(match.group(1))
    except ValueError:
        raise ChannelError(f"{name}: {tag} is {match.group(1)!r}, not a number") from None


def run_deck(workdir: str, stem: str, text: str) -> str:
    """Writes STEM.sp in WORKDIR, runs ngspice on it in batch mode and keeps its output in
    STEM.log; a failed operating point, a non-zero exit, an error line, 'timestep too small'
    or an aborted simulation raises ChannelError."""
    deck = os.path.join(workdir, stem + ".sp")
    log = os.path.join(workdir, stem + ".log")
    with open(deck, "w", encoding="ascii") as handle:
        handle.write(text)
    try:
        proc = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, timeout=TIMEOUT_S, check=False)
    except subprocess.TimeoutExpired:
        raise ChannelError(f"{deck}: ngspice ran past {TIMEOUT_S} s") from None
    output = proc.stdout.decode("ascii", errors="replace")
    with open(log, "w", encoding="ascii", errors="replace") as handle:
        handle.write(output)
    if OP_FAILED in output.lower():
        raise ChannelError(f"{deck}: {OP_FAILED}; see {log}")
    # a stopped transient is named before the exit code, so that a caller can run it again
    for line in output.splitlines():
        if "timestep too small" in line.lower():
            raise ChannelError(f"{deck}: {line.strip()}; see {log}")
    if proc.returncode != 0:
        raise ChannelError(f"{deck}: ngspice exited {proc.returncode}; see {log}")
    for line in output.splitlines():
        low = line.lower()
        if low.startswith("error") or "timestep too small" in low or \
                "simulation(s) aborted" in low:
            raise ChannelError(f"{deck}: {line.strip()}; see {log}")
    return output
