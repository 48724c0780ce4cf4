from pathlib import Path

import numpy as np
import pytest

from musaro.waves import WaveError, emit, read_wrdata, vector

CASES = Path(__file__).parent / "cases"


def write(directory, text):
    path = directory / "bench.txt"
    path.write_text(text)
    return path


def test_transient_columns(tmp_path):
    path = write(tmp_path, " time v(out) v(in)\n 0.0 0.5 0.0\n 1e-12 0.6 1e-3\n 3e-12 0.7 2e-3\n")
    vectors = read_wrdata(path)

    assert list(vectors) == ["time", "v(out)", "v(in)"]
    np.testing.assert_array_equal(vectors["time"], [0.0, 1e-12, 3e-12])
    np.testing.assert_array_equal(vectors["v(out)"], [0.5, 0.6, 0.7])
    assert not np.iscomplexobj(vectors["v(in)"])


def test_ac_columns_pair_into_complex():
    # ngspice-45 wrdata of an RC low pass (1 kohm, 1 pF) after .ac, with wr_vecnames and wr_singlescale
    vectors = read_wrdata(CASES / "wrdata_ac_rc.txt")

    assert list(vectors) == ["frequency", "v(out)", "v(in)"]
    frequency = vectors["frequency"]
    assert not np.iscomplexobj(frequency)
    np.testing.assert_allclose(frequency, [1e6, 1e7, 1e8])
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-12)
    np.testing.assert_allclose(vectors["v(out)"], expected, rtol=1e-7)
    assert vectors["v(out)"][2].imag < 0
    np.testing.assert_array_equal(vectors["v(in)"], [1, 1, 1])


def test_missing_file(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "time\n0\n1\n"])
def test_no_names(tmp_path, text):
    with pytest.raises(WaveError, match="no vector names"):
        read_wrdata(write(tmp_path, text))


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_header_without_data(tmp_path):
    with pytest.raises(WaveError, match="no data rows"):
        read_wrdata(write(tmp_path, " time v(out)\n"))


@pytest.mark.parametrize("row", ["0.0 1.2.3", "0.0 1e-3x", "0.0 v"])
def test_garbled_number(tmp_path, row):
    with pytest.raises(WaveError, match="unreadable number"):
        read_wrdata(write(tmp_path, f"time v(out)\n0.0 1.0\n{row}\n"))


def test_ragged_rows(tmp_path):
    with pytest.raises(WaveError, match="unreadable number"):
        read_wrdata(write(tmp_path, "time v(out)\n0.0 1.0\n1.0 2.0 3.0\n"))


@pytest.mark.parametrize("text, message", [
    ("time v(out) v(in)\n0 1\n1 2\n", "2 columns under 3 names"),
    ("time v(out)\n0 1 2\n1 2 3\n", "3 columns under 2 names"),
    ("frequency v(out) v(out)\n1 2\n", "2 columns under 3 names"),
])
def test_columns_against_names(tmp_path, text, message):
    with pytest.raises(WaveError, match=message):
        read_wrdata(write(tmp_path, text))


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_not_finite(tmp_path, value):
    with pytest.raises(WaveError, match="not finite"):
        read_wrdata(write(tmp_path, f"time v(out)\n0 1\n1 {value}\n"))


def test_vector_lookup(tmp_path):
    vectors = read_wrdata(write(tmp_path, "time v(out)\n0 1\n"))
    assert vector(vectors, "v(out)")[0] == 1.0
    with pytest.raises(WaveError, match=r"no vector 'v\(in\)' \(has time, v\(out\)\)"):
        vector(vectors, "v(in)", "bench.txt")


def test_emit(capsys):
    emit("gain_db", 15.123456789)
    assert capsys.readouterr().out == "gain_db = 15.1235\n"
    with pytest.raises(WaveError, match="not finite"):
        emit("gain_db", float("nan"))


def test_repeated_scale_is_dropped(tmp_path):
    # wrdata all in a noise plot writes the scale twice
    path = write(tmp_path, " frequency frequency onoise_rs\n 6.2e8 6.2e8 1.5e-18\n")
    vectors = read_wrdata(path)

    assert list(vectors) == ["frequency", "onoise_rs"]
    assert not np.iscomplexobj(vectors["frequency"])
    np.testing.assert_array_equal(vectors["frequency"], [6.2e8])


def test_repeated_name_further_on(tmp_path):
    path = write(tmp_path, " time v(a) v(b) v(a)\n 0 1 2 3\n")
    with pytest.raises(WaveError, match="appears twice"):
        read_wrdata(path)
