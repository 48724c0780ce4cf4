import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from musaro import lo
from musaro.waves import WaveError, emit, read_wrdata, vector

PHASES = [f"v(lo{index})" for index in range(4)]
# the share of the on conductance that defines the conduction level
CONDUCTION_SHARE = 0.1
# the loop's allowance from its mid-range start, before which the short deck's window may not open
MID_SETTLE_S = 30e-9
# the loop's allowance from a rail, and the window that follows it in the long deck
RAIL_SETTLE_S = 150e-9
WINDOW_S = 10e-9
# width difference band, as a fraction of an LO period
SETTLE_BAND = 1e-3
# a duty step must move the width difference by several bands to give an overshoot
LEAST_STEP = 5 * SETTLE_BAND


@dataclass
class Record:
    name: str
    clock_hz: float
    duty: float
    rail: str = ""
    step_duty: float = 0.0


LONG_RECORDS = [
    Record("lo_long_0p8ghz_48to52pct_low", 0.8e9, 0.48, "low", 0.52),
    Record("lo_long_1p2ghz_48to52pct_high", 1.2e9, 0.48, "high", 0.52),
    Record("lo_long_0p8ghz_52pct_high", 0.8e9, 0.52, "high"),
    Record("lo_long_1p2ghz_52pct_low", 1.2e9, 0.52, "low"),
]


def run_dir():
    if not os.environ.get("SIGNOFF_DIR"):
        raise WaveError("SIGNOFF_DIR is not set")
    return Path(os.environ["SIGNOFF_DIR"])


def load(name, names, folder=None):
    path = (run_dir() if folder is None else Path(folder)) / f"{name}.dat"
    vectors = read_wrdata(path)
    return {item: vector(vectors, item, path) for item in ["time", *names]}


def conduction(name):
    """Normalised conductance curve of the lone switch and its conduction level."""
    path = run_dir() / f"{name}.dat"
    vectors = read_wrdata(path)
    vdd = float(np.median(vector(vectors, "v(vdd_lo)", path)))
    gate, share = lo.conduction_curve(vector(vectors, "v(probe_gate)", path),
                                      vector(vectors, "i(vprobe_drain)", path), vdd)
    return gate, share, lo.conduction_level(gate, share, CONDUCTION_SHARE)


def clock(run, t_start, t_stop):
    """vdd, the clk2x period and its high time over each cycle, from the record."""
    t = run["time"]
    vdd = float(np.median(run["v(vdd_lo)"]))
    period = lo.period_from_edges(t, run["v(clk2x)"], vdd / 2, t_start, t_stop)
    rises = lo.crossings(t, run["v(clk2x)"], vdd / 2, 1)
    falls = lo.crossings(t, run["v(clk2x)"], vdd / 2, -1)
    rises = rises[(rises >= t_start) & (rises <= t_stop)]
    highs = np.array([falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)])
    return vdd, period, rises[:highs.size], highs / period


def balance(run, level, period, anchor_after, t_start, t_stop):
    """Slot starts and per-period width difference at the conduction level."""
    t = run["time"]
    phases = [run[name] for name in PHASES]
    anchors = lo.crossings(t, phases[0], level, 1)
    anchors = anchors[anchors >= anchor_after]
    if anchors.size == 0:
        raise lo.LoError(f"lo0 never rises through the conduction level after {anchor_after:g} s")
    starts, widths = lo.period_widths(t, phases, level, period, anchors[0], t_start, t_stop)
    return starts, lo.width_difference(widths)


def release_time(run, vdd):
    releases = lo.crossings(run["time"], run["v(lo_reset)"], vdd / 2, -1)
    if releases.size != 1:
        raise lo.LoError(f"lo_reset is released {releases.size} times, once expected")
    return float(releases[0])


# short deck

SHORT_CLOCK_HZ = 1.2e9
SHORT_WINDOW_PERIODS = 5
SHORT_VECTORS = ["v(clk2x)", "v(lo_reset)", *PHASES, "v(vdd_lo)", "i(vlo)"]


def short_window(run):
    """vdd, LO period, release of lo_reset and the record's last whole periods, which form its window.

    The window must open no earlier than the loop's mid-range allowance
    after the release.
    """
    t = run["time"]
    vdd = float(np.median(run["v(vdd_lo)"]))
    release = release_time(run, vdd)
    _, clock_period, _, _ = clock(run, release, t[-1])
    if abs(clock_period * SHORT_CLOCK_HZ - 1) > 0.01:
        raise lo.LoError(f"clk2x runs at {1e-9 / clock_period:.4g} GHz, {SHORT_CLOCK_HZ / 1e9:.4g} GHz expected")
    period = 2 * clock_period
    start, stop = lo.whole_periods(t[-1] - SHORT_WINDOW_PERIODS * period * (1 + 1e-9), t[-1], period)
    if start < release + MID_SETTLE_S - 0.1 * period:
        raise lo.LoError(f"the window opens {(start - release) * 1e9:.1f} ns after lo_reset is released, "
                         f"within the loop's {MID_SETTLE_S * 1e9:.0f} ns allowance")
    return vdd, period, release, start, stop


