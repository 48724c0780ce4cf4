import math

import numpy as np
import pytest

from musaro import blocks, lo, model, model_bench
from musaro.posts import lo_phases
from tests.test_model import ideal_parameters, scratch_corner
from tests.test_posts import figures, write_dat

VDD = 1.8
EDGE = 40e-12
STEP = 5e-12
# linear conductance from 1.2 V to vdd, so that 10% sits at exactly 1.26 V
THRESHOLD_V = 1.2
LEVEL_V = THRESHOLD_V + 0.1 * (VDD - THRESHOLD_V)


def trapezoids(t, rises, widths, edge=EDGE):
    """Pulses whose mid-swing crossings sit exactly at each rise and rise + width."""
    corners, levels = [t[0]], [0.0]
    for rise, width in sorted(zip(rises, widths)):
        corners += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        levels += [0.0, VDD, VDD, 0.0]
    corners.append(t[-1])
    levels.append(0.0)
    return np.interp(t, corners, levels)


def level_width(width, level=LEVEL_V, edge=EDGE):
    """Width at level of a trapezoid of the given mid-swing width."""
    return width + edge - 2 * edge * level / VDD


def mid_width(width, level=LEVEL_V, edge=EDGE):
    """Mid-swing width that gives the given width at level."""
    return width - edge + 2 * edge * level / VDD


def four_phases(t, period, first, differences, base=0.2, delays=(0, 0, 0, 0), starts=None):
    """Four phases whose widths at the conduction level give one width difference a period.

    lo0 and lo2 are wider than base by half the difference, lo1 and lo3
    narrower, so that (w0 + w2 - w1 - w3) / 2 is the difference. Periods
    before starts[phase] have no pulse on that phase.
    """
    count = len(differences)
    phases = []
    for index in range(4):
        sign = 1 if index % 2 == 0 else -1
        rises = first + index * period / 4 + delays[index] + period * np.arange(count)
        widths = [mid_width((base + sign * difference / 2) * period) for difference in differences]
        keep = np.arange(count) >= (0 if starts is None else starts[index])
        phases.append(trapezoids(t, rises[keep], np.array(widths)[keep]))
    return phases


def clock_wave(t, period, highs, first=0.3e-9):
    rises = first + period * np.arange(len(highs))
    return trapezoids(t, rises + EDGE / 2, np.array(highs) * period, edge=EDGE)


def conduction_columns(vdd=VDD, threshold=THRESHOLD_V):
    gate = np.linspace(vdd / 2, vdd, 91)
    share = np.clip((gate - threshold) / (vdd - threshold), 0, None)
    return {"v-sweep": gate / vdd, "v(probe_gate)": gate, "v(vdd_lo)": np.full_like(gate, vdd),
            "i(vprobe_drain)": -2e-6 * share}


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# conduction level and windows

def test_conduction_level_of_a_known_curve():
    columns = conduction_columns()
    gate, share = lo.conduction_curve(columns["v(probe_gate)"], columns["i(vprobe_drain)"], VDD)
    assert share[-1] == 1
    assert lo.conduction_level(gate, share) == pytest.approx(LEVEL_V, abs=1e-9)
    assert lo.conduction_level(gate, share, 0.5) == pytest.approx(1.5, abs=1e-9)


def test_conduction_curve_refuses_a_bad_sweep():
    columns = conduction_columns()
    gate, current = columns["v(probe_gate)"], columns["i(vprobe_drain)"]
    with pytest.raises(lo.LoError, match="not at vdd"):
        lo.conduction_curve(gate, current, 1.71)
    with pytest.raises(lo.LoError, match="monotonically"):
        lo.conduction_curve(gate[::-1], current[::-1], VDD)
    with pytest.raises(lo.LoError, match="does not conduct"):
        lo.conduction_curve(gate, np.zeros_like(gate), VDD)
    with pytest.raises(lo.LoError, match="already conducts"):
        lo.conduction_curve(gate, current - 1e-7, VDD)
    with pytest.raises(lo.LoError, match="never reaches"):
        lo.conduction_level(gate, np.linspace(0, 0.05, gate.size))


