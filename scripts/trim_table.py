#!/usr/bin/env python3
"""Print the model's code-to-frequency table and keep a copy of its CSV."""
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from shuteye import model, trim  # noqa: E402


def main(table, copy):
    frequencies = model.read_table(table)
    figures = model.table_figures(frequencies)
    shutil.copyfile(table, copy)

    print(f"{'code':>4}  {'kHz':>8}  {'error %':>8}")
    for code, frequency in enumerate(frequencies):
        mark = "  <- closest" if code == figures["best_code"] else ""
        print(f"{code:>4}  {frequency / 1e3:8.3f}  {100 * (frequency / trim.TARGET_HZ - 1):+8.2f}{mark}")
    print(f"largest step {figures['step_max_pct']:.2f}%, span {figures['span']:.3f}")
    print(f"table in {copy}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: trim_table.py TABLE.csv COPY.csv")
    try:
        main(*sys.argv[1:])
    except (model.BenchError, OSError) as error:
        sys.exit(f"trim_table: {error}")
