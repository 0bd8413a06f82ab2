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
    assert [trim.units(code) for code in (0, 16, 31)] == [113, 81, 51]
    assert trim.units(30) - trim.units(31) == 2


def test_frequency_from_count():
    assert trim.frequency(31250, 1024, 1e6) == pytest.approx(32768.0, rel=1e-12)
    assert trim.frequency("31250", "1024", "1e6") == pytest.approx(32768.0, rel=1e-12)


# Known counts

def test_nominal_count_keeps_mid_code():
    assert trim.predict(trim.frequency(31250, 1024, 1e6), 16) == 16


def test_slow_part_at_mid_code():
    # 29.6 kHz needs U = 81 * 29600 / 32768 = 73.2 units, and U(20) = 73
    count = trim.count_for(29600.0, 1024, 1e6)
    assert count == 34594
    assert trim.predict(trim.frequency(count, 1024, 1e6), 16) == 20


def test_prediction_from_another_code():
    # the same part counted at code 20 stays there, and at code 0 it is 81/113 as fast
    assert trim.predict(29600.0 * 81 / 73, 20) == 20
    assert trim.predict(29600.0 * 81 / 113, 0) == 20


def test_reach_at_both_ends():
    assert trim.predict(32768.0 * 51 / 81, 16) == 31
    assert trim.predict(32768.0 * 113 / 81, 16) == 0
    assert trim.predict(32768.0 * 51 / 81 * 0.981, 16) == 31
    with pytest.raises(TrimError, match="outside the trim range"):
        trim.predict(32768.0 * 51 / 81 * 0.979, 16)
    with pytest.raises(TrimError, match="outside the trim range"):
        trim.predict(32768.0 * 113 / 81 * 1.021, 16)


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
    with pytest.raises(TrimError, match="trim code"):
        trim.units(code)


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
    for scale, delay in zip(rng.uniform(0.73, 1.48, 200), rng.uniform(0.0, 0.02, 200)):
        period = {code: (trim.units(code) / 81 + delay) / (29600.0 * scale * (1 + delay)) for code in trim.CODES}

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
    "args",
    [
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
