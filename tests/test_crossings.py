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
