import math
import re
from pathlib import Path

import pytest

from tabrel import characterise, model
from tabrel.characterise import bit_weights, dac_table, gm_for_crossover, loop_gain, trim_condition
from tabrel.spice import BenchError

HEADER = """* ss_cold
.lib /kit/cornerMOShv.lib mos_ss
.option seed=1 method=gear
.temp 0
.param vdd=3.0
.param dvdd=1.08
"""

TABLE = "\n".join(f"trim {code} iplus_na {190 + 0.5 * code} iminus_na {210 - 0.25 * code}"
                  for code in characterise.TRIM_CODES)


# TRIM CONDITION
def test_trim_condition_keeps_process_and_draw():
    text = trim_condition(HEADER)
    assert ".temp 27" in text and ".param vdd=3.3" in text and ".param dvdd=1.2" in text
    assert "mos_ss" in text and "seed=1" in text
    assert ".temp 0" not in text


def test_header_without_temperature_is_refused():
    with pytest.raises(BenchError, match="does not set"):
        trim_condition(HEADER.replace(".temp 0\n", ""))


# DAC CURRENTS
def test_table_and_bit_weights():
    table = dac_table(TABLE)
    middle, weights = bit_weights(table, "plus")
    assert middle == pytest.approx(206e-9)
    assert weights == pytest.approx([0.5e-9, 1e-9, 2e-9, 4e-9, 8e-9, 16e-9])
    middle, weights = bit_weights(table, "minus")
    assert middle == pytest.approx(202e-9)
    assert weights[5] == pytest.approx(-8e-9) and weights[0] == pytest.approx(-0.25e-9)


def test_missing_code_is_refused():
    with pytest.raises(BenchError, match=r"no currents at codes \[63\]"):
        dac_table(TABLE.replace("trim 63", "trim 62"))


def test_garbled_current_is_refused():
    with pytest.raises(BenchError, match="not numbers"):
        dac_table(TABLE.replace("iplus_na 190.0", "iplus_na 19O.0"))


def test_negative_current_is_refused():
    with pytest.raises(BenchError, match="not positive"):
        dac_table(TABLE.replace("iplus_na 190.0", "iplus_na -190.0"))


# LOOP
LOOP = dict(dc_gain=3.8e4, c1=1e-12, c2=1e-12, cdl=100e-12, rs=10e3, rct=100e6)


def test_gm_gives_unity_loop_gain_at_the_crossover():
    gm = gm_for_crossover(80e3, **LOOP)
    assert abs(loop_gain(80e3, gm, **LOOP)) == pytest.approx(1, rel=1e-3)
    assert 30e-6 < gm < 120e-6


def test_gm_scales_with_the_crossover():
    # where Cdl sets the loop, it integrates, so twice the crossover needs about twice gm
    ratio = gm_for_crossover(40e3, **LOOP) / gm_for_crossover(20e3, **LOOP)
    assert 1.7 < ratio < 2.3


# WE LEAKAGE AGAINST VREF
# blk_leakage at ff_hot, extracted core
LEAKAGE = {"leak_we_1v2_pa": 11.06, "leak_we_1v5_pa": 5.50, "leak_we_1v8_pa": 2.80}


def test_leakage_at_the_points_and_between():
    assert characterise.leakage_at(LEAKAGE, 1.5) == pytest.approx(5.50)
    assert characterise.leakage_at(LEAKAGE, 1.2) == pytest.approx(11.06)
    assert characterise.leakage_at(LEAKAGE, 1.8) == pytest.approx(2.80)
    assert characterise.leakage_at(LEAKAGE, 1.35) == pytest.approx(8.28)
    assert characterise.leakage_at(LEAKAGE, 1.7) == pytest.approx(3.70)


def test_leakage_rising_with_vref_and_of_either_sign():
    rising = {"leak_we_1v2_pa": -0.03, "leak_we_1v5_pa": 0.01, "leak_we_1v8_pa": 0.07}
    assert characterise.leakage_at(rising, 1.65) == pytest.approx(0.04)
    assert characterise.leakage_at(rising, 1.3) == pytest.approx(-0.03 + 0.04 / 3)


