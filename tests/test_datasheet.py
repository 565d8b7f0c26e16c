import os
import shutil
import subprocess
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


# THE RUN'S COMMIT
def test_commit_of_a_clean_run():
    assert datasheet.run_commit(CASES / "commit_clean.txt") == "0123456789abcdef0123456789abcdef01234567"


@pytest.mark.parametrize("case, says", [
    ("commit_changed.txt", r"2 uncommitted change\(s\), first M bench/rig.spice"),
    ("commit_short.txt", "the first line is no commit"),
    ("no_such_file.txt", "the run's commit is not known"),
])
def test_run_commit_is_refused(case, says):
    with pytest.raises(RecordError, match=says):
        datasheet.run_commit(CASES / case)


def commit_all(root, message):
    environment = {"GIT_AUTHOR_NAME": "bench", "GIT_AUTHOR_EMAIL": "bench@localhost",
                   "GIT_COMMITTER_NAME": "bench", "GIT_COMMITTER_EMAIL": "bench@localhost"}
    for arguments in (["add", "-A"], ["commit", "-q", "-m", message]):
        subprocess.run(["git", "-C", str(root), *arguments], check=True, env={**os.environ, **environment})
    return datasheet.git(root, "rev-parse", "HEAD").strip()


@pytest.fixture
def repository(tmp_path):
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    for name in ("bench/rig.spice", "tabrel/trim.py", "doc/datasheet.rst", "README.md"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(f"{name}\n")
    return tmp_path, commit_all(tmp_path, "first")


def test_run_of_the_head_is_taken(repository):
    root, run = repository
    assert datasheet.check_commit(run, root) == run


def test_run_before_a_change_of_the_documents_only_is_taken(repository):
    root, run = repository
    (root / "doc/datasheet.rst").write_text("new tables\n")
    (root / "README.md").write_text("new tables\n")
    head = commit_all(root, "documents")
    assert datasheet.check_commit(run, root) == head != run


@pytest.mark.parametrize("name", ["tabrel/trim.py", "bench/rig.spice", "model/tabrel_channel_model.sv",
                                  "spice/tabrel_dac.spice", "rtl/tabrel_control.sv", "layout/tabrel_dac.py"])
def test_run_before_a_change_of_the_design_is_refused(repository, name):
    root, run = repository
    (root / name).parent.mkdir(parents=True, exist_ok=True)
    (root / name).write_text("changed\n")
    head = commit_all(root, "design")
    with pytest.raises(RecordError, match=f"made on {run[:7]}, whose {name} and 0 more .* differ from HEAD {head[:7]}"):
        datasheet.check_commit(run, root)


def test_commit_that_the_repository_lacks_is_refused(repository):
    root, _ = repository
    with pytest.raises(RecordError, match="cat-file"):
        datasheet.check_commit("0123456789abcdef0123456789abcdef01234567", root)


def test_run_text_must_name_the_run_commit():
    commit = "c413133" + "0" * 33
    datasheet.check_run_text("the clean-clone .ci/run on commit c413133", commit)
    datasheet.check_run_text("the clean-clone .ci/run of 23 December 2026", commit)
    with pytest.raises(RecordError, match="names commit 2a9ef73, but the run was made on c413133"):
        datasheet.check_run_text("the clean-clone .ci/run on commit 2a9ef73", commit)


def test_run_sentence_names_the_commit_once():
    commit = "c413133" + "0" * 33
    assert datasheet.run_sentence("the CI run on commit c413133", commit) == "Figures from the CI run on commit c413133."
    assert datasheet.run_sentence("the CI run", commit) == "Figures from the CI run, on commit c413133."


def test_generator_without_the_run_commit_writes_nothing(tmp_path, capsys):
    (tmp_path / "README.md").write_text("untouched\n")
    assert datasheet.main(["--run", "a run", "--commit-file", str(tmp_path / "commit.txt"),
                           "--readme", str(tmp_path / "README.md"), "--out", str(tmp_path), "--no-plots"]) == 1
    assert "the run's commit is not known" in capsys.readouterr().err
    assert (tmp_path / "README.md").read_text() == "untouched\n"
