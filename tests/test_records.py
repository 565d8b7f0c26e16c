import math
from pathlib import Path

import pytest

from tabrel import records
from tabrel.codes import ideal_code
from tabrel.readcodes import RecordError

CASES = Path("tests/cases/records")


def staircase(levels):
    """A code function whose code k starts at levels[k - 1]."""
    return lambda current: sum(1 for level in levels if current >= level)


# TRANSITION LEVELS
def test_levels_of_a_known_staircase():
    levels = [0.3, 1.7, 2.2, 2.9, 5.0, 5.55]
    inputs = [float(current) for current in range(-1, 8)]
    code_at = staircase(levels)
    found, falls = records.transitions(inputs, [code_at(current) for current in inputs], code_at, 1 / 64)
    assert sorted(found) == [1, 2, 3, 4, 5, 6]
    for code, level in enumerate(levels, 1):
        assert found[code] == pytest.approx(level, abs=1 / 64)
    assert falls == 0


def test_a_falling_step_is_counted_and_the_first_crossing_kept():
    inputs = [0.0, 1.0, 2.0, 3.0, 4.0]
    codes = [0, 1, 0, 1, 2]

    def code_at(current):
        return 1 if 0.5 <= current < 1.5 or 2.5 <= current < 3.5 else (2 if current >= 3.5 else 0)

    found, falls = records.transitions(inputs, codes, code_at, 1 / 64)
    assert falls == 1
    assert found[1] == pytest.approx(0.5, abs=1 / 64)
    assert found[2] == pytest.approx(3.5, abs=1 / 64)


@pytest.mark.parametrize("inputs, codes", [
    ([0.0, 1.0], [0]),
    ([0.0], [0]),
    ([0.0, 2.0, 1.0], [0, 1, 1]),
    ([0.0, 0.0, 1.0], [0, 0, 1]),
    ([0.0, math.nan, 1.0], [0, 0, 1]),
])
def test_garbled_sweeps_fail(inputs, codes):
    with pytest.raises(RecordError):
        records.transitions(inputs, codes, lambda current: 0, 0.1)


# LINEARITY
def test_endpoint_inl_and_dnl_of_one_shifted_transition():
    levels = {code: float(code) for code in range(1, 10)}
    levels[5] = 5.3
    step, inl, dnl, missing = records.linearity(levels)
    assert step == pytest.approx(1.0)
    assert inl[5] == pytest.approx(0.3)
    assert inl[1] == pytest.approx(0.0) and inl[9] == pytest.approx(0.0)
    assert dnl[4] == pytest.approx(0.3)
    assert dnl[5] == pytest.approx(-0.3)
    assert missing == []


def test_lsb_is_the_step_of_the_endpoint_line():
    levels = {code: 2.0 * code - 7.0 for code in range(3, 12)}
    levels[6] += 0.6
    step, inl, dnl, _ = records.linearity(levels)
    assert step == pytest.approx(2.0)
    assert inl[6] == pytest.approx(0.3)
    assert dnl[5] == pytest.approx(0.3)


def test_endpoint_not_best_fit():
    levels = {1: 1.0, 2: 2.5, 3: 3.5, 4: 4.0}
    step, inl, _, _ = records.linearity(levels)
    assert step == pytest.approx(1.0)
    assert inl[2] == pytest.approx(0.5)
    assert inl[3] == pytest.approx(0.5)


def test_a_missing_code():
    levels = {code: float(code) for code in range(1, 8)}
    levels[4] = 5.0
    _, _, dnl, missing = records.linearity(levels)
    assert missing == [4]
    assert dnl[4] == pytest.approx(-1.0)
    assert dnl[3] == pytest.approx(1.0)


@pytest.mark.parametrize("shift_low, shift_high, inl_max", [(0.3, -0.5, -0.5), (0.5, -0.3, 0.5)])
def test_worst_inl_keeps_its_sign_in_both_orders(shift_low, shift_high, inl_max):
    levels = {code: float(code) for code in range(1, 10)}
    levels[3] += shift_low
    levels[7] += shift_high
    _, inl, dnl, _ = records.linearity(levels)
    figures = records.linearity_figures(inl, dnl)
    assert figures["inl_max_lsb"] == pytest.approx(inl_max)
    assert figures["dnl_max_lsb"] == pytest.approx(max(shift_low, -shift_high))
    assert figures["dnl_min_lsb"] == pytest.approx(min(-shift_low, shift_high))


@pytest.mark.parametrize("levels", [
    {1: 1.0, 2: 2.0},
    {1: 1.0, 2: 2.0, 4: 4.0},
    {1: 1.0, 2: math.nan, 3: 3.0},
    {1: 1.0, 2: "2", 3: 3.0},
    {1: 3.0, 2: 2.0, 3: 1.0},
])
def test_garbled_levels_fail(levels):
    with pytest.raises(RecordError):
        records.linearity(levels)


# RANGE
def overranges_beyond(minus, plus):
    return lambda current: current < -minus or current > plus


@pytest.mark.parametrize("minus, plus", [(180.0, 199.0), (199.0, 180.0)])
def test_range_limits_of_unequal_sides(minus, plus):
    overranges = overranges_beyond(minus, plus)
    assert records.limit(overranges, 200.0, -1) == pytest.approx(minus, abs=0.1)
    assert records.limit(overranges, 200.0, 1) == pytest.approx(plus, abs=0.1)


def test_range_limit_stays_below_the_edge():
    overranges = overranges_beyond(100.0, 100.0)
    assert records.limit(overranges, 100.0, 1) <= 100.0


