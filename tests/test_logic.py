import shutil
from pathlib import Path

import pytest

from tabrel import logic
from tabrel.logic import LogicError, mismatches, read_bench, read_reset

CASES = Path("tests/cases/logic")


def case(name):
    return (CASES / name).read_text()


# BENCH OUTPUT
def test_clean_bench_output():
    run = read_bench(case("bench_good.txt"))
    assert (run["checks"], run["failures"], run["failed"]) == (692, 0, [])
    assert len(run["conversions"]) == 4
    assert run["conversions"][3] == ["1", "4", "110.0000", "3", "1", "2.325"]


def test_failed_checks_are_counted_and_kept():
    run = read_bench(case("bench_failed.txt"))
    assert run["failures"] == 2
    assert run["failed"][0].startswith("FAIL at 3926251 ns: 250 nA")


@pytest.mark.parametrize("name, says", [
    ("bench_no_summary.txt", "printed no checks and no failures line"),
    ("bench_garbled.txt", "failures 'O' is not a count"),
])
def test_bad_bench_output_fails(name, says):
    with pytest.raises(LogicError, match=says):
        read_bench(case(name))


@pytest.mark.parametrize("text, says", [
    ("checks = 10\n", "no failures line"),
    ("checks = 10\nfailures = -1\n", "not a count"),
    ("checks = 10\nfailures = 1.0\n", "not a count"),
    ("checks = 10\nfailures = \n", "not a count"),
    ("checks = 10\nfailures = 0\nfailures = 0\n", "twice"),
    ("checks = 0\nfailures = 0\n", "no check"),
    ("checks = 10\nfailures = 1\n", "counted 1 failures but printed 0"),
    ("FAIL at 5 ns: x\nchecks = 10\nfailures = 0\n", "counted 0 failures but printed 1"),
    ("FAIL at 5 ns: x\nchecks = 0\nfailures = 1\n", "no check"),
])
def test_inconsistent_bench_output_fails(text, says):
    with pytest.raises(LogicError, match=says):
        read_bench(text)


# RESET TEST OUTPUT
def test_clean_reset_output():
    run = read_reset(case("reset_good.txt"))
    assert (run["samples"], run["unknowns"]) == (155, 0)


def test_unknown_bits_are_counted():
    run = read_reset(case("reset_unknown.txt"))
    assert run["unknowns"] == 10
    assert len(run["unknown"]) == 10


@pytest.mark.parametrize("text, says", [
    (case("reset_no_unknowns_line.txt"), "printed no unknowns line"),
    ("samples = 0\nunknowns = 0\n", "no sample"),
    ("samples = 12\nunknowns = 3\n", "counted 3 unknown bits but printed 0"),
    ("samples = 12\nunknowns = x\n", "not a count"),
])
def test_bad_reset_output_fails(text, says):
    with pytest.raises(LogicError, match=says):
        read_reset(text)


# SIMULATORS AGAINST EACH OTHER
def test_mismatches_in_both_orders():
    one = [["1", "64", "0.0000", "32", "0"], ["1", "64", "150.0000", "55", "0"]]
    two = [["1", "64", "0.0000", "32", "0"], ["1", "64", "150.0000", "56", "0"], ["1", "4", "0.0000", "2", "0"]]
    assert mismatches(one, one) == 0
    assert mismatches(one, two) == 2
    assert mismatches(two, one) == 2
    assert mismatches([], two) == 3


# RUNS
def test_missing_simulator_fails(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main([]) == 1
    out, err = capsys.readouterr()
    assert "iverilog is not on the PATH" in err
    assert "failures" not in out


def test_missing_source_fails(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main(["--root", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


needs_icarus = pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")),
                                  reason="Icarus Verilog is not on the PATH")


@needs_icarus
def test_rtl_that_does_not_compile_fails(capsys, monkeypatch, tmp_path):
    for name in (logic.CONTROL, logic.MODEL, logic.BENCH, logic.RESET_TEST):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(name, tmp_path / name)
    control = tmp_path / logic.CONTROL
    control.write_text(control.read_text().replace("endmodule", ""))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main(["--root", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert "iverilog on the logic bench failed" in err
    assert out == ""


@needs_icarus
def test_benches_pass_in_icarus(tmp_path):
    bench = logic.icarus_bench(Path.cwd(), tmp_path)
    reset = logic.icarus_reset(Path.cwd(), tmp_path)
    assert bench["failures"] == 0, bench["failed"]
    assert bench["checks"] > 600
    assert len(bench["conversions"]) == 148
    assert reset["unknowns"] == 0, reset["unknown"]
    assert reset["samples"] > 100
