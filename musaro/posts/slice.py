import numpy as np

from musaro import measure
from musaro.posts.common import load, main
from musaro.waves import emit

LO_HZ = 600e6
OFFSET_HZ = 20e6
WINDOW_S = (30e-9, 80e-9)
SLICES = 15

# bounds outside which the bench itself is broken
GCONV_MS = (0.05, 10.0)
SUPPLY_MA = (0.05, 20.0)
MIN_SIDEBAND_DB = 10.0

# the tias invert both channels alike, so the currents into them keep the
# receiver's convention: a tone above the lo comes out at negative frequency
# in i + jq, and q leads i by 90 degrees


def run():
    time, rx_p, rx_n, out_ip, out_in, i_ip, i_in, i_qp, i_qn, supply = load(
        "slice", "time", "v(rx_p)", "v(rx_n)", "v(out_ip)", "v(out_in)",
        "i_ip", "i_in", "i_qp", "i_qn", "supply")
    start, stop = WINDOW_S
    i_channel = i_ip - i_in
    q_channel = i_qp - i_qn

    rf = measure.fit_tones(time, rx_p - rx_n, [LO_HZ + OFFSET_HZ], start, stop)[0]
    i_wanted = measure.fit_tones(time, i_channel, [OFFSET_HZ], start, stop)[0]
    q_wanted = measure.fit_tones(time, q_channel, [OFFSET_HZ], start, stop)[0]
    output = measure.fit_tones(time, out_ip - out_in, [OFFSET_HZ], start, stop)[0]
    if rf == 0 or i_wanted == 0 or q_wanted == 0:
        raise measure.MeasureError("no tone at rx or in one of the channels")

    sideband = measure.sideband_db(time, i_channel, -q_channel, OFFSET_HZ, start, stop)
    if sideband < MIN_SIDEBAND_DB:
        raise measure.MeasureError(
            f"wanted over image sideband of i + jq is {sideband:.1f} dB; the channels "
            "are swapped or inverted, or the tone is below the lo")

    gconv_ms = abs(i_wanted) / abs(rf) * 1e3
    if not GCONV_MS[0] <= gconv_ms <= GCONV_MS[1]:
        raise measure.MeasureError(f"gconv of {gconv_ms:.4g} mS is outside {GCONV_MS} mS")

    window = (time >= start) & (time <= stop)
    supply_ma = np.trapezoid(supply[window], time[window]) / (stop - start) * 1e3
    if not SUPPLY_MA[0] <= supply_ma <= SUPPLY_MA[1]:
        raise measure.MeasureError(f"slice supply of {supply_ma:.4g} mA is outside {SUPPLY_MA} mA")

    # each tia is at a fifteenth, so its output is the receiver's for fifteen slices
    transimpedance = abs(output) / (SLICES * abs(i_wanted))
    quadrature = (np.degrees(np.angle(q_wanted / i_wanted)) + 90.0) % 360.0 - 180.0

    emit("gconv_ms", gconv_ms)
    emit("iq_ratio_db", 20 * np.log10(abs(i_wanted) / abs(q_wanted)))
    emit("iq_phase_error_deg", quadrature)
    emit("sideband_db", sideband)
    emit("zt_ohm", transimpedance)
    emit("rx_gain_db", 20 * np.log10(abs(output) / abs(rf)))
    emit("supply_ma", supply_ma)


if __name__ == "__main__":
    main(run)