def rectangle_windows(widths, period=1.0, steep=1e-6):
    """Windows of trapezoid gates through a step conductance at the level."""
    t = np.arange(0, 6 * period, period / 4000)
    phases = [trapezoids(t, [index * period / 4 + k * period for k in range(-1, 7)],
                         [width * period] * 8, edge=period / 50)
              for index, width in enumerate(widths)]
    gate = np.array([0.0, VDD / 2 - steep, VDD / 2 + steep, VDD])
    share = np.array([0.0, 0.0, 1.0, 1.0])
    return lo.conduction_windows(t, phases, gate, share, period, period, 5 * period)


def hand_image_db(a, b):
    """Image of rectangular windows, I phases a wide and Q phases b wide, each rising on its quarter."""
    upper = abs(math.sin(math.pi * a) * np.exp(1j * math.pi * a) - math.sin(math.pi * b) * np.exp(1j * math.pi * b))
    lower = abs(math.sin(math.pi * a) * np.exp(-1j * math.pi * a) + math.sin(math.pi * b) * np.exp(-1j * math.pi * b))
    return 20 * math.log10(upper / lower)


@pytest.mark.parametrize("a, b", [(0.24, 0.26), (0.26, 0.24), (0.20, 0.21)])
def test_image_of_a_known_width_pair(a, b):
    windows = rectangle_windows([a, b, a, b])
    assert np.abs(windows[0]) == pytest.approx(math.sin(math.pi * a) / math.pi, rel=1e-4)
    assert lo.image_db(windows) == pytest.approx(hand_image_db(a, b), abs=0.02)


def test_image_grows_with_the_width_difference():
    assert lo.image_db(rectangle_windows([0.25] * 4)) < -60
    small = lo.image_db(rectangle_windows([0.245, 0.255, 0.245, 0.255]))
    large = lo.image_db(rectangle_windows([0.24, 0.26, 0.24, 0.26]))
    assert large == pytest.approx(small + 20 * math.log10(2), abs=0.1)


@pytest.mark.parametrize("widths, delays", [
    ([0.24, 0.26, 0.24, 0.26], (0, 0, 0, 0)),
    ([0.25, 0.25, 0.25, 0.25], (0, 8e-12, 0, -3e-12)),
    ([0.23, 0.22, 0.24, 0.21], (2e-12, 0, -5e-12, 0)),
])
def test_image_agrees_with_the_model(widths, delays):
    period = 1 / 0.6e9
    t = np.arange(0, 8 * period, 1e-12)
    phases = [trapezoids(t, index * period / 4 + delays[index] + period * np.arange(-1, 9),
                         [width * period] * 10, edge=60e-12)
              for index, width in enumerate(widths)]
    columns = conduction_columns()
    gate, share = lo.conduction_curve(columns["v(probe_gate)"], columns["i(vprobe_drain)"], VDD)
    windows = lo.conduction_windows(t, phases, gate, share, period, 2 * period, 7 * period)
    parameters = ideal_parameters(windows_50=windows, windows_48=windows, windows_52=windows)
    assert lo.image_db(windows) == pytest.approx(model.image_db(parameters, windows), abs=1e-6)


def test_image_refuses_garbled_windows():
    with pytest.raises(lo.LoError, match="four finite"):
        lo.image_db([1, 1j, -1])
    with pytest.raises(lo.LoError, match="no fundamental"):
        lo.image_db([1, 0, -1, 1j])


# overlap and dead time at a level

