import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402


def two_pole(f, a0=1000.0, f1=1e3, f2=1e6):
    s = 2j * math.pi * f
    return a0 / ((1 + s / (2 * math.pi * f1)) * (1 + s / (2 * math.pi * f2)))


def injections(gains, y_driver=1e-3, y_return=3e-3):
    """Tian's two runs on a loop with finite impedance on both sides of the break."""
    v_return, i_forward = [], []
    for gain in gains:
        source = -gain * (y_driver + y_return)
        det = y_driver + y_return - source
        v_return.append(y_driver / det)
        i_forward.append(y_return / det)
    return v_return, i_forward


def exact_two_pole_margin(a0=1000.0, f1=1e3, f2=1e6):
    ugf = brentq(lambda f: abs(two_pole(f, a0, f1, f2)) - 1, 1e3, 1e8)
    return ugf, 180 + math.degrees(cmath.phase(two_pole(ugf, a0, f1, f2)))


FREQS = list(np.logspace(1, 8, 141))


def test_tian_recovers_loop_with_finite_impedances():
    v_return, i_forward = injections([two_pole(f) for f in FREQS])
    figures = measure.loop_figures(FREQS, measure.loop_gain(v_return, i_forward))
    ugf, margin = exact_two_pole_margin()
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["dc_gain_db"] == pytest.approx(60.0, abs=0.1)


def test_voltage_injection_alone_would_be_wrong():
    # the return side loads the break, so v_return alone misses T by the impedance ratio
    v_return, _ = injections([two_pole(10.0)])
    alone = -(v_return[0] - 1) / v_return[0]
    assert abs(alone - two_pole(10.0)) > 0.5 * abs(two_pole(10.0))


def test_three_pole_loop_has_gain_margin():
    gains = [two_pole(f) / (1 + 2j * math.pi * f / (2 * math.pi * 2e6)) for f in FREQS]
    v_return, i_forward = injections(gains)
    figures = measure.loop_figures(FREQS, measure.loop_gain(v_return, i_forward))
    phase_180 = brentq(lambda f: math.degrees(cmath.phase(
        two_pole(f) / (1 + 1j * f / 2e6))) % 360 - 180, 1e5, 1e8)
    expected = -20 * math.log10(abs(two_pole(phase_180) / (1 + 1j * phase_180 / 2e6)))
    assert figures["gain_margin_db"] == pytest.approx(expected, abs=0.3)
    assert figures["phase_margin_deg"] < 45


def test_positive_feedback_is_refused():
    v_return, i_forward = injections([-two_pole(f) for f in FREQS])
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(FREQS, measure.loop_gain(v_return, i_forward))


def test_loop_that_never_crosses_fails():
    v_return, i_forward = injections([two_pole(f) for f in FREQS[:20]])
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(FREQS[:20], measure.loop_gain(v_return, i_forward))


def settle_trace(start, tau, final=1.2, stop=600e-6, step=0.1e-6):
    times = list(np.arange(0, stop, step))
    values = [0.0 if t < start else final * (1 - math.exp(-(t - start) / tau)) for t in times]
    return times, values


def test_settle_time_of_an_exponential():
    times, values = settle_trace(10e-6, 5e-6)
    settle = measure.settle_time(times, values, 10e-6, 400e-6)
    assert settle == pytest.approx(5e-6 * math.log(100), rel=0.02)


def test_settle_needs_the_right_final_value():
    times, values = settle_trace(10e-6, 5e-6, final=0.6)
    assert measure.settle_time(times, values, 10e-6, 400e-6) is None


def test_settle_needs_time_after_the_event():
    times, values = settle_trace(10e-6, 5e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, values, 10e-6, 100e-6)


@pytest.mark.parametrize("settles", [[3e-6, 9e-6], [9e-6, 3e-6]])
def test_worst_in_either_order(settles):
    assert measure.worst(settles) == 9e-6


def test_worst_fails_if_any_event_failed():
    assert measure.worst([3e-6, None]) is None
    assert measure.worst([None, 3e-6]) is None


def startup_rows():
    times = list(np.arange(0, 1.4e-3, 0.1e-6))
    rows = []
    for t in times:
        vin = min(t / 10e-6, 1.0) * 1.8
        enable_one = 0.0 if 400e-6 <= t < 430e-6 else vin
        vout_one = 1.2 * (1 - math.exp(-max(t - 10e-6, 0) / 4e-6))
        if t >= 400e-6:
            vout_one = 0.0 if t < 430e-6 else 1.2 * (1 - math.exp(-(t - 430e-6) / 8e-6))
        enable_two = 1.8 if t >= 1.1e-3 else 0.0
        vout_two = 1.2 * (1 - math.exp(-max(t - 1.1e-3, 0) / 2e-6)) if t >= 1.1e-3 else 0.0
        rows.append([t, vin, t, enable_one, t, vout_one, t, vin, t, enable_two, t, vout_two])
    return rows


