"""The oscillator's Verilog-A model, with parameters from block runs at one corner and sample."""
import concurrent.futures
import csv
import re
import sys
from pathlib import Path

from shuteye import spice, trim
from shuteye.spice import BenchError

MODEL_SOURCE = Path(__file__).resolve().parents[1] / "model/shuteye_osc.va"
_DEFAULT = re.compile(r"parameter real (\w+) = ([-+0-9.eE]+)")
DEFAULT_VDD, DEFAULT_VDDL, DEFAULT_VREF = 3.0, 1.2, 0.6

CODES = range(32)
FIT_CODES = (0, 16, 31)
HELD_OUTPUT_V = 0.3
RAMP_LOW_V = 0.15
RAMP_HIGH_V = 0.45
RAMP_PERIODS = 1
MODEL_PERIODS = 4
JOBS = 3

# A ramp run measures one period, which holds one ramp of each capacitor,
# from the first rising edge after 0.02 ms, where the period is already
# final within 0.003% (design notes, Shorter runs). It stops 0.02 ms plus
# two periods after its start, the period taken long from the DC current.
# The largest ramp capacitance of the corners
# is about 1.17 pF and the largest delay charge (td Ich) about 49 fC, at ff
# with wcs passives; each gets 10 to 20% more.
SETTLE_S = 0.02e-3
LONG_CAPACITANCE = 1.3e-12
LONG_DELAY_CHARGE = 60e-15


# Figures of a trim table

def table_figures(frequencies):
    """best_error_pct, best_code, step_max_pct and span of 32 frequencies in Hz."""
    frequencies = [float(value) for value in frequencies]
    if len(frequencies) != len(CODES):
        raise BenchError(f"a trim table has {len(CODES)} codes, got {len(frequencies)}")
    if not all(value > 0 for value in frequencies):
        raise BenchError("a trim table holds positive frequencies only")
    errors = [100 * abs(value / trim.TARGET_HZ - 1) for value in frequencies]
    best = min(CODES, key=lambda code: errors[code])
    steps = [100 * abs(high - low) / min(high, low)
             for low, high in zip(frequencies, frequencies[1:])]
    return {
        "best_error_pct": errors[best],
        "best_code": best,
        "step_max_pct": max(steps),
        "span": max(frequencies) / min(frequencies),
    }


# Parameters from the transistor runs

def delay_fit(points):
    """Least-squares td = td_fixed + td_charge / ich over (ich, td) points."""
    points = [(float(current), float(delay)) for current, delay in points]
    if len(points) < 2:
        raise BenchError("the delay fit needs two codes or more")
    if not all(current > 0 for current, _ in points):
        raise BenchError("charging currents must be positive")
    inverse = [1 / current for current, _ in points]
    delays = [delay for _, delay in points]
    mean_x = sum(inverse) / len(inverse)
    mean_y = sum(delays) / len(delays)
    spread = sum((x - mean_x) ** 2 for x in inverse)
    if spread == 0:
        raise BenchError("the delay fit needs codes with different currents")
    charge = sum((x - mean_x) * (y - mean_y) for x, y in zip(inverse, delays)) / spread
    return mean_y - charge * mean_x, charge


def ramp_parameters(current_a, current_b, ramp, vref):
    """Effective capacitance and full delay of one transistor run.

    ramp holds period_s and the times of each ramp from RAMP_LOW_V to RAMP_HIGH_V.
    The half period is the ramp's time to vref at its measured slope plus the
    delay, so whatever the ramp does at its start is part of the delay.
    """
    rise = RAMP_HIGH_V - RAMP_LOW_V
    slope_a = rise / ramp["ramp_a_s"]
    slope_b = rise / ramp["ramp_b_s"]
    if not (slope_a > 0 and slope_b > 0 and ramp["period_s"] > 0):
        raise BenchError(f"ramp run out of order: {ramp}")
    capacitance = (current_a / slope_a + current_b / slope_b) / 2
    delay = ramp["period_s"] / 2 - vref * (1 / slope_a + 1 / slope_b) / 2
    return capacitance, delay


def harmonic(current_a, current_b):
    """One current for both ramps that gives the same period."""
    return 2 / (1 / current_a + 1 / current_b)


# Transistor runs

def _trim_sources():
    lines = []
    for bit in range(5):
        lines.append(f"vt{bit} t{bit}_src 0 0")
        lines.append(f"rt{bit} t{bit}_src trim{bit} 10k")
    return lines