def test_dead_time_and_overlap_of_known_gaps():
    period = 1.6e-9
    t = np.arange(0, 6 * period, 1e-12)
    widths = [0.2, 0.25, 0.2, 0.27]
    phases = [trapezoids(t, index * period / 4 + period * np.arange(-1, 7), [width * period] * 8)
              for index, width in enumerate(widths)]
    # lo0 ends 0.05 of a period before lo1 starts; lo3 runs 0.02 into lo0
    assert lo.dead_time(t, phases, VDD / 2, period, period, 5 * period) == pytest.approx(0.05 * period, abs=1e-13)
    assert lo.adjacent_overlap(t, phases, VDD / 2, period, period, 5 * period) == pytest.approx(
        0.02 * period, abs=1e-13)
    swapped = [phases[2], phases[3], phases[0], phases[1]]
    assert lo.dead_time(t, swapped, VDD / 2, period, period, 5 * period) == pytest.approx(0.05 * period, abs=1e-13)


def test_dead_time_is_zero_when_phases_overlap():
    period = 1.6e-9
    t = np.arange(0, 6 * period, 1e-12)
    phases = [trapezoids(t, index * period / 4 + period * np.arange(-1, 7), [0.27 * period] * 8)
              for index in range(4)]
    assert lo.dead_time(t, phases, VDD / 2, period, period, 5 * period) == 0


def test_dead_time_needs_a_pulse():
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(lo.LoError, match="no phase rises"):
        lo.dead_time(t, [np.zeros_like(t)] * 4, VDD / 2, 1e-9, 0, 4e-9)


# width difference, settling and overshoot

def test_period_widths_at_a_known_level():
    period = 1.6e-9
    t = np.arange(0, 12 * period, STEP)
    differences = [0.01, 0.02, -0.03, 0.0, 0.004, 0.0, 0.0, 0.0, 0.0, 0.0]
    phases = four_phases(t, period, 0.5e-9, differences, starts=(0, 0, 1, 0))
    starts, widths = lo.period_widths(t, phases, LEVEL_V, period, 0.5e-9 + 4 * period, 0, t[-1])
    assert starts[0] == pytest.approx(0.5e-9 - period / 8)
    assert np.isnan(widths[0]).sum() == 1 and np.isnan(widths[0, 2])
    assert widths[1] == pytest.approx([0.21, 0.19, 0.21, 0.19], abs=1e-6)
    difference = lo.width_difference(widths)
    assert difference[1:len(differences)] == pytest.approx(differences[1:], abs=1e-6)


def test_settling_time_from_per_period_values():
    period = 2e-9
    starts = 1e-9 + period * np.arange(20)
    values = np.r_[np.nan, 0.02, 0.008, 0.0021, -0.0015, 0.0009, 0.0004, np.zeros(13)] + 0.001
    # the last slot outside the band opens at 9 ns and ends at 11 ns
    assert lo.settling_time(starts, values, 0.001, 1e-3, period, 0.5e-9, starts[-1] + period) == pytest.approx(
        10.5e-9)
    assert lo.settling_time(starts, values, 0.001, 1e-3, period, 12e-9, starts[-1] + period) == 0
    with pytest.raises(lo.LoError, match="not settled"):
        lo.settling_time(starts, values[::-1], 0.001, 1e-3, period, 0.5e-9, starts[-1] + period)
    with pytest.raises(lo.LoError, match="no LO period"):
        lo.settling_time(starts, values, 0.001, 1e-3, period, 50e-9, 60e-9)


def step_response(count, zeta, peak_periods, step=0.02):
    """Per-period error of a second-order loop after a disturbance step, peaking exactly on a period."""
    damped = math.pi / peak_periods
    natural = damped / math.sqrt(1 - zeta ** 2)
    k = np.arange(count)
    decay = np.exp(-zeta * natural * k)
    return step * decay * (np.cos(damped * k) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * k))


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_of_a_second_order_step(zeta, sign):
    expected = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    values = 0.001 + sign * step_response(40, zeta, 4)
    assert lo.overshoot(values, 0.001, 0.001) == pytest.approx(expected, rel=1e-9)


