import re
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from shuteye import trim
from shuteye.trim import TrimError

ROOT = Path(__file__).resolve().parents[1]


def run_cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "shuteye.trim", *args],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )


# Trim law

def test_units_at_end_and_mid_codes():
    assert [trim.diode_units(code) for code in (0, 15, 16, 31)] == [89, 59, 89, 59]
    assert [trim.output_units(code) for code in (0, 15, 16, 31)] == [28, 28, 43, 43]
    assert trim.diode_units(30) - trim.diode_units(31) == 2
    assert trim.gain(16) == pytest.approx(43 / 89)


def test_steps_and_span():
    steps = [trim.gain(code + 1) / trim.gain(code) - 1 for code in range(31)]
    assert min(steps) > 0
    assert max(steps) == pytest.approx(2 / 59)
    # crossing the MSB stays below the top step of a half
    assert steps[15] == pytest.approx(43 * 59 / (28 * 89) - 1)
    assert steps[15] < steps[14]
    assert trim.gain(31) / trim.gain(0) == pytest.approx(43 * 89 / (28 * 59))
    assert trim.gain(31) / trim.gain(0) > 2.3


def test_frequency_from_count():
    assert trim.frequency(31250, 1024, 1e6) == pytest.approx(32768.0, rel=1e-12)
    assert trim.frequency("31250", "1024", "1e6") == pytest.approx(32768.0, rel=1e-12)


# Known counts

def test_nominal_count_keeps_mid_code():
    assert trim.predict(trim.frequency(31250, 1024, 1e6), 16) == 16


def test_slow_part_at_mid_code():
    # 29.6 kHz needs 43/U with U = 89 * 29600 / 32768 = 80.4 units, and U(20) = 81
    count = trim.count_for(29600.0, 1024, 1e6)
    assert count == 34594
    assert trim.predict(trim.frequency(count, 1024, 1e6), 16) == 20


def test_prediction_from_another_code():
    # the same part counted at code 20 stays there, and at code 0 it is 28/43 as fast
    assert trim.predict(29600.0 * 89 / 81, 20) == 20
    assert trim.predict(29600.0 * 28 / 43, 0) == 20


def test_reach_at_both_ends():
    # from code 16, 59/89 as slow at most and 43/28 as fast
    assert trim.predict(32768.0 * 59 / 89, 16) == 31
    assert trim.predict(32768.0 * 43 / 28, 16) == 0
    assert trim.predict(32768.0 * 59 / 89 * 0.981, 16) == 31
    with pytest.raises(TrimError, match="outside the trim range"):
        trim.predict(32768.0 * 59 / 89 * 0.979, 16)
    with pytest.raises(TrimError, match="outside the trim range"):
        trim.predict(32768.0 * 43 / 28 * 1.021, 16)


def test_msb_crossing_from_both_sides():
    # 1.5% too fast at code 16 needs a gain of 0.4760, nearest U(15) = 59 on 28 units
    assert trim.predict(32768.0 * 1.015, 16) == 15
    assert trim.predict(32768.0 / 1.015, 15) == 16


# Argument order

def test_count_and_periods_are_not_interchangeable():
    assert trim.frequency(1024, 31250, 1e6) == pytest.approx(1e6 * 31250 / 1024)
    assert trim.frequency(1024, 31250, 1e6) != trim.frequency(31250, 1024, 1e6)
    with pytest.raises(TrimError, match="outside the trim range"):
        trim.predict(trim.frequency(1024, 31250, 1e6), 16)


def test_unequal_counts_give_codes_in_order():
    fast = trim.frequency(28000, 1024, 1e6)
    slow = trim.frequency(34594, 1024, 1e6)
    assert fast > trim.TARGET_HZ > slow
    assert trim.predict(fast, 16) < 16 < trim.predict(slow, 16)


def test_frequency_and_code_keywords():
    assert trim.frequency(count=34594, periods=1024, fref=1e6) == pytest.approx(29600.5, abs=0.1)
    assert trim.predict(frequency_hz=29600.0, code=16) == 20
    assert trim.predict(29600.0, 20) != trim.predict(29600.0, 16)


