import math

import numpy as np
import pytest

from musaro import lo
from musaro.posts import lo_alignment, lo_phases

VDD = 1.8
PERIOD = 1.6e-9
STEP = 1e-12


def pulses(t, rises, width, edge):
    """Trapezoid pulses whose mid-swing crossings sit exactly at rise and rise + width."""
    x = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise + edge / 2) / edge, 0, 1)
        down = np.clip((rise + width + edge / 2 - t) / edge, 0, 1)
        x = np.maximum(x, np.minimum(up, down))
    return VDD * x


def four_phases(widths=(0.25,) * 4, delays=(0,) * 4, edge=40e-12, periods=4):
    t = np.arange(0, periods * PERIOD + STEP / 2, STEP)
    phases = []
    for index in range(4):
        rises = 0.2e-9 + index * PERIOD / 4 + delays[index] + PERIOD * np.arange(-1, periods + 1)
        phases.append(pulses(t, rises, widths[index] * PERIOD, edge))
    return t, phases


# edges

def test_crossings_find_each_direction():
    t = np.linspace(0, 4e-9, 4001)
    x = pulses(t, [1e-9], 2e-9, 100e-12)
    assert lo.crossings(t, x, VDD / 2, 1) == pytest.approx([1e-9], abs=1e-14)
    assert lo.crossings(t, x, VDD / 2, -1) == pytest.approx([3e-9], abs=1e-14)


def test_crossings_reject_bad_direction_and_input():
    t = np.linspace(0, 1, 5)
    with pytest.raises(lo.LoError, match="direction"):
        lo.crossings(t, t, 0.5, "rise")
    with pytest.raises(lo.LoError, match="time points"):
        lo.crossings(t, t[:4], 0.5, 1)
    with pytest.raises(lo.LoError, match="backwards"):
        lo.crossings(t[::-1], t, 0.5, 1)
    with pytest.raises(lo.LoError, match="not finite"):
        lo.crossings(t, [0, 1, np.nan, 1, 0], 0.5, 1)
    with pytest.raises(lo.LoError, match="not a real array"):
        lo.crossings(t, ["low"] * 5, 0.5, 1)


def test_transition_times_are_ten_to_ninety():
    t = np.arange(0, 4e-9, STEP)
    x = pulses(t, [1e-9], 1e-9, 100e-12)
    rise = lo.transition_times(t, x, 0.1 * VDD, 0.9 * VDD, 1, 0, t[-1])
    fall = lo.transition_times(t, x, 0.1 * VDD, 0.9 * VDD, -1, 0, t[-1])
    assert rise == pytest.approx([80e-12], abs=1e-13)
    assert fall == pytest.approx([80e-12], abs=1e-13)


def test_transition_times_fail_without_an_edge():
    t = np.arange(0, 1e-9, STEP)
    with pytest.raises(lo.LoError, match="no complete transition"):
        lo.transition_times(t, np.zeros_like(t), 0.1, 0.9, 1, 0, t[-1])


# levels and periods

def test_high_fraction_counts_whole_periods():
    t, phases = four_phases(widths=(0.2, 0.25, 0.3, 0.25))
    start, stop = lo.whole_periods(0.1e-9, t[-1], PERIOD)
    assert stop - start == pytest.approx(3 * PERIOD)
    widths = lo.phase_widths(t, phases, VDD / 2, PERIOD, 0.1e-9, t[-1])
    assert widths == pytest.approx([0.2, 0.25, 0.3, 0.25], abs=1e-4)


@pytest.mark.parametrize("widths", [[0.24, 0.255], [0.255, 0.24], [0.26, 0.245], [0.245, 0.26]])
def test_worst_width_is_furthest_from_a_quarter(widths):
    assert lo.worst_width(widths) == (0.24 if 0.24 in widths else 0.26)


def test_whole_periods_needs_one_period():
    with pytest.raises(lo.LoError, match="no whole period"):
        lo.whole_periods(0, 1e-9, PERIOD)


