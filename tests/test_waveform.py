import numpy as np
import pytest

from shuteye.waveform import crossings, mean_over, period_and_duty, read_wrdata


def square(period, duty, cycles, vdd=3.0, edge=0.2e-6, points=2000, delay=1e-6):
    # Trapezoid pulses, high for duty percent of the period at mid swing
    high = period * duty / 100 - edge
    corners = [(0.0, 0.0)]
    for cycle in range(cycles):
        start = delay + cycle * period
        corners += [(start, 0.0), (start + edge, vdd), (start + edge + high, vdd), (start + 2 * edge + high, 0.0)]
    corners.append((delay + cycles * period, 0.0))
    knots, levels = np.array(corners).T
    time = np.linspace(0.0, knots[-1], cycles * points)
    return time, np.interp(time, knots, levels)


def write_pairs(path, time, *values):
    with open(path, "w") as stream:
        for index, moment in enumerate(time):
            stream.write("".join(f" {moment:.8e}  {value[index]:.8e} " for value in values) + "\n")


# Reading wrdata

def test_read_paired_columns(tmp_path):
    time, value = square(30.5e-6, 40, 3)
    path = tmp_path / "osc.txt"
    write_pairs(path, time, value, 2 * value)
    columns = read_wrdata(path)
    assert len(columns) == 3
    assert np.allclose(columns[0], time, rtol=1e-7)
    assert np.allclose(columns[1], value, rtol=1e-7, atol=1e-12)
    assert np.allclose(columns[2], 2 * value, rtol=1e-7, atol=1e-12)


def test_read_single_scale_with_names(tmp_path):
    path = tmp_path / "osc.txt"
    path.write_text(
        " time            v(out)          i(vdd)         \n"
        " 0.00000000e+00  0.00000000e+00 -5.00000000e-07 \n"
        " 1.00000000e-06  3.00000000e+00 -6.00000000e-07 \n"
        " 2.00000000e-06  0.00000000e+00 -5.00000000e-07 \n"
    )
    time, out, current = read_wrdata(path)
    assert list(time) == [0.0, 1e-6, 2e-6]
    assert list(out) == [0.0, 3.0, 0.0]
    assert list(current) == [-5e-7, -6e-7, -5e-7]


def test_read_one_vector_unpacks(tmp_path):
    path = tmp_path / "osc.txt"
    path.write_text(" 0.0 1.0\n 1.0 2.0\n")
    time, value = read_wrdata(path)
    assert list(value) == [1.0, 2.0]


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n\n",
        " time v(out)\n",
        " 0.0 1.0\n 1.0 x.0\n",
        " 0.0 1.0\n 1.0 2.0 3.0\n",
        " 0.0\n 1.0\n",
        " 0.0 1.0\n 1.0 nan\n",
        " 1.0 1.0\n 0.0 2.0\n",
        "\x00\x01binary\n",
    ],
)
def test_read_rejects_empty_or_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_read_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "missing.txt")


# Crossings

def test_crossings_interpolate_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, 0.0, 1.0])
    assert crossings(time, value, 0.5, "rise") == pytest.approx([0.25, 3.5])
    assert crossings(time, value, 0.5, "fall") == pytest.approx([2.75])
    assert crossings(time, value, 3.0, "rise").size == 0


def test_crossings_in_order_of_time():
    time = np.linspace(0, 1, 1001)
    value = np.sin(2 * np.pi * 3 * time)
    rises = crossings(time, value, 0.0, "rise")
    assert np.all(np.diff(rises) > 0)
    assert rises == pytest.approx([1 / 3, 2 / 3], abs=1e-6)


def test_crossings_touch_gives_rise_then_fall():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 0.0])
    assert crossings(time, value, 1.0, "rise") == pytest.approx([1.0])
    assert crossings(time, value, 1.0, "fall") == pytest.approx([1.0])


def test_crossings_bad_input():
    with pytest.raises(ValueError, match="edge"):
        crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(ValueError, match="same length"):
        crossings([0, 1, 2], [0, 1], 0.5, "rise")


# Period and duty

