import pytest

from tabrel import readcodes
from tabrel.readcodes import RecordError, errors, parse, worst

CASES = "tests/cases/readcodes"


def run(capsys, *argv):
    status = readcodes.main(list(argv))
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, figures, err


# KNOWN ANSWERS
def test_error_of_three_inputs(capsys):
    status, figures, _ = run(capsys, f"{CASES}/function.txt")
    assert status == 0
    assert float(figures["ideal_plus"]) == pytest.approx(55.125)
    assert float(figures["error_codes"]) == pytest.approx(-2.125)


def test_difference(capsys):
    status, figures, _ = run(capsys, f"{CASES}/gainmod.txt", "--difference", "gain4", "gain1")
    assert status == 0
    assert figures["difference_codes"] == "2"


def test_difference_order_gives_sign(capsys):
    _, figures, _ = run(capsys, f"{CASES}/gainmod.txt", "--difference", "gain1", "gain4")
    assert figures["difference_codes"] == "-2"


# WORST OF SEVERAL
def test_worst_keeps_sign_in_both_orders():
    assert worst([0.5, -2.0, 1.0]) == -2.0
    assert worst([1.0, -2.0, 0.5]) == -2.0
    assert worst([-0.5, 3.0, -1.0]) == 3.0
    assert worst([-1.0, 3.0, -0.5]) == 3.0


def test_worst_of_records_in_both_orders():
    one = errors(parse("a 1 64 0 30\nb 1 64 0 34\n"))
    two = errors(parse("b 1 64 0 34\na 1 64 0 30\n"))
    assert worst(one.values()) == pytest.approx(2.5)
    assert worst(two.values()) == pytest.approx(2.5)


# BAD INPUT
@pytest.mark.parametrize("text", [
    "",
    "plus 1 64 150\n",
    "plus 1 64 150 55 7\n",
    "plus one 64 150 55\n",
    "plus 1 64 1e5x 55\n",
    "plus 1 64 nan 55\n",
    "plus 1 64 150 55.5\n",
    "plus 1 3 150 2\n",
    "plus 1 64 150 64\n",
    "plus 1 64 150 -1\n",
    "3plus 1 64 150 55\n",
    "plus 1 64 150 55\nplus 1 64 150 54\n",
])
def test_garbled_records_fail(text):
    with pytest.raises(RecordError):
        parse(text)


def test_missing_file_fails(capsys, tmp_path):
    status, _, err = run(capsys, str(tmp_path / "absent.txt"))
    assert status == 1
    assert "can't read" in err


def test_garbled_file_fails(capsys):
    status, figures, err = run(capsys, f"{CASES}/garbled.txt")
    assert status == 1
    assert "error_codes" not in figures
    assert "line 2" in err


def test_low_osr_refused(capsys):
    status, _, err = run(capsys, f"{CASES}/low_osr.txt")
    assert status == 1
    assert "no code" in err


def test_unknown_name_in_difference_fails(capsys):
    status, _, err = run(capsys, f"{CASES}/gainmod.txt", "--difference", "gain4", "gain2")
    assert status == 1
    assert "gain2" in err


# OFFSET AND GAIN
def test_offset_and_gain(capsys):
    status, figures, _ = run(capsys, f"{CASES}/trim.txt", "--offset-gain", "zero", "minus", "plus", "--label", "untrimmed")
    assert status == 0
    assert float(figures["offset_untrimmed_codes"]) == pytest.approx(2.5)
    # span 190 codes against an ideal 191.25
    assert float(figures["gain_error_untrimmed_pct"]) == pytest.approx((190 / 191.25 - 1) * 100, abs=1e-4)
    assert "offset_codes" not in figures


def test_gain_sign_follows_span(capsys):
    _, figures, _ = run(capsys, f"{CASES}/trim_wide.txt", "--offset-gain", "zero", "minus", "plus")
    assert float(figures["gain_error_pct"]) == pytest.approx((194 / 191.25 - 1) * 100, abs=1e-4)
    assert float(figures["offset_codes"]) == pytest.approx(-1.5)


def test_offset_gain_needs_its_records(capsys):
    status, _, err = run(capsys, f"{CASES}/function.txt", "--offset-gain", "zero", "minus", "absent")
    assert status == 1
    assert "absent" in err