def charging_currents(folder):
    """Both charging outputs at every code, held at mid-ramp, in A."""
    vdd = float(spice.environment("SIGNOFF_VDD"))
    lines = [
        "shuteye-clock charging currents for the model",
        spice.header(),
        f".include {spice.environment('SIGNOFF_NETLIST')}",
        "vdd vdd 0 {vdd}",
        "ren vdd en 10k",
        *_trim_sources(),
        "xcore vdd 0 en trim0 trim1 trim2 trim3 trim4 vbp vbc vbcm icha ichb shuteye_core",
        f"vha icha 0 {HELD_OUTPUT_V}",
        f"vhb ichb 0 {HELD_OUTPUT_V}",
        ".control",
    ]
    for code in CODES:
        for bit in range(5):
            lines.append(f"alter vt{bit} dc = {vdd * ((code >> bit) & 1)}")
        lines += ["op",
                  f"let ia = i(vha)",
                  f"let ib = i(vhb)",
                  f'echo "ich_a_{code} = $&ia"',
                  f'echo "ich_b_{code} = $&ib"',
                  "destroy all"]
    lines += [".endc", ".end", ""]
    found = spice.run(folder, "currents", "\n".join(lines))
    if found is None:
        raise BenchError("currents: ngspice failed (see currents.log)")
    currents = []
    for code in CODES:
        pair = tuple(spice.number(found, f"ich_{side}_{code}", "currents") for side in "ab")
        if not all(value > 0 for value in pair):
            raise BenchError(f"currents: code {code} gives {pair}")
        currents.append(pair)
    return currents


_RAMP_CONTROL = f"""
.save v(xosc.icha) v(xosc.ichb) v(xosc.vref_filtered)
.control
tran 100n {{stop}} 0 {{step}}
let half = v(vddl)[0]/2
meas tran t_first when v(clk)=$&half rise=1 td={SETTLE_S}
meas tran t_last when v(clk)=$&half rise={RAMP_PERIODS + 1} td={SETTLE_S}
meas tran a_low when v(xosc.icha)={RAMP_LOW_V} rise=1 td=$&t_first
meas tran a_high when v(xosc.icha)={RAMP_HIGH_V} rise=1 td=$&t_first
meas tran b_low when v(xosc.ichb)={RAMP_LOW_V} rise=1 td=$&t_first
meas tran b_high when v(xosc.ichb)={RAMP_HIGH_V} rise=1 td=$&t_first
meas tran vref_avg avg v(xosc.vref_filtered) from=$&t_first to=$&t_last
let period = (t_last - t_first)/{RAMP_PERIODS}
let ramp_a = a_high - a_low
let ramp_b = b_high - b_low
echo "period_s = $&period"
echo "ramp_a_s = $&ramp_a"
echo "ramp_b_s = $&ramp_b"
echo "vref_v = $&vref_avg"
.endc
"""


def ramp_stop(current):
    long_period = 2 * (LONG_CAPACITANCE * 0.6 + LONG_DELAY_CHARGE) / current
    return SETTLE_S + (RAMP_PERIODS + 1) * long_period


def ramp_run(folder, code, current):
    """Period, ramp times and vref of the whole oscillator on transistors at one code."""
    circuit = spice.osc_circuit()

    def deck(step):
        return "\n".join([
            f"shuteye-clock ramp run at code {code}",
            spice.header(),
            *spice.osc_includes(),
            f".param code={code}",
            circuit,
            _RAMP_CONTROL.replace("{stop}", f"{ramp_stop(current):.4e}").replace("{step}", step),
            ".end",
            "",
        ])

    return spice.run_retried(folder, f"ramp_c{code}", deck, ("period_s", "ramp_a_s", "ramp_b_s", "vref_v"))


# The model

def parameters(folder, codes=FIT_CODES):
    """Model parameters and the transistor runs that they come from."""
    currents = charging_currents(folder)
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        ramps = dict(zip(codes, pool.map(
            lambda code: ramp_run(folder, code, harmonic(*currents[code])), codes)))

    vref = sum(ramp["vref_v"] for ramp in ramps.values()) / len(ramps)
    fitted = {code: ramp_parameters(*currents[code], ramps[code], vref) for code in FIT_CODES}
    capacitance = sum(value for value, _ in fitted.values()) / len(fitted)
    td_fixed, td_charge = delay_fit(
        [(harmonic(*currents[code]), delay) for code, (_, delay) in fitted.items()])
    values = {f"ich_{code}": harmonic(*currents[code]) for code in CODES}
    values.update(ceff=capacitance, td_fixed=td_fixed, td_charge=td_charge)
    return values, vref, fitted, ramps


def model_card(values):
    text = " ".join(f"{name}={value:.6e}" for name, value in values.items())
    return f".model shuteye_model shuteye_osc {text}"


