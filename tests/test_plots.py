from pathlib import Path

import pytest

from tabrel import plots
from tabrel.readcodes import RecordError

CASES = Path("tests/cases/records")


# RECORDS TABLES
def test_table_rows_as_numbers():
    rows = plots.read_table(CASES / "transfer.csv", plots.COLUMNS["transfer"])
    assert len(rows) == 3
    assert rows[1] == {"input_na": -199.0, "code": 1.0, "fine": 0.6509, "ovr": 0.0, "ideal": 0.6375}


@pytest.mark.parametrize("name, says", [
    ("transfer_unnamed.csv", "does not name the run"),
    ("transfer_garbled.csv", "line 4: code 'one' is not a number"),
    ("absent.csv", "can't read"),
])
def test_bad_tables_fail(name, says):
    with pytest.raises(RecordError, match=says):
        plots.read_table(CASES / name, plots.COLUMNS["transfer"])


def test_a_missing_column_fails():
    with pytest.raises(RecordError, match="no column rs_ohm"):
        plots.read_table(CASES / "transfer.csv", plots.COLUMNS["electrode"])


# MODEL BENCH CODES
def test_codes_of_both_sources():
    codes = plots.agreement_codes(CASES / "agreement.log")
    assert codes["model"]["plus150"] == 56
    assert codes["transistors"]["plus150"] == 57
    assert codes["transistors"]["minus75"] == 21
    assert set(codes["model"]) == set(plots.AGREEMENT_INPUTS_NA)


@pytest.mark.parametrize("name, says", [
    ("agreement_short.log", "no code_transistors_plus75"),
    ("agreement_garbled.log", "code_transistors_zero '3x'"),
    ("absent.log", "can't read"),
])
def test_bad_logs_fail(name, says):
    with pytest.raises(RecordError, match=says):
        plots.agreement_codes(CASES / name)


def test_plots_without_the_model_bench_fail(capsys, tmp_path):
    status = plots.main(["--records", str(CASES), "--spec", str(tmp_path), "--out", str(tmp_path)])
    assert status == 1
    assert "model/tt/command.log" in capsys.readouterr().err
    assert list(tmp_path.glob("*.png")) == []
