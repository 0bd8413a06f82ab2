import pytest

from shuteye.span import figure, span_report


def test_ideal_span_has_no_fixed_delay():
    report = dict(span_report(10.0, 10.0 * 113 / 51))
    assert report["span"] == pytest.approx(113 / 51)
    assert report["fixed_delay_units"] == pytest.approx(0.0, abs=1e-9)


def test_fixed_delay_of_two_units_is_recovered():
    # T(k) proportional to U(k) + 2
    low, high = 1 / (113 + 2), 1 / (51 + 2)
    report = dict(span_report(low, high))
    assert report["span"] == pytest.approx(115 / 53)
    assert report["fixed_delay_units"] == pytest.approx(2.0)


def test_swapped_codes_fail():
    with pytest.raises(ValueError):
        span_report(22.0, 10.0)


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