def simulate_model(folder, values, vref, codes=CODES, name="model", vdd=None, vddl=None):
    """Frequencies in Hz of the Verilog-A model at the given codes, one run each."""
    vdd = float(spice.environment("SIGNOFF_VDD")) if vdd is None else vdd
    vddl = float(spice.environment("SIGNOFF_VDDL")) if vddl is None else vddl
    frequencies = {}
    for code in codes:
        current = values[f"ich_{code}"]
        delay = values["td_fixed"] + values["td_charge"] / current
        period = 2 * (values["ceff"] * vref / current + max(delay, 0))
        pins = " ".join("high" if (code >> bit) & 1 else "0" for bit in range(5))
        tag = f"{name}_c{code}"
        # At the default reltol the period alternates by 0.5% from cycle to
        # cycle, and a 32-instance run once caught a false edge.
        deck = "\n".join([
            f"shuteye-clock model at code {code}",
            ".option method=gear reltol=1e-5 abstol=1e-15 vntol=1e-9",
            f"vdd vdd 0 {vdd}",
            f"vddl vddl 0 {vddl}",
            f"ven en 0 {vddl}",
            f"vhigh high 0 {vddl}",
            f"vref vref 0 {vref:.6f}",
            model_card(values),
            f"nosc vdd vddl 0 en {pins} vref clk shuteye_model",
            ".control",
            f"tran {period / 2000:.4e} {(MODEL_PERIODS + 3) * period:.4e} 0 {period / 200:.4e} uic",
            f"meas tran first when v(clk)={vddl / 2} rise=2",
            f"meas tran last when v(clk)={vddl / 2} rise={MODEL_PERIODS + 2}",
            f"let frequency = {MODEL_PERIODS}/(last - first)",
            'echo "freq_hz = $&frequency"',
            ".endc",
            ".end",
            "",
        ])
        found = spice.run(folder, tag, deck)
        if found is None:
            raise BenchError(f"{tag}: ngspice failed (see {tag}.log)")
        frequencies[code] = spice.number(found, "freq_hz", tag)
        if not frequencies[code] > 0:
            raise BenchError(f"{tag}: frequency {frequencies[code]}")
    return frequencies


def defaults():
    """The model's own parameter defaults, read from its source."""
    found = dict(_DEFAULT.findall(MODEL_SOURCE.read_text()))
    names = [f"ich_{code}" for code in CODES] + ["ceff", "td_fixed", "td_charge"]
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{MODEL_SOURCE} has no default for {', '.join(missing)}")
    return {name: float(found[name]) for name in names}


def default_table(folder):
    """Frequencies in Hz at every code, from the model at its defaults, 3.0 V and vref 0.6 V."""
    folder = Path(folder)
    spice.spiceinit(folder, model=True)
    frequencies = simulate_model(folder, defaults(), DEFAULT_VREF, name="default",
                                 vdd=DEFAULT_VDD, vddl=DEFAULT_VDDL)
    return [frequencies[code] for code in CODES]


def write_table(path, values, frequencies):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "ich_na", "frequency_hz", "error_pct"])
        for code in CODES:
            frequency = frequencies[code]
            writer.writerow([code, f"{1e9 * values[f'ich_{code}']:.4f}", f"{frequency:.2f}",
                             f"{100 * (frequency / trim.TARGET_HZ - 1):+.3f}"])


def read_table(path):
    """Frequencies in Hz of a trim table that write_table made."""
    frequencies = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                code = int(row["code"])
                frequency = float(row["frequency_hz"])
            except (KeyError, TypeError, ValueError):
                raise BenchError(f"{path}: unreadable row {row}") from None
            if code not in CODES or code in frequencies or not frequency > 0:
                raise BenchError(f"{path}: bad row {row}")
            frequencies[code] = frequency
    if sorted(frequencies) != list(CODES):
        raise BenchError(f"{path}: codes {sorted(frequencies)} are not 0..31")
    return [frequencies[code] for code in CODES]


def print_parameters(values, vref, fitted):
    for code, (capacitance, delay) in fitted.items():
        print(f"# code {code}: ich {1e9 * values[f'ich_{code}']:.3f} nA, "
              f"Ceff {1e15 * capacitance:.1f} fF, delay {1e9 * delay:.1f} ns")
    spread = [capacitance for capacitance, _ in fitted.values()]
    print(f"ceff_ff = {1e15 * values['ceff']:.3f}")
    print(f"ceff_spread_pct = {100 * (max(spread) - min(spread)) / values['ceff']:.4f}")
    print(f"td_fixed_ns = {1e9 * values['td_fixed']:.3f}")
    print(f"td_code16_ns = {1e9 * (values['td_fixed'] + values['td_charge'] / values['ich_16']):.3f}")
    print(f"vref_v = {vref:.5f}")


def main():
    folder = Path(spice.environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder, model=True)

    values, vref, fitted, _ = parameters(folder)
    frequencies = simulate_model(folder, values, vref)
    write_table(folder / "trim_table.csv", values, frequencies)

    print_parameters(values, vref, fitted)
    for code in CODES:
        print(f"# code {code}: {frequencies[code] / 1e3:.4f} kHz")
    figures = table_figures([frequencies[code] for code in CODES])
    print(f"freq_code16_khz = {frequencies[16] / 1e3:.4f}")
    print(f"best_code = {figures['best_code']}")
    print(f"best_error_pct = {figures['best_error_pct']:.4f}")
    print(f"step_max_pct = {figures['step_max_pct']:.4f}")
    print(f"span = {figures['span']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
