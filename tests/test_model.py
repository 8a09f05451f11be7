import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import bench, sensor  # noqa: E402

CASES = Path(__file__).parent / "cases"
CELSIUS = np.arange(-40.0, 126.0, 5.0)


def parameters(**changes):
    values = {"nf": [1.0, 0.0, 0.0], "rs": [0.0, 0.0], "r1": [16.5e3, 0.0, 0.0], "r2": [100e3, 0.0, 0.0],
              "rseg": [500.0, 0.0, 0.0], "ota": [0.0], "buffer": [0.0]}
    values.update(changes)
    return values


def test_delta_vbe_is_vt_ln_24_for_an_ideal_pair():
    vt = 8.617333e-5 * 300.15
    assert float(sensor.delta_vbe(parameters(), 27.0, 5e-6)) == pytest.approx(vt * math.log(24), rel=1e-9)
    assert sensor.DENSITY_RATIO == pytest.approx(24)


def test_series_term_raises_delta_vbe_with_current():
    plain = sensor.delta_vbe(parameters(), 27.0, 5e-6)
    series = sensor.delta_vbe(parameters(rs=[100.0, 0.0]), 27.0, 5e-6)
    assert float(series - plain) == pytest.approx(100.0 * (0.75 - 1 / 32) * 5e-6, rel=1e-9)


def test_loop_offset_adds_to_the_drop_across_r1():
    plain = sensor.unit_current(parameters(), 27.0)
    shifted = sensor.unit_current(parameters(ota=[1e-3]), 27.0)
    assert float(plain) == pytest.approx(8.617333e-5 * 300.15 * math.log(24) / 16.5e3, rel=1e-9)
    assert float(shifted - plain) == pytest.approx(1e-3 / 16.5e3, rel=1e-6)


def test_vptat_is_two_units_through_r2_and_the_tap_plus_the_buffer_offset():
    current = float(sensor.unit_current(parameters(), 27.0))
    got = float(sensor.vptat(parameters(buffer=[2e-3]), 27.0, 16))
    assert got == pytest.approx(2 * current * (100e3 + 16 * 500.0) + 2e-3, rel=1e-9)
    assert float(sensor.vptat(parameters(), 27.0, 17) - sensor.vptat(parameters(), 27.0, 16)) > 0


def test_resistance_law_from_27_c():
    assert float(sensor.resistance([1000.0, 1e-3, 0.0], 127.0)) == pytest.approx(1100.0)
    assert float(sensor.resistance([1000.0, 0.0, 1e-6], -73.0)) == pytest.approx(1010.0)


@pytest.mark.parametrize("code", [-1, 32, 1.5])
def test_vptat_refuses_a_code_off_the_string(code):
    with pytest.raises(sensor.ModelError):
        sensor.vptat(parameters(), 27.0, code)


def test_fit_pair_recovers_emission_and_series_terms():
    unit = 5e-6 * (CELSIUS + 273.15) / 300.15
    truth = parameters(nf=[1.012, 1.5e-4, -2e-7], rs=[80.0, 0.2])
    full = sensor.delta_vbe(truth, CELSIUS, unit)
    half = sensor.delta_vbe(truth, CELSIUS, unit / 2)
    fitted = sensor.fit_pair(CELSIUS, full, half, unit, unit / 2)
    assert fitted["nf"] == pytest.approx([1.012, 1.5e-4, -2e-7], rel=1e-6, abs=1e-12)
    assert fitted["rs"] == pytest.approx([80.0, 0.2], rel=1e-6)


def test_fit_pair_refuses_swapped_currents_and_a_wrong_junction():
    unit = 5e-6 * np.ones_like(CELSIUS)
    full = sensor.delta_vbe(parameters(), CELSIUS, unit)
    with pytest.raises(sensor.ModelError):
        sensor.fit_pair(CELSIUS, full, full, unit / 2, unit)
    with pytest.raises(sensor.ModelError):
        sensor.fit_pair(CELSIUS, 2 * full, 2 * full - 1e-9, unit, unit / 2)


def test_fit_resistance_recovers_the_temperature_coefficients():
    ohms = sensor.resistance([12e3, 1.2e-3, 3e-6], CELSIUS)
    assert sensor.fit_resistance(CELSIUS, ohms) == pytest.approx([12e3, 1.2e-3, 3e-6], rel=1e-6)


def test_fits_refuse_short_or_nan_data():
    with pytest.raises(sensor.ModelError):
        sensor.fit_polynomial([1.0, 2.0], [1.0, 2.0], 2)
    with pytest.raises(sensor.ModelError):
        sensor.fit_polynomial(CELSIUS, np.where(CELSIUS > 100, np.nan, 1.0), 1)


