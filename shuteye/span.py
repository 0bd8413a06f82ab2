"""Trim span of the whole oscillator from its frequencies at codes 0 and 31."""

import re

from shuteye import trim

LOW_CODE = 0
HIGH_CODE = 31


def figure(path, name):
    """The last 'name = number' line of an ngspice log."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    value = None
    with open(path) as log:
        for line in log:
            match = pattern.match(line.strip())
            if match:
                value = match.group(1)
    if value is None:
        raise ValueError(f"{path}: no '{name} = ...' line")
    try:
        number = float(value)
    except ValueError:
        raise ValueError(f"{path}: '{name} = {value}' is not a number") from None
    if not number > 0:
        raise ValueError(f"{path}: {name} is {value}")
    return number


def span_report(low_khz, high_khz):
    """Span, its ideal value and the delay that does not scale, in units of the law."""
    if not (low_khz > 0 and high_khz > 0):
        raise ValueError("frequencies must be positive")
    if high_khz <= low_khz:
        raise ValueError("code 31 must run faster than code 0")
    low_period = 1 / trim.gain(LOW_CODE)
    high_period = 1 / trim.gain(HIGH_CODE)
    mid_period = 1 / trim.gain(trim.MID_CODE)
    span = high_khz / low_khz

    # T(k) = a (U(k)/N(k) + d): solve for d, the fixed part in units of U/N
    fixed_units = (low_period - span * high_period) / (span - 1)
    return [
        ("freq_code0_khz", low_khz),
        ("freq_code31_khz", high_khz),
        ("span", span),
        ("span_ideal", low_period / high_period),
        ("fixed_delay_units", fixed_units),
        ("fixed_delay_mid_pct", 100 * fixed_units / (mid_period + fixed_units)),
    ]


def msb_step(below_khz, above_khz):
    """Step from code 15 to 16 relative to the lower of the two, and its ideal value, in %."""
    if not (below_khz > 0 and above_khz > 0):
        raise ValueError("frequencies must be positive")
    step = 100 * (above_khz - below_khz) / min(below_khz, above_khz)
    ideal = 100 * (trim.gain(trim.MSB_CODE) / trim.gain(trim.MSB_CODE - 1) - 1)
    return [
        ("freq_code15_khz", below_khz),
        ("freq_code16_khz", above_khz),
        ("step_msb_pct", step),
        ("step_msb_ideal_pct", ideal),
    ]
