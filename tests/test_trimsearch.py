from pathlib import Path

import pytest

from tabrel import trimsearch
from tabrel.codes import ideal_code
from tabrel.trimsearch import SearchError, read_parameters, search, search_in_rounds, trim, trim_in_rounds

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
def fine_code(trim_p, trim_n, input_na):
    """A channel with +Iref 3 nA low and -Iref 4 nA high at mid-scale, both arrays 0.5 nA a step."""
    iplus = 197.0 + 0.5 * (trim_p - 32)
    iminus = 204.0 + 0.5 * (trim_n - 32)
    return 255 * (input_na + iplus) / (iplus + iminus)


def test_trim_of_a_channel_with_known_errors():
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


# THE SEARCH IN ROUNDS
def counted(error):
    """errors(codes) for search_in_rounds from error(code), and the codes it was asked for."""
    asked = []

    def errors(codes):
        asked.extend(codes)
        return {code: error(code) for code in codes}

    return errors, asked


def serial_and_in_rounds(error, rising):
    errors, asked = counted(error)
    in_rounds, rounds = search_in_rounds(errors, rising)
    assert len(asked) == len(set(asked)), "a code was converted twice"
    return search(error, rising), in_rounds, rounds


@pytest.mark.parametrize("zero_at", [0.2, 0.5, 3.0, 17.6, 31.0, 31.5, 32.0, 40.2, 55.0, 62.5, 62.9])
@pytest.mark.parametrize("rising", [True, False])
def test_rounds_give_the_serial_answer_on_a_monotonic_transfer(zero_at, rising):
    # 31.0, 32.0 and 55.0 put an error of exactly zero on a code, 31.0 and 55.0 on a code that
    # the bisection decides at; 31.5 and 62.5 a tie between two codes; 0.2 and 62.9 the ends
    sign = 1 if rising else -1
    serial, in_rounds, rounds = serial_and_in_rounds(lambda code: sign * 0.5 * (code - zero_at), rising)
    assert in_rounds == serial
    assert len(rounds) == 2
    assert all(len(codes) <= 9 for codes in rounds)
    assert {0, 63} <= set(rounds[0])


def test_rounds_give_the_serial_answer_on_a_non_monotonic_step():
    steps = {code: code - 32.4 for code in range(64)}
    steps[33] = -0.9
    serial, in_rounds, rounds = serial_and_in_rounds(steps.__getitem__, True)
    assert in_rounds == serial and serial[2]
    assert len(rounds) == 2


@pytest.mark.parametrize("boundary", [8, 23, 39, 47, 56])
def test_rounds_reach_the_neighbours_outside_the_second_interval(boundary):
    # the answer just inside an interval that the first round leaves, so that the closing
    # comparison takes a code outside it
    serial, in_rounds, rounds = serial_and_in_rounds(lambda code: code - boundary - 0.45, True)
    assert in_rounds == serial
    assert len(rounds) == 2


@pytest.mark.parametrize("error, says", [(lambda code: code + 1.0, "already"), (lambda code: code - 70.0, "still")])
def test_rounds_refuse_out_of_range_after_one_round(error, says):
    errors, asked = counted(error)
    with pytest.raises(SearchError, match=says):
        search_in_rounds(errors, rising=True)
    assert len(asked) == 9


def test_rounds_refuse_a_not_a_number_on_the_path_only():
    on_path = lambda code: float("nan") if code == 31 else code - 31.4
    with pytest.raises(SearchError, match="not a number"):
        search_in_rounds(counted(on_path)[0], rising=True)
    # 7 is converted in the first round but never asked for on the way to 31
    off_path = lambda code: float("nan") if code == 7 else code - 31.4
    assert search_in_rounds(counted(off_path)[0], rising=True)[0] == search(off_path, True)


def test_a_round_that_gives_other_codes_is_refused():
    with pytest.raises(SearchError, match="gave errors for"):
        search_in_rounds(lambda codes: {code + 1: 0.0 for code in codes}, rising=True)


def test_three_searches_in_rounds_match_the_serial_trim():
    batches = []

    def fine_codes(points):
        batches.append(points)
        return [fine_code(*point) for point in points]

    trim_p, trim_n, record, rounds = trim_in_rounds(fine_codes)
    assert (trim_p, trim_n, record) == trim(fine_code)
    assert len(batches) == 6 and [len(searched) for searched in rounds] == [2, 2, 2]
    assert all(len(points) <= 9 for points in batches)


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
