import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import crossings  # noqa: E402

OUTPUT = """\
loop ss_hot_rc_high iload=50u: vout_op_v=1.2, dc_gain_db=70.1, ugf_hz=9.3e+05, phase_margin_deg=52.1
loop ss_hot_rc_high iload=2m: vout_op_v=1.2, dc_gain_db=66.0, ugf_hz=1.7e+06, phase_margin_deg=96.0
row phase_margin, met on the schematic: 52.1 deg (at least 45) at ss_hot_rc_high iload=50u
row no_load_margin, missed on the schematic: 20.1 deg (at least 30) at ss_hot_rc_high iload=0
"""


def test_figures_and_rows_are_read():
    figures, rows = crossings.parse(OUTPUT, "loop")
    assert figures[0] == ("iload=50u", {"vout_op_v": "1.2", "dc_gain_db": "70.1", "ugf_hz": "9.3e+05",
                                        "phase_margin_deg": "52.1"})
    assert figures[1][1]["phase_margin_deg"] == "96.0"
    assert rows == [("phase_margin", "met on the schematic"), ("no_load_margin", "missed on the schematic")]


def test_output_without_figures_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse("signoff: something went wrong\n", "loop")
    with pytest.raises(crossings.CrossingError):
        crossings.parse(OUTPUT, "psrr")


class Done:
    def __init__(self, returncode, stdout):
        self.returncode, self.stdout, self.stderr = returncode, stdout, "signoff: failed"


def test_missed_row_is_recorded_not_fatal(monkeypatch):
    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: Done(1, OUTPUT))
    _, output = crossings.run("loop", [], "ss_hot_rc_high", 1)
    assert output == OUTPUT


def test_failure_without_a_missed_row_is_an_error(monkeypatch):
    passing = OUTPUT.replace("missed on", "met on")
    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: Done(1, passing))
    with pytest.raises(crossings.CrossingError):
        crossings.run("loop", [], "ss_hot_rc_high", 1)


ROWS = """\
row psrr_10k, met on the schematic: 51.9 dB (at least 40) at sf_cold_rc_low
row regulation, met on the schematic: -0.177 mV (at least -18, at most 18) at fs_hot_high_supply_rc_low iload=2m; 2 values
row inner_loop, met on the schematic: 0.09 (at least -0.5, at most 0.5) at sf_cold_rc_low iload=1m; 5 values
row phase_margin, not measured: 2 of 2 runs gave no value: at ss_hot_rc_high iload=50u
"""


def test_row_values_and_margins():
    values = crossings.row_values(ROWS)
    assert values[0] == ("psrr_10k", "met", 51.9, "dB", pytest.approx(11.9), "sf_cold_rc_low")
    assert values[1][4] == pytest.approx(17.823)
    assert values[2][3] == "" and values[2][4] == pytest.approx(0.41)
    assert values[3] == ("phase_margin", "not measured", None, "", None, "")


def test_worst_row_is_the_least_margin_in_either_order():
    low = ("psrr_10k", "met", 41.0, "dB", 1.0, "fast")
    high = ("psrr_10k", "met", 55.0, "dB", 15.0, "sf_cold_rc_low")
    for records in ([low, high], [high, low]):
        assert crossings.worst_rows(records, {"fast"}) == [("psrr_10k", "met", 41.0, "dB", "fast", True)]


def test_a_row_without_a_value_is_its_worst():
    missing = ("phase_margin", "not measured", None, "", None, "")
    met = ("phase_margin", "met", 52.0, "deg", 7.0, "fast iload=50u")
    for records in ([missing, met], [met, missing]):
        assert crossings.worst_rows(records, {"fast"})[0][1] == "not measured"


def test_row_without_bound_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.row_values("row odd, met on the schematic: 1.0 mV (somewhere) at fast\n")


def test_corners_follow_includes():
    names = crossings.corners()
    assert names[:3] == ["typical", "slow", "fast"]
    assert "sf_cold_rc_low" in names and "fs_hot_high_supply_rc_high" in names
    with pytest.raises(crossings.CrossingError):
        crossings.corners("signoff/nokit.toml")


def test_a_failed_run_is_written_and_fails_the_command(monkeypatch, tmp_path):
    def fake(bench, extra, corner, jobs, schematic=False):
        if bench == "psrr" and corner == "fast":
            raise crossings.CrossingError("psrr at fast exited 2")
        return "cmd", f"{bench} {corner}: x_mv=1.0\nrow {bench}_row, met on the schematic: 1.0 mV (at most 2) at {corner}\n"

    monkeypatch.setattr(crossings, "run", fake)
    out = tmp_path / "crossings.rst"
    assert crossings.main(["--out", str(out), "--corners", "2", "--with-ci"]) == 1
    text = out.read_text()
    assert "run failed: psrr at fast exited 2" in text
    assert "loop_row" in text
