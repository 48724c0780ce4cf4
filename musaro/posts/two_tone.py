import sys
from pathlib import Path

import numpy as np

from musaro import measure
from musaro.posts.common import load, main
from musaro.waves import WaveError, emit

LO_HZ = 600e6
TONES_HZ = (17.5e6, 22.5e6)
PRODUCTS_HZ = (12.5e6, 27.5e6)
# products of seventh order and above, taken as the floor of the fit
EMPTY_HZ = (20e6, 37.5e6, 42.5e6)
REFERENCE_OHM = 100.0

# every product of the two tones, of any order, falls on a 2.5 MHz grid. The
# window is one period of that grid, so each fitted bin is clear of all the
# others. With 200 ns the even-order products at 35, 40 and 45 MHz leak into
# the third-order bins.
WINDOW_S = (30e-9, 430e-9)
SAMPLES_PER_PERIOD = 8
TONE_MARGIN_DB = 30.0
PRODUCT_MARGIN_DB = 10.0
INPUT_RESIDUAL = 1e-3
INPUT_BALANCE_DB = 6.0


def dbm(amplitude):
    """Power of a differential peak amplitude in REFERENCE_OHM, in dBm."""
    return 10 * np.log10(np.abs(amplitude) ** 2 / (2 * REFERENCE_OHM) / 1e-3)


def lo_average(time, signal, start, stop):
    """The signal averaged over the last LO period, on a uniform grid from start to stop.

    The average is taken from the running integral of the piecewise-linear
    record, so it nulls the LO and every harmonic exactly and scales a
    baseband tone at f by sinc(f / LO).
    """
    period = 1 / LO_HZ
    if start - period < time[0]:
        raise measure.MeasureError(f"window starts {start:g} s, less than an LO period into the record")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    count = int(round((stop - start) / period * SAMPLES_PER_PERIOD))
    grid = np.linspace(start, stop, count + 1)
    averaged = (np.interp(grid, time, integral) - np.interp(grid - period, time, integral)) / period
    return grid, averaged


def input_tones(time, source):
    """Peak amplitudes of the two tones in the differential source voltage."""
    start, stop = WINDOW_S
    freqs = [LO_HZ + offset for offset in TONES_HZ]
    amplitudes = measure.fit_tones(time, source, freqs, start, stop)

    window = (time >= start) & (time <= stop)
    model = sum(np.real(a * np.exp(2j * np.pi * f * time[window])) for a, f in zip(amplitudes, freqs))
    residual = np.std(source[window] - model)
    largest = np.max(np.abs(amplitudes))
    if largest == 0 or residual > INPUT_RESIDUAL * largest:
        raise measure.MeasureError(
            f"the source is not two tones at lo + 17.5 and 22.5 MHz "
            f"(residual {residual:.3g} V against {largest:.3g} V)")
    balance = abs(dbm(amplitudes[0]) - dbm(amplitudes[1]))
    if balance > INPUT_BALANCE_DB:
        raise measure.MeasureError(f"the input tones differ by {balance:.1f} dB; one is missing")
    return np.abs(amplitudes)


def output_products(time, output, channel):
    """Tone, product and noise amplitudes of one baseband channel, in that order."""
    start, stop = WINDOW_S
    grid, averaged = lo_average(time, output, start, stop)
    freqs = np.array(TONES_HZ + PRODUCTS_HZ + EMPTY_HZ)
    amplitudes = np.abs(measure.fit_tones(grid, averaged, freqs, start, stop)) / np.sinc(freqs / LO_HZ)
    tones, products, empty = amplitudes[:2], amplitudes[2:4], amplitudes[4:]

    # floor of the fit where nothing should be
    noise = np.sqrt(np.mean(empty ** 2))
    for offset, amplitude in zip(TONES_HZ, tones):
        if dbm(amplitude) - dbm(noise) < TONE_MARGIN_DB:
            raise measure.MeasureError(
                f"no tone at {offset / 1e6:g} MHz in {channel} ({dbm(amplitude):.1f} dBm, "
                f"noise {dbm(noise):.1f} dBm)")
    for offset, amplitude in zip(PRODUCTS_HZ, products):
        if dbm(amplitude) - dbm(noise) < PRODUCT_MARGIN_DB:
            raise measure.MeasureError(
                f"the product at {offset / 1e6:g} MHz in {channel} is {dbm(amplitude):.1f} dBm, "
                f"not {PRODUCT_MARGIN_DB:g} dB above the noise at {dbm(noise):.1f} dBm")
    return tones, products, noise