def test_fref_scales_frequency():
    assert trim.frequency(31250, 1024, 2e6) == pytest.approx(2 * 32768.0)
    assert trim.frequency(62500, 1024, 2e6) == pytest.approx(32768.0)


# Bad input

@pytest.mark.parametrize(
    "count, message",
    [
        ("", "empty"),
        ("   ", "empty"),
        (None, "empty"),
        ("31x50", "not an integer"),
        ("0x7a12", "not an integer"),
        ("31250.0", "not an integer"),
        ("31_250", "not an integer"),
        (31250.0, "not an integer"),
        (True, "not an integer"),
        (0, "zero"),
        ("0", "zero"),
        (-31250, "negative"),
        ("-31250", "negative"),
        (65535, "saturated"),
        ("65535", "saturated"),
        (70000, "16-bit"),
    ],
)
def test_bad_count(count, message):
    with pytest.raises(TrimError, match=message):
        trim.frequency(count, 1024, 1e6)


@pytest.mark.parametrize("periods, fref", [(0, 1e6), (-1024, 1e6), (1024, 0), (1024, -1e6), ("", 1e6), (1024, "fast"), (1024, float("nan")), (float("inf"), 1e6)])
def test_bad_periods_or_fref(periods, fref):
    with pytest.raises(TrimError):
        trim.frequency(31250, periods, fref)


@pytest.mark.parametrize("code", [-1, 32, 16.0, "16", True])
def test_bad_code(code):
    with pytest.raises(TrimError, match="trim code"):
        trim.predict(32768.0, code)
    for law in (trim.diode_units, trim.output_units, trim.gain):
        with pytest.raises(TrimError, match="trim code"):
            law(code)


def test_trim_error_is_value_error():
    assert issubclass(TrimError, ValueError)


# Neighbour and closer

def test_neighbour_across_target():
    assert trim.neighbour(32000.0, 20) == 21
    assert trim.neighbour(33500.0, 20) == 19
    assert trim.neighbour(32000.0, 31) is None
    assert trim.neighbour(33500.0, 0) is None
    assert trim.neighbour(33500.0, 31) == 30
    assert trim.neighbour(32000.0, 0) == 1


def test_closer_in_both_orders():
    assert trim.closer([(20, 32300.0), (21, 33600.0)]) == 20
    assert trim.closer([(21, 33600.0), (20, 32300.0)]) == 20
    assert trim.closer([(20, 32000.0), (21, 33300.0)]) == 21
    assert trim.closer([(21, 33300.0), (20, 32000.0)]) == 21


def test_closer_compares_relative_error_and_keeps_first_on_tie():
    below, above = trim.TARGET_HZ * 0.99, trim.TARGET_HZ * 1.01
    assert trim.closer([(5, below), (4, above)]) == 5
    assert trim.closer([(4, above), (5, below)]) == 4
    assert trim.closer([(5, trim.TARGET_HZ * 0.985), (4, trim.TARGET_HZ * 1.0149)]) == 4


def test_closer_rejects_bad_input():
    with pytest.raises(TrimError, match="no measurements"):
        trim.closer([])
    with pytest.raises(TrimError, match="trim code"):
        trim.closer([(32, 32768.0)])
    with pytest.raises(TrimError, match="frequency"):
        trim.closer([(16, 0.0)])


# Kept code

SLOW_PART = (16, 1e6 * 1024 / 34594)


@pytest.mark.parametrize("later, code", [
    ([(20, 32500.0), (21, 33300.0)], 20),
    ([(21, 33300.0), (20, 32500.0)], 20),
    ([(20, 32000.0), (21, 32900.0)], 21),
    ([(21, 32900.0), (20, 32000.0)], 21),
])
def test_kept_in_both_orders(later, code):
    assert trim.predict(SLOW_PART[1], 16) == 20
    assert trim.kept(SLOW_PART, later) == code


