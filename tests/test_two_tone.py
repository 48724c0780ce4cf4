import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from musaro.measure import MeasureError
from musaro.posts import two_tone
from musaro.waves import WaveError

from test_posts import figures, run_folder, write_dat  # noqa: F401

GAIN = 10.0
INTERCEPT_DBM = -5.0
REFERENCE_OHM = 100.0
ROOT = Path(__file__).resolve().parents[1]


def peak(level_dbm):
    """Differential open-circuit peak voltage that makes level_dbm available from 100 ohm."""
    return np.sqrt(8 * REFERENCE_OHM * 1e-3 * 10 ** (level_dbm / 10))


def cubic_for(intercept_dbm, gain, sign):
    # a two-tone intercept at peak amplitude b needs a3 = 4 a1 / (3 b^2)
    return sign * 4 * gain / (3 * peak(intercept_dbm) ** 2)


def two_tone_record(folder, level_dbm=-40.0, upper_db=0.0, cubic=None, gain=GAIN,
                    output_tones=True, offsets_hz=two_tone.TONES_HZ, seed=3):
    """A receiver that is y = a1 x + a3 x^3 on each baseband channel.

    The source carries the two tones above the LO, the second upper_db above
    the first. Each output adds LO ripple and white noise of 2 uV rms.
    """
    if cubic is None:
        cubic = cubic_for(INTERCEPT_DBM, gain, -1)
    time = np.arange(0, 430e-9 + 1e-15, 20e-12)
    lo = two_tone.LO_HZ
    amplitudes = peak(level_dbm) * np.array([1.0, 10 ** (upper_db / 20)])
    phases = (0.3, 1.9)

    source = np.zeros_like(time)
    x_i = np.zeros_like(time)
    x_q = np.zeros_like(time)
    for amplitude, offset, phase in zip(amplitudes, offsets_hz, phases):
        source += amplitude * np.cos(2 * np.pi * (lo + offset) * time + phase)
        x_i += amplitude * np.cos(2 * np.pi * offset * time + phase)
        x_q += amplitude * np.sin(2 * np.pi * offset * time + phase)

    random = np.random.default_rng(seed)
    ripple = 4e-3 * np.cos(2 * np.pi * lo * time) + 1.5e-3 * np.sin(4 * np.pi * lo * time)
    outputs = []
    for x in (x_i, x_q):
        y = gain * x + cubic * x ** 3 if output_tones else np.zeros_like(x)
        outputs.append(y + ripple + 2e-6 * random.standard_normal(time.size))

    write_dat(folder / "two_tone.dat", {
        "time": time, "v(src_p)": source / 2, "v(src_n)": -source / 2,
        "v(out_ip)": 0.9 + outputs[0] / 2, "v(out_in)": 0.9 - outputs[0] / 2,
        "v(out_qp)": 0.9 + outputs[1] / 2, "v(out_qn)": 0.9 - outputs[1] / 2})
    return amplitudes, cubic


def extrapolated(amplitudes, gain, cubic):
    """Intercepts from 2 f1 - f2 and 2 f2 - f1 that the exact tone and product amplitudes give."""
    first, second = amplitudes
    levels = 10 * np.log10(np.asarray(amplitudes) ** 2 / (8 * REFERENCE_OHM) / 1e-3)
    tones = [gain * first + cubic * (0.75 * first ** 3 + 1.5 * first * second ** 2),
             gain * second + cubic * (0.75 * second ** 3 + 1.5 * second * first ** 2)]
    products = [0.75 * cubic * first ** 2 * second, 0.75 * cubic * first * second ** 2]
    return [np.mean(levels) + 10 * np.log10(abs(tone / product))
            for tone, product in zip(tones, products)]


@pytest.mark.parametrize("level_dbm", [-40.0, -30.0])
@pytest.mark.parametrize("sign", [-1, 1])
def test_two_tone_known_intercept(run_folder, capsys, level_dbm, sign):
    cubic = cubic_for(INTERCEPT_DBM, GAIN, sign)
    amplitudes, _ = two_tone_record(run_folder, level_dbm=level_dbm, cubic=cubic)
    two_tone.run()
    printed = figures(capsys)

    low, high = extrapolated(amplitudes, GAIN, cubic)
    assert printed["input_dbm"] == pytest.approx(level_dbm, abs=0.01)
    assert printed["iip3_low_dbm"] == pytest.approx(low, abs=0.03)
    assert printed["iip3_high_dbm"] == pytest.approx(high, abs=0.03)
    assert printed["iip3_dbm"] == pytest.approx(min(low, high), abs=0.03)
    assert printed["iip3_q_dbm"] == pytest.approx(min(low, high), abs=0.03)
    assert printed["iip3_dbm"] == pytest.approx(INTERCEPT_DBM, abs=0.1)

    # output powers in 100 ohm differential, like the input
    tone_dbm = 10 * np.log10((GAIN * amplitudes[0]) ** 2 / (2 * REFERENCE_OHM) / 1e-3)
    product_dbm = 10 * np.log10((0.75 * abs(cubic) * amplitudes[0] ** 3) ** 2 / (2 * REFERENCE_OHM) / 1e-3)
    assert printed["fund_dbm"] == pytest.approx(tone_dbm, abs=0.1)
    assert printed["im3_dbm"] == pytest.approx(product_dbm, abs=0.03)
    assert printed["noise_dbm"] < printed["im3_dbm"] - 20