def test_period_from_edges():
    t, phases = four_phases()
    assert lo.period_from_edges(t, phases[0], VDD / 2, 0, t[-1]) == pytest.approx(PERIOD, rel=1e-6)


def test_phase_that_never_rises_fails():
    t, phases = four_phases()
    phases[2] = np.zeros_like(t)
    with pytest.raises(lo.LoError, match="lo2"):
        lo.phase_widths(t, phases, VDD / 2, PERIOD, 0, t[-1])


# overlap

def test_overlap_of_two_pulses():
    t = np.arange(0, 3e-9, STEP)
    first = pulses(t, [0.5e-9], 1e-9, 40e-12)
    second = pulses(t, [1.3e-9], 1e-9, 40e-12)
    assert lo.largest_overlap(t, first, second, VDD / 2, 0, t[-1]) == pytest.approx(0.2e-9, abs=1e-12)
    assert lo.largest_overlap(t, second, first, VDD / 2, 0, t[-1]) == pytest.approx(0.2e-9, abs=1e-12)
    apart = pulses(t, [1.6e-9], 1e-9, 40e-12)
    assert lo.largest_overlap(t, first, apart, VDD / 2, 0, t[-1]) == 0


@pytest.mark.parametrize("late", [1, 3])
def test_adjacent_overlap_takes_the_worst_pair(late):
    # a phase that starts 30 ps early overlaps its predecessor by 30 ps
    delays = [0, 0, 0, 0]
    delays[late] = -30e-12
    t, phases = four_phases(delays=delays)
    overlap = lo.adjacent_overlap(t, phases, VDD / 2, PERIOD, 0.1e-9, t[-1])
    assert overlap == pytest.approx(30e-12, abs=1e-12)


def test_adjacent_overlap_wraps_from_lo3_to_lo0():
    t, phases = four_phases(widths=(0.25, 0.25, 0.25, 0.27))
    overlap = lo.adjacent_overlap(t, phases, VDD / 2, PERIOD, 0.1e-9, t[-1])
    assert overlap == pytest.approx(0.02 * PERIOD, abs=1e-12)


def test_non_overlapping_phases_give_zero():
    t, phases = four_phases(widths=(0.24,) * 4)
    assert lo.adjacent_overlap(t, phases, VDD / 2, PERIOD, 0.1e-9, t[-1]) == 0


# quadrature skew

@pytest.mark.parametrize("index", [1, 2])
def test_quarter_skew_finds_a_late_phase(index):
    delays = [0, 0, 0, 0]
    delays[index] = 8e-12
    t, phases = four_phases(delays=delays)
    skew = lo.quarter_skew(t, phases, VDD / 2, PERIOD, 0.1e-9, t[-1])
    expected = np.full(4, -2e-12)
    expected[index] = 6e-12
    assert skew == pytest.approx(expected, abs=1e-13)


def test_quarter_skew_sees_swapped_phases():
    t, phases = four_phases()
    phases[1], phases[2] = phases[2], phases[1]
    skew = lo.quarter_skew(t, phases, VDD / 2, PERIOD, 0.1e-9, t[-1])
    assert skew == pytest.approx([0, PERIOD / 4, -PERIOD / 4, 0], abs=1e-13)


def test_quarter_skew_rejects_a_phase_at_twice_the_rate():
    t, phases = four_phases()
    t2, fast = four_phases(periods=8)
    phases[2] = np.interp(t, t2 / 2, fast[2])
    with pytest.raises(lo.LoError, match="lo2 rises"):
        lo.quarter_skew(t, phases, VDD / 2, PERIOD, 0.1e-9, t[-1])


def test_three_phases_are_refused():
    t, phases = four_phases()
    with pytest.raises(lo.LoError, match="four LO phases"):
        lo.quarter_skew(t, phases[:3], VDD / 2, PERIOD, 0, t[-1])


# I/Q gain

