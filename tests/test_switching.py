import numpy as np
import pytest

from musaro import switching
from musaro.lo import LoError

VDD = 1.8
PERIOD = 1.6e-9
STEP = 0.5e-12


def ramp_phases(gaps, edge=40e-12, periods=4):
    """Four phases whose linear edges leave gaps[r] (s) at mid-swing from lo(r) falling to lo(r+1) rising."""
    t = np.arange(0, periods * PERIOD + STEP / 2, STEP)
    phases = []
    for index in range(4):
        rise = 0.2e-9 + index * PERIOD / 4 + gaps[(index - 1) % 4] / 2
        fall = 0.2e-9 + (index + 1) * PERIOD / 4 - gaps[index] / 2
        x = np.zeros_like(t)
        for shift in PERIOD * np.arange(-1, periods + 1):
            up = np.clip((t - rise - shift + edge / 2) / edge, 0, 1)
            down = np.clip((fall + shift + edge / 2 - t) / edge, 0, 1)
            x = np.maximum(x, np.minimum(up, down))
        phases.append(VDD * x)
    return t, phases


def test_conduction_level_interpolates_the_tenth():
    gate = np.linspace(0, 1.8, 181)
    conductance = np.clip(gate - 1.0, 0, None) * 1e-3
    # 10% of 0.8 mS is reached 0.08 V above the 1.0 V threshold
    assert switching.conduction_level(gate, conductance) == pytest.approx(1.08, abs=1e-9)
    assert switching.conduction_level(gate, conductance, 0.5) == pytest.approx(1.4, abs=1e-9)


def test_conduction_level_refuses_bad_sweeps():
    gate = np.linspace(0, 1.8, 19)
    with pytest.raises(LoError, match="does not conduct"):
        switching.conduction_level(gate, np.zeros_like(gate))
    with pytest.raises(LoError, match="already"):
        switching.conduction_level(gate, np.ones_like(gate))
    with pytest.raises(LoError, match="does not rise"):
        switching.conduction_level(gate[::-1], gate)
    with pytest.raises(LoError, match="crosses"):
        bump = np.where(np.abs(gate - 0.9) < 0.2, 1.0, 0)
        switching.conduction_level(gate, bump + np.where(gate > 1.5, gate, 0) * 1e-3)
    with pytest.raises(LoError, match="not finite"):
        switching.conduction_level(gate, np.full_like(gate, np.nan))


@pytest.mark.parametrize("worst", range(4))
def test_dead_time_takes_the_longest_handover(worst):
    gaps = [20e-12] * 4
    gaps[worst] = 50e-12
    t, phases = ramp_phases(gaps)
    start, stop = 0.4e-9, 0.4e-9 + 3 * PERIOD
    # at the top 90% of the swing each edge adds 0.4 of its 40 ps
    dead = switching.dead_time(t, phases, 0.9 * VDD, PERIOD, start, stop)
    assert dead == pytest.approx(50e-12 + 2 * 0.4 * 40e-12, abs=0.2e-12)
    mid = switching.dead_time(t, phases, VDD / 2, PERIOD, start, stop)
    assert mid == pytest.approx(50e-12, abs=0.2e-12)


def test_dead_time_reads_zero_where_phases_overlap():
    t, phases = ramp_phases([-30e-12] * 4)
    assert switching.dead_time(t, phases, VDD / 2, PERIOD, 0.4e-9, 0.4e-9 + 3 * PERIOD) == 0
    # the same phases seen near the top of the swing leave a gap
    assert switching.dead_time(t, phases, 0.95 * VDD, PERIOD, 0.4e-9, 0.4e-9 + 3 * PERIOD) == (
        pytest.approx(-30e-12 + 2 * 0.45 * 40e-12, abs=0.2e-12))


def test_dead_time_fails_on_a_missing_edge():
    t, phases = ramp_phases([20e-12] * 4)
    phases[2] = np.zeros_like(t)
    with pytest.raises(LoError, match="lo2"):
        switching.dead_time(t, phases, VDD / 2, PERIOD, 0.4e-9, 0.4e-9 + 3 * PERIOD)
    with pytest.raises(LoError, match="four"):
        switching.dead_time(t, phases[:3], VDD / 2, PERIOD, 0.4e-9, 0.4e-9 + 3 * PERIOD)