def test_range_beyond_full_scale_is_found():
    assert records.limit(overranges_beyond(130.0, 100.0), 100.0, -1) == pytest.approx(130.0, abs=0.05)


@pytest.mark.parametrize("overranges, sign", [
    (lambda current: True, 1),
    (lambda current: False, 1),
    (overranges_beyond(400.0, 100.0), -1),
    (overranges_beyond(100.0, 100.0), 0),
])
def test_range_searches_that_cannot_end_fail(overranges, sign):
    with pytest.raises(RecordError):
        records.limit(overranges, 200.0, sign)


# ELECTRODE AND HISTORY ON A STAND-IN MODEL
class StandIn:
    """Ideal codes, moved by the electrode or by the input of the conversion before."""

    def __init__(self, electrode_shift=None, history_shift=None):
        self.electrode_shift = electrode_shift or (lambda rs, cdl, current: 0)
        self.history_shift = history_shift or (lambda previous, measured: 0)
        self.runs = 0

    def code(self, gain, osr, current):
        return min(osr - 1, max(0, math.floor(ideal_code(gain, osr, current) + 1)))

    def last(self, gain, osr, input_na, rs=10e3, cdl=100e-12, **settings):
        self.runs += 1
        code = self.code(gain, osr, input_na) + self.electrode_shift(rs, cdl, input_na)
        return {"code": code, "fine": float(code), "ovr": int(code in (0, osr - 1)), "input_na": input_na}

    def conversions(self, settings):
        self.runs += 1
        osr, previous, measured = settings["osr"], settings["iin1"], settings["iin"]
        runs = [{"code": 0, "ovr": 0}, {"code": self.code(1, osr, previous), "ovr": int(abs(previous) >= 200)}]
        for index in range(settings["conversions"] - 2):
            shift = self.history_shift(previous, measured) if index == 0 else 0
            runs.append({"code": self.code(1, osr, measured) + shift, "ovr": 0})
        return runs


def figures(lines):
    return dict(line.split(" = ") for line in lines)


@pytest.mark.parametrize("first, last, expected", [(1, -3, "-3"), (3, -1, "3")])
def test_electrode_change_against_the_nominal_in_both_orders(first, last, expected):
    def shift(rs, cdl, current):
        return {1e3: first, 100e3: last}.get(rs, 0) if current > 0 else 0

    lines, tables = records.electrode_record(StandIn(electrode_shift=shift))
    assert figures(lines)["electrode_change_codes"] == expected
    assert figures(lines)["electrode_inner_change_codes"] == "0"
    columns, rows = tables["electrode"]
    nominal = [row for row in rows if row[:3] == ("10000", "1e-10", "150")]
    assert nominal and nominal[0][columns.index("change")] == 0


def test_range_of_a_quantiser_that_rounds_up():
    lines, tables = records.range_record(StandIn())
    found = figures(lines)
    assert float(found["range_g1_osr256_plus_fs"]) == pytest.approx(253 / 255, abs=1e-3)
    assert float(found["range_g256_osr16_plus_fs"]) == pytest.approx(13 / 15, abs=1e-3)
    assert float(found["range_g8_osr256_minus_fs"]) == pytest.approx(1.0, abs=1e-3)
    columns, rows = tables["range"]
    row = next(row for row in rows if row[:2] == (256, 16))
    assert row[columns.index("full_scale_na")] == "0.78125"
    assert row[columns.index("code_plus_limit")] == 14 and row[columns.index("code_minus_limit")] == 1


def test_history_change_and_its_sign():
    def shift(previous, measured):
        return 2 if previous == 300 else (-1 if previous < measured else 0)

    lines, tables = records.history_record(StandIn(history_shift=shift))
    found = figures(lines)
    assert found["history_osr64_change_codes"] == "-1"
    assert found["history_osr64_overload_change_codes"] == "2"
    assert found["history_osr64_overload_later_change_codes"] == "0"
    assert float(found["history_osr64_mean_change_codes"]) == pytest.approx(-1.0)
    assert found["history_osr64_repeat_span_codes"] == "0"
    columns, rows = tables["history"]
    row = next(row for row in rows if row[:3] == (64, "150", "300"))
    assert row[columns.index("change_1")] == 2 and row[columns.index("change_2")] == 0


def test_repeat_span_of_one_input_converted_back_to_back():
    lines, _ = records.history_record(StandIn(history_shift=lambda previous, measured: 1 if previous == 150 else 0))
    found = figures(lines)
    assert found["history_osr16_repeat_span_codes"] == "1"
    assert found["history_osr16_change_codes"] == "-1"


# PARAMETERS FROM A LOG
def test_parameters_from_a_log():
    parameters = records.parameters_from_log((CASES / "parameters.log").read_text())
    assert parameters["gm"] == pytest.approx(6.29e-5)
    assert parameters["cdl"] == pytest.approx(1e-10)
    assert "code_model_zero" not in parameters


@pytest.mark.parametrize("text, says", [
    ("parameter_gm = nan\n", "not finite"),
    ("parameter_gm = 6e-5x\n", "not a number"),
    ("code_model_zero = 32\n", "no parameter_"),
])
def test_garbled_parameter_logs_fail(text, says):
    with pytest.raises(RecordError, match=says):
        records.parameters_from_log(text)


def test_garbled_parameter_log_file_fails(capsys, tmp_path):
    status = records.main(["--parameters", str(CASES / "garbled.log"), "--out", str(tmp_path)])
    assert status == 1
    assert "parameter_iplus_mid" in capsys.readouterr().err


def test_bench_outside_signoff_fails(capsys, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert records.main([]) == 1
    assert "runs under signoff" in capsys.readouterr().err