def intercepts(level, tones, products):
    """Input intercepts from 2 f1 - f2 and from 2 f2 - f1.

    Each product is compared with the tone next to it, the one that it
    carries squared, which keeps the result exact for a memoryless cubic
    even when the two tones differ in level.
    """
    return [level + (dbm(tone) - dbm(product)) / 2 for tone, product in zip(tones, products)]


def run():
    time, src_p, src_n, ip, in_, qp, qn = load(
        "two_tone", "time", "v(src_p)", "v(src_n)", "v(out_ip)", "v(out_in)",
        "v(out_qp)", "v(out_qn)")

    # available power of each tone, from the open-circuit source voltage
    sources = input_tones(time, src_p - src_n)
    available = 10 * np.log10(sources ** 2 / (8 * REFERENCE_OHM) / 1e-3)
    level = float(np.mean(available))

    i_tones, i_products, i_noise = output_products(time, ip - in_, "I")
    q_tones, q_products, _ = output_products(time, qp - qn, "Q")
    low, high = intercepts(level, i_tones, i_products)
    q_intercept = min(intercepts(level, q_tones, q_products))

    emit("input_dbm", level)
    emit("fund_dbm", np.mean(dbm(i_tones)))
    emit("im3_dbm", np.max(dbm(i_products)))
    emit("noise_dbm", dbm(i_noise))
    emit("iip3_low_dbm", low)
    emit("iip3_high_dbm", high)
    emit("iip3_dbm", min(low, high))
    emit("iip3_q_dbm", q_intercept)


def read_figures(path):
    """Figures printed as "name = value" in a run or post log, and any failure line."""
    figures, failures = {}, []
    for line in Path(path).read_text().splitlines():
        if line.startswith("measurement failed"):
            failures.append(line)
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                pass
    return figures, failures


def summary(folder):
    """Text summary of every level that signoff ran into folder."""
    runs = sorted((Path(folder) / "spec" / "two_tone").glob("*/run.log"))
    if not runs:
        raise WaveError(f"{folder}: no two_tone runs")

    rows, failed = [], []
    for log in runs:
        level = read_figures(log)[0].get("level_dbm")
        if level is None:
            raise WaveError(f"{log}: no level_dbm")
        post = log.with_name("post.log")
        figures, failures = read_figures(post) if post.is_file() else ({}, ["no post log"])
        if "iip3_dbm" not in figures:
            failed.append(f"{level:g} dBm: {'; '.join(failures) or 'no iip3_dbm'}")
            continue
        rows.append((level, figures))
    rows.sort(key=lambda row: row[0])

    cells = runs[0].with_name("cells.spice")
    extracted = cells.is_file() and "* slice, extracted" in cells.read_text()
    lines = [
        "Two-tone test at tt (1.8 V, 27 C), LO 0.6 GHz, every group at code 0, "
        "tones at LO + 17.5 and 22.5 MHz",
        f"Slice netlist: {'extracted layout' if extracted else 'schematic'}",
        "Levels are per tone, available from 100 ohm differential. Output powers are in "
        "100 ohm differential, I channel.",
        "",
        f"{'level':>7} {'fund':>7} {'im3':>7} {'noise':>7} {'iip3 low':>9} {'iip3 high':>10} "
        f"{'iip3':>7} {'iip3 q':>7}   (dBm)",
    ]
    for level, figures in rows:
        values = [figures.get(name, np.nan) for name in (
            "input_dbm", "fund_dbm", "im3_dbm", "noise_dbm", "iip3_low_dbm", "iip3_high_dbm",
            "iip3_dbm", "iip3_q_dbm")]
        lines.append("{:7.1f} {:7.1f} {:7.1f} {:7.1f} {:9.1f} {:10.1f} {:7.1f} {:7.1f}".format(*values))
    if len(rows) >= 2:
        (low_level, low), (high_level, high) = rows[0], rows[-1]
        step = high["input_dbm"] - low["input_dbm"]
        lines += ["", f"From {low_level:g} to {high_level:g} dBm the larger IM3 product rises "
                      f"{high['im3_dbm'] - low['im3_dbm']:.1f} dB for {step:.1f} dB of input "
                      f"(a slope of {(high['im3_dbm'] - low['im3_dbm']) / step:.2f})."]
    if failed:
        lines += ["", "Failed levels:"] + failed
    return "\n".join(lines) + "\n"


def write_summary(folder):
    text = summary(folder)
    (Path(folder) / "summary.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    if len(sys.argv) > 1:
        main(lambda: write_summary(sys.argv[1]))
    else:
        main(run)