def test_overshoot_of_a_loop_without_one():
    values = 0.002 + 0.02 * np.exp(-np.arange(30) / 3)
    assert lo.overshoot(values, 0.002, 0.002) == 0
    # no loop at all: the value just moves to its new level
    assert lo.overshoot(np.full(10, 0.02), -0.02, 0.02) == 0
    assert lo.overshoot(np.r_[-0.01, 0.0, np.full(10, 0.02)], -0.02, 0.02) == 0
    with pytest.raises(lo.LoError, match="moved nothing"):
        lo.overshoot(np.full(10, 0.02), 0.02, 0.02)
    with pytest.raises(lo.LoError, match="missing period"):
        lo.overshoot([0.02, np.nan, 0.0], 0.0, 0.0)


# the short deck's post script

def short_record(folder, differences=None, delays=(0, 0, 0, 0), base=0.2, release=2.1e-9, lo_hz=0.6e9,
                 settle=30e-9):
    period = 1 / lo_hz
    t = np.arange(0, 2.2e-9 + settle + 5 * period + STEP / 2, STEP)
    count = int((t[-1] - 3e-9) / period) + 1
    differences = np.full(count, 0.0005) if differences is None else differences
    phases = four_phases(t, period, 3.0e-9, differences, base=base, delays=delays)
    clock = clock_wave(t, period / 2, [0.5] * 2 * (count + 3))
    reset = np.interp(t, [0, release, release + 100e-12, t[-1]], [VDD, VDD, 0, 0])
    write_dat(folder / "lo_phases.dat", {
        "time": t, "v(clk2x)": clock, "v(lo_reset)": reset,
        **{f"v(lo{index})": phase for index, phase in enumerate(phases)},
        "v(vdd_lo)": np.full_like(t, VDD), "i(vlo)": np.full_like(t, -5e-3)})
    write_dat(folder / "lo_phases_conduction.dat", conduction_columns())
    return period


def test_short_deck_known_record(run_folder, capsys):
    period = 1 / 0.6e9
    count = int((40.6e-9 - 3e-9) / period) + 1
    differences = np.r_[0.02 * np.exp(-np.arange(10) / 2.0), np.zeros(count - 10)] + 0.0005
    short_record(run_folder, differences, delays=(0, 3e-12, 0, 0))
    lo_phases.main([])
    printed = figures(capsys)

    assert printed["conduction_level_v"] == pytest.approx(LEVEL_V, abs=1e-4)
    assert printed["width_difference_pct"] == pytest.approx(0.05, abs=1e-3)
    # exp(-k / 2) * 0.02 stays above 0.001 up to k = 5; slot 6 opens 3 ns - period / 8 + 6 periods
    assert printed["settle_mid_ns"] == pytest.approx((3e-9 - period / 8 + 6 * period - 2.15e-9) * 1e9, abs=0.01)
    assert printed["skew_ps"] == pytest.approx(2.25, abs=0.01)
    assert printed["power_mw"] == pytest.approx(9.0, rel=1e-6)
    assert printed["overlap_ps"] == 0
    assert printed["conduction_overlap_ps"] == 0
    # at the level lo0 is 0.20025 wide and lo1 starts a quarter and 3 ps later
    dead = (0.25 - 0.20025) * period + 3e-12
    assert printed["dead_time_ps"] == pytest.approx(dead * 1e12, abs=0.01)
    assert printed["conduction_width_pct"] == pytest.approx(19.975, abs=1e-3)
    assert printed["duty_pct"] == pytest.approx(100 * mid_width(0.19975 * period) / period, abs=1e-3)


def test_short_deck_width_difference_keeps_its_sign(run_folder, capsys):
    period = 1 / 0.6e9
    count = int((40.6e-9 - 3e-9) / period) + 1
    short_record(run_folder, np.full(count, -0.004))
    lo_phases.main([])
    printed = figures(capsys)
    assert printed["width_difference_pct"] == pytest.approx(-0.4, abs=1e-3)
    assert printed["image_db_at_50pct"] > -50


