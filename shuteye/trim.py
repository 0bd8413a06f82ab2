"""Trim code from a test-mode count."""

import argparse
import math
import numbers
import re
import sys

TARGET_HZ = 32768.0
CODES = range(32)
MID_CODE = 16
MSB_CODE = 16
BASE_UNITS = 59
LSB_UNITS = 2
LOW_OUTPUT_UNITS = 28
HIGH_OUTPUT_UNITS = 43
SATURATED_COUNT = 65535
TEST_MODE_PERIODS = 1024
TEST_MODE_FREF = 1e6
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

# trim0..trim3 take groups off the diode side, trim4 adds units to each output.
def diode_units(code):
    low_bits = _code(code) % MSB_CODE
    return BASE_UNITS + LSB_UNITS * (MSB_CODE - 1 - low_bits)


def output_units(code):
    return HIGH_OUTPUT_UNITS if _code(code) >= MSB_CODE else LOW_OUTPUT_UNITS


def gain(code):
    """Charging current over the reference current; the frequency follows it."""
    return output_units(code) / diode_units(code)


def frequency(count, periods, fref):
    count = _count(count)
    periods = _positive("periods", periods)
    fref = _positive("fref", fref)
    return fref * periods / count


def predicted_frequency(frequency_hz, code, new_code):
    frequency_hz = _positive("frequency", frequency_hz)
    return frequency_hz * gain(new_code) / gain(code)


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


def kept(first, later):
    """The code the procedure keeps.

    first is the (code, frequency) of the opening count. later holds the counts
    at the code it predicts and at that code's neighbour, in either order.
    """
    first_code, first_hz = first
    predicted = predict(first_hz, first_code)
    later = [(_code(code), _positive("frequency", frequency_hz)) for code, frequency_hz in later]
    at_predicted = [frequency_hz for code, frequency_hz in later if code == predicted]
    if len(at_predicted) != 1:
        raise TrimError(f"the count at code {first_code} predicts code {predicted}, "
                        f"so exactly one later count must be at code {predicted}")
    other = neighbour(at_predicted[0], predicted)
    expected = [predicted] if other is None else sorted((predicted, other))
    codes = sorted(code for code, _ in later)
    if codes != expected:
        wanted = " and ".join(str(code) for code in expected)
        taken = ", ".join(str(code) for code in codes)
        raise TrimError(f"later counts must be at codes {wanted}, not {taken}")
    return closer(later)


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
    parser = _Parser(prog="shuteye.trim", description="Turn test-mode counts into a trim code.")
    parser.add_argument("--count", action="append", required=True,
                        help="tester clock edges counted over the gate; give it again for the "
                             "counts at the predicted code and at its neighbour")
    parser.add_argument("--periods", default=str(TEST_MODE_PERIODS),
                        help=f"oscillator periods in the gate (default {TEST_MODE_PERIODS}, as the test mode)")
    parser.add_argument("--fref", default=f"{TEST_MODE_FREF:g}",
                        help=f"tester clock frequency in Hz (default {TEST_MODE_FREF:g}, as the test mode)")
    parser.add_argument("--code", action="append",
                        help=f"trim code during each count, in the order of the counts "
                             f"(default {MID_CODE} for a single count)")
    args = parser.parse_args(argv)

    try:
        texts = args.code
        if texts is None and len(args.count) == 1:
            texts = [str(MID_CODE)]
        if texts is None or len(texts) != len(args.count):
            raise TrimError("give one --code for each --count")
        if len(args.count) > 3:
            raise TrimError("the procedure takes at most three counts")
        codes = []
        for text in texts:
            if not _INTEGER.fullmatch(text.strip()):
                raise TrimError(f"trim code {text!r} is not an integer")
            codes.append(_code(int(text)))
        measured = [frequency(count, args.periods, args.fref) for count in args.count]

        if len(measured) == 1:
            best = predict(measured[0], codes[0])
            result = ("predicted_hz", predicted_frequency(measured[0], codes[0], best))
        else:
            later = list(zip(codes[1:], measured[1:]))
            best = kept((codes[0], measured[0]), later)
            result = ("measured_hz", dict(later)[best])
    except TrimError as error:
        print(f"shuteye.trim: {error}", file=sys.stderr)
        return 1

    print(f"code = {best}")
    print(f"{result[0]} = {result[1]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
