"""Slowest read and write of a pattern run"""

import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^\s*meas\s+tran\s+((?:read|write)_\d+)\s+when\s+.*\btd=({NUMBER})n\s*$", re.I)
FIGURE = re.compile(rf"^\s*((?:read|write)_\d+)\s*=\s*({NUMBER})\s*$")


def starts(deck):
    """{measure: start time in s} of every timed read and write of the deck."""
    return {match[1].lower(): float(match[2]) * 1e-9 for line in deck.split("\n") if (match := MEASURE.match(line))}


def delays(deck, log):
    """{read: [ns], write: [ns]} of every timed event that the log measured, and the names left unmeasured."""
    begun = starts(deck)
    if not begun:
        raise ValueError("the deck has no timed read or write")
    seen = {match[1].lower(): float(match[2]) for line in log.split("\n") if (match := FIGURE.match(line))}
    found = {"read": [], "write": []}
    for name, start in begun.items():
        if name in seen:
            found[name.split("_")[0]].append((seen[name] - start) * 1e9)
    return found, sorted(set(begun) - set(seen), key=lambda name: (name.split("_")[0], int(name.split("_")[1])))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            print(f"pattern_delays: {path} is missing", file=sys.stderr)
            return 2
    try:
        found, missing = delays(deck.read_text(errors="replace"), log.read_text(errors="replace"))
    except ValueError as error:
        print(f"pattern_delays: {deck}: {error}", file=sys.stderr)
        return 2

    # Print the slowest of each kind and how many were not measured
    for kind in ("read", "write"):
        if found[kind]:
            print(f"{kind}_ns = {max(found[kind]):.4f}")
        print(f"{kind}_timed = {len(found[kind])}")
    print(f"untimed = {len(missing)}")
    if missing:
        print(f"pattern_delays: not measured: {' '.join(missing[:20])}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