def test_kept_at_the_end_of_the_range():
    # slow at code 31 as well, so code 31 has no neighbour to count
    first = (16, 32768.0 * 59 / 89 * 0.99)
    assert trim.kept(first, [(31, 32500.0)]) == 31
    with pytest.raises(TrimError, match="codes 31, not 30, 31"):
        trim.kept(first, [(31, 32500.0), (30, 33500.0)])


@pytest.mark.parametrize("later, message", [
    ([(19, 33300.0), (20, 32500.0)], "codes 20 and 21, not 19, 20"),
    ([(20, 32500.0)], "codes 20 and 21, not 20"),
    ([(21, 33300.0), (22, 34000.0)], "one later count must be at code 20"),
    ([(20, 32500.0), (20, 32500.0)], "one later count must be at code 20"),
    ([], "one later count must be at code 20"),
    ([(20, 0.0), (21, 33300.0)], "frequency"),
    ([(20, 32500.0), (32, 33300.0)], "trim code"),
])
def test_kept_rejects_counts_at_other_codes(later, message):
    with pytest.raises(TrimError, match=message):
        trim.kept(SLOW_PART, later)


def test_kept_rejects_a_part_out_of_range():
    with pytest.raises(TrimError, match="outside the trim range"):
        trim.kept((16, 10000.0), [(31, 15000.0)])


# Tester count

def test_count_for_floors_and_saturates():
    assert trim.count_for(32768.0, 1024, 1e6) == 31250
    assert trim.count_for(32769.0, 1024, 1e6) == 31249
    assert trim.count_for(1e6 * 1024 / 65534, 1024, 1e6) == 65534
    with pytest.raises(TrimError, match="saturates"):
        trim.count_for(1e6 * 1024 / 65535, 1024, 1e6)
    with pytest.raises(TrimError, match="saturates"):
        trim.count_for(10000.0, 1024, 1e6)


def test_count_round_trip():
    for frequency_hz in (21500.0, 29600.0, 32768.0, 43800.0):
        count = trim.count_for(frequency_hz, 1024, 1e6)
        assert trim.frequency(count, 1024, 1e6) == pytest.approx(frequency_hz, rel=1 / count)


# Whole procedure

def test_procedure_finds_best_code_with_fixed_delay():
    # Parts whose half period has a delay that does not scale with the charging current
    rng = np.random.default_rng(7)
    checked = 0
    for scale, delay in zip(rng.uniform(0.72, 1.74, 200), rng.uniform(0.0, 0.02, 200)):
        period = {code: (trim.gain(16) / trim.gain(code) + delay) / (29600.0 * scale * (1 + delay))
                  for code in trim.CODES}

        measured = {}
        for code in trim.CODES:
            try:
                measured[code] = trim.frequency(trim.count_for(1 / period[code], 1024, 1e6), 1024, 1e6)
            except TrimError:
                pass

        best = min(measured, key=lambda code: abs(measured[code] / trim.TARGET_HZ - 1))
        if abs(measured[best] / trim.TARGET_HZ - 1) > trim.MAX_ERROR * 0.9:
            continue

        first = trim.predict(measured[16], 16)
        candidates = [(first, measured[first])]
        other = trim.neighbour(measured[first], first)
        if other is not None:
            candidates.append((other, measured[other]))
        checked += 1
        assert trim.closer(candidates) == best
        assert trim.kept((16, measured[16]), candidates[::-1]) == best
    assert checked > 150


# Command line

def test_cli_nominal():
    result = run_cli("--count", "31250", "--periods", "1024", "--fref", "1e6")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0] == "code = 16"
    assert lines[1].startswith("predicted_hz = 32768")
    assert result.stderr == ""


def test_cli_code_taken_elsewhere():
    result = run_cli("--count", "34594", "--periods", "1024", "--fref", "1e6", "--code", "20")
    assert result.returncode == 0
    assert result.stdout.splitlines()[0] == "code = 24"


