import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# run as a script, the package at the repository root is not on the path
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from musaro import calibration, measure
from musaro.posts import conversion, phase, s11
from musaro.waves import WaveError, read_wrdata, vector

CORNERS = ("tt", "slow", "fast")
LIMITS = ROOT / "signoff" / "musaro.limits.toml"
PHASE_FILE = "phase.dat"
DRAWS_FILE = "rejection_draws.csv"
SIZE_IN = (6.4, 4.0)
DPI = 100
COLORS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class PlotError(RuntimeError):
    """A run file or a figure that a plot needs is missing or unreadable."""


# reading

def read_figures(path):
    """Return the "name = value" figures printed in a bench log.

    Lines of another form (warnings, notes) are skipped, but a figure line
    whose value is not a finite number fails, and so does a name printed twice.
    """
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}, line {number}: {name} is not a number ({text!r})") from None
        if not np.isfinite(value):
            raise PlotError(f"{path}, line {number}: {name} is not finite ({text!r})")
        if name in figures:
            raise PlotError(f"{path}, line {number}: {name} is printed twice")
        figures[name] = value
    return figures


def bench_log(folder):
    """The log a bench run printed its figures to, post.log ahead of command.log."""
    for name in ("post.log", "command.log"):
        if (folder / name).is_file():
            return folder / name
    raise PlotError(f"{folder}: no post.log or command.log")


def need(figures, name, path):
    try:
        return figures[name]
    except KeyError:
        raise PlotError(f"{path}: no figure {name}") from None


def read_limit(row, path=LIMITS):
    """Return the (bound, value) of one spec row, bound being "min" or "max"."""
    path = Path(path)
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    for item in rows:
        if item.get("name") == row:
            bounds = [bound for bound in ("min", "max") if bound in item]
            if len(bounds) != 1:
                raise PlotError(f"{path}: row {row} has no single min or max")
            return bounds[0], float(item[bounds[0]])
    raise PlotError(f"{path}: no spec row {row}")