def test_two_tone_products_follow_three_to_one(run_folder, capsys):
    results = []
    for level_dbm in (-40.0, -30.0):
        two_tone_record(run_folder, level_dbm=level_dbm, cubic=cubic_for(0.0, GAIN, -1))
        two_tone.run()
        results.append(figures(capsys))
    low, high = results

    assert high["fund_dbm"] - low["fund_dbm"] == pytest.approx(10.0, abs=0.03)
    assert high["im3_dbm"] - low["im3_dbm"] == pytest.approx(30.0, abs=0.02)


def test_two_tone_pairs_each_product_with_its_own_tone(run_folder, capsys):
    amplitudes, cubic = two_tone_record(run_folder, upper_db=2.0)
    two_tone.run()
    printed = figures(capsys)

    low, high = extrapolated(amplitudes, GAIN, cubic)
    assert printed["input_dbm"] == pytest.approx(-39.0, abs=0.01)
    assert printed["iip3_low_dbm"] == pytest.approx(low, abs=0.03)
    assert printed["iip3_high_dbm"] == pytest.approx(high, abs=0.03)
    assert printed["iip3_low_dbm"] == pytest.approx(INTERCEPT_DBM, abs=0.1)
    assert printed["iip3_high_dbm"] == pytest.approx(INTERCEPT_DBM, abs=0.1)


def test_two_tone_linear_receiver_fails(run_folder):
    two_tone_record(run_folder, cubic=0.0)
    with pytest.raises(MeasureError, match="not 10 dB above the noise"):
        two_tone.run()


def test_two_tone_silent_output_fails(run_folder):
    two_tone_record(run_folder, output_tones=False)
    with pytest.raises(MeasureError, match="no tone at 17.5 MHz"):
        two_tone.run()


def test_two_tone_missing_input_tone_fails(run_folder):
    two_tone_record(run_folder, upper_db=-200.0)
    with pytest.raises(MeasureError, match="one is missing"):
        two_tone.run()


def test_two_tone_tones_off_their_frequencies_fail(run_folder):
    two_tone_record(run_folder, offsets_hz=(15e6, 25e6))
    with pytest.raises(MeasureError, match="not two tones"):
        two_tone.run()


def test_two_tone_missing_record(run_folder):
    with pytest.raises(WaveError, match="no such file"):
        two_tone.run()


def test_two_tone_missing_vector(run_folder):
    two_tone_record(run_folder)
    path = run_folder / "two_tone.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("v(out_qn)", "v(out_q)")] + lines[1:]) + "\n")
    with pytest.raises(WaveError, match="no vector"):
        two_tone.run()


def test_two_tone_garbled_record_exits_non_zero(run_folder):
    two_tone_record(run_folder)
    path = run_folder / "two_tone.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines[:800]) + "\n")
    result = subprocess.run([sys.executable, "-m", "musaro.posts.two_tone"], cwd=ROOT,
                            env=dict(os.environ), capture_output=True, text=True)
    assert result.returncode != 0
    assert "unreadable number" in result.stderr
    assert " = " not in result.stdout


def write_level(folder, level_dbm, post_lines, extracted=True):
    run = folder / "spec" / "two_tone" / f"tt_level_{level_dbm:.1f}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(f"Circuit: * run at tt\nlevel_dbm = {level_dbm:g}\nDoing analysis\n")
    (run / "post.log").write_text("".join(f"{line}\n" for line in post_lines))
    netlist = "* slice, extracted by the project" if extracted else "* slice"
    (run / "cells.spice").write_text(f"* The cells of bench two_tone\n{netlist}\n")


def post_lines(level_dbm, intercept_dbm, gain_db=18.0):
    fund = level_dbm + gain_db
    product = 3 * level_dbm - 2 * intercept_dbm + gain_db
    return [f"input_dbm = {level_dbm}", f"fund_dbm = {fund}", f"im3_dbm = {product}",
            "noise_dbm = -140", f"iip3_low_dbm = {intercept_dbm}",
            f"iip3_high_dbm = {intercept_dbm + 1}", f"iip3_dbm = {intercept_dbm}",
            f"iip3_q_dbm = {intercept_dbm}"]


def test_two_tone_summary_of_two_levels(tmp_path):
    write_level(tmp_path, -30.0, post_lines(-30.0, 2.0))
    write_level(tmp_path, -40.0, post_lines(-40.0, 2.0))
    two_tone.write_summary(tmp_path)
    text = (tmp_path / "summary.txt").read_text()

    assert "Slice netlist: extracted layout" in text
    rows = [line.split() for line in text.splitlines() if line[:7].strip().startswith("-")]
    assert [float(row[0]) for row in rows] == [-40.0, -30.0]
    assert all(float(row[6]) == 2.0 for row in rows)
    assert "rises 30.0 dB for 10.0 dB" in text
    assert "Failed" not in text


def test_two_tone_summary_lists_a_failed_level(tmp_path):
    write_level(tmp_path, -40.0, ["measurement failed: the product at 12.5 MHz in I is low"],
                extracted=False)
    write_level(tmp_path, -30.0, post_lines(-30.0, 2.0), extracted=False)
    text = two_tone.summary(tmp_path)

    assert "Slice netlist: schematic" in text
    assert "-40 dBm: measurement failed: the product at 12.5 MHz" in text
    assert "rises" not in text


def test_two_tone_summary_without_runs_fails(tmp_path):
    with pytest.raises(WaveError, match="no two_tone runs"):
        two_tone.summary(tmp_path)
