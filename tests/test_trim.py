from pathlib import Path

import pytest

from tabrel import trim
from tabrel.trim import BenchError, check_log, cosim_links, inline

CASES = Path("tests/cases/trim")


# LOG READING
def test_code_from_a_good_log():
    assert check_log((CASES / "good.log").read_text(), "zero") == "1.300000e+02"


@pytest.mark.parametrize("log, says", [
    ("timestep.log", "Timestep too small"),
    ("failed_measure.log", "code_measured failed"),
    ("no_code.log", "no code_measured"),
])
def test_bad_logs_fail(log, says):
    with pytest.raises(BenchError, match=says):
        check_log((CASES / log).read_text(), "zero")


# DECK ASSEMBLY
def test_inline_reads_project_files_and_leaves_out_listed_cells():
    lines = inline(CASES / "deck/top.sp", Path("/project"), {"tabrel_dac"})
    assert lines[0] == "Title line"
    assert "r1 a b 1k" in lines
    assert not any("tabrel_dac" in line for line in lines)
    assert any('sim_args=["/project/build/cosim/bank1.vvp"]' in line for line in lines)


def test_inline_keeps_files_of_unlisted_cells():
    lines = inline(CASES / "deck/top.sp", Path("/project"), set())
    assert ".subckt tabrel_dac a b" in lines


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("Title\n.include absent.spice\n")
    with pytest.raises(BenchError, match="absent.spice"):
        inline(tmp_path / "deck.sp", tmp_path, set())


def test_cosim_image_is_linked_in_lower_case(tmp_path):
    image = tmp_path / "Bank1.vvp"
    image.write_text("")
    folder = tmp_path / "run"
    folder.mkdir()
    text = cosim_links(f'.model control d_cosim simulation="ivlng" sim_args=["{image}"]', folder)
    assert text.endswith('sim_args=["./bank1.vvp"]')
    assert (folder / "bank1.vvp").resolve() == image.resolve()


def test_missing_cosim_image_fails(tmp_path):
    with pytest.raises(BenchError, match="not built"):
        cosim_links(f'.model control d_cosim sim_args=["{tmp_path}/absent.vvp"]', tmp_path)


# SETTINGS
def test_mismatch_sample_is_refused(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert trim.main(["bench/trim.sp"]) == 1
    assert "mismatch sample" in capsys.readouterr().err


def test_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_SEED", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main(["bench/trim.sp"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
