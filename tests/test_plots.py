import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

CONVERSION_LOG = """\
gain_db = 18.2667
sideband_db = 47.7864
bw_mhz = 95.1863
power_mw = 48.8718
gain_10mhz_db = 18.4072
gain_20mhz_db = 18.2667
gain_50mhz_db = 17.399
gain_90mhz_db = 15.6524
gain_130mhz_db = 13.7615
gain_170mhz_db = 11.9624
gain_250mhz_db = 8.78492
"""

S11_LOG = """\
s11_400mhz_code0_db = -17.9525
s11_400mhz_w1_db = -15.7403
s11_500mhz_code0_db = -18.5308
s11_500mhz_w1_db = -16.4513
s11_600mhz_code0_db = -19.2336
s11_600mhz_w1_db = -16.8949
s11_db = -15.7403
"""


def bench_run(tmp_path, bench, text, corners=plots.CORNERS):
    for corner in corners:
        folder = tmp_path / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    return tmp_path


# figures

def test_figures_read(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("warning: a note without a figure\n" + CONVERSION_LOG)
    figures = plots.read_figures(path)
    assert figures["bw_mhz"] == 95.1863
    assert figures["gain_250mhz_db"] == 8.78492
    assert len(figures) == 11


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_figures(tmp_path / "post.log")
    with pytest.raises(plots.PlotError, match="no post.log or command.log"):
        plots.conversion_curves(tmp_path)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(CONVERSION_LOG.replace("17.399", "17.3.99"))
    with pytest.raises(plots.PlotError, match="line 7: gain_50mhz_db is not a number"):
        plots.read_figures(path)


def test_repeated_figure_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(CONVERSION_LOG + "bw_mhz = 90\n")
    with pytest.raises(plots.PlotError, match="printed twice"):
        plots.read_figures(path)


def test_command_log_is_used_without_post_log(tmp_path):
    (tmp_path / "command.log").write_text("rejection_db = 25.0246\n")
    assert plots.bench_log(tmp_path).name == "command.log"


# benches

def test_conversion_curves(tmp_path):
    curves = plots.conversion_curves(bench_run(tmp_path, "conversion", CONVERSION_LOG))
    freqs_mhz, gains, bw_mhz = curves["slow"]
    assert list(freqs_mhz) == [10, 20, 50, 90, 130, 170, 250]
    assert gains[0] == 18.4072 and gains[-1] == 8.78492
    assert bw_mhz == 95.1863


def test_missing_gain_fails(tmp_path):
    text = CONVERSION_LOG.replace("gain_130mhz_db", "gain_13mhz_db")
    run = bench_run(tmp_path, "conversion", text)
    with pytest.raises(plots.PlotError, match="no figure gain_130mhz_db"):
        plots.conversion_curves(run)


def test_missing_corner_fails(tmp_path):
    run = bench_run(tmp_path, "s11", S11_LOG, corners=("tt", "slow"))
    with pytest.raises(plots.PlotError, match="fast"):
        plots.s11_curves(run)


def test_s11_curves(tmp_path):
    curves = plots.s11_curves(bench_run(tmp_path, "s11", S11_LOG))
    assert list(curves["tt"]["code0"]) == [-17.9525, -18.5308, -19.2336]
    assert list(curves["fast"]["w1"]) == [-15.7403, -16.4513, -16.8949]


def test_phase_states(tmp_path):
    ideal = np.array([plots.phase.weight(codes) for codes in plots.phase.STATES])
    time = np.arange(0, 271e-9, 0.5e-9)
    # steps fall between samples, so each window edge sees one state
    index = np.clip(np.searchsorted(plots.phase.STATE_ENDS_S + 0.25e-9, time), 0, 7)
    output = 0.01 * ideal[index] * np.exp(1j * np.radians(30))
    path = tmp_path / "phase.dat"
    rows = np.column_stack([time, output.real / 2, -output.real / 2,
                            output.imag / 2, -output.imag / 2])
    np.savetxt(path, rows, header="time v(out_ip) v(out_in) v(out_qp) v(out_qn)", comments="")

    states, weights, error, rotation = plots.phase_states(path)
    assert np.allclose(weights, ideal)
    assert np.allclose(states, 0.01 * ideal * np.exp(1j * np.radians(30)), atol=1e-4)
    assert error < 0.1
    assert rotation == pytest.approx(30, abs=0.1)


def test_phase_states_missing_vector_fails(tmp_path):
    path = tmp_path / "phase.dat"
    path.write_text("time v(out_ip)\n0 0\n1e-9 0\n")
    with pytest.raises(plots.WaveError, match="no vector 'v\\(out_in\\)'"):
        plots.phase_states(path)


# rejection draws

def test_draws_read(tmp_path):
    path = tmp_path / "rejection_draws.csv"
    values = np.linspace(20, 40, 100)
    path.write_text("rejection_db\n" + "".join(f"{value:.4f}\n" for value in values))
    assert np.allclose(plots.read_draws(path), values)


@pytest.mark.parametrize("text, message", [
    ("rejection\n" + "30.0\n" * 100, "not 'rejection_db'"),
    ("rejection_db\n" + "30.0\n" * 99, "99 draws"),
    ("rejection_db\n" + "30.0\n" * 50 + "3O.0\n" + "30.0\n" * 49, "line 52"),
    ("rejection_db\n" + "30.0\n" * 99 + "nan\n", "not finite"),
])
def test_bad_draws_fail(tmp_path, text, message):
    path = tmp_path / "rejection_draws.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_draws(path)


def test_missing_draws_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.rejection_sets(tmp_path)


# limits

def test_limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "input_match"\nmax = -10\n\n[[spec]]\nname = "odd"\n')
    assert plots.read_limit("input_match", path) == ("max", -10.0)
    with pytest.raises(plots.PlotError, match="no single min or max"):
        plots.read_limit("odd", path)
    with pytest.raises(plots.PlotError, match="no spec row"):
        plots.read_limit("conversion_gain", path)
