import json
import os
import shutil
import subprocess
import sys

import numpy as np

from musaro import blocks, calibration, lo, measure, model
from musaro.blocks import BlockError
from musaro.posts import lo_phases
from musaro.waves import WaveError, emit

LO_HZ = 600e6
OFFSET_HZ = 20e6
SLICE_WINDOW_S = (30e-9, 80e-9)
# the width-balance loop's allowance from its mid-range start at 48 and 52% clk2x (up to 80 ns at slow)
DUTY_END_SETTLE = "100n"
GAIN_WINDOW_S = (30e-9, 80e-9)
DELTA_V = 10e-3
# switches with less than this share of the largest conductance count as off
OFF_SHARE = 1e-3


def value(data, name):
    return np.asarray(data[name])[-1]


# switch runs

def connections(folder, names, drive):
    """Conductance matrix [output, driven input] from one .op file a driven input."""
    matrix = np.zeros((4, len(names)))
    for source, name in enumerate(names):
        data = blocks.read(folder, name)
        for output in range(4):
            matrix[output, source] = abs(value(data, drive.format(output))) / DELTA_V
    return matrix


def shares(conductance):
    """Share of each input's current that reaches each output, switches below OFF_SHARE dropped."""
    conductance = np.where(conductance > OFF_SHARE * conductance.max(), conductance, 0.0)
    total = conductance.sum(axis=0)
    return np.divide(conductance, total, out=np.zeros_like(conductance), where=total > 0)


def switch_results(folder):
    mixer = np.zeros((4, 2, 4))
    on_mixer = []
    for phase in range(4):
        for rail_index, rail in enumerate("pn"):
            conductance = connections(folder, [f"mixer_{phase}{rail}.dat"], "i(bmb{})")
            if conductance.max() <= 0:
                raise BlockError(f"mixer phase {phase} connects the {rail} rail to no output")
            on_mixer.append(conductance.max())
            mixer[phase, rail_index] = shares(conductance)[:, 0]

    select = np.zeros((4, 4, 4))
    on_select = []
    for code in range(4):
        conductance = connections(folder, [f"select_{code}{source}.dat" for source in range(4)], "i(bso{})")
        if conductance.max() <= 0:
            raise BlockError(f"phase select connects nothing at code {code}")
        on_select.append(conductance.max())
        select[code] = shares(conductance)

    sweep = blocks.read(folder, "switch_sweep.dat")
    gate = np.asarray(sweep["v(sweep_gate)"])
    current = np.abs(np.asarray(sweep["i(bsw0)"]))
    if current[-1] <= 0 or np.any(np.diff(gate) <= 0):
        raise BlockError("switch gate sweep shows no conduction or is not monotonic")
    return {
        "mixer_map": mixer,
        "select_map": select,
        "ron_mixer_ohm": 1 / float(np.median(on_mixer)),
        "ron_select_ohm": 1 / float(np.median(on_select)),
        "gate_v": gate,
        "conductance": current / current[-1],
    }


# amplifier runs

