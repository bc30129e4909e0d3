import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import model  # noqa: E402

UT = 8.617333e-5 * 300.15
LAW = {"ispec": 5e-3, "vth": 0.95, "slope": 3.0, "alpha": 1.2, "lambda": 0.6, "dibl": 0.02,
       "ndrain": 1.5, "gcb": 2e-6, "vcb": 0.85}


# pass law

def test_pass_law_is_zero_without_drain_voltage_but_for_the_cascode_bias():
    current = model.pass_current(1.0, 0.0, 1.8, dict(LAW, gcb=0.0), UT)
    assert current == pytest.approx(0.0, abs=1e-15)


def test_pass_law_rises_with_both_voltages():
    low = model.pass_current(0.8, 0.6, 1.8, LAW, UT)
    assert model.pass_current(0.9, 0.6, 1.8, LAW, UT) > low
    assert model.pass_current(0.8, 0.7, 1.8, LAW, UT) > low


def test_pass_fit_recovers_a_known_law():
    vsg, vsd = np.meshgrid(np.arange(0.45, 1.35, 0.02), np.arange(0.02, 1.2, 0.05))
    vsg, vsd = vsg.ravel(), vsd.ravel()
    current = model.pass_current(vsg, vsd, 1.8, LAW, UT)
    law, _ = model.fit_pass(vsg, vsd, current, 1.8, UT)
    fitted = model.pass_current(vsg, vsd, 1.8, law, UT)
    large = np.abs(current) > 10e-6
    assert np.max(np.abs(fitted[large] / current[large] - 1)) < 0.01


def test_row_vsg_interpolates_an_exponential_row():
    vsg = np.arange(0.3, 1.0, 0.01)
    current = 1e-7 * np.exp(vsg / 0.04)
    target = 1e-7 * math.exp(0.6234 / 0.04)
    assert model.row_vsg(vsg[::-1], current[::-1], target) == pytest.approx(0.6234, abs=1e-6)


def test_row_vsg_refuses_a_current_out_of_reach():
    vsg = np.arange(0.3, 1.0, 0.01)
    with pytest.raises(model.ModelError):
        model.row_vsg(vsg, 1e-6 * vsg, 1e-3)


# amplifier

def test_pair_fit_takes_offset_and_gm_from_the_crossing():
    vd = np.arange(-0.3, 0.3001, 0.005)
    current = model.pair_current(vd, 20e-6, 5.0, 2e-3, 4.0)
    pair, _ = model.fit_pair(vd, current)
    assert pair["offset"] == pytest.approx(2e-3, abs=2e-5)
    assert pair["gm"] == pytest.approx(100e-6, rel=0.01)
    assert pair["tail"] == pytest.approx(20e-6, rel=0.02)


def test_pair_offset_has_the_sign_of_its_shift():
    vd = np.arange(-0.3, 0.3001, 0.005)
    for shift in (3e-3, -3e-3):
        pair, _ = model.fit_pair(vd, model.pair_current(vd, 20e-6, 5.0, shift, 4.0))
        assert pair["offset"] == pytest.approx(shift, abs=3e-5)


def test_pair_that_never_crosses_zero_fails():
    vd = np.linspace(-0.1, 0.1, 21)
    with pytest.raises(model.ModelError):
        model.zero_crossing(vd, np.full(21, 1e-6))


def test_offset_terms_pass_through_both_points_in_either_order():
    for gms in ((60e-6, 100e-6), (100e-6, 60e-6)):
        offsets = [-20e-6 + 10e-9 / gm for gm in gms]
        terms = model.offset_terms(offsets, gms)
        assert terms["vos"] == pytest.approx(-20e-6)
        assert terms["ioff"] == pytest.approx(10e-9)
    with pytest.raises(model.ModelError):
        model.offset_terms([1e-5, 2e-5], [1e-4, 1e-4])


def test_tail_fit_recovers_ratio_and_limit():
    isense = np.arange(0, 31e-6, 2e-6)
    tail = 8e-6 + model.limited_share(isense, 1.5, 20e-6, 6.0)
    fitted, _ = model.fit_tail(isense, tail)
    assert fitted["ifix"] == pytest.approx(8e-6, rel=0.01)
    assert fitted["ratio"] == pytest.approx(1.5, rel=0.01)
    assert fitted["ilim"] == pytest.approx(20e-6, rel=0.02)


def test_gm_fit_recovers_its_law():
    tail = np.linspace(8e-6, 30e-6, 12)
    fitted, _ = model.fit_gm(tail, model.pair_gm(tail, 18.0, 2e-6))
    assert fitted["kin0"] == pytest.approx(18.0, rel=0.01)
    assert fitted["ikin"] == pytest.approx(2e-6, rel=0.02)