def mid_settling(run, level, period, release, start, stop):
    """Settled width difference over the window and its settling time from the release."""
    starts, difference = balance(run, level, period, start, release, stop)
    settled = lo.settled_value(starts, difference, period, start, stop)
    return settled, lo.settling_time(starts, difference, settled, SETTLE_BAND, period, release, stop)


def settled_windows(folder, gate_v, share):
    """Conduction windows over the settled window of a short-deck record, through the given curve.

    Fails unless the width difference has settled by the time the window opens.
    """
    run = load("lo_phases", SHORT_VECTORS, folder)
    _, period, release, start, stop = short_window(run)
    level = lo.conduction_level(gate_v, share, CONDUCTION_SHARE)
    _, settle = mid_settling(run, level, period, release, start, stop)
    if release + settle > start:
        raise lo.LoError(f"the width difference settles {settle * 1e9:.1f} ns after lo_reset is released, "
                         f"after the window opens at {(start - release) * 1e9:.1f} ns")
    phases = [run[name] for name in PHASES]
    return lo.conduction_windows(run["time"], phases, gate_v, share, period, start, stop)


def short_deck():
    run = load("lo_phases", SHORT_VECTORS)
    gate, share, level = conduction("lo_phases_conduction")
    t = run["time"]
    vdd, period, release, start, stop = short_window(run)
    phases = [run[name] for name in PHASES]

    # at mid-swing
    middle = vdd / 2
    widths = lo.phase_widths(t, phases, middle, period, start, stop)
    overlap = lo.adjacent_overlap(t, phases, middle, period, start, stop)
    skew = lo.quarter_skew(t, phases, middle, period, start, stop)
    rise = max(lo.transition_times(t, phase, 0.1 * vdd, 0.9 * vdd, 1, start, stop).max()
               for phase in phases)
    fall = max(lo.transition_times(t, phase, 0.1 * vdd, 0.9 * vdd, -1, start, stop).max()
               for phase in phases)

    # at the conduction level
    conducting = lo.phase_widths(t, phases, level, period, start, stop)
    conduction_overlap = lo.adjacent_overlap(t, phases, level, period, start, stop)
    dead = lo.dead_time(t, phases, level, period, start, stop)
    settled, settle = mid_settling(run, level, period, release, start, stop)

    inside = (t >= start) & (t <= stop)
    power = -vdd * np.trapezoid(run["i(vlo)"][inside], t[inside]) / (t[inside][-1] - t[inside][0])
    if not power > 0:
        raise lo.LoError(f"the generator draws no power ({power:g} W)")

    emit("skew_ps", np.max(np.abs(skew)) * 1e12)
    emit("overlap_ps", overlap * 1e12)
    emit("conduction_overlap_ps", conduction_overlap * 1e12)
    emit("dead_time_ps", dead * 1e12)
    emit("conduction_level_v", level)
    emit("duty_pct", 100 * lo.worst_width(widths))
    emit("conduction_width_pct", 100 * lo.worst_width(conducting))
    emit("rise_ps", rise * 1e12)
    emit("fall_ps", fall * 1e12)
    emit("power_mw", power * 1e3)
    emit("width_difference_pct", 100 * settled)
    emit("settle_mid_ns", settle * 1e9)
    emit("image_db_at_50pct", lo.image_db(lo.conduction_windows(t, phases, gate, share, period, start, stop)))


# long deck

def check_clock(record, highs, frequency):
    if abs(frequency / record.clock_hz - 1) > 0.01:
        raise lo.LoError(f"clk2x runs at {frequency / 1e9:.4g} GHz, "
                         f"{record.clock_hz / 1e9:.4g} GHz expected")
    if abs(highs[0] - record.duty) > 0.003:
        raise lo.LoError(f"clk2x starts at {100 * highs[0]:.2f}% duty, "
                         f"{100 * record.duty:.0f}% expected")
    stepped = np.flatnonzero(np.abs(highs - record.duty) > 0.003)
    if not record.step_duty:
        if stepped.size:
            raise lo.LoError(f"clk2x duty moves to {100 * highs[stepped[0]]:.2f}% "
                             "in a record without a step")
        return None
    if stepped.size == 0:
        raise lo.LoError(f"clk2x never steps from {100 * record.duty:.0f}% duty")
    after = highs[stepped[0]:]
    if np.any(np.abs(after - record.step_duty) > 0.003):
        raise lo.LoError(f"clk2x does not hold {100 * record.step_duty:.0f}% after its step")
    return int(stepped[0])