def read_draws(path):
    """Return the rejection of every calibrated draw from rejection_draws.csv."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    if lines[0].strip() != "rejection_db":
        raise PlotError(f"{path}: first line is {lines[0]!r}, not 'rejection_db'")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values.append(float(line))
        except ValueError:
            raise PlotError(f"{path}, line {number}: not a number ({line!r})") from None
    values = np.array(values)
    if values.size != calibration.DRAWS:
        raise PlotError(f"{path}: {values.size} draws, {calibration.DRAWS} expected")
    if not np.all(np.isfinite(values)):
        raise PlotError(f"{path}: a draw is not finite")
    return values


def corner_figures(run, bench):
    """The figures that a bench printed at every corner, with the log each came from."""
    result = {}
    for corner in CORNERS:
        path = bench_log(run / "spec" / bench / corner)
        result[corner] = (read_figures(path), path)
    return result


def conversion_curves(run):
    """Gain against baseband frequency and the -3 dB point at every corner."""
    curves = {}
    for corner, (figures, path) in corner_figures(run, "conversion").items():
        gains = [need(figures, f"gain_{offset / 1e6:.0f}mhz_db", path)
                 for offset in conversion.OFFSETS_HZ]
        curves[corner] = (conversion.OFFSETS_HZ / 1e6, np.array(gains),
                          need(figures, "bw_mhz", path))
    return curves


def s11_curves(run):
    """S11 against tone frequency at code 0 and at |w| = 1 for every corner."""
    curves = {}
    for corner, (figures, path) in corner_figures(run, "s11").items():
        curves[corner] = {
            state: np.array([need(figures, f"s11_{tone / 1e6:.0f}mhz_{state}_db", path)
                             for tone in s11.TONES_HZ.values()])
            for state in s11.WINDOWS_S}
    return curves


def phase_states(path):
    """Measured and ideal weights of the eight phase states, and the rms error.

    Every state is averaged over the same window as in the phase post script.
    The common rotation is returned so that the ideal rays can be laid on the
    measured points.
    """
    path = Path(path)
    vectors = read_wrdata(path)
    time, ip, in_, qp, qn = (vector(vectors, name, path) for name in
                             ("time", "v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)"))
    states = np.array([phase.window_mean(time, ip - in_, end - phase.AVERAGE_S, end)
                       + 1j * phase.window_mean(time, qp - qn, end - phase.AVERAGE_S, end)
                       for end in phase.STATE_ENDS_S])
    ideal = np.array([phase.weight(codes) for codes in phase.STATES])
    error, offset = measure.phase_error_deg(states, ideal)
    turn = np.mean(np.exp(1j * (np.angle(states - offset) - np.angle(ideal))))
    return states, ideal, error, float(np.degrees(np.angle(turn)))


def rejection_sets(run):
    return {corner: read_draws(run / "spec" / "model" / corner / DRAWS_FILE)
            for corner in CORNERS}


# plotting

def new_axes():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=SIZE_IN, dpi=DPI)
    return figure, axes


def finish(figure, axes, title, source, label, path):
    axes.set_title(f"{title}\n{source}, {label}", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    from matplotlib import pyplot
    pyplot.close(figure)


def plot_conversion(curves, limit, label, path):
    figure, axes = new_axes()
    for corner, (freqs_mhz, gains, bw_mhz) in curves.items():
        color = COLORS[corner]
        axes.plot(freqs_mhz, gains, "o-", color=color, markersize=4,
                  label=f"{corner}, -3 dB at {bw_mhz:.0f} MHz")
        axes.plot(bw_mhz, gains[0] - 3, "v", color=color, markersize=8)
    axes.axhline(limit, color="red", linewidth=1, label=f"limit {limit:g} dB")
    axes.plot([], [], "kv", label="-3 dB point")
    axes.set_xlabel("baseband frequency (MHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_xlim(0, None)
    axes.legend(fontsize=8, loc="lower left")
    finish(figure, axes, f"Conversion gain, I output, LO {conversion.LO_HZ / 1e9:g} GHz, "
           "all slices in phase", "extracted slices", label, path)


def plot_constellation(states, ideal, error, rotation, label, path):
    figure, axes = new_axes()
    states_mv = states * 1e3
    reach = 1.15 * np.max(np.abs(states_mv))
    for index, weight in enumerate(ideal):
        angle = np.angle(weight) + np.radians(rotation)
        axes.plot([0, reach * np.cos(angle)], [0, reach * np.sin(angle)], color="0.6",
                  linewidth=0.8, label="ideal phase" if index == 0 else None)
    axes.plot(states_mv.real, states_mv.imag, "o", color="tab:blue", label="measured, tt")
    for codes, point in zip(phase.STATES, states_mv):
        axes.annotate("".join(str(code) for code in codes), (point.real, point.imag),
                      textcoords="offset points", xytext=(5, 5), fontsize=8)
    axes.set_aspect("equal", adjustable="box")
    axes.set_xlim(-reach, reach)
    axes.set_ylim(-reach, reach)
    axes.set_xlabel("I (mV)")
    axes.set_ylabel("Q (mV)")
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.04, 1))
    note = (f"rms error {error:.2f} deg\n\nrays turned by the\ncommon rotation\n"
            f"of {rotation:.1f} deg\n\npoints named by the\ncodes of groups\n8, 4, 2 and 1")
    axes.text(1.04, 0.0, note, transform=axes.transAxes, fontsize=8)
    finish(figure, axes, f"Phase states, tone at the LO, last {phase.AVERAGE_S * 1e9:g} ns of each "
           "state", "extracted slices", label, path)


def plot_rejection(draw_sets, limit, stretch, label, path):
    figure, axes = new_axes()
    for corner, draws in draw_sets.items():
        color = COLORS[corner]
        ordered = np.sort(draws)
        fraction = np.arange(1, ordered.size + 1) / ordered.size
        fifth = calibration.fifth_percentile(draws)
        axes.step(ordered, fraction, where="post", color=color,
                  label=f"{corner}, 5th percentile {fifth:.1f} dB")
        axes.plot(fifth, 0.05, "o", color=color, markersize=6)
    axes.axvline(limit, color="red", linewidth=1, label=f"limit {limit:g} dB")
    axes.axvline(stretch, color="red", linewidth=1, linestyle="--", label=f"stretch {stretch:g} dB")
    axes.axhline(0.05, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlabel("rejection (dB)")
    axes.set_ylabel("fraction of draws")
    axes.set_ylim(0, 1)
    axes.legend(fontsize=8, loc="lower right")
    count = next(iter(draw_sets.values())).size
    finish(figure, axes, f"Interferer rejection after calibration, {count} mismatch draws",
           "model", label, path)


def plot_s11(curves, limit, label, path):
    figure, axes = new_axes()
    tone_ghz = np.array(list(s11.TONES_HZ.values())) / 1e9
    styles = {"code0": ("o-", "code 0"), "w1": ("s--", "|w| = 1")}
    for corner, states in curves.items():
        for state, values in states.items():
            style, name = styles.get(state, ("^:", state))
            axes.plot(tone_ghz, values, style, color=COLORS[corner], markersize=4,
                      label=f"{corner}, {name}")
    axes.axhline(limit, color="red", linewidth=1, label=f"limit {limit:g} dB")
    axes.set_xticks(tone_ghz)
    axes.set_xlabel("tone frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.02, 1))
    finish(figure, axes, "Input match, tone 20 MHz from the LO",
           "extracted slices", label, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from a signoff run.")
    parser.add_argument("run", type=Path,
                        help="signoff output folder, such as build/signoff/musaro")
    parser.add_argument("--label", help="run named on every plot (default: the folder)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs")
    args = parser.parse_args(argv)
    label = args.label or str(args.run)

    # read everything first, so that a bad run leaves no partial set
    try:
        if not (args.run / "spec").is_dir():
            raise PlotError(f"{args.run}: no spec folder, not a signoff run")
        gain_limit = read_limit("conversion_gain")[1]
        s11_limit = read_limit("input_match")[1]
        rejection_limit = read_limit("rejection")[1]
        stretch_limit = read_limit("rejection_stretch")[1]
        gains = conversion_curves(args.run)
        states = phase_states(args.run / "spec" / "phase" / "tt" / PHASE_FILE)
        draws = rejection_sets(args.run)
        matches = s11_curves(args.run)
    except (PlotError, WaveError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    jobs = [("conversion_gain.png", plot_conversion, (gains, gain_limit)),
            ("constellation.png", plot_constellation, states),
            ("rejection.png", plot_rejection, (draws, rejection_limit, stretch_limit)),
            ("s11.png", plot_s11, (matches, s11_limit))]
    for name, plot, data in jobs:
        path = args.out / name
        plot(*data, label, path)
        print(f"wrote {path} from {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
