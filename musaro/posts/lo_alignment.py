import os
import sys
from pathlib import Path

import numpy as np

from musaro import lo
from musaro.waves import WaveError, emit, read_wrdata, vector

# lo_reset setup and hold against the clk2x rising edge at the pins, in ps
# (release minus edge): the retiming flop decides between -48 ps (ss, -20 C,
# 1.71 V) and -9 ps (ff, 85 C, 1.89 V), and about 20 ps is added on each side
# for mismatch and slower logic edges
RESET_WINDOW_PS = (-70.0, 10.0)

TRIALS = 8
COPIES = ("a", "b")

# the bisection brackets the decision point to 300 ps / 2**8
DECISION_COLUMNS = ("step", "commanded_s", "released_s", "clocked_s", "started_s")
RESOLUTION_PS = 2.0


def load():
    if not os.environ.get("SIGNOFF_DIR"):
        raise WaveError("SIGNOFF_DIR is not set")
    path = Path(os.environ["SIGNOFF_DIR"]) / "lo_alignment.dat"
    vectors = read_wrdata(path)
    names = ["time", "v(clk2x)", "v(vdd_lo)"]
    names += [f"v(lo_reset_{copy})" for copy in COPIES]
    names += [f"v(lo{index}_{copy})" for copy in COPIES for index in range(4)]
    return {name: vector(vectors, name, path) for name in names}


def load_decision():
    if not os.environ.get("SIGNOFF_DIR"):
        raise WaveError("SIGNOFF_DIR is not set")
    path = Path(os.environ["SIGNOFF_DIR"]) / "lo_alignment_decision.txt"
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from None
    lines = [line.split() for line in lines if line.strip()]
    if not lines or tuple(lines[0]) != DECISION_COLUMNS:
        raise WaveError(f"{path}: the header is not {' '.join(DECISION_COLUMNS)}")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(DECISION_COLUMNS):
        raise WaveError(f"{path}: every row must hold {len(DECISION_COLUMNS)} numbers")
    return rows


def decision_point(rows, clock_period):
    """Release offset (s) from the clk2x edge at which the start moves to the next clk2x cycle.

    rows hold the step, commanded offset, release, clk2x edge and start times
    of each run; steps 0 and 1 are the early and late ends of the bisection.
    Returns the decision point and the width of the bracket around it.
    """
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != len(DECISION_COLUMNS) or len(rows) < 3:
        raise lo.LoError("the decision search needs both ends and at least one halving")
    if not np.all(np.isfinite(rows)):
        raise lo.LoError("a decision run has no release, edge or start (a failed measure)")
    if not np.array_equal(rows[:, 0], np.arange(len(rows))):
        raise lo.LoError("the decision runs are not numbered 0, 1, 2 ...")
    offsets = rows[:, 2] - rows[:, 3]
    delays = rows[:, 4] - rows[:, 3]
    shift = delays[1] - delays[0]
    if abs(shift - clock_period) > 0.1 * clock_period:
        raise lo.LoError(f"the ends start {shift * 1e12:.1f} ps apart, one clk2x period "
                         f"({clock_period * 1e12:.1f} ps) expected")
    late = delays > (delays[0] + delays[1]) / 2
    if np.max(offsets[~late]) >= np.min(offsets[late]):
        raise lo.LoError("a release took an earlier clk2x edge than an earlier release did")
    early_edge = np.max(offsets[~late])
    late_edge = np.min(offsets[late])
    return (early_edge + late_edge) / 2, late_edge - early_edge


def edge_offset(time, edges, period):
    """Signed time from the nearest clk2x rising edge, within half a period."""
    nearest = edges[np.argmin(np.abs(edges - time))]
    offset = time - nearest
    if abs(offset) > period / 2 * (1 + 1e-6):
        raise lo.LoError(f"no clk2x edge within half a period of {time:g} s")
    return offset


def measure(run):
    t = run["time"]
    vdd = float(np.median(run["v(vdd_lo)"]))
    level = vdd / 2
    edges = lo.crossings(t, run["v(clk2x)"], level, 1)
    if len(edges) < 2:
        raise lo.LoError("clk2x has fewer than two rising edges")
    clock_period = (edges[-1] - edges[0]) / (len(edges) - 1)
    period = 2 * clock_period

    releases = {}
    for copy in COPIES:
        releases[copy] = lo.crossings(t, run[f"v(lo_reset_{copy})"], level, -1)
        if len(releases[copy]) != TRIALS:
            raise lo.LoError(f"lo_reset_{copy} is released {len(releases[copy])} times, "
                             f"{TRIALS} expected")
    phases = {copy: [run[f"v(lo{index}_{copy})"] for index in range(4)] for copy in COPIES}

    low, high = (value * 1e-12 for value in RESET_WINDOW_PS)
    misaligned = 0
    inside = 0
    for trial in range(TRIALS):
        offsets = [edge_offset(releases[copy][trial], edges, clock_period) for copy in COPIES]
        in_window = any(low <= offset <= high for offset in offsets)

        # both copies have started three clk2x periods after the later release
        after = max(releases[copy][trial] for copy in COPIES) + 3 * clock_period
        start = lo.quiet_start(t, phases["a"], level, period, after)
        quarters = lo.start_offset(t, phases["a"], phases["b"], level, period,
                                   start, start + period)
        print(f"trial {trial}: releases {offsets[0] * 1e12:+.1f} and {offsets[1] * 1e12:+.1f} ps "
              f"from clk2x, {'inside' if in_window else 'outside'} the window, "
              f"copy b {quarters} quarters behind")
        if in_window:
            inside += 1
        elif quarters != 0:
            misaligned += 1

    print(f"stated window {RESET_WINDOW_PS[0]:+.0f} to {RESET_WINDOW_PS[1]:+.0f} ps")
    emit("misaligned_starts", misaligned)
    emit("window_trials", inside)
    return clock_period


def decision(rows, clock_period):
    point, bracket = decision_point(rows, clock_period)
    point_ps = point * 1e12
    if bracket * 1e12 > RESOLUTION_PS:
        raise lo.LoError(f"the decision point is bracketed to {bracket * 1e12:.2f} ps, "
                         f"{RESOLUTION_PS} ps needed")
    emit("decision_ps", point_ps)
    emit("decision_margin_early_ps", point_ps - RESET_WINDOW_PS[0])
    emit("decision_margin_late_ps", RESET_WINDOW_PS[1] - point_ps)


def main():
    try:
        clock_period = measure(load())
        decision(load_decision(), clock_period)
    except (WaveError, lo.LoError) as error:
        print(f"lo_alignment: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
