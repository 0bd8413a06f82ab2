#!/usr/bin/env python3
"""Transient trim span from the osc runs at codes 0 and 31."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from shuteye.span import figure, span_report  # noqa: E402


def main(argv):
    if len(argv) != 2:
        print("usage: span.py OSC_RUN_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        low = figure(folder / "tt_code_0.0" / "run.log", "freq_khz")
        high = figure(folder / "tt_code_31.0" / "run.log", "freq_khz")
    except (OSError, ValueError) as error:
        print(f"span: {error}", file=sys.stderr)
        return 1
    for name, value in span_report(low, high):
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
