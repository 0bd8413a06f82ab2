"""Trim code from a test-mode count."""

import argparse
import math
import numbers
import re
import sys

TARGET_HZ = 32768.0
CODES = range(32)
MID_CODE = 16
BASE_UNITS = 51
LSB_UNITS = 2
SATURATED_COUNT = 65535
MAX_ERROR = 0.02

_INTEGER = re.compile(r"[+-]?[0-9]+")


class TrimError(ValueError):
    pass


# Input checks

def _code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise TrimError(f"trim code must be an integer, got {code!r}")
    if code not in CODES:
        raise TrimError(f"trim code {code} is outside 0..31")
    return int(code)


def _count(count):
    if count is None:
        raise TrimError("count is empty")
    if isinstance(count, str):
        text = count.strip()
        if not text:
            raise TrimError("count is empty")
        if not _INTEGER.fullmatch(text):
            raise TrimError(f"count {count!r} is not an integer")
        count = int(text)
    elif isinstance(count, bool) or not isinstance(count, numbers.Integral):
        raise TrimError(f"count {count!r} is not an integer")
    count = int(count)
    if count < 0:
        raise TrimError(f"count {count} is negative")
    if count == 0:
        raise TrimError("count is zero")
    if count == SATURATED_COUNT:
        raise TrimError("count is 65535, the saturated value, so there is no valid measurement")
    if count > SATURATED_COUNT:
        raise TrimError(f"count {count} does not fit the 16-bit counter")
    return count


def _positive(name, value):
    if isinstance(value, str):
        text = value.strip()
        if not text:
            raise TrimError(f"{name} is empty")
        try:
            value = float(text)
        except ValueError:
            raise TrimError(f"{name} {text!r} is not a number") from None
    elif isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"{name} {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise TrimError(f"{name} must be positive, got {value:g}")
    return value


def _error(frequency_hz):
    return abs(frequency_hz / TARGET_HZ - 1.0)


# Trim law

def units(code):
    return BASE_UNITS + LSB_UNITS * (CODES[-1] - _code(code))


def frequency(count, periods, fref):
    count = _count(count)
    periods = _positive("periods", periods)
    fref = _positive("fref", fref)
    return fref * periods / count


def predicted_frequency(frequency_hz, code, new_code):
    frequency_hz = _positive("frequency", frequency_hz)
    return frequency_hz * units(code) / units(new_code)


def nearest(frequency_hz, code=MID_CODE):
    """The code whose predicted frequency lies closest to the target, in or out of range."""
    frequency_hz = _positive("frequency", frequency_hz)
    code = _code(code)
    return min(CODES, key=lambda k: _error(predicted_frequency(frequency_hz, code, k)))


def predict(frequency_hz, code=MID_CODE):
    frequency_hz = _positive("frequency", frequency_hz)
    code = _code(code)
    best = nearest(frequency_hz, code)
    error = _error(predicted_frequency(frequency_hz, code, best))
    if error > MAX_ERROR:
        raise TrimError(
            f"{frequency_hz:.1f} Hz at code {code} is outside the trim range "
            f"(best code {best} would be {100 * error:.1f}% off)"
        )
    return best


def neighbour(frequency_hz, code):
    frequency_hz = _positive("frequency", frequency_hz)
    code = _code(code)
    other = code + 1 if frequency_hz < TARGET_HZ else code - 1
    return other if other in CODES else None


def closer(measurements):
    best = None
    for code, frequency_hz in measurements:
        code = _code(code)
        error = _error(_positive("frequency", frequency_hz))
        # Strictly smaller only, so a tie keeps the code measured first
        if best is None or error < best[1]:
            best = (code, error)
    if best is None:
        raise TrimError("no measurements to compare")
    return best[0]


def count_for(frequency_hz, periods, fref):
    frequency_hz = _positive("frequency", frequency_hz)
    periods = _positive("periods", periods)
    fref = _positive("fref", fref)

    # Round before the floor so that float noise cannot drop an exact count by one
    count = math.floor(round(fref * periods / frequency_hz, 6))
    if count >= SATURATED_COUNT:
        raise TrimError(f"{frequency_hz:g} Hz saturates the counter over {periods:g} periods")
    if count == 0:
        raise TrimError(f"{frequency_hz:g} Hz gives a zero count over {periods:g} periods")
    return count


# Command line

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def main(argv=None):
    parser = _Parser(prog="shuteye.trim", description="Turn a test-mode count into a trim code.")
    parser.add_argument("--count", required=True, help="tester clock edges counted over the gate")
    parser.add_argument("--periods", required=True, help="oscillator periods in the gate (1024)")
    parser.add_argument("--fref", required=True, help="tester clock frequency in Hz (1e6)")
    parser.add_argument("--code", default=str(MID_CODE), help="trim code during the count")
    args = parser.parse_args(argv)

    try:
        if not _INTEGER.fullmatch(args.code.strip()):
            raise TrimError(f"trim code {args.code!r} is not an integer")
        code = _code(int(args.code))
        measured = frequency(args.count, args.periods, args.fref)
        best = predict(measured, code)
    except TrimError as error:
        print(f"shuteye.trim: {error}", file=sys.stderr)
        return 1

    print(f"code = {best}")
    print(f"predicted_hz = {predicted_frequency(measured, code, best):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
