"""Formats the trim bench's line from `signoff sim ... trim` (standard input) as a table:
for each current, the reading, the gain and its error against 2.4 MOhm x I."""

from __future__ import annotations

import re
import sys


def main() -> int:
    text = sys.stdin.read()
    match = re.search(r"^trim (.+?): (.*)$", text, re.M)
    if not match:
        sys.stdout.write(text)
        print("demo: no line from the trim bench", file=sys.stderr)
        return 1
    corner, body = match.groups()
    figures = dict(item.strip().split("=", 1) for item in body.split(", ") if "=" in item)
    print(f"alcitrim at {corner}: trimmed code {figures.get('code')}, "
          f"comparator trip {figures.get('trip_mv')} mV from VCM, "
          f"{figures.get('decisions')} decision frames")
    print(f"{'current':>10} {'reading':>14} {'gain':>12} {'error':>9}")
    for key in figures:
        if key.startswith("reading_") and key.endswith("_uv"):
            label = key[len("reading_"):-len("_uv")]
            pa = float(label[:-1])
            current = f"{pa / 1e3:g} nA" if pa >= 1000 else f"{pa:g} pA"
            print(f"{current:>10} {float(figures[key]):>11.3f} uV "
                  f"{float(figures['gain_' + label + '_mohm']):>7.4f} MOhm "
                  f"{float(figures['err_' + label + '_pct']):>+7.3f} %")
    sys.stdout.write("\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
