"""Figures as the benches print them and signoff reads them: `name = number`, one a line."""

from __future__ import annotations

import math
import re
from typing import Dict

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class FigureError(ValueError):
    """A figure that is no finite number, or one printed twice."""


def parse_figures(text: str) -> Dict[str, float]:
    """Every `name = number` line of TEXT (surrounding blanks ignored); a value that is no
    finite number, or a name printed twice, raises FigureError."""
    found: Dict[str, float] = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, raw = match.groups()
        if name in found:
            raise FigureError(f"figure {name} printed twice")
        try:
            value = float(raw)
        except ValueError:
            raise FigureError(f"figure {name} = {raw!r} is not a number") from None
        if not math.isfinite(value):
            raise FigureError(f"figure {name} = {raw}")
        found[name] = value
    return found
