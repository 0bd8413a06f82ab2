#!/usr/bin/env python3
"""Plot the Nagata cell study from the nagata_cell runs, one folder per corner."""

import argparse
import pathlib
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (("cold", -20, ":"), ("room", 27, "-"), ("hot", 70, "--"))
LENGTHS = (0.45, 0.6, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0)
SHOWN = {0.6: "tab:red", 1.5: "tab:blue", 5.0: "tab:green"}
CORNER_COLORS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red"}


def load(folder, kind, tag):
    path = folder / f"nagata_{kind}_{tag}.txt"
    if not path.is_file():
        sys.exit(f"missing {path}")
    return np.loadtxt(path, skiprows=1)


def fixed_point(iin, cold, hot, start=10e-9):
    # Both curves leave zero together, so crossings below 10 nA are skipped.
    drift = hot - cold
    for index in range(len(iin) - 1):
        if iin[index] < start:
            continue
        if drift[index] * drift[index + 1] <= 0:
            share = drift[index] / (drift[index] - drift[index + 1])
            return iin[index] + share * (iin[index + 1] - iin[index])
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", type=pathlib.Path, help="the build/nagata folder")
    parser.add_argument("--out", type=pathlib.Path,
                        default=pathlib.Path(__file__).resolve().parent.parent / "doc" / "plots")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    peak = {c: {t: load(args.build / c, "peak", t) for t, _, _ in TEMPERATURES} for c in CORNERS}
    fed = {c: {t: load(args.build / c, "fed", t) for t, _, _ in TEMPERATURES} for c in CORNERS}

    # peak curves
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for length, color in SHOWN.items():
            column = 2 + LENGTHS.index(length)
            for tag, celsius, style in TEMPERATURES:
                data = peak[corner][tag]
                label = f"L = {length:g} um" if tag == "room" else None
                axis.plot(data[:, 1] * 1e9, data[:, column] * 1e9, style, color=color,
                          linewidth=1.2, label=label)
        axis.set_title(corner)
        axis.set_xlabel("Iin (nA)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("Iout (nA)")
    axes[0].legend(fontsize=8, title="-20 C dotted, 70 C dashed", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(args.out / "nagata_peak.png", dpi=90)
    plt.close(figure)

    # fixed point and fed drift against length
    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 3.4))
    print("| L (um) | " + " | ".join(f"{c} peak Iin, Iout (nA) | {c} fixed point Iin (nA)" for c in CORNERS) + " |")
    rows = {length: [] for length in LENGTHS}
    for corner in CORNERS:
        lengths, fixed, drift = [], [], []
        for length in LENGTHS:
            column = 2 + LENGTHS.index(length)
            room = peak[corner]["room"]
            crossing = fixed_point(room[:, 1], peak[corner]["cold"][:, column], peak[corner]["hot"][:, column])
            index = int(np.argmax(room[:, column]))
            rows[length].append(f"{room[index, 1] * 1e9:.0f}, {room[index, column] * 1e9:.1f}")
            rows[length].append("none" if crossing is None else f"{crossing * 1e9:.0f}")
            if crossing is not None:
                lengths.append(length)
                fixed.append(crossing * 1e9)
            supply = fed[corner]["room"][:, 0]
            at_3v = int(np.argmin(abs(supply - 3.0)))
            column = 1 + LENGTHS.index(length)
            hot = fed[corner]["hot"][at_3v, column]
            cold = fed[corner]["cold"][at_3v, column]
            drift.append((hot - cold) / fed[corner]["room"][at_3v, column] * 100)
        left.plot(lengths, fixed, "o-", color=CORNER_COLORS[corner], label=corner)
        right.plot(LENGTHS, drift, "o-", color=CORNER_COLORS[corner], label=corner)
    for length in LENGTHS:
        print(f"| {length:g} | " + " | ".join(rows[length]) + " |")
    left.set_xscale("log")
    left.set_xlabel("output L (um)")
    left.set_ylabel("fixed-point Iin (nA)")
    left.set_title("-20 C and 70 C crossing, Iin above 10 nA")
    right.set_xscale("log")
    right.set_xlabel("output L (um)")
    right.set_ylabel("Iout(70 C) - Iout(-20 C) (% of 27 C)")
    right.set_title("fed through 26 Mohm rhigh, 3.0 V")
    for axis in (left, right):
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out / "nagata_fixed_point.png", dpi=90)
    plt.close(figure)


if __name__ == "__main__":
    main()
