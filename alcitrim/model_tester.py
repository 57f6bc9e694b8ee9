"""A tester channel on the real-number model and the trim controller in Icarus."""

from __future__ import annotations

import os
import re
import subprocess
import tempfile
from typing import Optional

from . import tools
from .trim import Tester

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/tester.sv", "model/alcitrim.sv", "rtl/trim_sar.sv"]
FRAME_LINE = re.compile(r"^frame (\d+) comp ([01]) done ([01]) code (\d+) reading (\S+)$")


class TesterError(RuntimeError):
    """The model tester could not be built or answered out of turn."""


class ModelTester(Tester):
    """Each call talks to one vvp process over a pipe; frame() advances the model by one
    frame of 100 us."""

    def __init__(self, params: Optional[str] = None, workdir: Optional[str] = None,
                 vcm: Optional[float] = None):
        if params is not None and not os.path.isfile(params):
            raise TesterError(f"no parameter file {params}")
        try:
            iverilog, vvp = tools.iverilog(), tools.vvp()
        except tools.ToolError as err:
            raise TesterError(str(err)) from None
        self._tmp = None if workdir else tempfile.TemporaryDirectory(prefix="alcitrim-tester-")
        folder = workdir or self._tmp.name
        image = os.path.join(folder, "tester.vvp")
        sources = [os.path.join(ROOT, s) for s in SOURCES]
        build = subprocess.run([iverilog, "-g2012", "-I", os.path.join(ROOT, "model"), "-o",
                                image, *sources],
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               check=False)
        if build.returncode != 0:
            raise TesterError(f"iverilog failed: {build.stdout.strip()}")
        command = [vvp, "-n", image]
        if params:
            command.append(f"+params={os.path.abspath(params)}")
        if vcm is not None:
            command.append(f"+vcm={vcm!r}")
        self._proc = subprocess.Popen(command, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                      stderr=subprocess.STDOUT, text=True, bufsize=1)
        self._last = {"comp": 0, "done": 0, "code": 0, "reading": 0.0}
        self._expect("ready")

    def __enter__(self) -> "ModelTester":
        return self

    def __exit__(self, *exc) -> None:
        self.close()

    def close(self) -> None:
        if self._proc.poll() is None:
            try:
                self._proc.stdin.write("quit\n")
                self._proc.stdin.flush()
            except BrokenPipeError:
                pass
            self._proc.wait(timeout=10)
        if self._tmp is not None:
            self._tmp.cleanup()

    def _line(self) -> str:
        line = self._proc.stdout.readline()
        if not line:
            raise TesterError(f"the model stopped (exit {self._proc.poll()})")
        return line.strip()

    def _expect(self, word: str) -> None:
        line = self._line()
        if line != word:
            # the model's loader stops with a FATAL line that names the file and line
            raise TesterError(f"the model answered {line!r}, expected {word!r}")

    def _send(self, text: str) -> None:
        self._proc.stdin.write(text + "\n")
        self._proc.stdin.flush()

    def _set(self, text: str) -> None:
        self._send(text)
        self._expect("ok")

    def set_vrefc(self, volts: float) -> None:
        self._set(f"vrefc {volts!r}")

    def set_code(self, code: int, search: int) -> None:
        if not 0 <= code < 64 or search not in (0, 1):
            raise TesterError(f"code {code!r}, SEARCH {search!r}: no pin levels")
        self._set(f"code {code} {search}")

    def set_reference(self, current_na: float) -> None:
        self._set(f"reference {current_na!r}")

    def set_select(self, controller: int) -> None:
        self._set(f"select {int(bool(controller))}")

    def set_start(self, level: int) -> None:
        self._set(f"start {int(bool(level))}")

    def pulse_reset(self) -> None:
        self._set("resetn")

    def frame(self) -> None:
        self._send("frame")
        line = self._line()
        match = FRAME_LINE.match(line)
        if not match:
            raise TesterError(f"the model answered {line!r} to a frame")
        self._last = {"comp": int(match.group(2)), "done": int(match.group(3)),
                      "code": int(match.group(4)), "reading": float(match.group(5))}

    def comp(self) -> int:
        return self._last["comp"]

    def done(self) -> int:
        return self._last["done"]

    def code(self) -> int:
        return self._last["code"]

    def reading(self) -> float:
        return self._last["reading"]