def test_trim_error_of_a_slope_error_pivots_at_27_c():
    snom = 4e-3
    volts = 1.01 * snom * (CELSIUS + 273.15)
    error = sensor.trim_error_c(CELSIUS, volts, snom)
    assert float(np.interp(27.0, CELSIUS, error)) == pytest.approx(0.0, abs=1e-9)
    assert error[-1] == pytest.approx(0.01 * 98.0, rel=1e-6)
    assert error[0] == pytest.approx(-0.01 * 67.0, rel=1e-6)


def test_nearest_code_finds_the_target():
    snom = 4e-3
    chosen = sensor.nearest_code(parameters(), snom)
    target = snom * 300.15
    errors = [abs(float(sensor.vptat(parameters(), 27.0, code)) - target) for code in range(32)]
    assert chosen == int(np.argmin(errors))


@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_takes_the_largest_difference_of_either_sign(sign):
    snom = 4e-3
    volts = np.array([sensor.vptat(parameters(), t, 16) for t in (-40.0, 27.0, 125.0)])
    shifted = volts + sign * np.array([1e-3, 0.0, -2e-3])
    error, difference = bench.agreement_c(parameters(), 16, np.array([-40.0, 27.0, 125.0]), shifted, snom)
    assert error == pytest.approx(2e-3 / snom)
    assert difference[2] == pytest.approx(sign * 2e-3)


def test_read_table_takes_named_columns():
    celsius, table = bench.read_table(CASES / "model_table.txt", ["v(cm)", "v(inn)"])
    assert list(celsius) == [-40.0, 27.0, 125.0]
    assert table["v(inn)"][0] == pytest.approx(0.699)


@pytest.mark.parametrize("name", ["model_table_nan.txt", "model_table_short.txt", "missing.txt"])
def test_read_table_refuses_garbled_or_missing_files(name):
    with pytest.raises(bench.BenchError):
        bench.read_table(CASES / name, ["v(cm)", "v(inn)"])


def test_read_table_refuses_a_missing_column():
    with pytest.raises(bench.BenchError):
        bench.read_table(CASES / "model_table.txt", ["v(cm)", "v(inp)"])


def test_read_printed_wants_exactly_one_finite_value():
    assert bench.read_printed("error_c = 1.0\ntrim_code = 1.600000e+01\n", "trim_code") == 16.0
    for log in ("error_c = 1.0\n", "trim_code = 3\ntrim_code = 4\n", "trim_code = nan\n"):
        with pytest.raises(bench.BenchError):
            bench.read_printed(log, "trim_code")


def test_code_bits_spell_the_code():
    assert bench.code_bits(22) == {"b0": 0, "b1": 1, "b2": 1, "b3": 0, "b4": 1}


def test_noise_adds_contributors_as_powers():
    assert sensor.noise_c({"a": 3e-6, "b": 4e-6}, 1e-3) == pytest.approx(5e-3)
    for bad in ({}, {"a": float("nan")}, {"a": -1e-6}):
        with pytest.raises(sensor.ModelError):
            sensor.noise_c(bad, 1e-3)


def test_pair_offset_sigma_refers_each_group_to_the_input():
    # one input pair of 1 mV threshold sigma and a load of 2 mV at half the input's gm
    sigma = sensor.pair_offset_sigma([(1e-3, 0.0, 10e-6, 1e-6, 10e-6), (2e-3, 0.0, 5e-6, 1e-6, 10e-6)])
    assert sigma == pytest.approx(math.sqrt(2) * math.sqrt(1e-6 + 1e-6))
    assert sensor.pelgrom(4.5e-3, 10, 8) == pytest.approx(4.5e-3 / math.sqrt(80))


def mismatch_parameters(**sigmas):
    values = {"mirror_gm_over_id": [5.0], "mirror_vth": 0.0, "mirror_beta": 0.0, "ota_sigma": 0.0, "buffer_sigma": 0.0}
    values.update(sigmas)
    # r2 puts code 16 near the trim target, so the trim has room either way
    return parameters(mismatch=values, r2=[112.5e3, 0.0, 0.0])


def test_a_draw_without_mismatch_is_the_nominal_sensor():
    model = mismatch_parameters()
    draw = next(sensor.draws(model, 1, 1))
    assert float(sensor.vptat(model, 125.0, 16, draw)) == pytest.approx(float(sensor.vptat(model, 125.0, 16)))


def test_a_loop_offset_draw_becomes_a_slope_error_through_the_trim():
    model = mismatch_parameters()
    draw = next(sensor.draws(model, 1, 1))
    nominal, _ = sensor.error_c(model, 4e-3, CELSIUS)
    shifted, _ = sensor.error_c(model, 4e-3, CELSIUS, {**draw, "ota": 1e-3})
    # 1 mV on about 82 mV of delta-vbe is a 1.2 % slope error, about 1.2 C at 125 C after the trim
    assert 0.8 < shifted - nominal < 1.6


