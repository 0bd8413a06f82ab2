#!/usr/bin/env python3
"""Datasheet curves from the drift and model runs of a signoff run or sim."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from shuteye import model, trim  # noqa: E402

CORNERS = ("tt", "ss", "ff", "ss_bcs", "ff_wcs")
STYLE = {"tt": "k-", "ss": "b-", "ff": "r-", "ss_bcs": "b--", "ff_wcs": "r--"}
_POINT = re.compile(r"^# code (\d+), ([0-9.]+) V, ([-+0-9.]+) C: ([0-9.]+) kHz \(([-+0-9.]+)%\)$")
_FIGURE = re.compile(r"^(\w+) = (\S+)$")


def drift_points(log):
    """(vdd, temp) -> change in % from the trimmed frequency, with the trim point at 0."""
    points, figures = {}, {}
    for line in Path(log).read_text().splitlines():
        line = line.strip()
        if match := _POINT.match(line):
            points[(float(match.group(2)), float(match.group(3)))] = float(match.group(5))
        elif match := _FIGURE.match(line):
            figures[match.group(1)] = match.group(2)
    if "trim_code" not in figures or len(points) != 14:
        raise ValueError(f"{log}: expected 14 points and a trim code, found {len(points)}")
    points[(3.0, 27.0)] = 0.0
    return int(figures["trim_code"]), points


def plot_drift(runs, path):
    figure, (by_temp, by_supply) = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for corner, (code, points) in runs.items():
        temps = sorted({temp for _, temp in points})
        supplies = sorted({vdd for vdd, _ in points})
        by_temp.plot(temps, [points[(3.0, temp)] for temp in temps], STYLE[corner],
                     marker="o", markersize=3, label=f"{corner}, code {code}")
        by_supply.plot(supplies, [points[(vdd, 27.0)] for vdd in supplies], STYLE[corner],
                       marker="o", markersize=3)
    for axes in (by_temp, by_supply):
        axes.axhspan(-2, 2, color="0.9", zorder=0)
        for limit in (-4, 4):
            axes.axhline(limit, color="0.4", linestyle=":", linewidth=0.8)
        axes.set_ylim(-4.5, 4.5)
        axes.grid(True, color="0.8", linewidth=0.5)
    by_temp.set_xlabel("temperature (C), 3.0 V")
    by_supply.set_xlabel("supply (V), 27 C")
    by_temp.set_ylabel("frequency change after trim (%)")
    by_temp.legend(fontsize=7)
    figure.suptitle("Drift after trim at 3.0 V, 27 C (transistors, core extracted); 2% shaded, 4% dotted", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_table(tables, path):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    codes = list(model.CODES)
    for corner, frequencies in tables.items():
        axes.plot(codes, [value / 1e3 for value in frequencies], STYLE[corner],
                  marker="o", markersize=2.5, label=corner)
    target = trim.TARGET_HZ / 1e3
    axes.axhspan(0.98 * target, 1.02 * target, color="0.85", zorder=0)
    axes.axhline(target, color="0.5", linewidth=0.7)
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency (kHz)")
    axes.set_xticks(range(0, 32, 4))
    axes.grid(True, color="0.8", linewidth=0.5)
    axes.legend(fontsize=7)
    axes.set_title("Trim table of the model, 32.768 kHz within 2% shaded", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(spec, out):
    spec, out = Path(spec), Path(out)
    drift = {corner: drift_points(spec / "drift" / corner / "command.log") for corner in CORNERS}
    tables = {corner: model.read_table(spec / "model" / corner / "trim_table.csv") for corner in CORNERS}
    plot_drift(drift, out / "drift.png")
    plot_table(tables, out / "trim_table.png")
    print(f"wrote {out / 'drift.png'} and {out / 'trim_table.png'}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_datasheet.py SPEC_FOLDER OUT_FOLDER")
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError, model.BenchError) as error:
        sys.exit(f"plot_datasheet: {error}")