def test_short_deck_fails_when_the_loop_has_not_settled(run_folder, capsys):
    period = 1 / 0.6e9
    count = int((40.6e-9 - 3e-9) / period) + 1
    short_record(run_folder, 0.002 * np.arange(count) - 0.02)
    with pytest.raises(SystemExit):
        lo_phases.main([])
    assert "has not settled" in capsys.readouterr().err


def test_short_deck_missing_or_garbled_input(run_folder, capsys):
    short_record(run_folder)
    (run_folder / "lo_phases_conduction.dat").unlink()
    with pytest.raises(SystemExit):
        lo_phases.main([])
    assert "no such file" in capsys.readouterr().err

    write_dat(run_folder / "lo_phases_conduction.dat", conduction_columns())
    (run_folder / "lo_phases.dat").write_text("time v(lo0)\n0 0.1\n1e-9 oops\n")
    with pytest.raises(SystemExit):
        lo_phases.main([])
    assert "unreadable" in capsys.readouterr().err


def test_short_deck_window_inside_the_allowance(run_folder, capsys):
    short_record(run_folder, settle=25e-9)
    with pytest.raises(SystemExit):
        lo_phases.main([])
    assert "within the loop's 30 ns allowance" in capsys.readouterr().err


def test_short_deck_at_the_wrong_clock(run_folder, capsys):
    short_record(run_folder, lo_hz=0.4e9)
    with pytest.raises(SystemExit):
        lo_phases.main([])
    assert "1.2 GHz expected" in capsys.readouterr().err


def test_short_deck_lo_reset_never_released(run_folder, capsys):
    short_record(run_folder, release=50e-9)
    with pytest.raises(SystemExit):
        lo_phases.main([])
    assert "released 0 times" in capsys.readouterr().err


def test_post_refuses_unknown_arguments(run_folder, capsys):
    with pytest.raises(SystemExit):
        lo_phases.main(["longer"])
    assert "unknown arguments" in capsys.readouterr().err


# the long deck's post script

SETTLE_S = 40e-9
WINDOW_S = 10e-9


@pytest.fixture
def short_allowances(monkeypatch):
    monkeypatch.setattr(lo_phases, "RAIL_SETTLE_S", SETTLE_S)
    monkeypatch.setattr(lo_phases, "WINDOW_S", WINDOW_S)


def long_record(folder, record, from_rail, response=None, start_ns=0.0, final=0.0004, missing=2):
    """One long-deck record: a rail start decaying by from_rail periods, then an optional step response."""
    clock_period = 1 / record.clock_hz
    period = 2 * clock_period
    first_clock = 0.3e-9
    step_at = SETTLE_S + WINDOW_S
    step_cycle = math.ceil((step_at - first_clock) / clock_period)
    step_rise = first_clock + step_cycle * clock_period
    stop = step_rise + 2 * SETTLE_S + WINDOW_S if record.step_duty else step_at
    t = np.arange(0, stop + STEP / 2, STEP)
    cycles = int(stop / clock_period) + 2
    highs = [record.duty if n < step_cycle or not record.step_duty else record.step_duty for n in range(cycles)]
    first = 1.0e-9
    count = int((stop - first) / period) + 1
    slots = first - period / 8 + period * np.arange(count)
    differences = np.full(count, final)
    differences += np.resize(np.r_[from_rail, np.zeros(count)], count)
    if response is not None:
        after = np.flatnonzero(slots >= step_rise)[0]
        differences[after:] = final + response[:count - after]
    phases = four_phases(t, period, first, differences, starts=(missing, 0, 0, 0))
    write_dat(folder / f"{record.name}.dat", {
        "time": t, "v(clk2x)": clock_wave(t, clock_period, highs, first_clock),
        **{f"v(lo{index})": phase for index, phase in enumerate(phases)},
        "v(vdd_lo)": np.full_like(t, VDD)})
    return slots, step_rise