def cubic_ratio(x, y, name):
    """a3/a1 of y against x from a fifth-order fit over the sweep."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 20:
        raise BlockError(f"{name}: {x.size} sweep points, at least 20 needed")
    scale = np.max(np.abs(x))
    coefficients = np.polynomial.polynomial.polyfit(x / scale, y, 5)
    linear = coefficients[1] / scale
    cubic = coefficients[3] / scale ** 3
    if linear == 0:
        raise BlockError(f"{name}: no linear gain in the sweep")
    return float(cubic / linear)


def tia_results(folder):
    ac = blocks.read(folder, "tia_ac.dat")
    dc = blocks.read(folder, "tia_dc.dat")
    output = np.asarray(dc["v(dc_out_p)"]) - np.asarray(dc["v(dc_out_n)"])
    return {
        "freq_hz": np.asarray(ac["frequency"]),
        "zt_ohm": np.asarray(ac["zt"]),
        "zin_ohm": np.asarray(ac["zin"]),
        "cubic": cubic_ratio(dc["v-sweep"], output, "tia"),
    }


def lnta_results(folder, load_ohm):
    gm = blocks.read(folder, "lnta_gm.dat")
    zout = blocks.read(folder, "lnta_zout.dat")
    dc = blocks.read(folder, "lnta_dc.dat")
    current = (np.asarray(dc["v(dc_out_p)"]) - np.asarray(dc["v(dc_out_n)"])) / load_ohm
    return {
        "gm": complex(value(gm, "current") / value(gm, "rx")),
        "zout_ohm": complex(value(zout, "drive") / value(zout, "current")),
        "cubic": cubic_ratio(dc["v-sweep"], current, "lnta"),
    }


def mismatch_results(folder):
    data = blocks.read(folder, "mismatch.dat")
    gains = np.array([value(data, f"slice{index}") for index in range(1, model.SLICES + 1)])
    if not np.all(np.abs(gains) > 0):
        raise BlockError("a slice of the mismatch run delivers no current")
    relative = gains / gains.mean()
    return {
        "sigma_gain": float(np.std(np.abs(relative), ddof=1)),
        "sigma_phase_deg": float(np.degrees(np.std(np.angle(relative), ddof=1))),
    }


def slice_results(folder):
    """Conversion transconductance and input network of the commutated slice."""
    data = blocks.read(folder, "slice.dat")
    t = data["time"]

    def tone(name_p, name_n, freq):
        return measure.fit_tones(t, np.asarray(data[name_p]) - np.asarray(data[name_n]), [freq], *SLICE_WINDOW_S)[0]

    source = tone("v(src_p)", "v(src_n)", LO_HZ + OFFSET_HZ)
    node = tone("v(in_p)", "v(in_n)", LO_HZ + OFFSET_HZ)
    rx = tone("v(rx_p)", "v(rx_n)", LO_HZ + OFFSET_HZ)
    channel = tone("i_ip", "i_in", OFFSET_HZ)
    if rx == 0 or channel == 0:
        raise BlockError("slice run: no tone at rx or in the i channel")
    # differential voltages are twice a side's, the current is a side's
    current = (source - node) / (2 * model.SOURCE_OHM)
    return {
        "gconv": complex(channel / rx),
        "slice_admittance": complex(2 * current / rx),
        "couple_ohm": complex((node - rx) / (2 * current)),
    }


def transistor_gain_db(folder):
    data = blocks.read(folder, "gain.dat")
    t = data["time"]
    node = measure.fit_tones(t, np.asarray(data["v(in_p)"]) - np.asarray(data["v(in_n)"]),
                             [LO_HZ + OFFSET_HZ], *GAIN_WINDOW_S)[0]
    output = measure.fit_tones(t, np.asarray(data["v(out_ip)"]) - np.asarray(data["v(out_in)"]),
                               [OFFSET_HZ], *GAIN_WINDOW_S)[0]
    if node == 0 or output == 0:
        raise BlockError("gain run: no tone at the input or the output")
    return float(20 * np.log10(abs(output) / abs(node)))


def noise_figure(folder, corner):
    """The noise bench's own post script on its run, for the double-sideband figure."""
    shutil.copyfile(corner.netlist, folder / "cells.spice")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "musaro.posts.noise"], cwd=blocks.ROOT,
                            env=environment, capture_output=True, text=True)
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"noise post script failed: {result.stderr.strip()}")
    for line in result.stdout.splitlines():
        name, _, number = line.partition("=")
        if name.strip() == "nf_dsb_db":
            return float(number)
    raise BlockError("noise post script printed no nf_dsb_db")


# the bench

def simulate(corner):
    """Every block run of the model at the corner, in order of dependence."""
    switches = switch_results(blocks.run_deck(
        "benches/model/switches.sp", corner, "switches", ["switch_sweep.dat", "select_33.dat"]))
    tia = tia_results(blocks.run_deck("benches/model/tia.sp", corner, "tia", ["tia_ac.dat", "tia_dc.dat"]))

    zin_20 = np.interp(OFFSET_HZ, tia["freq_hz"], tia["zin_ohm"].real)
    column_load = model.SLICES * zin_20 / 2
    lnta_load = switches["ron_mixer_ohm"] + switches["ron_select_ohm"] + column_load
    lnta = lnta_results(blocks.run_deck(
        "benches/model/lnta.sp", corner, "lnta", ["lnta_gm.dat", "lnta_zout.dat", "lnta_dc.dat"],
        params={"rload": f"{lnta_load:.6g}"}), lnta_load)
    spread = mismatch_results(blocks.run_deck(
        "benches/model/mismatch.sp", corner, "mismatch", ["mismatch.dat"],
        params={"rload": f"{column_load:.6g}"}))

    commutated = slice_results(blocks.run_deck("benches/slice.sp", corner, "slice", ["slice.dat"]))
    # each duty in a short lo_phases run of its own at 1.2 GHz, over the settled window of that deck;
    # the duty ends start further from balance and get the longer allowance
    phase_windows = {}
    for duty in (50,) + model.DUTY_ENDS_PCT:
        params = {"duty": f"{duty / 100:g}"} | ({} if duty == 50 else {"settle": DUTY_END_SETTLE})
        folder = blocks.run_deck("benches/lo_phases.sp", corner, f"lo_phases_{duty}", ["lo_phases.dat"],
                                 params=params)
        phase_windows[f"windows_{duty}"] = lo_phases.settled_windows(folder, switches["gate_v"],
                                                                     switches["conductance"])

    noise_folder = blocks.run_deck("benches/noise.sp", corner, "noise", ["noise_a_i.dat", "noise_b_i.dat"])
    nf = noise_figure(noise_folder, corner)

    gain = transistor_gain_db(blocks.run_deck("benches/model/gain.sp", corner, "gain", ["gain.dat"]))

    parameters = model.Parameters(
        **commutated,
        **spread,
        gm=lnta["gm"],
        zout_ohm=lnta["zout_ohm"],
        lnta_cubic=lnta["cubic"],
        tia_freq_hz=tia["freq_hz"],
        tia_zt_ohm=tia["zt_ohm"],
        tia_zin_ohm=tia["zin_ohm"],
        tia_cubic=tia["cubic"],
        **phase_windows,
        mixer_map=switches["mixer_map"],
        select_map=switches["select_map"],
        nf_dsb_db=nf,
        extra={name: switches[name] for name in ("ron_mixer_ohm", "ron_select_ohm")}
        | {"lnta_load_ohm": lnta_load, "column_load_ohm": column_load},
    )
    parameters.check()
    return parameters, gain