def test_leakage_is_taken_at_the_vref_of_the_conversion_decks():
    single = Path("bench/single.spice").read_text()
    assert re.search(r"(?m)^vvref vref_source 0 (\S+)$", single)[1] == "{vref_level}"
    assert re.search(r"(?m)^\.param vref_level=(\S+)$", single)[1] == f"{characterise.VREF_V:g}"
    parameters = characterise.model_parameters(dac_table(TABLE), 1e-12, {"leakage": LEAKAGE})
    assert parameters["ileak"] == pytest.approx(5.50e-12)
    parameters = characterise.model_parameters(dac_table(TABLE), 1e-12, {"leakage": LEAKAGE}, vref=1.2)
    assert parameters["ileak"] == pytest.approx(11.06e-12)


@pytest.mark.parametrize("figures, says", [
    ({"leak_we_1v2_pa": 11.06, "leak_we_1v8_pa": 2.80}, "no leak_we_1v5_pa"),
    ({**LEAKAGE, "leak_we_1v8_pa": math.nan}, "not a number"),
    ({**LEAKAGE, "leak_we_1v2_pa": "11.06"}, "not a number"),
])
def test_missing_or_garbled_leakage_is_refused(figures, says):
    with pytest.raises(BenchError, match=says):
        characterise.leakage_at(figures, 1.5)


@pytest.mark.parametrize("vref", [1.0, 1.81])
def test_leakage_outside_the_pin_range_is_refused(vref):
    with pytest.raises(BenchError, match="outside 1.2 to 1.8 V"):
        characterise.leakage_at(LEAKAGE, vref)


def test_parameters_from_blocks():
    blocks = {"dac": {"q_up_fc": 0.01, "q_dn_fc": -0.03, "rst_ohm": 300.0}, "integrator": {"release_fc": -13.0},
              "comparator": {"offset_mv": 2.25}, "noise": {"density_1k_pa": 0.28}, "leakage": LEAKAGE}
    parameters = characterise.model_parameters(dac_table(TABLE), 1.01e-12, blocks)
    assert parameters["qrelease"] == pytest.approx(-13e-15)
    assert parameters["voffset"] == pytest.approx(2.25e-3)
    assert parameters["noise"] == pytest.approx(0.28e-12)
    assert parameters["ileak"] == pytest.approx(5.50e-12)
    assert parameters["c1"] == parameters["c2"] == pytest.approx(1.01e-12)
    assert "gm" not in parameters


def test_swing_from_the_saturation_margins():
    blocks = {"stability": {"ugf_integrate_khz": 80.0, "dc_gain_db": 91.5, "sat_margin_low_mv": 141.1,
                            "sat_margin_high_mv": 120.0}}
    parameters = characterise.model_parameters(dac_table(TABLE), 1e-12, blocks)
    assert parameters["swing_high"] == pytest.approx(0.87)
    assert parameters["swing_low"] == pytest.approx(-0.8911)
    assert parameters["dc_gain"] == pytest.approx(10 ** (91.5 / 20))


def test_window_trips_from_the_block_run():
    blocks = {"window": {"trip_high_mv": 362.4, "trip_low_mv": -341.7, "clamp_delay_ns": 40.2}}
    parameters = characterise.model_parameters(dac_table(TABLE), 1e-12, blocks)
    assert parameters["window_high"] == pytest.approx(0.3624)
    assert parameters["window_low"] == pytest.approx(-0.3417)
    assert parameters["clamp_delay"] == pytest.approx(40.2e-9)
    assert "window_high" not in characterise.model_parameters(dac_table(TABLE), 1e-12, {})


@pytest.mark.parametrize("figures, says", [
    ({"trip_high_mv": 350.0}, "trip_low_mv None is not a number"),
    ({"trip_high_mv": math.nan, "trip_low_mv": -350.0}, "trip_high_mv nan is not a number"),
    ({"trip_high_mv": "350", "trip_low_mv": -350.0}, "not a number"),
    ({"trip_high_mv": -341.7, "trip_low_mv": 362.4}, "either side of vmid"),
    ({"trip_high_mv": 350.0, "trip_low_mv": 20.0}, "either side of vmid"),
])
def test_missing_garbled_or_swapped_window_trips_are_refused(figures, says):
    with pytest.raises(BenchError, match=says):
        characterise.window_trips(figures)


