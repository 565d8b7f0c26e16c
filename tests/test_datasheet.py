import shutil
from pathlib import Path

import pytest

from tabrel import datasheet
from tabrel.readcodes import RecordError

CASES = Path("tests/cases/datasheet")
ROWS = {"function": {"name": "function", "min": -3, "max": 3, "unit": "codes"},
        "trim_step": {"name": "trim_step", "min": 0, "unit": "LSB"},
        "power": {"name": "power", "max": 35, "unit": "uW"}}


def test_values_by_row_and_corner(tmp_path):
    shutil.copy(CASES / "values.csv", tmp_path / "values.csv")
    table = datasheet.values(tmp_path)
    assert table["function"]["ss_cold"] == (-1.5, "schematic")
    assert set(table["trim_step"]) == {"tt sample 1", "tt sample 2"}


@pytest.mark.parametrize("case, says", [("not_finite.csv", "not finite"), ("garbled.csv", "no numeric value")])
def test_bad_values_are_refused(tmp_path, case, says):
    shutil.copy(CASES / case, tmp_path / "values.csv")
    with pytest.raises(RecordError, match=says):
        datasheet.values(tmp_path)


def test_missing_values_are_refused(tmp_path):
    with pytest.raises(RecordError, match="can't read"):
        datasheet.values(tmp_path)


@pytest.mark.parametrize("value, expected", [(0.875, 2.125), (-1.5, 1.5), (-3.5, -0.5)])
def test_margin_to_the_nearer_limit(value, expected):
    assert datasheet.margin(ROWS["function"], value) == pytest.approx(expected)


def test_limit_text():
    assert datasheet.limit_text(ROWS["function"]) == "±3 codes"
    assert datasheet.limit_text(ROWS["trim_step"]) == "≥ 0 LSB"
    assert datasheet.limit_text(ROWS["power"]) == "≤ 35 uW"


def test_result_rows_take_the_worst_margin_and_the_sample_span(tmp_path):
    shutil.copy(CASES / "values.csv", tmp_path / "values.csv")
    lines = {line[0]: line for line in datasheet.result_rows(ROWS, datasheet.values(tmp_path))}
    assert lines["function"][2:5] == ["0.875", "-1.5", "0.5"]
    assert lines["function"][6] == "1.5"
    assert lines["trim_step"][5] == "0.47 to 0.9" and lines["trim_step"][6] == "0.47"
    assert lines["power"][6] == "not run"


def test_printed_figures_skip_lines_that_are_no_figures():
    figures = datasheet.printed(CASES / "command.log")
    assert figures == {"error_codes": 0.0, "trim_p": 34.0}


def test_readme_without_markers_is_refused():
    with pytest.raises(RecordError, match="no markers"):
        datasheet.replace_between("no markers here", datasheet.README_START, datasheet.README_END, "x")


def test_readme_section_is_replaced():
    text = f"head\n{datasheet.README_START}\nold\n{datasheet.README_END}\ntail\n"
    assert datasheet.replace_between(text, datasheet.README_START, datasheet.README_END, "new") == \
        f"head\n{datasheet.README_START}\nnew\n{datasheet.README_END}\ntail\n"
