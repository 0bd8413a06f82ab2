"""Trim at 3.0 V and 27 C with the product procedure, then sweep supply and temperature."""
import concurrent.futures
import glob
import os
import re
import subprocess
import sys
from pathlib import Path

from shuteye import trim

PERIODS = 1024
FREF_HZ = 1e6
TRIM_VDD = 3.0
TRIM_TEMP = 27.0
SUPPLIES = (2.2, 3.0, 3.6)
TEMPERATURES = (-20.0, 0.0, 27.0, 50.0, 70.0)
JOBS = 3

# The tran line of benches/osc.sp, which the step retries below edit
OSC_TRAN = "tran 100n 0.55m 0 1u"

# A run that stops on a failed operating point or 'timestep too small' is
# repeated with other Newton and time-step settings. Each attempt simulates
# the same circuit, so any attempt that finishes is valid.
RETRIES = (
    ("", ""),
    (".option noopiter", ""),
    ("", "tran 100n 0.55m 0 50n"),
    (".option noopiter", "tran 100n 0.55m 0 50n"),
)

_FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class BenchError(RuntimeError):
    pass


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def _spiceinit(folder):
    # ngspice reads .spiceinit from the folder it runs in
    models = sorted(glob.glob(os.path.join(_environment("PDK_ROOT"),
                                           "ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi")))
    if not models:
        raise BenchError("no OSDI models under PDK_ROOT")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def _header():
    # keep the corner's models and options, set supply and temperature per run
    kept = []
    for line in Path(_environment("SIGNOFF_HEADER")).read_text().splitlines():
        word = line.split()[:2]
        if word and word[0].lower() == ".temp":
            continue
        if len(word) == 2 and word[0].lower() == ".param" and word[1].split("=")[0] in ("vdd", "vddl"):
            continue
        kept.append(line)
    return "\n".join(kept)


def _body(root):
    lines = (root / "benches/osc.sp").read_text().splitlines()[1:]
    body = []
    for line in lines:
        text = line.strip().lower()
        if text.startswith(".include") or text.startswith(".param code") or text == ".end":
            continue
        body.append(line)
    text = "\n".join(body)
    if OSC_TRAN not in text:
        raise BenchError(f"benches/osc.sp has no '{OSC_TRAN}'")
    return text


def _run(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=1800)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = _FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    if result.returncode != 0 or "freq_khz" not in figures:
        return None
    frequency = float(figures["freq_khz"]) * 1e3
    if not frequency > 0:
        raise BenchError(f"{name}: frequency {figures['freq_khz']} kHz")
    return frequency


def simulate(folder, code, vdd, temp):
    """Frequency in Hz of the whole oscillator at one code, supply and temperature."""
    root = Path.cwd()
    name = f"osc_c{code}_v{vdd:.2f}_t{temp:+.0f}"
    stdcells = os.path.join(_environment("PDK_ROOT"),
                            "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    vddl = float(_environment("SIGNOFF_VDDL"))
    body = _body(root)
    for attempt, (option, step) in enumerate(RETRIES):
        deck = "\n".join([
            f"shuteye-clock drift run {name}",
            _header(),
            option,
            f".include {_environment('SIGNOFF_NETLIST')}",
            f".include {stdcells}",
            f".include {root / 'circuits/shuteye_osc.spice'}",
            f".temp {temp}",
            f".param vdd={vdd} vddl={vddl} code={code}",
            body.replace(OSC_TRAN, step) if step else body,
            ".end",
            "",
        ])
        tag = name if attempt == 0 else f"{name}_retry{attempt}"
        frequency = _run(folder, tag, deck)
        if frequency is not None:
            if attempt:
                print(f"# {name}: finished on retry {attempt}", flush=True)
            return frequency
    raise BenchError(f"{name}: no frequency after {len(RETRIES)} attempts (see {name}*.log)")


def procedure(run):
    """The product's trim procedure on a simulated part; returns (code, frequency)."""
    first = run(trim.MID_CODE)
    count = trim.count_for(first, PERIODS, FREF_HZ)
    measured = trim.frequency(count, PERIODS, FREF_HZ)
    try:
        code = trim.predict(measured, trim.MID_CODE)
    except trim.TrimError as error:
        # out of range: carry on at the nearest code so that the row shows the miss
        print(f"note: {error}", file=sys.stderr)
        code = trim.nearest(measured, trim.MID_CODE)
    results = {trim.MID_CODE: first}
    if code not in results:
        results[code] = run(code)
    other = trim.neighbour(results[code], code)
    if other is not None and other not in results:
        results[other] = run(other)
    counted = [(k, trim.frequency(trim.count_for(f, PERIODS, FREF_HZ), PERIODS, FREF_HZ))
               for k, f in results.items() if k in (code, other)]
    kept = trim.closer(counted)
    return kept, results[kept]


def main():
    folder = Path(_environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)

    kept, trimmed = procedure(lambda code: simulate(folder, code, TRIM_VDD, TRIM_TEMP))
    error = 100 * abs(trimmed / trim.TARGET_HZ - 1)

    points = [(v, t) for t in TEMPERATURES for v in SUPPLIES if (v, t) != (TRIM_VDD, TRIM_TEMP)]
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        frequencies = list(pool.map(lambda p: simulate(folder, kept, *p), points))

    worst = 0.0
    for (vdd, temp), frequency in zip(points, frequencies):
        change = 100 * (frequency / trimmed - 1)
        print(f"# code {kept}, {vdd:.1f} V, {temp:+.0f} C: {frequency / 1e3:.4f} kHz ({change:+.2f}%)")
        worst = max(worst, abs(change))

    print(f"trim_code = {kept}")
    print(f"trimmed_khz = {trimmed / 1e3:.4f}")
    print(f"trim_error_pct = {error:.4f}")
    print(f"drift_pct = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim.TrimError, subprocess.TimeoutExpired, OSError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
