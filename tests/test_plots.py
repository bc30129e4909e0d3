import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402

RUN_LOG = """\
v_light             =  1.200200e+00 from=  1.900000e-04 to=  2.000000e-04
undershoot_mv = 80.617
overshoot_mv = 73.633
error_mv = -2.5e-01
label = text
Note: Simulation executed from .control section
"""


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_figures_from_run_and_post_logs(tmp_path):
    write(tmp_path, "run.log", RUN_LOG)
    write(tmp_path, "post.log", "dropout_mv = 223.4\n")
    figures = plots.read_figures(tmp_path)
    assert figures == {"undershoot_mv": 80.617, "overshoot_mv": 73.633,
                       "error_mv": -0.25, "dropout_mv": 223.4}


def test_figure_printed_twice_is_refused(tmp_path):
    write(tmp_path, "run.log", "error_mv = 1.0\nerror_mv = 2.0\n")
    with pytest.raises(plots.PlotError):
        plots.read_figures(tmp_path)


def test_missing_log_or_figure_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_figures(tmp_path)
    write(tmp_path, "run.log", "error_mv = nan\n")
    with pytest.raises(plots.PlotError):
        plots.figure(tmp_path, "error_mv")
    with pytest.raises(plots.PlotError):
        plots.figure(tmp_path, "offset_mv")


def test_run_folder_names_sort_their_parameters(tmp_path):
    (tmp_path / "regulation" / "spec" / "regulation" / "typical_en_level_1.62_iload_2m").mkdir(parents=True)
    found = plots.run_folder(tmp_path, "regulation", "regulation", "typical", iload="2m", en_level=1.62)
    assert found.endswith("typical_en_level_1.62_iload_2m")
    with pytest.raises(plots.PlotError):
        plots.run_folder(tmp_path, "regulation", "regulation", "typical", iload="50u")


def test_samples_in_numeric_order_without_the_nominal_run(tmp_path):
    parent = tmp_path / "regulation" / "spec" / "regulation"
    for name in ("typical_iload_2m", "typical_iload_2m_sample_10", "typical_iload_2m_sample_2",
                 "typical_iload_50u_sample_1", "slow_iload_2m_sample_1"):
        (parent / name).mkdir(parents=True)
    found = plots.sample_folders(tmp_path, "regulation", "regulation", "typical", iload="2m")
    assert [Path(folder).name for folder in found] == ["typical_iload_2m_sample_2", "typical_iload_2m_sample_10"]
    with pytest.raises(plots.PlotError):
        plots.sample_folders(tmp_path, "regulation", "regulation", "fast", iload="2m")


def test_rejection_is_minus_the_gain():
    assert plots.rejection_db([0.01, 1j * 0.1]) == pytest.approx([40.0, 20.0])


def test_falling_part_starts_at_the_plateau_end():
    vin = [0.0, 1.8, 1.8, 1.7, 1.6]
    vout = [0.0, 1.2, 1.2, 1.19, 1.1]
    falling, output = plots.falling_part(vin, vout, 2)
    assert list(falling) == [1.8, 1.7, 1.6]
    assert list(output) == [1.2, 1.19, 1.1]
    with pytest.raises(plots.PlotError):
        plots.falling_part(vin, vout, 0)


def test_model_plot_from_its_run(tmp_path):
    folder = tmp_path / "model" / "spec" / "model" / "typical"
    folder.mkdir(parents=True)
    times = np.linspace(190e-6, 330e-6, 141)
    rows = "\n".join(f"{t:e} 1.2 {t:e} 1.19" for t in times)
    write(folder, "load_step_compare.dat", rows + "\n")
    write(folder, "command.log", "undershoot_mv = 75.3\ntransistor_undershoot_mv = 80.6\n")
    plots.plot_model(str(tmp_path), str(tmp_path / "model.png"))
    assert (tmp_path / "model.png").stat().st_size > 0
    with pytest.raises(plots.PlotError):
        plots.plot_model(str(tmp_path / "none"), str(tmp_path / "none.png"))
