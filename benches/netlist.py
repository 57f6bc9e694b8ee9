"""SPICE netlist text: logical lines, for the benches that read netlists."""

from __future__ import annotations

import re
from typing import List

INLINE_COMMENT = re.compile(r"\s(?:\$|;|//).*$")


def logical_lines(text: str) -> List[str]:
    """The netlist's lines with continuations joined and inline comments dropped."""
    lines: List[str] = []
    for raw in text.splitlines():
        raw = INLINE_COMMENT.sub("", raw) if not raw.startswith("*") else raw
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines
