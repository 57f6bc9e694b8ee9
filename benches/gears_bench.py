"""signoff command bench "gears": benches/gears.sp on the strip form of the gears.

benches/gear_strips.py writes the strip form (every strip an instance, so that mismatch acts
per strip) into the run's folder, after checking its counts against the channel form in
cells/tia_gears.spice; the deck then runs with signoff's header and cells. The figures are
printed as the deck echoed them; a missing or garbled one fails the bench.
"""

from __future__ import annotations

import os
import sys

from . import gear_strips
from .channel import (ROOT, ChannelError, bench_deck, command_environment, run_deck,
                      write_spiceinit)
from .figures import FigureError, parse_figures

DECK = os.path.join(ROOT, "benches", "gears.sp")
FIGURES = ["leak_s_pa", "ratio_err_max_pct", "inl_max_pct_fs", "drop_g7_mv"] + \
    [f"gain_g{k}_err_pct" for k in range(1, 8)] + [f"inl_g{k}_pct_fs" for k in range(1, 8)]


def main(argv: list) -> int:
    if argv:
        print("usage: python3 -m benches.gears_bench", file=sys.stderr)
        return 2
    try:
        header, netlist, workdir = command_environment()
        write_spiceinit(workdir)
        gear_strips.check_channel_form(gear_strips.CELL.read_text())
        strips = os.path.join(workdir, "gear_strips.spice")
        with open(strips, "w", encoding="ascii") as handle:
            handle.write(gear_strips.netlist())
        text = run_deck(workdir, "001_gears", bench_deck(DECK, header, netlist, [strips]))
        found = parse_figures(text)
        missing = [name for name in FIGURES if name not in found]
        if missing:
            raise ChannelError(f"001_gears printed no {', '.join(missing)}")
    except (ChannelError, FigureError, OSError, SystemExit) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