def test_startup_events_and_worst_figures():
    figures = measure.startup_figures(startup_rows())
    assert figures["supply_settle_us"] == pytest.approx(4 * math.log(100), rel=0.03)
    assert figures["enable_settle_us"] == pytest.approx(8 * math.log(100), rel=0.03)
    assert figures["late_enable_settle_us"] == pytest.approx(2 * math.log(100), abs=0.3)


def test_startup_figure_dropped_when_output_never_arrives():
    rows = startup_rows()
    for row in rows:
        if row[0] >= 1.1e-3:
            row[11] *= 0.5
    figures = measure.startup_figures(rows)
    assert "enable_settle_us" not in figures
    assert "late_enable_settle_us" not in figures
    assert "supply_settle_us" in figures


def test_enable_soon_after_the_ramp_is_not_late():
    times = list(np.arange(0, 1.4e-3, 0.5e-6))
    vin = [min(t / 10e-6, 1.0) * 1.8 for t in times]
    enable = [1.8 if t >= 0.5e-3 else 0.0 for t in times]
    kinds = [event[0] for event in measure.startup_events(times, vin, enable)]
    assert kinds == ["enable"]


def dip_trace(overshoot, recover=True, edge=1e-6):
    times = list(np.arange(0, 1.4e-3, 0.1e-6))
    low, back = 600e-6 + edge, 610e-6 + edge
    vin, vout = [], []
    for t in times:
        if t < 1e-6:
            supply = 1.8 * t / 1e-6
        elif 600e-6 <= t < low:
            supply = 1.8 - 0.6 * (t - 600e-6) / edge
        elif low <= t < back or (t >= back and not recover):
            supply = 1.2
        elif back <= t < back + edge:
            supply = 1.2 + 0.6 * (t - back) / edge
        else:
            supply = 1.8
        output = min(supply, 1.2 * (1 - math.exp(-max(t - 1e-6, 0) / 2e-6)))
        if t >= back + edge:
            output = 1.2 + overshoot * math.exp(-(t - back - edge) / 3e-6)
        vin.append(supply)
        vout.append(output)
    return [[t, v, t, 1.8, t, o] for t, v, o in zip(times, vin, vout)]


def with_enable_events(rows):
    return [one + two for one, two in zip(startup_rows(), rows)]