def test_pole_fit_recovers_two_time_constants():
    freqs = np.logspace(2, 8, 61)
    measured = model.transconductance(freqs, 1e-4, 20e-9, 2e-9)
    poles, _ = model.fit_poles(freqs, measured, 1e-4)
    assert sorted([poles["tmirror"], poles["tcascode"]]) == pytest.approx([2e-9, 20e-9], rel=0.01)


def test_pole_fit_recovers_the_input_feedthrough():
    freqs = np.logspace(2, 7.5, 56)
    measured = model.transconductance(freqs, 1e-4, 15e-9, 8e-9, -100e-15)
    poles, _ = model.fit_poles(freqs, measured, 1e-4)
    assert sorted([poles["tmirror"], poles["tcascode"]]) == pytest.approx([8e-9, 15e-9], rel=0.02)
    assert poles["cthrough"] == pytest.approx(-100e-15, rel=0.02)


def test_pole_exponent_through_both_loads_and_within_its_bounds():
    assert model.pole_exponent(10e-9, 20e-9, 20e-6, 10e-6) == pytest.approx(1.0)
    assert model.pole_exponent(10e-9, 8e-9, 20e-6, 10e-6) == 0.0
    assert model.pole_exponent(10e-9, 1e-6, 20e-6, 10e-6) == 2.0
    with pytest.raises(model.ModelError):
        model.pole_exponent(10e-9, 20e-9, 10e-6, 20e-6)


