"""The Verilog-A model against the whole oscillator on transistors at the same corner."""
import sys
from pathlib import Path

from shuteye import model, spice
from shuteye.spice import BenchError

# The model is fitted at codes 0, 16 and 31; 8 and 24 check it in between.
CHECK_CODES = (8, 24)


def errors(modelled, measured):
    """Percent error of the model at each code that both hold."""
    codes = sorted(set(modelled) & set(measured))
    if not codes:
        raise BenchError("no code is both modelled and measured")
    result = {}
    for code in codes:
        if not (modelled[code] > 0 and measured[code] > 0):
            raise BenchError(f"code {code}: frequencies must be positive")
        result[code] = 100 * abs(modelled[code] / measured[code] - 1)
    return result


def main():
    folder = Path(spice.environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder, model=True)

    codes = model.FIT_CODES + CHECK_CODES
    values, vref, fitted, ramps = model.parameters(folder, codes)
    measured = {code: 1 / ramp["period_s"] for code, ramp in ramps.items()}
    modelled = model.simulate_model(folder, values, vref, codes)
    found = errors(modelled, measured)

    model.print_parameters(values, vref, fitted)
    for code in codes:
        print(f"# code {code}: transistors {measured[code] / 1e3:.4f} kHz, "
              f"model {modelled[code] / 1e3:.4f} kHz, {found[code]:.3f}%")
    print(f"error_pct = {max(found.values()):.4f}")
    print(f"error_fitted_pct = {max(found[code] for code in model.FIT_CODES):.4f}")
    print(f"error_between_pct = {max(found[code] for code in CHECK_CODES):.4f}")
    print(f"freq_code16_khz = {measured[16] / 1e3:.4f}")
    print(f"transistor_span = {measured[31] / measured[0]:.4f}")
    print(f"model_span = {modelled[31] / modelled[0]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"agree: {error}", file=sys.stderr)
        sys.exit(1)
