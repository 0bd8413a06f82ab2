import pytest

from shuteye import agree, model, trim
from shuteye.spice import BenchError


def ideal(code16_hz=32768.0):
    return [code16_hz * trim.gain(code) / trim.gain(trim.MID_CODE) for code in trim.CODES]


# Figures of a trim table

def test_ideal_law_figures():
    figures = model.table_figures(ideal())
    assert figures["best_code"] == 16
    assert figures["best_error_pct"] == pytest.approx(0.0, abs=1e-9)
    # codes 30 to 31 take the diode from 61 to 59 units
    assert figures["step_max_pct"] == pytest.approx(100 * 2 / 59)
    assert figures["span"] == pytest.approx(43 * 89 / (28 * 59))


def test_step_is_relative_to_the_lower_frequency_in_both_orders():
    table = [30000.0] * 32
    table[10] = 33000.0
    rising = model.table_figures(table)["step_max_pct"]
    table = [33000.0] * 32
    table[10] = 30000.0
    falling = model.table_figures(table)["step_max_pct"]
    assert rising == pytest.approx(10.0)
    assert falling == pytest.approx(10.0)


def test_best_code_and_span_ignore_order():
    table = ideal(30000.0)
    reversed_table = list(reversed(table))
    assert model.table_figures(reversed_table)["span"] == pytest.approx(model.table_figures(table)["span"])
    assert model.table_figures(reversed_table)["best_code"] == 31 - model.table_figures(table)["best_code"]


@pytest.mark.parametrize("table", [ideal()[:31], ideal() + [1.0], [0.0] + ideal()[1:], [-1.0] * 32])
def test_bad_tables_fail(table):
    with pytest.raises(BenchError):
        model.table_figures(table)


# Fits

def test_delay_fit_recovers_a_known_law():
    points = [(current, 20e-9 + 40e-15 / current) for current in (28e-9, 44e-9, 66e-9)]
    fixed, charge = model.delay_fit(points)
    assert fixed == pytest.approx(20e-9, rel=1e-6)
    assert charge == pytest.approx(40e-15, rel=1e-6)
    assert model.delay_fit(list(reversed(points))) == pytest.approx((fixed, charge))


@pytest.mark.parametrize("points", [[(44e-9, 1e-6)], [(44e-9, 1e-6), (44e-9, 2e-6)], [(0.0, 1e-6), (44e-9, 1e-6)]])
def test_delay_fit_rejects_too_little(points):
    with pytest.raises(BenchError):
        model.delay_fit(points)


def test_ramp_parameters_of_a_known_ramp():
    # 1.1 pF at 44 nA rises 0.3 V in 7.5 us; 1 us of delay on each half period
    ramp_time = 1.1e-12 * 0.3 / 44e-9
    half = 1.1e-12 * 0.6 / 44e-9 + 1e-6
    ramp = {"period_s": 2 * half, "ramp_a_s": ramp_time, "ramp_b_s": ramp_time}
    capacitance, delay = model.ramp_parameters(44e-9, 44e-9, ramp, 0.6)
    assert capacitance == pytest.approx(1.1e-12)
    assert delay == pytest.approx(1e-6)


def test_ramp_parameters_reject_a_run_out_of_order():
    with pytest.raises(BenchError):
        model.ramp_parameters(44e-9, 44e-9, {"period_s": 30e-6, "ramp_a_s": -1e-6, "ramp_b_s": 7e-6}, 0.6)


# Tables on disk

def test_table_round_trip(tmp_path):
    values = {f"ich_{code}": 40e-9 for code in model.CODES}
    frequencies = dict(zip(model.CODES, ideal()))
    model.write_table(tmp_path / "table.csv", values, frequencies)
    assert model.read_table(tmp_path / "table.csv") == pytest.approx(ideal(), rel=1e-6)


@pytest.mark.parametrize("text", [
    "",
    "code,frequency_hz\n",
    "code,frequency_hz\n" + "".join(f"{code},1000\n" for code in range(31)),
    "code,frequency_hz\n" + "".join(f"{code},1000\n" for code in range(31)) + "30,1000\n",
    "code,frequency_hz\n" + "".join(f"{code},1000\n" for code in range(31)) + "31,fast\n",
    "code,frequency_hz\n" + "".join(f"{code},1000\n" for code in range(31)) + "31,0\n",
])
def test_garbled_tables_fail(tmp_path, text):
    (tmp_path / "table.csv").write_text(text)
    with pytest.raises(BenchError):
        model.read_table(tmp_path / "table.csv")


# Agreement

def test_agreement_takes_the_error_against_the_transistors():
    found = agree.errors({0: 20000.0, 16: 33000.0}, {0: 20200.0, 16: 32000.0})
    assert found[0] == pytest.approx(100 * (1 - 20000 / 20200))
    assert found[16] == pytest.approx(100 * (33000 / 32000 - 1))


def test_agreement_needs_common_codes():
    with pytest.raises(BenchError):
        agree.errors({0: 20000.0}, {16: 32000.0})


# The model itself

def test_model_runs_as_its_equation(tmp_path):
    """T = 2 (C vref / ich + td) at three codes of the model's defaults."""
    if not model.spice.MODEL_OSDI.is_file():
        pytest.fail("build/model/shuteye_osc.osdi is missing; run make model")
    values = model.defaults()
    model.spice.spiceinit(tmp_path, model=True)
    frequencies = model.simulate_model(tmp_path, values, 0.6, codes=(0, 16, 31), vdd=3.0, vddl=1.2)
    for code, frequency in frequencies.items():
        current = values[f"ich_{code}"]
        half = values["ceff"] * 0.6 / current + values["td_fixed"] + values["td_charge"] / current
        assert frequency == pytest.approx(1 / (2 * half), rel=5e-4)
    assert frequencies[31] > frequencies[16] > frequencies[0]