def test_dip_event_gives_peak_and_settling():
    figures = measure.startup_figures(with_enable_events(dip_trace(0.3)))
    assert figures["dip_peak_v"] == pytest.approx(1.5, abs=1e-3)
    assert figures["dip_settle_us"] == pytest.approx(3 * math.log(0.3 / 0.012), rel=0.03)
    assert figures["supply_peak_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["supply_settle_us"] == pytest.approx(4 * math.log(100), rel=0.03)


@pytest.mark.parametrize("order", [(0.3, 0.1), (0.1, 0.3)])
def test_dip_peak_is_the_worst_device_in_either_order(order):
    first, second = (dip_trace(overshoot) for overshoot in order)
    rows = [one + two for one, two in zip(first, second)]
    assert measure.startup_figures(with_enable_events(rows))["dip_peak_v"] == pytest.approx(1.5, abs=1e-3)


def test_fast_dip_is_a_figure_outside_the_event_peak():
    rows = [one + two for one, two in zip(dip_trace(0.05), dip_trace(0.4, edge=0.2e-6))]
    figures = measure.startup_figures(with_enable_events(rows))
    assert figures["fast_dip_peak_v"] == pytest.approx(1.6, abs=1e-3)
    assert figures["dip_peak_v"] == pytest.approx(1.25, abs=1e-3)
    assert figures["event_peak_v"] == pytest.approx(1.25, abs=1e-3)


def test_ramp_peaks_are_named_by_duration():
    figures = measure.startup_figures(with_enable_events(dip_trace(0.1)))
    assert figures["ramp_10us_peak_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["ramp_1us_peak_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["event_peak_v"] == pytest.approx(1.3, abs=1e-3)


def test_dip_without_recovery_fails():
    with pytest.raises(measure.MeasureError):
        measure.startup_figures(with_enable_events(dip_trace(0.3, recover=False)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.dat")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text(" 1.0e1 1.0 0.0\n 2.0e1 nan? 0.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path)


def test_main_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "loop"]) == 1
    assert measure.main(["measure.py", "startup"]) == 1
    assert measure.main(["measure.py", "bias_startup"]) == 1


def bias_trace(delay, tau, final=2e-6, stop=305e-6, overshoot=0.0):
    """en rising at 5 us and a reference current that starts delay later, with an optional overshoot."""
    times = list(np.arange(0, stop, 20e-9))
    enable = [1.8 * min(max((t - 5e-6) / 10e-9, 0.0), 1.0) for t in times]
    current = []
    for t in times:
        age = t - 5e-6 - delay
        value = 0.0 if age < 0 else final * (1 - math.exp(-age / tau)) + overshoot * math.exp(-age / tau) * (age / tau)
        current.append(value)
    return times, current, enable


def test_bias_settle_of_an_exponential():
    times, current, enable = bias_trace(1e-6, 3e-6)
    assert measure.bias_settle(times, current, enable) == pytest.approx(1e-6 + 3e-6 * math.log(100), rel=0.01)


def test_bias_settle_counts_an_overshoot():
    times, current, enable = bias_trace(0.0, 3e-6, overshoot=1e-6)
    plain = measure.bias_settle(*bias_trace(0.0, 3e-6))
    assert measure.bias_settle(times, current, enable) > plain


def test_late_start_misses_the_bar():
    times, current, enable = bias_trace(80e-6, 3e-6)
    assert measure.bias_settle(times, current, enable) * 1e6 > 50.0


def test_reference_that_never_starts_gives_no_figure():
    times, current, enable = bias_trace(0.0, 3e-6, final=1e-9)
    assert measure.bias_settle(times, current, enable) is None


def test_bias_settle_needs_a_settled_end():
    times, current, enable = bias_trace(280e-6, 3e-6)
    with pytest.raises(measure.MeasureError):
        measure.bias_settle(times, current, enable)


def test_bias_settle_needs_an_enable_edge():
    times, current, _ = bias_trace(1e-6, 3e-6)
    with pytest.raises(measure.MeasureError):
        measure.bias_settle(times, current, [0.0] * len(times))


def test_main_prints_no_settling_for_a_dead_reference(tmp_path, monkeypatch, capsys):
    times, current, enable = bias_trace(0.0, 3e-6, final=1e-9)
    lines = [f"{t:.9e} {e:.6e} {t:.9e} {i:.6e}" for t, e, i in zip(times, enable, current)]
    (tmp_path / "bias_startup.dat").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "bias_startup"]) == 0
    assert "settle_us" not in capsys.readouterr().out


def dropout_trace(exit_vin, direction, plateau=True):
    times = list(np.arange(0, 700e-6, 0.5e-6))
    vin, vout = [], []
    for t in times:
        if t < 10e-6:
            supply = 1.8 * t / 10e-6
        elif t < 200e-6 or not plateau:
            supply = 1.8 if plateau else 1.8 - 0.5 * (t - 10e-6) / 690e-6
        else:
            supply = 1.8 - 0.5 * (t - 200e-6) / 500e-6
        vin.append(supply)
        output = 1.2 + 0.5 * direction * max(exit_vin + 0.024 - supply, 0.0)
        vout.append(min(output, supply) if t >= 10e-6 else 0.0)
    return times, vin, vout


@pytest.mark.parametrize("direction", [1, -1])
def test_dropout_finds_the_band_exit_either_way(direction):
    # vout leaves 1.2 V at 0.5 V/V below exit_vin + 24 mV, so it is 12 mV out at exit_vin
    times, vin, vout = dropout_trace(1.45, direction)
    figures = measure.dropout_figures(times, vin, vout)
    assert figures["exit_direction"] == direction
    assert figures["dropout_mv"] == pytest.approx((1.45 - 1.2 - direction * 0.012) * 1e3, abs=1.0)


def test_dropout_of_an_earlier_exit_is_larger():
    times, vin, vout = dropout_trace(1.60, -1)
    late = measure.dropout_figures(*dropout_trace(1.45, -1))["dropout_mv"]
    assert measure.dropout_figures(times, vin, vout)["dropout_mv"] - late == pytest.approx(150, abs=1.0)


def test_dropout_needs_the_plateau():
    with pytest.raises(measure.MeasureError):
        measure.dropout_figures(*dropout_trace(1.45, -1, plateau=False))


def test_dropout_needs_an_exit():
    times, vin, vout = dropout_trace(1.0, -1)
    with pytest.raises(measure.MeasureError):
        measure.dropout_figures(times, vin, vout)
