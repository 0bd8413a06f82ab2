#!/usr/bin/env python3
"""Transient trim span from the osc runs at codes 0 and 31, and the MSB step if 15 and 16 ran."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from shuteye.span import figure, msb_step, span_report  # noqa: E402


def main(argv):
    if len(argv) != 2:
        print("usage: span.py OSC_RUN_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    if not folder.is_dir():
        print(f"span: {folder} is not a run folder", file=sys.stderr)
        return 2
    runs = {code: folder / f"tt_code_{code}.0" / "run.log" for code in (0, 15, 16, 31)}
    try:
        report = span_report(figure(runs[0], "freq_khz"), figure(runs[31], "freq_khz"))
        if runs[15].exists() or runs[16].exists():
            report += msb_step(figure(runs[15], "freq_khz"), figure(runs[16], "freq_khz"))
    except (OSError, ValueError) as error:
        print(f"span: {error}", file=sys.stderr)
        return 1
    for name, value in report:
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
