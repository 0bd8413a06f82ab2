"""Logic bench: the test-mode RTL in Icarus around a clock set by the trim code."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from shuteye import model, spice, trim

RTL = "rtl/shuteye_testmode.sv"
BENCH = "benches/testmode_tb.sv"
TOP = "testmode_tb"

PERIODS = 1024
FREF_HZ = 1e6
SEED = 7
TIMEOUT_S = 600

# Past the ends of the range by the widest spread of f(16) over the corners
# in the same run (26.59 kHz at ff_wcs and 39.87 kHz at ss_bcs)
SLOW_SPREAD = 26.59 / 32.13
FAST_SPREAD = 39.87 / 32.13

# 1024 periods take 85 ms, past the 65.5 ms that 16 bits of tck can count
STALL_HZ = 12000.0

_CHECK = re.compile(r"^check (pass|FAIL) (\w+) (.*)$")
_COUNT = re.compile(r"^count (\w+) code (-?\d+) value (\d+) expected ([0-9.]+)$")
_DONE = re.compile(r"^done checks (\d+) failures (\d+) time_ms ([0-9.]+)$")


class BenchError(RuntimeError):
    pass


def clock_table(folder):
    """Clock frequency in Hz at each trim code 0..31, from the oscillator model at its defaults."""
    try:
        return model.default_table(folder)
    except spice.BenchError as error:
        raise BenchError(f"model: {error}") from None


def run_folder(argv, description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no run folder: give one or run this through signoff")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def stdcell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    models = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    files = [models / "sg13g2_udp.v", models / "sg13g2_stdcell.v"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"no {path}")
    return [str(path) for path in files]


def source(name):
    path = Path.cwd() / name
    if not path.is_file():
        raise BenchError(f"no {name} under {Path.cwd()}; run from the project root")
    return str(path)


def tool(folder, name, command):
    """Run one tool in the folder, keep its output in NAME.log and return it."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran past {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(" ".join(command) + "\n\n" + output)
    if result.returncode != 0:
        raise BenchError(f"{name} exited with {result.returncode} (see {folder / name}.log)")
    return result.stdout


def compile_bench(folder, name, top, files):
    image = folder / f"{name}.vvp"
    tool(folder, f"{name}_compile", ["iverilog", "-g2012", "-o", str(image), "-s", top, *files])
    return image


def parse(text):
    """The bench's checks, counts and closing line; any other line is an error."""
    checks, counts, done = [], {}, None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if done is not None:
            raise BenchError(f"line after the closing line: {line!r}")
        if match := _CHECK.match(line):
            checks.append((match.group(2), match.group(1) == "pass", match.group(3)))
        elif match := _COUNT.match(line):
            counts[match.group(1)] = (int(match.group(2)), int(match.group(3)), float(match.group(4)))
        elif match := _DONE.match(line):
            done = (int(match.group(1)), int(match.group(2)), float(match.group(3)))
        else:
            raise BenchError(f"unparsed line: {line!r}")
    if done is None:
        raise BenchError("the bench printed no closing line")
    failed = sum(1 for _, ok, _ in checks if not ok)
    if done[:2] != (len(checks), failed):
        raise BenchError(f"the closing line says {done[0]} checks and {done[1]} failures, "
                         f"the bench printed {len(checks)} and {failed}")
    return checks, counts, done[2]


def measured(count):
    return trim.frequency(count, PERIODS, FREF_HZ)


def plan(table):
    """Codes of the three trim counts, decided from the table as a tester would."""
    first = trim.count_for(table[trim.MID_CODE], PERIODS, FREF_HZ)
    second = trim.predict(measured(first), trim.MID_CODE)
    third = trim.neighbour(measured(trim.count_for(table[second], PERIODS, FREF_HZ)), second)
    if third is None:
        raise BenchError(f"code {second} has no neighbour across {trim.TARGET_HZ:.0f} Hz")
    return second, third


def procedure_checks(table, counts, second, third):
    """shuteye.trim on the counts that the logic sent, as the drift bench uses it; returns checks and kept code."""
    names = (("trim_first", trim.MID_CODE), ("trim_second", second), ("trim_third", third))
    for name, code in names:
        if name not in counts or counts[name][0] != code:
            return [(f"{name}_present", False, f"no count at code {code}")], None

    # A count that trim rejects is a failed check, not a crash of the bench
    try:
        first_hz, second_hz, third_hz = (measured(counts[name][1]) for name, _ in names)
        predicted = trim.predict(first_hz, trim.MID_CODE)
        other = trim.neighbour(second_hz, second)
        kept = trim.closer([(second, second_hz), (third, third_hz)])
    except trim.TrimError as error:
        return [("trim_procedure", False, str(error))], None

    best = min(trim.CODES, key=lambda code: abs(table[code] / trim.TARGET_HZ - 1))
    return [
        ("trim_predict", predicted == second, f"code {predicted}, counted at {second}"),
        ("trim_neighbour", other == third, f"code {other}, counted at {third}"),
        ("trim_kept", kept == best, f"kept code {kept}, closest in the table {best}"),
    ], kept


def main(argv=None):
    folder = run_folder(argv, "Self-checking logic bench of the test-mode RTL.")
    table = clock_table(folder)
    if len(table) != len(trim.CODES) or not all(frequency > 0 for frequency in table):
        raise BenchError("the clock table needs 32 positive frequencies")
    (folder / "clock_table.txt").write_text("".join(f"{frequency!r}\n" for frequency in table))
    second, third = plan(table)

    image = compile_bench(folder, "logic", TOP, [source(BENCH), source(RTL), *stdcell_models()])
    output = tool(folder, "logic", [
        "vvp", "-n", str(image),
        "+table=clock_table.txt", f"+second={second}", f"+third={third}",
        f"+slow={table[0] * SLOW_SPREAD!r}", f"+fast={table[31] * FAST_SPREAD!r}",
        f"+stall={STALL_HZ!r}", f"+seed={SEED}",
    ])
    checks, counts, time_ms = parse(output)

    procedure, kept = procedure_checks(table, counts, second, third)
    checks += procedure

    for name, ok, detail in checks:
        if not ok:
            print(f"# failed {name}: {detail}")
    print(f"# trim counts at codes {trim.MID_CODE}, {second} and {third}")
    print(f"failures = {sum(1 for _, ok, _ in checks if not ok)}")
    print(f"checks = {len(checks)}")
    if kept is not None:
        print(f"kept_code = {kept}")
    if "nominal" in counts:
        print(f"nominal_count = {counts['nominal'][1]}")
    print(f"simulated_ms = {time_ms:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, trim.TrimError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