@pytest.mark.parametrize("figures, says", [
    ({}, "clamp_delay_ns None is not a number"),
    ({"clamp_delay_ns": math.inf}, "not a number"),
    ({"clamp_delay_ns": True}, "not a number"),
    ({"clamp_delay_ns": -3.0}, "outside 0 to 500 ns"),
    ({"clamp_delay_ns": 750.0}, "outside 0 to 500 ns"),
])
def test_missing_or_impossible_clamp_delays_are_refused(figures, says):
    with pytest.raises(BenchError, match=says):
        characterise.clamp_delay(figures)


# MODEL RUNS
def test_conversion_lines():
    text = ("conversion 0 code 2 fine 1.50144 ovr 0 input_na 0.0000\n"
            "conversion 1 code 32 fine 31.50163 ovr 0 input_na 0.0000\n")
    runs = model.parse(text)
    assert runs[1] == {"code": 32, "fine": pytest.approx(31.50163), "ovr": 0, "input_na": 0.0}


def test_conversions_out_of_order_are_refused():
    with pytest.raises(BenchError, match="out of order"):
        model.parse("conversion 1 code 32 fine 31.5 ovr 0 input_na 0.0000\n")


@pytest.mark.parametrize("model_codes, worst", [({"a": 10, "b": 21}, -2), ({"a": 13, "b": 22}, 2)])
def test_agreement_takes_the_largest_difference_in_both_orders(model_codes, worst):
    assert model.agreement(model_codes, {"a": 11, "b": 23})[0] == worst


def test_plusargs():
    assert model.plusargs({"trim_p": 34, "gm": 5.8e-05}) == ["+gm=5.8e-05", "+trim_p=34"]
    with pytest.raises(BenchError, match="not a number"):
        model.plusargs({"gm": "fast"})


def test_model_converts_in_both_simulators():
    parameters = {"iplus_mid": 200e-9, "iminus_mid": 200e-9}
    icarus = model.convert(parameters, 1, 64, 150.0, "icarus")
    verilator = model.convert(parameters, 1, 64, 150.0, "verilator")
    assert icarus == verilator
    assert abs(icarus["fine"] - 55.125) < 0.2


def test_model_gain_modulation():
    # G=4 at 37.5 nA and G=1 at 150 nA give the same code
    parameters = {"iplus_mid": 200e-9, "iminus_mid": 200e-9}
    assert model.convert(parameters, 4, 64, 37.5)["code"] == model.convert(parameters, 1, 64, 150.0)["code"]


def test_model_refuses_a_trim_code_out_of_range():
    with pytest.raises(BenchError, match="0 of 2 conversions"):
        model.convert({"trim_p": 64}, 1, 64, 0.0)


# AGREEMENT DECK
AGREEMENT_LOG = ("code_0 = 1\ncode_1 = 8\ncode_2 = 20\ncode_3 = 32\ncode_4 = 44\ncode_5 = 56\n"
                 "iplus_na = 198.79\niminus_na = 198.78\n")


def test_agreement_codes_in_input_order():
    codes, iplus, iminus = model.transistor_codes(AGREEMENT_LOG)
    assert codes == {"minus150": 8, "minus75": 20, "zero": 32, "plus75": 44, "plus150": 56}
    assert (iplus, iminus) == (198.79, 198.78)


@pytest.mark.parametrize("replacement, says", [("", "no code_4"), ("code_4 = 44.5\n", "no code of"),
                                               ("code_4 = 64\n", "no code of")])
def test_bad_agreement_logs_are_refused(replacement, says):
    with pytest.raises(BenchError, match=says):
        model.transistor_codes(AGREEMENT_LOG.replace("code_4 = 44\n", replacement))


def test_failed_measure_in_the_agreement_log_is_refused():
    with pytest.raises(BenchError, match="failed"):
        model.transistor_codes(AGREEMENT_LOG + "meas tran ready_at when v(ready)=0.6 rise=7 failed!\n")