def long_set(folder, zetas=(0.5, 0.3), decays=(1.0, 1.3, 1.6, 1.9), finals=(0.0004, -0.0002, 0.0, 0.0001)):
    write_dat(folder / "lo_long_conduction.dat", conduction_columns())
    settles = []
    for index, record in enumerate(lo_phases.LONG_RECORDS):
        from_rail = (0.05 if record.rail == "low" else -0.05) * np.exp(-np.arange(40) / decays[index])
        response = step_response(60, zetas[index], 3) if record.step_duty else None
        slots, _ = long_record(folder, record, from_rail, response, final=finals[index])
        period = 2 / record.clock_hz
        inside = np.flatnonzero(np.abs(from_rail) > 1e-3)[-1]
        # slots open an eighth of a period before lo0 crosses the level, 8 ps after mid-swing
        settles.append(slots[inside] + period + EDGE * (LEVEL_V / VDD - 0.5))
    return settles


def test_long_deck_known_records(run_folder, short_allowances, capsys):
    settles = long_set(run_folder)
    lo_phases.main(["long"])
    printed = figures(capsys)

    over = [math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)) for zeta in (0.5, 0.3)]
    assert printed["overshoot_pct_at_0p8ghz"] == pytest.approx(100 * over[0], rel=0.01)
    assert printed["overshoot_pct_at_1p2ghz"] == pytest.approx(100 * over[1], rel=0.01)
    assert printed["overshoot_pct"] == pytest.approx(100 * over[1], rel=0.01)
    assert printed["settle_rail_ns_at_48pct_from_low"] == pytest.approx(settles[0] * 1e9, abs=1e-3)
    assert printed["settle_rail_ns_at_48pct_from_high"] == pytest.approx(settles[1] * 1e9, abs=1e-3)
    assert printed["settle_rail_ns_at_52pct_from_high"] == pytest.approx(settles[2] * 1e9, abs=1e-3)
    assert printed["settle_rail_ns_at_52pct_from_low"] == pytest.approx(settles[3] * 1e9, abs=1e-3)
    assert printed["settle_rail_ns"] == pytest.approx(max(settles) * 1e9, abs=1e-3)
    assert printed["width_difference_pct"] == pytest.approx(0.04, abs=1e-3)
    assert printed["conduction_level_v"] == pytest.approx(LEVEL_V, abs=1e-4)
    # widths 0.2002 against 0.1998 at the level, rectangular through the linear curve
    for name in ("48pct_0p8ghz", "48pct_1p2ghz", "52pct_0p8ghz", "52pct_1p2ghz"):
        assert printed[f"image_db_at_{name}"] < -40
    assert printed["image_db"] == pytest.approx(max(printed[f"image_db_at_{name}"] for name in (
        "48pct_0p8ghz", "48pct_1p2ghz", "52pct_0p8ghz", "52pct_1p2ghz")))
    assert printed["image_db_at_48pct_0p8ghz"] > printed["image_db_at_48pct_1p2ghz"] + 3


def test_long_deck_worst_in_the_other_order(run_folder, short_allowances, capsys):
    settles = long_set(run_folder, zetas=(0.3, 0.5), decays=(1.9, 1.6, 1.3, 1.0),
                       finals=(-0.0002, 0.0004, 0.0001, 0.0))
    lo_phases.main(["long"])
    printed = figures(capsys)
    over = math.exp(-math.pi * 0.3 / math.sqrt(1 - 0.09))
    assert printed["overshoot_pct"] == pytest.approx(100 * over, rel=0.01)
    assert printed["overshoot_pct_at_0p8ghz"] == pytest.approx(100 * over, rel=0.01)
    assert printed["settle_rail_ns"] == pytest.approx(max(settles) * 1e9, abs=1e-3)
    assert printed["width_difference_pct"] == pytest.approx(0.04, abs=1e-3)
    assert printed["image_db"] == pytest.approx(printed["image_db_at_48pct_1p2ghz"], abs=1e-3)
    assert printed["image_db_at_48pct_1p2ghz"] > printed["image_db_at_48pct_0p8ghz"] + 3


