"""Trim at 3.0 V and 27 C with the product procedure, then sweep supply and temperature."""
import concurrent.futures
import subprocess
import sys
from pathlib import Path

from shuteye import spice, trim
from shuteye.spice import BenchError

PERIODS = 1024
FREF_HZ = 1e6
TRIM_VDD = 3.0
TRIM_TEMP = 27.0
SUPPLIES = (2.2, 3.0, 3.6)
TEMPERATURES = (-20.0, 0.0, 27.0, 50.0, 70.0)
JOBS = 3

# Two periods from the first rising edge after 0.02 ms. The decks start
# enabled at their operating point, with the bias settled and only the ramps
# and latch set by .ic, and clk rises first at about 15 us. In runs of the
# tt decks at 2.2 V and -20 C, 3.6 V and 70 C, and 3.0 V and 27 C (code 17,
# seven rising edges each), the first period was within 0.003% of the later
# ones and the second and later within 0.001%. The run stops after three
# periods of the frequency expected at that point, less 10%, so a 17 kHz
# point takes 0.22 ms and a 33 kHz one 0.12 ms.
SETTLE_S = 0.02e-3
WINDOW_PERIODS = 2
SLOWEST_HZ = 16e3
MARGIN = 0.9

_CONTROL = """.control
tran 100n {stop:.4e} 0 {step}
let half = v(vddl)[0]/2
meas tran t_first when v(clk)=$&half rise=1 td={settle}
meas tran t_last when v(clk)=$&half rise={last} td={settle}
let freq = {periods}/(t_last - t_first)/1e3
echo "freq_khz = $&freq"
.endc"""


def stop_time(expected_hz):
    return SETTLE_S + (WINDOW_PERIODS + 1) / (MARGIN * expected_hz)


def simulate(folder, code, vdd, temp, expected_hz=SLOWEST_HZ):
    """Frequency in Hz of the whole oscillator at one code, supply and temperature."""
    name = f"osc_c{code}_v{vdd:.2f}_t{temp:+.0f}"
    vddl = float(spice.environment("SIGNOFF_VDDL"))
    circuit = spice.osc_circuit()

    def deck(step):
        control = _CONTROL.format(stop=stop_time(expected_hz), step=step, settle=SETTLE_S,
                                  last=WINDOW_PERIODS + 1, periods=WINDOW_PERIODS)
        return "\n".join([
            f"shuteye-clock drift run {name}",
            spice.header(keep_supply=False),
            *spice.osc_includes(),
            f".temp {temp}",
            f".param vdd={vdd} vddl={vddl} code={code}",
            circuit,
            control,
            ".end",
            "",
        ])

    frequency = spice.run_retried(folder, name, deck, ("freq_khz",))["freq_khz"] * 1e3
    if not frequency > 0:
        raise BenchError(f"{name}: frequency {frequency / 1e3} kHz")
    return frequency


def procedure(run):
    """The product's trim procedure on a simulated part; returns (code, frequency)."""
    first = run(trim.MID_CODE)
    count = trim.count_for(first, PERIODS, FREF_HZ)
    measured = trim.frequency(count, PERIODS, FREF_HZ)
    try:
        code = trim.predict(measured, trim.MID_CODE)
    except trim.TrimError as error:
        # out of range: carry on at the nearest code so that the row shows the miss
        print(f"note: {error}", file=sys.stderr)
        code = trim.nearest(measured, trim.MID_CODE)
    results = {trim.MID_CODE: first}
    if code not in results:
        results[code] = run(code)
    other = trim.neighbour(results[code], code)
    if other is not None and other not in results:
        results[other] = run(other)
    counted = [(k, trim.frequency(trim.count_for(f, PERIODS, FREF_HZ), PERIODS, FREF_HZ))
               for k, f in results.items() if k in (code, other)]
    kept = trim.closer(counted)
    return kept, results[kept]


def main():
    folder = Path(spice.environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)

    first = {}

    def at_trim(code):
        # the first count sets the expected frequency of the others
        expected = SLOWEST_HZ
        if first:
            expected = first["hz"] * trim.gain(code) / trim.gain(trim.MID_CODE)
        frequency = simulate(folder, code, TRIM_VDD, TRIM_TEMP, expected)
        first.setdefault("hz", frequency / trim.gain(code) * trim.gain(trim.MID_CODE))
        return frequency

    kept, trimmed = procedure(at_trim)
    error = 100 * abs(trimmed / trim.TARGET_HZ - 1)

    points = [(v, t) for t in TEMPERATURES for v in SUPPLIES if (v, t) != (TRIM_VDD, TRIM_TEMP)]
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        frequencies = list(pool.map(lambda p: simulate(folder, kept, *p, trimmed), points))

    worst = 0.0
    for (vdd, temp), frequency in zip(points, frequencies):
        change = 100 * (frequency / trimmed - 1)
        print(f"# code {kept}, {vdd:.1f} V, {temp:+.0f} C: {frequency / 1e3:.4f} kHz ({change:+.2f}%)")
        worst = max(worst, abs(change))

    print(f"trim_code = {kept}")
    print(f"trimmed_khz = {trimmed / 1e3:.4f}")
    print(f"trim_error_pct = {error:.4f}")
    print(f"drift_pct = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim.TrimError, subprocess.TimeoutExpired, OSError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
