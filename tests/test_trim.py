from pathlib import Path

import pytest

from tabrel import characterise, trim
from tabrel.trim import BenchError, check_log, cosim_links, inline

CASES = Path("tests/cases/trim")


# BLOCKS OF THE SEARCH MODEL
def test_search_model_takes_edge_charge_release_charge_and_offset():
    table = characterise.dac_table("\n".join(f"trim {code} iplus_na {190 + 0.5 * code} iminus_na {210 - 0.25 * code}"
                                             for code in characterise.TRIM_CODES))
    blocks = {"stability": {"ugf_integrate_khz": 70.0, "dc_gain_db": 95.0, "sat_margin_low_mv": 140.0,
                            "sat_margin_high_mv": 120.0},
              "leakage": {"leak_we_1v2_pa": 0.02, "leak_we_1v5_pa": 0.013, "leak_we_1v8_pa": 0.01},
              "dac": {"q_up_fc": 0.012, "q_dn_fc": -0.031, "rst_ohm": 310.0},
              "integrator": {"release_fc": -0.4},
              "comparator": {"offset_mv": 1.5}}
    assert set(trim.TRIM_BLOCKS) == set(blocks)
    parameters = characterise.model_parameters(table, 1e-12, blocks)
    assert parameters["qup"] == pytest.approx(0.012e-15) and parameters["qdn"] == pytest.approx(-0.031e-15)
    assert parameters["qrelease"] == pytest.approx(-0.4e-15)
    assert parameters["voffset"] == pytest.approx(1.5e-3)
    assert parameters["ileak"] == pytest.approx(0.013e-12)
    assert "noise" not in parameters


# LOG READING
def test_figures_from_a_good_log():
    figures = check_log((CASES / "good.log").read_text(), "zero")
    assert figures == {"code_measured": 130, "iplus_na": 198.4, "iminus_na": 201.2,
                       "residue_codes": 0.425, "last_decision": 1}


@pytest.mark.parametrize("log, says", [
    ("timestep.log", "Timestep too small"),
    ("failed_measure.log", "code_measured failed"),
    ("no_code.log", "no code_measured"),
    ("garbled_decision.log", "neither 0 nor 1"),
    ("garbled_current.log", "iplus_na 'nan' is not a number"),
])
def test_bad_logs_fail(log, says):
    with pytest.raises(BenchError, match=says):
        check_log((CASES / log).read_text(), "zero")


# FIGURES
def conversion(code, residue, decision, iplus=198.4, iminus=201.2):
    return {"code_measured": code, "iplus_na": iplus, "iminus_na": iminus,
            "residue_codes": residue, "last_decision": decision}


def test_fine_code_takes_off_the_last_decision_and_adds_the_residue():
    assert trim.fine_code(conversion(130, 0.425, 1)) == pytest.approx(129.425)
    assert trim.fine_code(conversion(130, -0.25, 0)) == pytest.approx(129.75)


def test_report_of_an_ideal_channel():
    # fine codes of 31.875, 127.5 and 223.125, the ideal codes at -150, 0 and +150 nA
    figures = {"minus": conversion(32, -0.125, 0), "zero": conversion(128, 0.5, 1), "plus": conversion(223, 0.125, 0)}
    values = dict(line.split(" = ") for line in trim.report(figures))
    assert float(values["offset_fine_codes"]) == pytest.approx(0, abs=1e-9)
    assert float(values["gain_error_fine_pct"]) == pytest.approx(0, abs=1e-9)
    assert float(values["offset_codes"]) == pytest.approx(0.5)
    assert values["code_plus"] == "223"


def test_report_of_a_gain_error():
    # a span 1% short of 191.25 codes around 128.125: fine codes 33.45625 and 222.79375
    figures = {"minus": conversion(33, 0.45625, 0), "zero": conversion(128, 0.125, 0), "plus": conversion(222, 0.79375, 0)}
    values = dict(line.split(" = ") for line in trim.report(figures))
    assert float(values["gain_error_fine_pct"]) == pytest.approx(-1, abs=1e-6)
    assert float(values["offset_fine_codes"]) == pytest.approx(0.625)


