from pathlib import Path

import pytest

from tabrel import trimsearch
from tabrel.codes import ideal_code
from tabrel.trimsearch import SearchError, read_parameters, search, trim

CASES = Path("tests/cases/trimsearch")


# BISECTION
@pytest.mark.parametrize("zero_at", [0.3, 17.6, 31.6, 40.2, 62.9])
def test_rising_error_lands_on_the_nearest_code(zero_at):
    code, error, broken = search(lambda code: 0.5 * (code - zero_at), rising=True)
    assert code == round(zero_at)
    assert error == pytest.approx(0.5 * (code - zero_at))
    assert not broken


def test_falling_error_lands_on_the_nearest_code():
    code, error, broken = search(lambda code: -0.25 * (code - 20.3), rising=False)
    assert (code, broken) == (20, False)


def test_wrong_direction_is_refused():
    with pytest.raises(SearchError, match="cannot reach zero"):
        search(lambda code: code - 30.0, rising=False)


@pytest.mark.parametrize("error, says", [(lambda code: code + 1.0, "already"), (lambda code: code - 70.0, "still")])
def test_out_of_range_is_refused(error, says):
    with pytest.raises(SearchError, match=says):
        search(error, rising=True)


def test_not_a_number_is_refused():
    with pytest.raises(SearchError, match="not a number"):
        search(lambda code: float("nan") if code == 31 else code - 31.4, rising=True)


def test_a_non_monotonic_step_beside_the_answer_is_seen_and_the_best_code_kept():
    # the 32 to 33 step goes backwards, as a bit 5 slice too weak against bits 4 to 0 would make it
    steps = {code: code - 32.4 for code in range(64)}
    steps[33] = -0.9
    code, error, broken = search(steps.__getitem__, rising=True)
    assert broken
    assert code == 32 and error == pytest.approx(-0.4)


@pytest.mark.parametrize("low, high, expected", [(-0.3, 0.1, 32), (-0.1, 0.3, 31)])
def test_unequal_neighbours_in_both_orders(low, high, expected):
    values = {code: (code - 31) * 0.4 + low for code in range(64)}
    values[32] = high
    code, _, _ = search(values.__getitem__, rising=True)
    assert code == expected


def test_a_tie_goes_to_the_lower_code():
    values = {code: (code - 31.5) for code in range(64)}
    assert search(values.__getitem__, rising=True)[0] == 31


# THE THREE SEARCHES
def test_trim_of_a_channel_with_known_errors():
    # +Iref 3 nA low and -Iref 4 nA high at mid-scale, both arrays 0.5 nA a step
    def fine_code(trim_p, trim_n, input_na):
        iplus = 197.0 + 0.5 * (trim_p - 32)
        iminus = 204.0 + 0.5 * (trim_n - 32)
        return 255 * (input_na + iplus) / (iplus + iminus)

    trim_p, trim_n, record = trim(fine_code)
    assert [step[0] for step in record] == ["offset", "gain", "offset"]
    offset = fine_code(trim_p, trim_n, 0.0) - ideal_code(1, 256, 0.0)
    gain = (fine_code(trim_p, trim_n, 150.0) - fine_code(trim_p, trim_n, 0.0)) / 95.625 - 1
    assert abs(offset) < 0.35
    assert abs(gain) < 0.005
    assert (trim_p, trim_n) == (39, 25)


def test_describe_prints_codes_and_residues():
    lines = trimsearch.describe(37, 36, [("offset", 32, 0.0061, False), ("gain", 36, 0.0524, True),
                                         ("offset", 37, 0.0547, False)])
    assert "trim_p = 37" in lines and "trim_n = 36" in lines
    assert "search_2_gain_code = 36" in lines and "search_2_nonmonotonic = 1" in lines


# PARAMETER FILES
def test_good_parameters():
    parameters = read_parameters(CASES / "good.txt")
    assert parameters["iplus_mid"] == pytest.approx(198.79e-9)
    assert parameters["seed"] == 1 and isinstance(parameters["seed"], int)


@pytest.mark.parametrize("case, says", [
    ("absent.txt", "No such file"),
    ("garbled.txt", "is not a number"),
    ("missing.txt", "iminus_mid is missing"),
    ("twice.txt", "given twice"),
    ("out_of_range.txt", "outside 100 to 400 nA"),
    ("trim_given.txt", "may not be given"),
    ("not_a_line.txt", "not a 'name = value' line"),
    ("not_finite.txt", "not a finite number"),
])
def test_bad_parameters_are_refused(case, says):
    with pytest.raises(SearchError, match=says):
        read_parameters(CASES / case)


def test_command_on_the_model(capsys):
    assert trimsearch.main([str(CASES / "good.txt")]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert any(line.startswith("trim_p = ") for line in lines)


def test_command_refuses_garbled_input(capsys):
    assert trimsearch.main([str(CASES / "garbled.txt")]) == 1
    assert "is not a number" in capsys.readouterr().err
