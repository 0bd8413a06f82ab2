#!/usr/bin/env python3
"""Fit of the Nagata reference's ladder, output widths and branch over supply, temperature and resistor splits."""

import argparse
import concurrent.futures
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from shuteye import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
JOBS = 2

# today's design, the fixed starting point: ladder pieces and branch in um of
# rppd, output widths in um (the last one twice, on the bottom tap)
START = {"ladder": [336.0, 474.0, 1241.0, 1218.0], "outputs": [6.33, 6.92, 11.12, 14.72], "branch": 21930.0}
INPUT_WIDTH = 14.0

# Each replica keeps today's ratio to its output, since the replicas bias the
# stack and with it the VEB follower, and a change of 0.07 um in one replica
# moved the supply change at tt by 0.07%.
REPLICA_RATIO = [0.85 / 6.33, 1.0 / 6.92, 1.65 / 11.12, 2.0 / 14.72]
REPLICA_MIN = 0.5

# (MOS corner, passive corner, temperature, supply, resistor states)
CONDITIONS = [
    ("tt", "typ", 27, 3.0, ("own", "low", "high")),
    ("ss", "wcs", -20, 2.2, ("own", "low", "high")),
    ("ff", "bcs", 70, 3.6, ("own", "low", "high")),
    ("ss", "bcs", -20, 2.2, ("own",)),
    ("ff", "wcs", 70, 3.6, ("own",)),
]
SPLITS = {"low": (1700, 248), "high": (1078, 270)}
TEMPERATURES = (-20, 27, 70)

# The charging current at tt and 3.0 V stays near today's, so f(16) keeps its
# place in the trim window, and the temperature span counts half against the
# supply change, since mismatch adds far less to it.
ICH_TT_NA = 43.6
ICH_BAND = 0.04
TEMP_WEIGHT = 0.5