def test_long_deck_fails_without_a_step(run_folder, short_allowances, capsys):
    long_set(run_folder)
    record = lo_phases.LONG_RECORDS[0]
    long_record(run_folder, lo_phases.Record(record.name, record.clock_hz, 0.48, "low", 0.48),
                np.zeros(1), None)
    with pytest.raises(SystemExit):
        lo_phases.main(["long"])
    assert "never steps" in capsys.readouterr().err


def test_long_deck_fails_at_the_wrong_clock(run_folder, short_allowances, capsys):
    long_set(run_folder)
    record = lo_phases.LONG_RECORDS[3]
    long_record(run_folder, lo_phases.Record(record.name, 1.0e9, 0.52, "low"), np.zeros(1))
    with pytest.raises(SystemExit):
        lo_phases.main(["long"])
    assert "1.2 GHz expected" in capsys.readouterr().err


def test_long_deck_fails_when_the_step_moves_nothing(run_folder, short_allowances, capsys):
    long_set(run_folder)
    long_record(run_folder, lo_phases.LONG_RECORDS[1], np.zeros(1), np.zeros(60))
    with pytest.raises(SystemExit):
        lo_phases.main(["long"])
    assert "moves the width difference by only" in capsys.readouterr().err


def test_long_deck_fails_when_a_rail_start_has_not_settled(run_folder, short_allowances, capsys):
    long_set(run_folder)
    long_record(run_folder, lo_phases.LONG_RECORDS[2], 0.003 * np.arange(40) - 0.05)
    with pytest.raises(SystemExit):
        lo_phases.main(["long"])
    assert "not settled" in capsys.readouterr().err


def test_long_deck_missing_record(run_folder, short_allowances, capsys):
    long_set(run_folder)
    (run_folder / f"{lo_phases.LONG_RECORDS[3].name}.dat").unlink()
    with pytest.raises(SystemExit):
        lo_phases.main(["long"])
    assert "no such file" in capsys.readouterr().err


# settled windows for the model bench

def test_settled_windows_of_a_short_record(tmp_path):
    period = 1 / 0.6e9
    count = int((40.6e-9 - 3e-9) / period) + 1
    short_record(tmp_path, np.r_[0.02 * np.exp(-np.arange(10) / 2.0), np.full(count - 10, 0.004)])
    columns = conduction_columns()
    gate, share = lo.conduction_curve(columns["v(probe_gate)"], columns["i(vprobe_drain)"], VDD)
    windows = lo_phases.settled_windows(tmp_path, gate, share)
    a, b = 0.202, 0.198
    assert lo.image_db(windows) == pytest.approx(hand_image_db(a, b), abs=0.3)
    assert abs(windows[0]) > abs(windows[1])


def test_settled_windows_of_a_longer_record(tmp_path):
    period = 1 / 0.6e9
    count = int((2.2e-9 + 90e-9) / period) + 6
    short_record(tmp_path, np.r_[0.02 * np.exp(-np.arange(count - 20) / 8.0), np.full(20, -0.004)], settle=90e-9)
    columns = conduction_columns()
    gate, share = lo.conduction_curve(columns["v(probe_gate)"], columns["i(vprobe_drain)"], VDD)
    windows = lo_phases.settled_windows(tmp_path, gate, share)
    assert lo.image_db(windows) == pytest.approx(hand_image_db(0.198, 0.202), abs=0.3)
    assert abs(windows[0]) < abs(windows[1])


def test_settled_windows_refuse_a_record_still_settling(tmp_path):
    period = 1 / 0.6e9
    count = int((40.6e-9 - 3e-9) / period) + 1
    short_record(tmp_path, np.r_[0.02 * np.exp(-np.arange(count - 4) / 8.0), np.zeros(4)])
    columns = conduction_columns()
    gate, share = lo.conduction_curve(columns["v(probe_gate)"], columns["i(vprobe_drain)"], VDD)
    with pytest.raises(lo.LoError, match="after the window opens"):
        lo_phases.settled_windows(tmp_path, gate, share)


