import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent))
import loop_measure as m  # noqa: E402
from musaro import lo  # noqa: E402

PERIOD = 2e-9


def phases(widths, periods=12):
    t = np.arange(0, periods * PERIOD, PERIOD / 4000)
    starts = [0.0, 0.25, 0.5, 0.75]
    waves = []
    for start, width in zip(starts, widths):
        phase = ((t / PERIOD) - start) % 1
        waves.append(np.where(phase < width, 1.8, 0.0))
    return t, waves


def test_width_difference_known_answer_and_sign():
    t, waves = phases([0.26, 0.24, 0.25, 0.25])
    _, values = m.width_difference(t, waves, 0.9, PERIOD, 1e-9)
    assert np.allclose(values, 0.01, atol=1e-3) and np.mean(values) == pytest.approx(0.01, abs=2e-4)
    t, waves = phases([0.24, 0.26, 0.25, 0.25])
    _, values = m.width_difference(t, waves, 0.9, PERIOD, 1e-9)
    assert np.allclose(values, -0.01, atol=1e-3) and np.mean(values) == pytest.approx(-0.01, abs=2e-4)


def test_settle_time_takes_the_last_period_outside():
    ends = np.arange(1, 21) * 1e-9
    values = np.zeros(20)
    values[[3, 7]] = [0.002, -0.0015]
    assert m.settle_time(ends, values, 0.0, 1e-3, 0.5e-9) == pytest.approx(7.5e-9)
    values[[3, 7]] = [-0.0015, 0.002]
    assert m.settle_time(ends, values, 0.0, 1e-3, 0.5e-9) == pytest.approx(7.5e-9)
    values[-1] = 0.01
    with pytest.raises(lo.LoError):
        m.settle_time(ends, values, 0.0, 1e-3, 0.0)


def test_overshoot_both_directions():
    ends = np.arange(1, 61) * 1e-9
    after = ends > 20e-9
    for sign in (1, -1):
        values = np.zeros(60)
        values[20:26] = sign * np.array([0.04, 0.02, 0.0, -0.008, -0.004, 0.0])
        ratio, _, _ = m.overshoot(ends, values, 20e-9)
        assert ratio == pytest.approx(0.2)
    values = np.zeros(60)
    values[after] = 1e-5
    with pytest.raises(lo.LoError):
        m.overshoot(ends, values, 20e-9)


def test_missing_record_fails(tmp_path):
    with pytest.raises(Exception):
        m.load(tmp_path / "none.dat")