def reference(design, scale=1.0):
    """circuits/nagata_ref.spice with the design's ladder, widths and branch, resistors straight.

    scale widens M1 from INPUT_WIDTH, and the replicas keep their width against the scaled outputs.
    """
    text = (ROOT / "circuits/nagata_ref.spice").read_text()
    ladder = design["ladder"]
    nodes = ["nin", "tap1", "tap2", "tap3", "bottom"]
    lines = []
    for line in text.splitlines():
        word = line.split()[0] if line.split() else ""
        if word == "xrin" and "feed" in design:
            line = f"xrin top nin vss rppd w=0.5u l={design['feed']:.4f}u"
        elif re.fullmatch(r"xr[1-4]", word):
            k = int(word[2]) - 1
            line = f"{word} {nodes[k]} {nodes[k + 1]} vss rppd w=0.5u l={ladder[k]:.4f}u"
        elif word == "xrb1":
            line = f"xrb1 source branch vss rppd w=0.5u l={design['branch'] / 2:.4f}u"
        elif word == "xrb2":
            line = f"xrb2 branch vss vss rppd w=0.5u l={design['branch'] / 2:.4f}u"
        elif re.fullmatch(r"xout[1-5]", word):
            width = design["outputs"][min(int(word[4]), 4) - 1]
            line = re.sub(r"w=\S+", f"w={width:.4f}u", line)
        elif word == "xm1":
            line = re.sub(r"w=\S+", f"w={INPUT_WIDTH * scale:.4f}u", line)
        elif re.fullmatch(r"xrep[1-5]", word):
            k = min(int(word[4]), 4) - 1
            width = max(REPLICA_MIN, REPLICA_RATIO[k] * design["outputs"][k] / scale)
            line = re.sub(r"w=\S+", f"w={width:.4f}u", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(folder, process, passive, temp, vdd, states):
    kit = Path(os.environ["PDK_ROOT"]) / MODELS
    control = ["setplot const"]
    for state in states:
        if state != "own":
            rhigh, rppd = SPLITS[state]
            control += [f"alterparam rsh_rhigh = {rhigh}", f"alterparam rsh_rppd = {rppd}", "reset"]
        control += [f"option temp = {temp}", "dc vdd 2.2 3.6 0.2",
                    "let change = 100*(vecmax(i(vha)) - vecmin(i(vha)))/vecmin(i(vha))",
                    f'echo "change_{state} = $&change"']
        for t in TEMPERATURES:
            control += [f"option temp = {t}", "op", "let ich = 1e9*i(vha)",
                        f'echo "ich_{state}_{"m" if t < 0 else ""}{abs(t)} = $&ich"']
    return "\n".join([
        f"reference fit, {process} with {passive} passives",
        f".lib {kit}/cornerMOShv.lib mos_{process}",
        f".lib {kit}/cornerRES.lib res_{passive}",
        f".lib {kit}/cornerCAP.lib cap_{passive}",
        f".lib {kit}/cornerHBT.lib hbt_{passive}",
        ".option klu method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14 itl1=500 itl6=500",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {ROOT / 'circuits/shuteye_core.spice'}",
        f".include {ROOT / 'circuits/trim_mirror.spice'}",
        f".include {folder / 'nagata_ref.spice'}",
        "vdd vdd 0 {vdd}",
        "ren vdd en 10k",
        "rt4 vdd t4 10k",
        "xcore vdd 0 en 0 0 0 0 t4 vbp vbc vbcm icha ichb shuteye_core",
        "vha icha 0 0.3",
        "vhb ichb 0 0.3",
        ".control", *control, ".endc", ".end", ""])


def evaluate(design, folder, scale=1.0):
    """Figures of one design at every condition: supply change and temperature span, in %."""
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    (folder / "nagata_ref.spice").write_text(reference(design, scale))

    def one(condition):
        process, passive, temp, vdd, states = condition
        name = f"{process}_{passive}"
        found = spice.run(folder, name, deck(folder, process, passive, temp, vdd, states), timeout=600)
        if found is None:
            raise spice.BenchError(f"{name}: ngspice failed, see {folder / name}.log")
        result = {}
        for state in states:
            tag = f"{name}_{state}"
            result[f"{tag}_change"] = spice.number(found, f"change_{state}", tag)
            currents = [spice.number(found, f"ich_{state}_{'m' if t < 0 else ''}{abs(t)}", tag)
                        for t in TEMPERATURES]
            result[f"{tag}_span"] = 100 * (max(currents) - min(currents)) / currents[1]
            result[f"{tag}_ich27"] = currents[1]
        return result

    figures = {}
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        for result in pool.map(one, CONDITIONS):
            figures.update(result)
    return figures


def cost(figures):
    supply = max(value for key, value in figures.items() if key.endswith("_change"))
    span = max(value for key, value in figures.items() if key.endswith("_span"))
    level = figures["tt_typ_own_ich27"] / ICH_TT_NA - 1
    return max(supply, TEMP_WEIGHT * span) + 10 * max(0.0, abs(level) - ICH_BAND)


def bent(length, longest=103.1):
    """A bent rppd piece (l, b) of this straight length: the fewest odd bends with legs no longer than longest.

    The kit's model takes leff = (b + 1) l + b (2 weff / 1.85 + ps), with weff = w + 6 nm.
    """
    bend = 2 * 0.506 / 1.85 + 0.18
    bends = 1
    while (length - bends * bend) / (bends + 1) > longest:
        bends += 2
    return round((length - bends * bend) / (bends + 1), 2), bends


def unpack(vector):
    values = np.exp(vector)
    design = {"ladder": list(values[0:4]), "outputs": list(values[4:8]), "branch": float(values[8])}
    if len(values) > 9:
        design["feed"] = float(values[9])
    return design


def pack(design):
    feed = [design["feed"]] if "feed" in design else []
    return np.log([*design["ladder"], *design["outputs"], design["branch"], *feed])


def nelder_mead(function, start, step, evaluations):
    """Plain Nelder-Mead from a fixed simplex, stopped after a number of evaluations."""
    points = [start.copy()]
    for k in range(len(start)):
        point = start.copy()
        point[k] += step
        points.append(point)
    values = [function(point) for point in points]
    used = len(points)
    while used < evaluations:
        order = np.argsort(values)
        points = [points[k] for k in order]
        values = [values[k] for k in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = function(reflected)
        used += 1
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = function(expanded)
            used += 1
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = function(contracted)
            used += 1
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0]] + [points[0] + 0.5 * (point - points[0]) for point in points[1:]]
                values = [values[0]] + [function(point) for point in points[1:]]
                used += len(points) - 1
    best = int(np.argmin(values))
    return points[best], values[best]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="work folder, for example build/fit_reference")
    parser.add_argument("--start", type=Path, help="JSON design to start from (default: today's)")
    parser.add_argument("--evaluations", type=int, default=200)
    parser.add_argument("--step", type=float, default=0.08, help="first simplex step, in natural log")
    parser.add_argument("--scale", type=float, default=1.0,
                        help="M1 width over 14 um; the start's outputs are scaled with it")
    parser.add_argument("--feed", type=float,
                        help="feed of rppd of this length in um in place of the rhigh feed, fitted with the rest")
    parser.add_argument("--check", action="store_true", help="evaluate the start only")
    args = parser.parse_args(argv)

    start = json.loads(args.start.read_text()) if args.start else START
    if not args.start:
        start = dict(start, outputs=[width * args.scale for width in start["outputs"]])
    if args.feed:
        start = dict(start, feed=args.feed)
    folder = args.folder.resolve()
    log = []

    def function(vector):
        design = unpack(vector)
        try:
            figures = evaluate(design, folder / "run", args.scale)
        except spice.BenchError as error:
            print(f"# {error}", flush=True)
            return math.inf
        value = cost(figures)
        log.append({"design": design, "cost": value, "figures": figures})
        feed = f" feed {design['feed']:.0f}" if "feed" in design else ""
        print(f"{len(log):4d} cost {value:.4f} ladder {np.round(design['ladder'], 1).tolist()} "
              f"outputs {np.round(design['outputs'], 3).tolist()} branch {design['branch']:.0f}{feed}", flush=True)
        (folder / "log.json").write_text(json.dumps(log, indent=1))
        return value

    folder.mkdir(parents=True, exist_ok=True)
    if args.check:
        function(pack(start))
        for key, value in log[-1]["figures"].items():
            print(f"{key} = {value:.4f}")
        return 0
    best, value = nelder_mead(function, pack(start), args.step, args.evaluations)
    design = unpack(best)
    (folder / "best.json").write_text(json.dumps(design, indent=1))
    print(f"best cost {value:.4f}: {json.dumps(design)}")
    print("ladder pieces (l, b):", [bent(length) for length in design["ladder"]])
    print("branch pieces (l, b):", [bent(design["branch"] / 2)] * 2)
    if "feed" in design:
        print("feed (l, b):", bent(design["feed"]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
