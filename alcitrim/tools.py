"""Where the IP's scripts find their tools: Icarus, ngspice, signoff and the kit."""

from __future__ import annotations

import os
import shutil

# Icarus Verilog 13, whose images also run inside ngspice's d_cosim; the distribution's
# older iverilog and vvp (version 12) cannot run its output, so both come from one folder,
# ALCITRIM_ICARUS where it is set
ICARUS_DIR = "/usr/local/bin"
KIT = "ihp-sg13g2"


class ToolError(RuntimeError):
    """A tool or the kit that a script needs is not on this machine."""


def _executable(path: str, what: str) -> str:
    if not (os.path.isfile(path) and os.access(path, os.X_OK)):
        raise ToolError(f"{what} not found at {path}")
    return path


def icarus_dir() -> str:
    return os.environ.get("ALCITRIM_ICARUS") or ICARUS_DIR


def iverilog() -> str:
    return _executable(os.path.join(icarus_dir(), "iverilog"), "Icarus Verilog (iverilog)")


def vvp() -> str:
    return _executable(os.path.join(icarus_dir(), "vvp"), "Icarus Verilog's vvp")


def on_path(name: str) -> str:
    """A command from PATH (ngspice, signoff), or ToolError."""
    path = shutil.which(name)
    if not path:
        raise ToolError(f"{name} is not on PATH")
    return path


def pdk_root() -> str:
    """PDK_ROOT, which must hold the IHP SG13G2 kit with its compiled ngspice models."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set: it must name the folder that holds " + KIT)
    models = os.path.join(root, KIT, "libs.tech", "ngspice", "osdi")
    if not os.path.isdir(models):
        raise ToolError(f"PDK_ROOT={root} holds no {KIT} kit with compiled ngspice models "
                        f"({models})")
    return root