def test_iq_gain_from_widths():
    widths = [0.24, 0.26, 0.24, 0.26]
    expected = 20 * math.log10(math.sin(math.pi * 0.24) / math.sin(math.pi * 0.26))
    assert lo.iq_gain_db(widths) == pytest.approx(expected, abs=1e-9)
    assert lo.iq_gain_db(widths[1:] + widths[:1]) == pytest.approx(-expected, abs=1e-9)
    assert expected < 0


def test_iq_gain_refuses_impossible_widths():
    with pytest.raises(lo.LoError, match="four widths"):
        lo.iq_gain_db([0.25, 0.25, 0.25])
    with pytest.raises(lo.LoError, match="between 0 and 1"):
        lo.iq_gain_db([0.25, 0.25, 25, 0.25])


def test_image_rejection_of_gain_imbalance():
    ratio = 10 ** (0.1 / 20)
    expected = 20 * math.log10((1 + ratio) / (ratio - 1))
    assert expected == pytest.approx(44.8, abs=0.05)
    assert lo.image_rejection_db(0.1) == pytest.approx(expected)
    assert lo.image_rejection_db(-0.1) == pytest.approx(expected, abs=1e-6)
    assert lo.image_rejection_db(0.2) < expected - 5
    with pytest.raises(lo.LoError, match="unbounded"):
        lo.image_rejection_db(0.0)


# alignment of two copies

def delayed(t, phases, shift):
    return [np.interp(t - shift, t, phase) for phase in phases]


@pytest.mark.parametrize("quarters", [0, 1, 2, 3])
def test_start_offset_counts_quarters_behind(quarters):
    t, phases = four_phases(periods=5)
    later = delayed(t, phases, quarters * PERIOD / 4 + 10e-12)
    assert lo.start_offset(t, phases, later, VDD / 2, PERIOD, 2e-9, 2e-9 + PERIOD) == quarters


def test_quiet_start_sits_between_rises():
    t, phases = four_phases(periods=5)
    on_edge = 0.2e-9 + 2 * PERIOD + PERIOD / 4
    start = lo.quiet_start(t, phases, VDD / 2, PERIOD, on_edge)
    assert start == pytest.approx(on_edge - PERIOD / 8, abs=2e-12)
    later = delayed(t, phases, PERIOD / 4 + 10e-12)
    assert lo.start_offset(t, phases, later, VDD / 2, PERIOD, start, start + PERIOD) == 1
    with pytest.raises(lo.LoError, match="no phase rises"):
        lo.quiet_start(t, phases, VDD / 2, PERIOD, t[-1])


def test_start_offset_fails_when_copy_b_drifts():
    t, phases = four_phases(periods=5)
    t2, slow = four_phases(periods=5)
    stretched = [np.interp(t, t2 * 1.3, phase) for phase in slow]
    with pytest.raises(lo.LoError):
        lo.start_offset(t, phases, stretched, VDD / 2, PERIOD, 2e-9, 2e-9 + PERIOD)


def test_phase_index_needs_exactly_one_phase_high():
    t, phases = four_phases()
    phases[1] = np.full_like(t, VDD)
    with pytest.raises(lo.LoError, match="phases high"):
        lo.phase_index(t, phases, [0.25e-9], VDD / 2)


# post scripts

def test_edge_offset_is_signed():
    edges = np.array([1e-9, 2e-9, 3e-9])
    assert lo_alignment.edge_offset(1.96e-9, edges, 1e-9) == pytest.approx(-40e-12)
    assert lo_alignment.edge_offset(2.04e-9, edges, 1e-9) == pytest.approx(40e-12)


def test_posts_fail_on_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["post"])
    for post in (lo_phases, lo_alignment):
        with pytest.raises(SystemExit) as stop:
            post.main()
        assert stop.value.code == 1
        assert "no such file" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        lo_phases.main(["long"])
    assert "no such file" in capsys.readouterr().err


def test_lo_phases_fails_on_a_garbled_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "lo_phases.dat").write_text("time v(lo0)\n0 0.1\n1e-9 oops\n")
    with pytest.raises(SystemExit):
        lo_phases.main([])
    assert "unreadable" in capsys.readouterr().err