def settled_window(run, gate, share, level, period, start, stop):
    """Image of the conduction windows and the settled width difference over whole periods."""
    t = run["time"]
    phases = [run[name] for name in PHASES]
    start, stop = lo.whole_periods(start, stop, period)
    return lo.image_db(lo.conduction_windows(t, phases, gate, share, period, start, stop)), (start, stop)


def long_record(record, gate, share, level):
    run = load(record.name, ["v(clk2x)", *PHASES, "v(vdd_lo)"])
    t = run["time"]
    vdd, clock_period, rises, highs = clock(run, 0.0, t[-1])
    step_index = check_clock(record, highs, 1 / clock_period)
    period = 2 * clock_period
    step_at = rises[step_index] if step_index is not None else t[-1]

    # from the rail, up to the step or the end
    windows = int(np.floor(WINDOW_S / period * (1 + 1e-9)))
    first = step_at - windows * period
    if first < RAIL_SETTLE_S - 1e-12:
        raise lo.LoError(f"the settled window opens at {first * 1e9:.1f} ns, "
                         f"before the {RAIL_SETTLE_S * 1e9:.0f} ns allowance ends")
    image, _ = settled_window(run, gate, share, level, period, first, step_at)
    starts, difference = balance(run, level, period, first, 0.0, t[-1])
    settled = lo.settled_value(starts, difference, period, first, step_at)
    settle = lo.settling_time(starts, difference, settled, SETTLE_BAND, period, 0.0, step_at)
    result = {"image": {(record.duty, record.clock_hz): image}, "settled": [settled],
              "settle": {(record.duty, record.rail): settle}}
    if step_index is None:
        return result

    # the step's response and the new settled value
    last = t[-1] - windows * period * (1 + 1e-9)
    if last < step_at + period:
        raise lo.LoError("no room for a settled window after the step")
    image_after, (window_start, window_stop) = settled_window(run, gate, share, level, period, last, t[-1])
    after = lo.settled_value(starts, difference, period, window_start, window_stop)
    inside = lo.in_window(starts, period, window_start, window_stop)
    if np.any(np.abs(difference[inside] - after) > SETTLE_BAND):
        raise lo.LoError("the width difference has not settled by the end of the record")
    response = (starts + lo.SLOT_REACH * period > step_at) & lo.in_window(starts, period, step_at - period, t[-1])
    departure = np.max(np.abs(difference[response] - settled))
    if departure < LEAST_STEP:
        raise lo.LoError(f"the duty step moves the width difference by only "
                         f"{100 * departure:.3f}% of a period")
    result["image"][(record.step_duty, record.clock_hz)] = image_after
    result["settled"].append(after)
    result["overshoot"] = {record.clock_hz: lo.overshoot(difference[response], settled, after)}
    return result


def tag(duty, clock_hz):
    return f"{round(100 * duty)}pct_{clock_hz / 1e9:.1f}ghz".replace(".", "p")


def long_deck():
    gate, share, level = conduction("lo_long_conduction")
    images, settles, overshoots, settled = {}, {}, {}, []
    for record in LONG_RECORDS:
        try:
            result = long_record(record, gate, share, level)
        except lo.LoError as error:
            raise lo.LoError(f"{record.name}: {error}") from None
        for key, value in result["image"].items():
            images[key] = max(value, images.get(key, -np.inf))
        settles.update(result["settle"])
        overshoots.update(result.get("overshoot", {}))
        settled += result["settled"]

    emit("image_db", max(images.values()))
    for (duty, clock_hz), value in sorted(images.items()):
        emit(f"image_db_at_{tag(duty, clock_hz)}", value)
    emit("settle_rail_ns", max(settles.values()) * 1e9)
    for (duty, rail), value in sorted(settles.items()):
        emit(f"settle_rail_ns_at_{round(100 * duty)}pct_from_{rail}", value * 1e9)
    emit("overshoot_pct", 100 * max(overshoots.values()))
    for clock_hz, value in sorted(overshoots.items()):
        emit(f"overshoot_pct_at_{clock_hz / 1e9:.1f}ghz".replace(".", "p"), 100 * value)
    emit("width_difference_pct", 100 * settled[int(np.argmax(np.abs(settled)))])
    emit("conduction_level_v", level)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        if arguments == []:
            short_deck()
        elif arguments == ["long"]:
            long_deck()
        else:
            raise lo.LoError(f"unknown arguments {arguments}; none for the short deck, 'long' for the long deck")
    except (WaveError, lo.LoError) as error:
        print(f"lo_phases: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
