#!/usr/bin/env python3
"""Figures that the loop and startup decks cannot take with a plain meas."""

import cmath
import math
import os
import sys

VOUT_TARGET = 1.2
VOUT_WINDOW = 0.018
SETTLE_BAND = 0.01
FINAL_AFTER = 150e-6
LATE_ENABLE = 1e-3
DIP_LEVEL = 0.9
FAST_EDGE = 0.5e-6
BIAS_STARTED = 0.5e-6
BIAS_FINAL = 20e-6


class MeasureError(Exception):
    pass


def read_columns(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                rows.append([float(field) for field in line.split()])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a row of numbers") from None
    if not rows:
        raise MeasureError(f"{path}: empty")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: rows of unequal length")
    return rows


def complex_trace(rows, index):
    """Frequency and complex value of the index-th vector of an ac wrdata file."""
    column = 3 * index
    if column + 2 >= len(rows[0]):
        raise MeasureError(f"no vector {index} in the ac data")
    return [row[column] for row in rows], [complex(row[column + 1], row[column + 2]) for row in rows]


def real_trace(rows, index):
    column = 2 * index
    if column + 1 >= len(rows[0]):
        raise MeasureError(f"no vector {index} in the transient data")
    return [row[column] for row in rows], [row[column + 1] for row in rows]


# loop gain, Tian's double injection

def loop_gain(v_return, i_forward):
    """T from the voltage-injection return voltage and the current-injection probe current.

    With a unit series source whose positive side faces the return path, v_return is the
    voltage on that side; with a unit current injected on the driver side, i_forward is
    the probe current towards the return path. Then 1/(1 + T) = v_return + i_forward.
    """
    gains = []
    for v, i in zip(v_return, i_forward):
        total = v + i
        if total == 0:
            raise MeasureError("degenerate injection data")
        gains.append(1 / total - 1)
    return gains


def unwrapped_phase(gains):
    phases = []
    previous = None
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if previous is not None:
            while phase - previous > 180:
                phase -= 360
            while phase - previous < -180:
                phase += 360
        phases.append(phase)
        previous = phase
    return phases


def _log_interpolate(freqs, values, index, fraction):
    log_f = math.log10(freqs[index]) + fraction * (math.log10(freqs[index + 1]) - math.log10(freqs[index]))
    value = values[index] + fraction * (values[index + 1] - values[index])
    return 10 ** log_f, value


def loop_figures(freqs, gains):
    if len(freqs) != len(gains) or len(freqs) < 2:
        raise MeasureError("loop data too short or of unequal length")
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise MeasureError("frequencies do not rise")
    magnitude_db = [20 * math.log10(abs(gain)) for gain in gains]
    phase = unwrapped_phase(gains)
    if phase[0] < -90 or phase[0] > 90:
        raise MeasureError(f"loop gain starts at {phase[0]:.0f} deg, not a negative-feedback loop")

    figures = {"dc_gain_db": magnitude_db[0]}
    for k in range(len(freqs) - 1):
        if magnitude_db[k] >= 0 > magnitude_db[k + 1]:
            fraction = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
            ugf, _ = _log_interpolate(freqs, magnitude_db, k, fraction)
            _, crossing_phase = _log_interpolate(freqs, phase, k, fraction)
            figures["ugf_hz"] = ugf
            figures["phase_margin_deg"] = 180 + crossing_phase
            break
    else:
        raise MeasureError("loop gain never crosses 0 dB in the swept range")

    for k in range(len(freqs) - 1):
        if phase[k] > -180 >= phase[k + 1]:
            fraction = (phase[k] + 180) / (phase[k] - phase[k + 1])
            _, gain_db = _log_interpolate(freqs, magnitude_db, k, fraction)
            figures["gain_margin_db"] = -gain_db
            break
    return figures


# settling

def settle_time(times, values, start, end):
    """Time from start until the trace last leaves the 1% band about its value at end.

    Returns None where the value at end lies outside the output window, because a
    figure against a wrong final value would pass a regulator that never started.
    """
    if end - start < FINAL_AFTER:
        raise MeasureError(f"event at {start:.6g} s is followed by only {end - start:.3g} s")
    window = [(t, v) for t, v in zip(times, values) if start <= t <= end]
    if len(window) < 2:
        raise MeasureError(f"no samples between {start:.6g} and {end:.6g} s")
    final = window[-1][1]
    if abs(final - VOUT_TARGET) > VOUT_WINDOW:
        return None
    band = SETTLE_BAND * final
    last_out = start
    for t, v in window:
        if abs(v - final) > band:
            last_out = t
    return last_out - start


def startup_events(times, vin, enable):
    """Supply, enable and dip events of one device from its vin and en traces.

    Each event is (kind, cause, start, end): the output's peak is taken from cause
    to end, and its settling from start, where the ramp, the enable edge or the
    supply's recovery is complete. An enable that comes 1 ms or more after a ramp
    made with en low is a late enable, the case where a start-up fired by the
    supply edge has long gone. A dip is vin falling below DIP_LEVEL of its full
    value after the ramp, and the event starts once vin is back. A dip whose
    falling edge is shorter than FAST_EDGE is a fast dip, which has no limit.
    """
    full = max(vin)
    if full <= 0:
        raise MeasureError("vin never rises")
    ramp_index = next(k for k, v in enumerate(vin) if v >= 0.999 * full)
    high = [e > 0.5 * v and v > 0.5 * full for e, v in zip(enable, vin)]
    low_supply = [v < DIP_LEVEL * full for v in vin]

    events = []
    closes = []
    if high[ramp_index]:
        events.append(("supply", times[0], times[ramp_index]))
    k = ramp_index + 1
    while k < len(times):
        if high[k] and not high[k - 1]:
            late = not high[ramp_index] and times[k] - times[ramp_index] >= LATE_ENABLE
            events.append(("late_enable" if late else "enable", times[k], times[k]))
        if high[k - 1] and not high[k]:
            closes.append(times[k - 1])
        if low_supply[k] and not low_supply[k - 1]:
            left = max(j for j in range(ramp_index, k) if vin[j] >= 0.999 * full)
            closes.append(times[left])
            back = next((j for j in range(k, len(times)) if vin[j] >= 0.999 * full), None)
            if back is None:
                raise MeasureError(f"vin dips at {times[k]:.6g} s and never recovers")
            if high[back]:
                kind = "fast_dip" if dip_edge(times, vin, left, back) < FAST_EDGE else "dip"
                events.append((kind, times[left], times[back]))
            k = back
        k += 1

    result = []
    for kind, cause, start in events:
        end = min((t for t in closes if t > start), default=times[-1])
        result.append((kind, cause, start, end))
    return result


def dip_edge(times, vin, left, back):
    """Time vin takes from its full value down to within 1% of its lowest in the dip."""
    bottom = min(vin[left:back])
    floor = next(j for j in range(left, back) if vin[j] <= bottom + 0.01 * vin[left])
    return times[floor] - times[left]


def ramp_label(times, vin):
    """The supply ramp's duration to one significant digit, as 1us, 10us or 1ms."""
    full = max(vin)
    duration = float(f"{next(t for t, v in zip(times, vin) if v >= 0.999 * full):.1g}")
    if duration >= 1e-3:
        return f"{duration * 1e3:g}ms"
    return f"{duration * 1e6:g}us"


def peak(times, values, start, end):
    window = [v for t, v in zip(times, values) if start <= t <= end]
    if not window:
        raise MeasureError(f"no samples between {start:.6g} and {end:.6g} s")
    return max(window)


def worst(settles):
    """The worst of several settling times, or None if any event failed to settle."""
    if not settles:
        raise MeasureError("no event of this kind")
    if any(s is None for s in settles):
        return None
    return max(settles)


def startup_figures(rows):
    if len(rows[0]) % 6:
        raise MeasureError("startup data must hold vin, en and vout for each device")
    settles = {"supply": [], "enable": [], "late_enable": [], "dip": [], "fast_dip": []}
    peaks = {kind: [] for kind in settles}
    ramp_peaks = {}
    for device in range(len(rows[0]) // 6):
        times, vin = real_trace(rows, 3 * device)
        _, enable = real_trace(rows, 3 * device + 1)
        _, vout = real_trace(rows, 3 * device + 2)
        for kind, cause, start, end in startup_events(times, vin, enable):
            settle = settle_time(times, vout, start, end)
            settles[kind].append(settle)
            highest = peak(times, vout, cause, end)
            peaks[kind].append(highest)
            if kind == "late_enable":
                settles["enable"].append(settle)
            if kind == "supply":
                ramp_peaks.setdefault(ramp_label(times, vin), []).append(highest)
    figures = {}
    for kind, name in (("supply", "supply_settle_us"), ("enable", "enable_settle_us"),
                       ("late_enable", "late_enable_settle_us"), ("dip", "dip_settle_us"),
                       ("fast_dip", "fast_dip_settle_us")):
        if kind in ("dip", "fast_dip") and not settles[kind]:
            continue
        value = worst(settles[kind])
        if value is not None:
            figures[name] = value * 1e6
    for kind, values in peaks.items():
        if values:
            figures[f"{kind}_peak_v"] = max(values)
    for label, values in ramp_peaks.items():
        figures[f"ramp_{label}_peak_v"] = max(values)

    # every event but the fast dip, whose edges lie outside the specified 1 us
    limited = [value for kind, values in peaks.items() if kind != "fast_dip" for value in values]
    figures["event_peak_v"] = max(limited)
    return figures


# reference start-up

def bias_settle(times, current, enable):
    """Time from en's rising edge until the current stays within 1% of its mean over the last BIAS_FINAL.

    Returns None where that mean is below BIAS_STARTED, since a reference that never
    started would otherwise meet a band about zero at once.
    """
    top = max(enable)
    edge = next((k for k in range(1, len(times)) if enable[k - 1] < 0.5 * top <= enable[k]), None)
    if top <= 0 or edge is None:
        raise MeasureError("en never rises")
    start = times[edge]
    end = times[-1]
    if end - start < FINAL_AFTER:
        raise MeasureError(f"en rises at {start:.6g} s and is followed by only {end - start:.3g} s")
    window = [i for t, i in zip(times, current) if t >= end - BIAS_FINAL]
    final = sum(window) / len(window)
    if final < BIAS_STARTED:
        return None
    band = SETTLE_BAND * final

    # the crossing into the band after the last sample outside it, interpolated
    outside = [k for k in range(edge, len(times)) if abs(current[k] - final) > band]
    if not outside:
        return 0.0
    last = outside[-1]
    if times[last] >= end - BIAS_FINAL:
        raise MeasureError(f"the current is still outside its band at {times[last]:.6g} s")
    edge_value = final + band if current[last] > final else final - band
    fraction = (edge_value - current[last]) / (current[last + 1] - current[last])
    return times[last] + fraction * (times[last + 1] - times[last]) - start


# dropout

def dropout_figures(times, vin, vout, plateau=1.8, window=20e-6):
    """Headroom where vout first leaves 1% about its value at the end of the 1.8 V plateau.

    Either direction counts, since an amplifier out of headroom can also let vout rise.
    """
    on_plateau = [abs(v - plateau) < 1e-3 for v in vin]
    if not any(on_plateau):
        raise MeasureError(f"vin never sits at {plateau} V")
    start = end = on_plateau.index(True)
    while end + 1 < len(vin) and on_plateau[end + 1]:
        end += 1
    settled = [vout[k] for k in range(start, end + 1) if times[end] - window <= times[k]]
    if times[end] - times[start] < window or len(settled) < 2:
        raise MeasureError(f"the {plateau} V plateau is shorter than {window * 1e6:.0f} us")
    reference = sum(settled) / len(settled)
    band = SETTLE_BAND * reference
    for k in range(end + 1, len(times)):
        if abs(vout[k] - reference) > band:
            edge = reference + band if vout[k] > reference else reference - band
            fraction = (edge - vout[k - 1]) / (vout[k] - vout[k - 1])
            vin_exit = vin[k - 1] + fraction * (vin[k] - vin[k - 1])
            return {"dropout_mv": (vin_exit - edge) * 1e3, "vout_full_v": reference,
                    "exit_direction": 1.0 if vout[k] > reference else -1.0}
    raise MeasureError("vout never leaves its 1% band while vin falls")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("loop", "startup", "dropout", "bias_startup"):
        print("usage: measure.py loop|startup|dropout|bias_startup (reads $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv[1] == "loop":
            freqs, v_return = complex_trace(read_columns(os.path.join(folder, "loop_voltage.dat")), 0)
            freqs_i, i_probe = complex_trace(read_columns(os.path.join(folder, "loop_current.dat")), 0)
            if freqs != freqs_i:
                raise MeasureError("the two injections were swept over different frequencies")
            # ngspice gives the probe current from its positive side, towards the driver
            figures = loop_figures(freqs, loop_gain(v_return, [-i for i in i_probe]))
        elif argv[1] == "startup":
            figures = startup_figures(read_columns(os.path.join(folder, "startup.dat")))
        elif argv[1] == "bias_startup":
            rows = read_columns(os.path.join(folder, "bias_startup.dat"))
            times, enable = real_trace(rows, 0)
            _, current = real_trace(rows, 1)
            settle = bias_settle(times, current, enable)
            figures = {} if settle is None else {"settle_us": settle * 1e6}
        else:
            rows = read_columns(os.path.join(folder, "dropout_trace.dat"))
            times, vin = real_trace(rows, 0)
            _, vout = real_trace(rows, 1)
            figures = dropout_figures(times, vin, vout)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
