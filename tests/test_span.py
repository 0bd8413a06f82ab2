import subprocess
import sys
from pathlib import Path

import pytest

from shuteye import trim
from shuteye.span import figure, msb_step, span_report

ROOT = Path(__file__).resolve().parents[1]
IDEAL_SPAN = 43 * 89 / (28 * 59)


def frequencies(delay):
    """Frequencies of a part whose period is U(k)/N(k) plus a fixed delay."""
    return {code: 1 / (1 / trim.gain(code) + delay) for code in trim.CODES}


def test_ideal_span_has_no_fixed_delay():
    report = dict(span_report(10.0, 10.0 * IDEAL_SPAN))
    assert report["span"] == pytest.approx(IDEAL_SPAN)
    assert report["span_ideal"] == pytest.approx(IDEAL_SPAN)
    assert report["fixed_delay_units"] == pytest.approx(0.0, abs=1e-9)
    assert report["fixed_delay_mid_pct"] == pytest.approx(0.0, abs=1e-7)


def test_known_fixed_delay_is_recovered():
    # 0.1 of U/N is 4.6% of the period at code 16, where U/N = 89/43
    part = frequencies(0.1)
    report = dict(span_report(part[0], part[31]))
    assert report["span"] == pytest.approx((89 / 28 + 0.1) / (59 / 43 + 0.1))
    assert report["span"] < IDEAL_SPAN
    assert report["fixed_delay_units"] == pytest.approx(0.1)
    assert report["fixed_delay_mid_pct"] == pytest.approx(100 * 0.1 / (89 / 43 + 0.1))


def test_swapped_codes_fail():
    with pytest.raises(ValueError):
        span_report(22.0, 10.0)


def test_msb_step():
    part = frequencies(0.0)
    report = dict(msb_step(part[15], part[16]))
    assert report["step_msb_pct"] == pytest.approx(100 * (43 * 59 / (28 * 89) - 1))
    assert report["step_msb_pct"] == pytest.approx(report["step_msb_ideal_pct"])
    # a fall across the MSB shows as a negative step
    assert dict(msb_step(part[16], part[15]))["step_msb_pct"] < 0
    with pytest.raises(ValueError):
        msb_step(0.0, 33.0)


def test_figure_takes_the_last_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("freq_khz = 1.5\nother = 2\nfreq_khz = 29.449\n")
    assert figure(log, "freq_khz") == pytest.approx(29.449)


@pytest.mark.parametrize("text", ["", "freq_khz = \n", "freq_khz = abc\n", "freq_khz = 0\n"])
def test_figure_missing_or_garbled_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        figure(log, "freq_khz")


# Script on a signoff run folder

def run_script(folder):
    return subprocess.run(
        [sys.executable, str(ROOT / "scripts/span.py"), str(folder)],
        capture_output=True, text=True, check=False,
    )


def write_runs(folder, part, codes):
    for code in codes:
        run = folder / f"tt_code_{code}.0"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"freq_khz = {32.768 * part[code] / part[16]:.6f}\n")


def test_script_reads_the_run_folder(tmp_path):
    write_runs(tmp_path, frequencies(0.05), (0, 31))
    result = run_script(tmp_path)
    assert result.returncode == 0
    report = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(report["fixed_delay_units"]) == pytest.approx(0.05, rel=1e-3)
    assert "step_msb_pct" not in report


def test_script_adds_the_msb_step(tmp_path):
    write_runs(tmp_path, frequencies(0.0), (0, 15, 16, 31))
    result = run_script(tmp_path)
    assert result.returncode == 0
    report = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(report["step_msb_pct"]) == pytest.approx(1.8058, abs=1e-3)


def test_script_refuses_a_file(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n")
    result = run_script(values)
    assert result.returncode == 2
    assert "not a run folder" in result.stderr


def test_script_fails_on_a_missing_run(tmp_path):
    write_runs(tmp_path, frequencies(0.0), (0,))
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
