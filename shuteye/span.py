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
    """Span, its ideal value and the delay that does not scale, in U(k) units."""
    if not (low_khz > 0 and high_khz > 0):
        raise ValueError("frequencies must be positive")
    if high_khz <= low_khz:
        raise ValueError("code 31 must run faster than code 0")
    low_units = trim.units(LOW_CODE)
    high_units = trim.units(HIGH_CODE)
    span = high_khz / low_khz
    # T(k) = a (U(k) + d): solve for d, the fixed part in units of U
    fixed_units = (low_units - span * high_units) / (span - 1)
    return [
        ("freq_code0_khz", low_khz),
        ("freq_code31_khz", high_khz),
        ("span", span),
        ("span_ideal", low_units / high_units),
        ("fixed_delay_units", fixed_units),
    ]