def test_model_parameters_reach_the_short_deck(tmp_path):
    corner = scratch_corner(tmp_path)
    text = blocks.deck_text(blocks.ROOT / "benches/lo_phases.sp", corner,
                            {"duty": "0.48", "settle": model_bench.DUTY_END_SETTLE})
    lines = text.splitlines()
    assert ".param duty=0.48" in lines and f".param settle={model_bench.DUTY_END_SETTLE}" in lines
    assert ".param duty=0.5" not in lines and ".param settle=30n" not in lines
    assert any(line.startswith(".param fclk=1.2g period={1/fclk}") for line in lines)
    assert any(line.startswith(".csparam stop=") for line in lines)


# handovers between phases with linear edges

HANDOVER_PERIOD = 1.6e-9
HANDOVER_STEP = 0.5e-12


def ramp_phases(gaps, edge=40e-12, periods=4):
    """Four phases whose linear edges leave gaps[r] (s) at mid-swing from lo(r) falling to lo(r+1) rising."""
    t = np.arange(0, periods * HANDOVER_PERIOD + HANDOVER_STEP / 2, HANDOVER_STEP)
    phases = []
    for index in range(4):
        rise = 0.2e-9 + index * HANDOVER_PERIOD / 4 + gaps[(index - 1) % 4] / 2
        fall = 0.2e-9 + (index + 1) * HANDOVER_PERIOD / 4 - gaps[index] / 2
        x = np.zeros_like(t)
        for shift in HANDOVER_PERIOD * np.arange(-1, periods + 1):
            up = np.clip((t - rise - shift + edge / 2) / edge, 0, 1)
            down = np.clip((fall + shift + edge / 2 - t) / edge, 0, 1)
            x = np.maximum(x, np.minimum(up, down))
        phases.append(VDD * x)
    return t, phases


def test_conduction_level_interpolates_the_tenth_of_a_linear_switch():
    gate = np.linspace(0, 1.8, 181)
    share = np.clip(gate - 1.0, 0, None) / 0.8
    # 10% of the on conductance is reached 0.08 V above the 1.0 V threshold
    assert lo.conduction_level(gate, share) == pytest.approx(1.08, abs=1e-9)
    assert lo.conduction_level(gate, share, 0.5) == pytest.approx(1.4, abs=1e-9)


@pytest.mark.parametrize("worst", range(4))
def test_dead_time_takes_the_longest_handover(worst):
    gaps = [20e-12] * 4
    gaps[worst] = 50e-12
    t, phases = ramp_phases(gaps)
    start, stop = 0.4e-9, 0.4e-9 + 3 * HANDOVER_PERIOD
    # at the top 90% of the swing each edge adds 0.4 of its 40 ps
    dead = lo.dead_time(t, phases, 0.9 * VDD, HANDOVER_PERIOD, start, stop)
    assert dead == pytest.approx(50e-12 + 2 * 0.4 * 40e-12, abs=0.2e-12)
    mid = lo.dead_time(t, phases, VDD / 2, HANDOVER_PERIOD, start, stop)
    assert mid == pytest.approx(50e-12, abs=0.2e-12)


def test_dead_time_of_overlapping_phases_depends_on_the_level():
    t, phases = ramp_phases([-30e-12] * 4)
    start, stop = 0.4e-9, 0.4e-9 + 3 * HANDOVER_PERIOD
    assert lo.dead_time(t, phases, VDD / 2, HANDOVER_PERIOD, start, stop) == 0
    # the same phases seen near the top of the swing leave a gap
    assert lo.dead_time(t, phases, 0.95 * VDD, HANDOVER_PERIOD, start, stop) == (
        pytest.approx(-30e-12 + 2 * 0.45 * 40e-12, abs=0.2e-12))
    with pytest.raises(lo.LoError, match="four"):
        lo.dead_time(t, phases[:3], VDD / 2, HANDOVER_PERIOD, start, stop)