def test_draws_are_fixed_by_the_seed():
    model = mismatch_parameters(mirror_vth=1e-3, ota_sigma=1e-4, buffer_sigma=1e-3)
    first = [draw["ota"] for draw in sensor.draws(model, 3, 7)]
    again = [draw["ota"] for draw in sensor.draws(model, 3, 7)]
    assert first == again and len(set(first)) == 3


# records

from model import records  # noqa: E402


def test_signed_shifts_are_the_means_of_the_half_windows():
    figures = records.ripple_post.read_post(CASES / "model_post.log")
    assert records.signed_shifts(figures, "case") == pytest.approx((-0.185, -4.95))


def test_signed_shifts_refuse_a_short_log():
    with pytest.raises(records.RecordError):
        records.signed_shifts(records.ripple_post.read_post(CASES / "model_post_short.log"), "case")


def test_transistor_points_read_every_run_folder(tmp_path):
    for name in ("tt_fripple_100000000.0_vdd_3.0", "slow_fripple_1000000000.0_vdd_3.5"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "post.log").write_text((CASES / "model_post.log").read_text())
    points = records.transistor_points(tmp_path)
    assert set(points) == {("tt", "3.0", 1e8), ("slow", "3.5", 1e9)}
    (tmp_path / "odd").mkdir()
    with pytest.raises(records.RecordError):
        records.transistor_points(tmp_path)


@pytest.mark.parametrize("name", ["model_parameters_short.json", "model_table.txt", "missing.json"])
def test_read_parameters_refuses_a_short_garbled_or_missing_record(name):
    with pytest.raises(records.RecordError):
        records.read_parameters(CASES / name)


def test_yield_counts_draws_within_the_limit():
    quiet = mismatch_parameters()
    errors, hot, share = records.error_yield(quiet, 4e-3, 5, 1)
    nominal, _ = sensor.error_c(quiet, 4e-3, records.SWEEP_CELSIUS)
    assert share == (1.0 if nominal <= 2.0 else 0.0)
    assert errors == pytest.approx([nominal] * 5)
    # a 3 mV loop offset sigma is about 3.6 C at 125 C a sigma, so most draws miss 2 C
    _, hot, noisy = records.error_yield(mismatch_parameters(ota_sigma=3e-3), 4e-3, 200, 1)
    assert 0.28 < noisy < 0.5
    # 3 mV on about 82 mV of delta-vbe, times 98 K
    assert 3.0 < np.std(hot) < 4.2


def test_ripple_table_sets_transistor_points_beside_the_model():
    rows = [("tt", "3.0", 1e8, -0.03, 0.06), ("tt", "3.0", 2.15e8, -0.07, -0.47)]
    table = records.ripple_table(rows, {("tt", "3.0", 1e8): (-0.04, 0.036)})
    lines = table.splitlines()
    assert "| +0.0360 |" in lines[2] and "-0.0400" in lines[2]
    assert lines[3].endswith("| -0.4700 |  |")


def test_corner_include_replaces_the_supply_and_adds_the_cells():
    text = bench.corner_include(CASES / "model_header.spice", CASES / "model_table.txt", replace={"vdd": 3.0},
                                extra=".param fripple=1e8\n")
    lines = text.splitlines()
    assert ".param vdd=3.0" in lines and ".param vdd=3.3" not in lines
    assert lines[-2] == f".include {(CASES / 'model_table.txt').resolve()}"
    assert lines[-1] == ".param fripple=1e8"


def test_deck_body_drops_the_title_and_the_corner_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include corner.inc\nvdd vdd 0 1\n.end\n")
    assert bench.deck_body(deck) == "vdd vdd 0 1\n.end\n"


def test_kit_mismatch_coefficients_are_read_and_a_missing_file_fails(tmp_path):
    lib = tmp_path / "mismatch.lib"
    lib.write_text(".param sg13g2_hv_nmos_delvto_mm  = 0.007\n.param sg13g2_hv_nmos_factuo_mm  = 0.005\n"
                   ".param sg13g2_hv_pmos_delvto_mm  = 0.0045\n.param sg13g2_hv_pmos_factuo_mm  = 0.004\n")
    assert bench.read_kit_mismatch(lib) == {"nmos": (0.007, 0.005), "pmos": (0.0045, 0.004)}
    with pytest.raises(bench.BenchError):
        bench.read_kit_mismatch(tmp_path / "missing.lib")
    lib.write_text(".param sg13g2_hv_nmos_delvto_mm  = 0.007\n")
    with pytest.raises(bench.BenchError):
        bench.read_kit_mismatch(lib)