def test_period_and_duty_of_square_wave():
    time, value = square(30.5e-6, 40, 10)
    period, duty = period_and_duty(time, value, 1.5)
    assert period == pytest.approx(30.5e-6, rel=1e-3)
    assert duty == pytest.approx(40.0, rel=1e-3)


def test_duty_follows_the_high_phase():
    time, value = square(30.5e-6, 40, 10)
    _, inverted = period_and_duty(time, 3.0 - value, 1.5)
    assert inverted == pytest.approx(60.0, rel=1e-3)


def test_whole_periods_from_file(tmp_path):
    time, value = square(30.5e-6, 40, 6)
    path = tmp_path / "osc.txt"
    write_pairs(path, time, value)
    period, duty = period_and_duty(*read_wrdata(path), 1.5, periods=4)
    assert period == pytest.approx(30.5e-6, rel=1e-3)
    assert duty == pytest.approx(40.0, rel=1e-3)


def slow_then_fast(first, second):
    time_a, value_a = square(first, 40, 4, delay=0.0)
    time_b, value_b = square(second, 40, 4, delay=0.0)
    time = np.concatenate((time_a, time_a[-1] + time_b[1:]))
    return time, np.concatenate((value_a, value_b[1:]))


@pytest.mark.parametrize("first, second", [(40e-6, 30e-6), (30e-6, 40e-6)])
def test_last_periods_are_taken(first, second):
    time, value = slow_then_fast(first, second)
    period, _ = period_and_duty(time, value, 1.5, periods=2)
    assert period == pytest.approx(second, rel=1e-3)
    period, _ = period_and_duty(time, value, 1.5, skip_time=4 * first)
    assert period == pytest.approx(second, rel=1e-3)
    period, _ = period_and_duty(time, value, 1.5)
    assert period == pytest.approx((4 * first + 3 * second) / 7, rel=1e-3)


@pytest.mark.parametrize("first, second", [(20, 60), (60, 20)])
def test_duty_is_averaged_over_whole_periods(first, second):
    time_a, value_a = square(30e-6, first, 3, delay=0.0)
    time_b, value_b = square(30e-6, second, 3, delay=0.0)
    time = np.concatenate((time_a, time_a[-1] + time_b[1:]))
    value = np.concatenate((value_a, value_b[1:]))
    _, duty = period_and_duty(time, value, 1.5)
    assert duty == pytest.approx((3 * first + 2 * second) / 5, rel=1e-3)
    _, duty = period_and_duty(time, value, 1.5, periods=2)
    assert duty == pytest.approx(second, rel=1e-3)


def test_too_few_periods():
    time, value = square(30.5e-6, 40, 3)
    assert period_and_duty(time, value, 1.5)[0] == pytest.approx(30.5e-6, rel=1e-3)
    with pytest.raises(ValueError, match="fewer than 2"):
        period_and_duty(time, value, 1.5, skip_time=10e-6)
    with pytest.raises(ValueError, match="fewer than 2"):
        period_and_duty(*square(30.5e-6, 40, 2), 1.5)
    with pytest.raises(ValueError, match="asked for 3"):
        period_and_duty(time, value, 1.5, periods=3)
    with pytest.raises(ValueError, match="fewer than 2"):
        period_and_duty(time, np.zeros_like(time), 1.5)


# Averages

def test_mean_over_linear_ramp():
    time = np.array([0.0, 1.0, 3.0])
    value = np.array([0.0, 1.0, 3.0])
    assert mean_over(time, value, 0.0, 3.0) == pytest.approx(1.5)
    assert mean_over(time, value, 0.5, 2.5) == pytest.approx(1.5)
    assert mean_over(time, value, 1.5, 1.7) == pytest.approx(1.6)


def test_mean_over_square_current():
    time, value = square(30.5e-6, 40, 10, vdd=1e-6)
    assert mean_over(time, value, 1e-6, 1e-6 + 10 * 30.5e-6) == pytest.approx(0.4e-6, rel=1e-3)


@pytest.mark.parametrize("t0, t1", [(1.0, 1.0), (2.0, 1.0), (-1.0, 1.0), (0.0, 4.0)])
def test_mean_over_bad_window(t0, t1):
    with pytest.raises(ValueError):
        mean_over([0.0, 1.0, 3.0], [0.0, 1.0, 3.0], t0, t1)
