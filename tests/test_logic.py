import pytest

from shuteye import logic, reset, trim
from shuteye.logic import BenchError


def transcript(*lines):
    return "\n".join(lines) + "\n"


GOOD = transcript(
    "check pass trim_first count 31870 expected 31870.526 at 32130.000 Hz",
    "count trim_first code 16 value 31870 expected 31870.526",
    "check FAIL stopped count 12 expected 65535",
    "",
    "done checks 2 failures 1 time_ms 572.400",
)


def exact_counts(table, codes):
    names = ("trim_first", "trim_second", "trim_third")
    return {name: (code, trim.count_for(table[code], 1024, 1e6), 0.0) for name, code in zip(names, codes)}


def ideal_table(code16_hz=32130.0):
    """The ideal trim law of shuteye.trim, scaled to a frequency at code 16."""
    return [code16_hz * trim.gain(code) / trim.gain(trim.MID_CODE) for code in trim.CODES]


# Plan

def test_plan_counts_predicted_code_then_its_neighbour():
    # 32.13 kHz predicts code 17 at 32.87 kHz, whose neighbour across 32.768 kHz is 16 again
    assert logic.plan(ideal_table()) == (17, 16)


def test_plan_from_a_slow_part():
    # 28 kHz at code 16 predicts code 22 (32.36 kHz), whose neighbour above the target is 23
    table = ideal_table(28000.0)
    assert logic.plan(table) == (22, 23)
    assert table[22] < trim.TARGET_HZ < table[23]


# Bench transcript

def test_parse_reads_checks_counts_and_time():
    checks, counts, time_ms = logic.parse(GOOD)
    assert [(name, ok) for name, ok, _ in checks] == [("trim_first", True), ("stopped", False)]
    assert counts == {"trim_first": (16, 31870, 31870.526)}
    assert time_ms == 572.4


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("done checks 2 failures 1 time_ms 572.400\n", ""), "no closing line"),
    (GOOD + "check pass late x\n", "after the closing line"),
    (GOOD.replace("failures 1", "failures 0"), "closing line says"),
    ("VCD info: dumpfile\n" + GOOD, "unparsed line"),
    ("", "no closing line"),
])
def test_parse_rejects_broken_transcripts(text, message):
    with pytest.raises(BenchError, match=message):
        logic.parse(text)


# Trim procedure on the counts

def test_procedure_on_exact_counts_keeps_closest_code():
    table = ideal_table()
    results, kept = logic.procedure_checks(table, exact_counts(table, (16, 17, 16)), 17, 16)
    assert kept == 17
    assert all(ok for _, ok, _ in results)


def test_procedure_flags_a_count_that_predicts_another_code():
    table = ideal_table()
    counts = exact_counts(table, (16, 17, 16))
    counts["trim_first"] = (16, 31000, 0.0)
    results, _ = logic.procedure_checks(table, counts, 17, 16)
    assert ("trim_predict", False) in [(name, ok) for name, ok, _ in results]


def test_procedure_fails_a_saturated_count_without_raising():
    table = ideal_table()
    counts = exact_counts(table, (16, 17, 16))
    counts["trim_second"] = (17, 65535, 0.0)
    results, kept = logic.procedure_checks(table, counts, 17, 16)
    assert kept is None
    assert [ok for _, ok, _ in results] == [False]


def test_procedure_fails_a_missing_count():
    table = ideal_table()
    counts = exact_counts(table, (16, 17, 16))
    del counts["trim_third"]
    results, kept = logic.procedure_checks(table, counts, 17, 16)
    assert kept is None
    assert results[0][:2] == ("trim_third_present", False)


# Reset transcript and run folder

def test_reset_parse():
    assert reset.parse("rtl", "done unknown_outputs 3 answers 1 value 17067 time_ms 17.2\n") == (3, 17067)


@pytest.mark.parametrize("text", [
    "",
    "done unknown_outputs 0 answers 0 value 0 time_ms 30.1\n",
    "done unknown_outputs 0 answers 1 value 17067 time_ms 17.2\nextra\n",
    "done unknown_outputs x answers 1 value 17067 time_ms 17.2\n",
])
def test_reset_parse_rejects(text):
    with pytest.raises(BenchError):
        reset.parse("rtl", text)


def test_run_folder_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchError, match="no run folder"):
        logic.run_folder([], "test")


def test_run_folder_from_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.run_folder([], "test") == tmp_path / "run"
    assert (tmp_path / "run").is_dir()