def test_divider_pole_from_its_lag():
    freqs = np.logspace(5, 7, 21)
    tau = model.divider_pole(freqs, 0.6667 / (1 + 2j * np.pi * freqs * 4e-9), 0.6667)
    assert tau == pytest.approx(4e-9, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.divider_pole(freqs, np.full(21, 0.6667 + 0j), 0.6667)


def test_supply_fit_recovers_the_feed_forward():
    freqs = np.logspace(2, 6.3, 44)
    measured = model.supply_admittance(freqs, 1e-7, 7e-12, 12e-6, 0.2e-12)
    path, _ = model.fit_supply(freqs, measured)
    assert path["cff"] == pytest.approx(7e-12, rel=0.01)
    assert path["gff"] == pytest.approx(12e-6, rel=0.01)
    assert path["gsup"] == pytest.approx(1e-7, rel=0.01)


# compensation

def test_series_rc_from_its_impedance():
    freqs = np.logspace(3, 7, 41)
    impedance = 6.6e3 + 1 / (2j * np.pi * freqs * 7e-12)
    resistance, capacitance = model.series_rc(freqs, impedance)
    assert resistance == pytest.approx(6.6e3, rel=1e-6)
    assert capacitance == pytest.approx(7e-12, rel=1e-6)


def test_series_rc_refuses_an_inductive_network():
    freqs = np.logspace(3, 7, 41)
    with pytest.raises(model.ModelError):
        model.series_rc(freqs, 100 + 2j * np.pi * freqs * 1e-6)


# comparison

def test_undershoot_error_in_both_orders():
    assert model.undershoot_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert model.undershoot_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert model.undershoot_error_pct(100.0, 90.0) == pytest.approx(100 / 9)


def test_undershoot_error_without_a_transistor_figure_fails():
    with pytest.raises(model.ModelError):
        model.undershoot_error_pct(80.0, 0.0)
    with pytest.raises(model.ModelError):
        model.undershoot_error_pct(80.0, float("nan"))


# decks and logs

def test_load_steps_share_the_transistors_time_points(tmp_path):
    times = np.array([0.0, 1e-6, 2e-6, 3e-6])
    np.savetxt(tmp_path / "transistor_load_step.dat", np.column_stack([times, [1.2, 1.1, 1.15, 1.2], times, times]))
    coarse = np.array([0.0, 3e-6])
    np.savetxt(tmp_path / "model_load_step.dat", np.column_stack([coarse, [1.2, 1.17], coarse, coarse]))
    model.compare_load_steps(tmp_path)
    table = np.loadtxt(tmp_path / "load_step_compare.dat")
    assert table[:, 0] == pytest.approx(times)
    assert table[:, 2] == pytest.approx(times)
    assert table[:, 1] == pytest.approx([1.2, 1.1, 1.15, 1.2])
    assert table[:, 3] == pytest.approx([1.2, 1.19, 1.18, 1.17])


def test_stimulus_replaces_the_load_and_drops_the_includes():
    text = model.stimulus("loop.sp", "2m")
    assert ".param iload=2m" in text
    assert ".include" not in text
    assert "vprobe" in text


def test_printed_takes_the_last_value_and_fails_on_a_missing_one():
    log = "undershoot_mv = 80.1\nundershoot_mv = 81.5\n"
    assert model.printed(log, "undershoot_mv") == 81.5
    with pytest.raises(model.ModelError):
        model.printed(log, "overshoot_mv")
    with pytest.raises(model.ModelError):
        model.printed("undershoot_mv = nan?\n", "undershoot_mv")


def test_columns_refuses_a_table_of_the_wrong_width():
    with pytest.raises(model.ModelError):
        model.columns(np.zeros((4, 5)), 2, complex_values=True)


# sign-off header

HEADER = """* typical
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /pdk/parameters_fet_tt.spice
.option seed=1
.temp 27
"""


def test_mismatch_switch_and_seed_are_replaced_alone():
    text = model.with_mismatch(HEADER, True, 17)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".option seed=17\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text
    assert model.is_mismatch_sample(text)
    assert not model.is_mismatch_sample(model.with_mismatch(text, False))


def test_header_without_the_switch_or_seed_fails():
    with pytest.raises(model.ModelError):
        model.with_mismatch(HEADER.replace("MC_MM_SWITCH", "OTHER"), True)
    with pytest.raises(model.ModelError):
        model.with_mismatch(HEADER.replace(".option seed=1\n", ""), True, 3)
    with pytest.raises(model.ModelError):
        model.is_mismatch_sample(".temp 27\n")


def test_offset_draw_only_in_a_mismatch_sample():
    assert model.offset_draw(HEADER, 5) == 0.0
    sample = model.with_mismatch(HEADER, True, 5)
    assert model.offset_draw(sample, 5) == model.offset_draw(sample, 5)
    assert model.offset_draw(sample, 5) != model.offset_draw(sample, 6)
    with pytest.raises(model.ModelError):
        model.offset_draw(sample, None)


def test_sample_sigma_needs_finite_samples():
    assert model.sample_sigma([1.0, 3.0]) == pytest.approx(np.sqrt(2.0))
    with pytest.raises(model.ModelError):
        model.sample_sigma([1.0])
    with pytest.raises(model.ModelError):
        model.sample_sigma([1.0, float("nan")])


# gate range and switches

def test_floor_fit_recovers_a_known_clamp():
    gate = np.arange(0.0, 1.8001, 0.01)
    sink = 18e-6 - model.clamp_current(-gate, -0.15, 120e-6)
    floor, _ = model.fit_floor(gate, sink)
    assert floor["vfloor"] == pytest.approx(0.15, abs=1e-3)
    assert floor["gclamp"] == pytest.approx(120e-6, rel=0.01)


def test_top_fit_recovers_its_headroom():
    gate = np.arange(0.0, 1.8001, 0.01)
    source = 19e-6 - model.clamp_current(gate - 1.8, -0.17, 120e-6)
    top, _ = model.fit_top(gate, source, 1.8, 120e-6)
    assert top["vtop"] == pytest.approx(0.17, abs=1e-3)


def test_range_fits_refuse_an_amplifier_that_does_not_drive():
    gate = np.arange(0.0, 1.8001, 0.01)
    with pytest.raises(model.ModelError):
        model.fit_floor(gate, np.full(gate.shape, -1e-6))
    with pytest.raises(model.ModelError):
        model.fit_floor(gate, np.full(gate.shape, 18e-6))
    with pytest.raises(model.ModelError):
        model.fit_top(gate, np.full(gate.shape, 19e-6), 1.8, 120e-6)


def test_switch_conductance_from_its_first_millivolts():
    voltage = np.arange(0.0, 0.1001, 0.005)
    current = -1e-3 * voltage / (1 + voltage / 0.2)
    assert model.slope_at_zero(voltage, current, 0.01) == pytest.approx(1e-3, rel=0.05)
    with pytest.raises(model.ModelError):
        model.slope_at_zero(voltage, np.zeros_like(voltage), 0.05)


def test_leakage_law_meets_current_and_slope():
    vsg, ileak, vleak = 0.66, 5e-9, 0.45
    current = ileak * math.expm1(vsg / vleak)
    slope = ileak / vleak * math.exp(vsg / vleak)
    law = model.leakage_law(vsg, current, slope)
    assert law["ileak"] == pytest.approx(ileak, rel=1e-4)
    assert law["vleak"] == pytest.approx(vleak, rel=1e-4)


def test_leakage_law_keeps_its_bounds_and_its_current():
    for slope in (1e-6, 1e-9):
        law = model.leakage_law(0.66, 1e-9, slope)
        assert 0.2 <= law["vleak"] <= 10.0
        assert law["ileak"] * math.expm1(0.66 / law["vleak"]) == pytest.approx(1e-9)
    assert model.leakage_law(0.66, -1e-15, 1e-12)["ileak"] == 0.0


def test_enable_low_deck_holds_en_below_the_supply():
    deck = model.enable_low_deck()
    assert f"{model.EN_LOW}" in deck
    assert "en_low_drive_error_mv" in deck
    assert ".include" not in deck