def record(folder, parameters, rejections, worst):
    def plain(item):
        if isinstance(item, np.ndarray):
            return [plain(element) for element in item.tolist()]
        if isinstance(item, (list, tuple)):
            return [plain(element) for element in item]
        if isinstance(item, complex):
            return {"re": item.real, "im": item.imag}
        return item

    fields = {name: plain(getattr(parameters, name)) for name in parameters.__dataclass_fields__}
    (folder / "model_parameters.json").write_text(json.dumps(fields, indent=1) + "\n")
    np.savetxt(folder / "rejection_draws.csv", rejections[worst], fmt="%.4f", header="rejection_db", comments="")
    for duty, values in rejections.items():
        np.savetxt(folder / f"rejection_draws_{duty}.csv", values, fmt="%.4f", header="rejection_db", comments="")


def second_input_spread(parameters, count=calibration.DRAWS, seed=calibration.SEED):
    """Second input against the first over slice draws of its own, code 0 and 50% clk2x."""
    rng = np.random.default_rng(seed)
    gains, phases = [], []
    for _ in range(count):
        first = model.draw_slices(parameters, rng)
        second = model.draw_slices(parameters, rng)
        ratio, phase = model.second_input(parameters, slices=first, slices2=second)
        gains.append(20 * np.log10(ratio))
        phases.append(phase)
    return np.array(gains), np.array(phases)


def run():
    corner = blocks.Corner()
    parameters, transistor_db = simulate(corner)

    gain_db = model.conversion_gain_db(parameters)
    rejections, worst = calibration.duty_ends(parameters)
    fifths = {duty: calibration.fifth_percentile(values) for duty, values in rejections.items()}
    record(corner.folder, parameters, rejections, worst)

    images = {duty: model.image_db(parameters, model.end_windows(parameters, duty)) for duty in model.DUTY_ENDS_PCT}
    second_ratio, second_phase = model.second_input(parameters)
    spread_db, spread_deg = second_input_spread(parameters)

    rx_over_input, input_over_emf = model.input_transfer(parameters)
    print(f"model parameters at {corner.name}: gconv {abs(parameters.gconv) * 1e3:.4f} mS, "
          f"lnta gm {abs(parameters.gm) * 1e3:.4f} mS, zt(20 MHz) {abs(model.transimpedance(parameters, OFFSET_HZ)):.1f} ohm, "
          f"rx over input {20 * np.log10(abs(rx_over_input)):.3f} dB, input over emf {20 * np.log10(abs(input_over_emf)):.3f} dB, "
          f"slice spread {100 * parameters.sigma_gain:.2f}% and {parameters.sigma_phase_deg:.3f} deg", file=sys.stderr)
    for duty, values in rejections.items():
        percentiles = np.percentile(values, [0, 5, 25, 50, 75, 95, 100])
        print(f"rejection over the draws at {duty}% clk2x (min, 5, 25, 50, 75, 95 %, max): "
              + ", ".join(f"{item:.2f}" for item in percentiles) + " dB", file=sys.stderr)
    print(f"rejection_db is set by the {worst}% clk2x end", file=sys.stderr)
    print(f"second input against the first over {spread_db.size} draws of its own slices: "
          f"{spread_db.min():.3f} to {spread_db.max():.3f} dB, {spread_deg.min():.3f} to {spread_deg.max():.3f} deg",
          file=sys.stderr)

    emit("rejection_db", fifths[worst])
    emit("gain_error_db", abs(gain_db - transistor_db))
    emit("iip3_dbm", model.iip3_dbm(parameters))
    for duty in model.DUTY_ENDS_PCT:
        emit(f"rejection_{duty}_db", fifths[duty])
    for duty in model.DUTY_ENDS_PCT:
        emit(f"image_{duty}_db", images[duty])
    emit("image_db", max(images.values()))
    emit("model_gain_db", gain_db)
    emit("transistor_gain_db", transistor_db)
    emit("second_gain_db", 20 * np.log10(second_ratio))
    emit("second_phase_deg", second_phase)
    emit("second_gain_sigma_db", np.std(spread_db, ddof=1))
    emit("second_phase_sigma_deg", np.std(spread_deg, ddof=1))
    emit("slice_sigma_gain_pct", 100 * parameters.sigma_gain)
    emit("slice_sigma_phase_deg", parameters.sigma_phase_deg)
    emit("output_noise_nv", 1e9 * np.sqrt(model.output_noise(parameters)))
    emit("rejection_median_db", float(np.median(rejections[worst])))


def main():
    try:
        run()
    except (BlockError, WaveError, measure.MeasureError, lo.LoError, model.ModelError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
