import numpy as np

from musaro import measure
from musaro.posts.common import check_frozen, load, main, run_dir, supply_volts
from musaro.waves import emit, read_wrdata, vector

SLICES = 15


def read_loop(path, forward, ret, source, differential):
    """Frequency, forward and return voltages, and the current into the return side."""
    data = read_wrdata(path)

    def combine(names):
        values = [vector(data, name, path) for name in names]
        return values[0] - values[1] if differential else sum(values)

    return (vector(data, "frequency", path).real,
            combine([f"v({name})" for name in forward]),
            combine([f"v({name})" for name in ret]),
            combine([f"i({name})" for name in source]))


def margin(loop, forward, ret, source, injected, differential=False):
    folder = run_dir()
    freq, v_x, v_y, _ = read_loop(folder / f"stability_{loop}_v.dat", forward, ret, source, differential)
    freq_i, _, _, i_y = read_loop(folder / f"stability_{loop}_i.dat", forward, ret, source, differential)
    if freq.shape != freq_i.shape or not np.allclose(freq, freq_i):
        raise measure.MeasureError(f"{loop}: the two injections use different frequencies")
    # the series sources carry i_y away from the node into the return side,
    # which is the loop direction reversed, hence the sign of t_i
    t_v = -v_y / v_x
    t_i = i_y / (injected - i_y)
    gain = measure.loop_gain(t_v, t_i)
    check_live(loop, gain)
    return measure.phase_margin_deg(freq, gain), 20 * np.log10(abs(gain[np.argmin(freq)]))


def check_live(loop, gain):
    """Fail for a loop that never reaches unity, whose margin would otherwise read 180 degrees.

    Such a loop has an amplifier that is off or saturated at the bench's
    operating point, so it does not regulate and has no margin to report.
    """
    peak = float(np.max(np.abs(gain)))
    if not peak > 1:
        raise measure.MeasureError(
            f"{loop}: loop gain stays below unity (at most {20 * np.log10(peak):.1f} dB), so its amplifier "
            "is off or saturated at the operating point")


def run():
    check_frozen("stability_lo")
    tia = min(margin(f"tia_{side}", [f"{side}_p", f"{side}_n"], [f"{side}fb_p", f"{side}fb_n"],
                     [f"vt{side}_p", f"vt{side}_n"], 1.0, differential=True)[0]
              for side in ("i", "q"))
    tia_cm = min(margin(f"tia_{side}_cm", [f"{side}cm_ctl"], [f"{side}cm_out"], [f"vc{side}"], 1.0)[0]
                 for side in ("i", "q"))
    lnta, lnta_cm, lnta_cm_gain = lnta_loops("lnta", "rx", "lfb", "vl", "lcm", "vlc")

    emit("tia_margin_deg", tia)
    emit("tia_cm_margin_deg", tia_cm)
    emit("lnta_margin_deg", lnta)
    emit("lnta_cm_margin_deg", lnta_cm)
    emit("lnta_cm_gain_db", lnta_cm_gain)

    # the second lnta's loops exist in cartesian mode alone, where the deck opens them
    if cartesian_mode():
        lnta2, lnta2_cm, lnta2_cm_gain = lnta_loops("lnta2", "rx2", "l2fb", "vl2", "l2cm", "vl2c")
        emit("lnta2_margin_deg", lnta2)
        emit("lnta2_cm_margin_deg", lnta2_cm)
        emit("lnta2_cm_gain_db", lnta2_cm_gain)


def lnta_loops(loop, rx, fb, source, cm, cm_source):
    """Margin of one input's rf loop, and margin and low-frequency gain of its fifteen common-mode loops."""
    slices = range(1, SLICES + 1)
    rf = margin(loop, [f"{rx}_p", f"{rx}_n"], [f"{fb}_p", f"{fb}_n"], [f"{source}_p", f"{source}_n"], 1.0,
                differential=True)[0]
    cm_margin, cm_gain = margin(f"{loop}_cm", [f"{cm}_ctl{k}" for k in slices], [f"{cm}_out{k}" for k in slices],
                                [f"{cm_source}{k}" for k in slices], float(SLICES))
    return rf, cm_margin, cm_gain


def cartesian_mode():
    """Mode pin at the operating point: a level between the rails is an error."""
    (level,) = load("stability_lo", "v(cartesian)")
    ratio = float(level[-1]) / supply_volts()
    if 0.1 < ratio < 0.9:
        raise measure.MeasureError(f"the cartesian pin sits at {ratio:.2f} of vdd")
    return ratio >= 0.9


if __name__ == "__main__":
    main(run)