def test_processes_of_one_sample_must_draw_the_same_devices():
    same = {"minus": conversion(32, 0, 0), "zero": conversion(128, 0, 0), "plus": conversion(223, 0, 0)}
    trim.same_draw(same)
    for first, second in (("minus", "plus"), ("plus", "minus")):
        figures = dict(same)
        figures[first] = conversion(32, 0, 0, iplus=198.5)
        figures[second] = conversion(32, 0, 0, iplus=198.4)
        with pytest.raises(BenchError, match="iplus_na differs"):
            trim.same_draw(figures)
    trim.same_draw({**same, "plus": conversion(223, 0, 0, iplus=198.4 * (1 + 0.5e-4))})


# NETLIST
def test_shunt_switches_are_found_by_their_nets():
    probes = trim.shunt_probes((CASES / "netlist.spice").read_text())
    assert probes == {"plus": "@n.xchannel.xdut.xdac.x7.nsg13_hv_pmos[ids]",
                      "minus": "@n.xchannel.xdut.xdac.x8.nsg13_hv_nmos[ids]"}


def test_two_shunt_switches_fail():
    with pytest.raises(BenchError, match="2 sg13_hv_pmos devices between vref and sp"):
        trim.shunt_probes((CASES / "netlist_twice.spice").read_text())


def test_netlist_without_the_dac_fails():
    with pytest.raises(BenchError, match="no subcircuit tabrel_dac"):
        trim.shunt_probes(".subckt other a b\n.ends\n")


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
def test_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_SEED", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main(["bench/trim.sp"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# THE SEARCH ON TRANSISTORS, IN ROUNDS
def channel(trim_p, trim_n, input_na):
    """A conversion of a channel with +Iref 3 nA low and -Iref 4 nA high at mid-scale, both
    arrays 0.5 nA a step, as check_log gives its figures."""
    iplus = 197.0 + 0.5 * (trim_p - 32)
    iminus = 204.0 + 0.5 * (trim_n - 32)
    fine = 255 * (input_na + iplus) / (iplus + iminus)
    return conversion(int(fine), fine - int(fine), 0, iplus=200.0, iminus=200.0)


def test_search_on_transistors_runs_rounds_at_once_and_converts_at_the_codes_found(tmp_path, monkeypatch):
    import threading
    started, most, lock = [0], [0], threading.Lock()
    release = threading.Barrier(4, timeout=60)

    def run_inputs(deck, root, header, netlist, folder, pdk_root, inputs, extra):
        (name, current), = inputs.items()
        codes = dict(pair.split("=") for pair in extra[0].split()[1:])
        with lock:
            started[0] += 1
            calls = started[0]
        if calls <= 4:
            release.wait()  # the first four conversions can only pass when all four are under way
            most[0] = 4
        return {name: channel(int(codes["trim_plus"]), int(codes["trim_minus"]), current)}, name.endswith("p0_n32_zero")

    monkeypatch.setattr(trim, "run_inputs", run_inputs)
    lines = trim.search_on_transistors("deck", tmp_path, "header", "netlist", tmp_path, "pdk", jobs=4)
    values = dict(line.split(" = ") for line in lines)
    serial = trim.trimsearch.trim(lambda p, n, current: trim.fine_code(channel(p, n, current)))
    assert (int(values["trim_p"]), int(values["trim_n"])) == serial[:2] == (39, 25)
    assert most[0] == 4
    assert int(values["retried_conversions"]) == 1
    log = (tmp_path / "search.log").read_text().split("\n")
    assert len([line for line in log if line]) == int(values["conversions"])
    assert log[0].startswith("round 1 ")
    # the six rounds of the three searches, then the bench's three inputs at the codes found
    assert max(int(line.split()[1]) for line in log if line) == 7
    assert values["search_1_rounds"] == "2" and values["search_1_round_1_conversions"] == "9"
    assert sorted(int(line.split()[2].split("_")[0][1:]) for line in log if line.startswith("round 1 ")) == \
        [0, 7, 15, 23, 31, 39, 47, 55, 63]
    assert abs(float(values["offset_fine_codes"])) < 0.35


def test_search_on_transistors_needs_a_job(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT"):
        monkeypatch.setenv(name, "x")
    assert trim.main(["bench/trim.sp", "--transistors", "--jobs", "0"]) == 1
    assert "at least one conversion" in capsys.readouterr().err