@pytest.mark.parametrize(
    "later, code",
    [
        (["--count", "31300", "--code", "20", "--count", "30500", "--code", "21"], 20),
        (["--count", "30500", "--code", "21", "--count", "31300", "--code", "20"], 20),
        (["--count", "31500", "--code", "20", "--count", "31150", "--code", "21"], 21),
        (["--count", "31150", "--code", "21", "--count", "31500", "--code", "20"], 21),
    ],
)
def test_cli_keeps_the_closer_of_two_later_counts(later, code):
    result = run_cli("--count", "34594", "--code", "16", *later, "--periods", "1024", "--fref", "1e6")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0] == f"code = {code}"
    assert lines[1].startswith("measured_hz = ")
    assert result.stderr == ""


FIRST = ["--count", "34594", "--code", "16", "--periods", "1024", "--fref", "1e6"]


@pytest.mark.parametrize(
    "args",
    [
        FIRST + ["--count", "", "--code", "20", "--count", "30500", "--code", "21"],
        FIRST + ["--count", "3l300", "--code", "20", "--count", "30500", "--code", "21"],
        FIRST + ["--count", "65535", "--code", "20", "--count", "30500", "--code", "21"],
        FIRST + ["--count", "31300", "--code", "21", "--count", "30500", "--code", "22"],
        FIRST + ["--count", "31300", "--code", "20", "--count", "30500", "--code", "19"],
        FIRST + ["--count", "31300", "--code", "20"],
        FIRST + ["--count", "31300", "--count", "30500", "--code", "21"],
        FIRST + ["--count", "31300", "--code", "20", "--count", "30500", "--code", "21",
                 "--count", "30000", "--code", "22"],
        ["--count", "34594", "--count", "31300", "--periods", "1024", "--fref", "1e6"],
        ["--count", "", "--periods", "1024", "--fref", "1e6"],
        ["--count", "3125o", "--periods", "1024", "--fref", "1e6"],
        ["--count", "0", "--periods", "1024", "--fref", "1e6"],
        ["--count=-31250", "--periods", "1024", "--fref", "1e6"],
        ["--count", "65535", "--periods", "1024", "--fref", "1e6"],
        ["--count", "1024", "--periods", "31250", "--fref", "1e6"],
        ["--count", "31250", "--periods", "0", "--fref", "1e6"],
        ["--count", "31250", "--periods", "1024", "--fref", "x"],
        ["--count", "31250", "--periods", "1024", "--fref", "1e6", "--code", "32"],
        ["--count", "31250", "--periods", "1024", "--fref", "1e6", "--code", "mid"],
        ["--periods", "1024", "--fref", "1e6"],
        ["--count", "31250", "--periods", "1024", "--fref", "1e6", "--speed", "2"],
    ],
)
def test_cli_bad_input(args):
    result = run_cli(*args)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "Traceback" not in result.stderr


def test_nearest_gives_the_best_code_even_out_of_range():
    # far too slow for the range: the fastest code is still the nearest
    assert trim.nearest(10000.0, 16) == 31
    assert trim.nearest(32768.0, 16) == 16
    with pytest.raises(trim.TrimError):
        trim.predict(10000.0, 16)


# The README's commands

def readme_trim_commands():
    text = (ROOT / "README.md").read_text()
    commands = []
    for snippet in re.findall(r"`([^`\n]+)`", text):
        if snippet.startswith("python -m shuteye.trim "):
            commands.append(shlex.split(snippet)[3:])
        elif snippet.startswith("--count "):
            commands.append(shlex.split(snippet))
    return commands


def test_readme_names_trim_commands():
    assert len(readme_trim_commands()) >= 2


@pytest.mark.parametrize("args", readme_trim_commands(), ids=" ".join)
def test_readme_trim_command_runs(args):
    result = run_cli(*args)
    assert result.returncode == 0, result.stderr
    assert re.match(r"code = \d+\n", result.stdout)


def test_periods_and_fref_default_to_the_test_mode():
    assert run_cli("--count", "31250").stdout == run_cli(
        "--count", "31250", "--periods", "1024", "--fref", "1e6").stdout
