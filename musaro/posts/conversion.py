import numpy as np

from musaro import measure
from musaro.posts.common import load, main, supply_volts
from musaro.waves import emit

LO_HZ = 600e6
OFFSETS_HZ = np.array([10e6, 20e6, 50e6, 90e6, 130e6, 170e6, 250e6])
WINDOW_S = (30e-9, 130e-9)

# a tone above the lo comes out at negative frequency in i + jq, because q
# samples the lo a quarter period after i, so the wanted sideband is taken
# at positive frequency in i - jq


def run():
    time, in_p, in_n, ip, in_, qp, qn, supply = load(
        "conversion", "time", "v(in_p)", "v(in_n)", "v(out_ip)", "v(out_in)",
        "v(out_qp)", "v(out_qn)", "supply")
    start, stop = WINDOW_S

    rf = measure.fit_tones(time, in_p - in_n, LO_HZ + OFFSETS_HZ, start, stop)
    baseband = measure.fit_tones(time, ip - in_, OFFSETS_HZ, start, stop)
    gain_db = 20 * np.log10(np.abs(baseband) / np.abs(rf))

    twenty = int(np.flatnonzero(OFFSETS_HZ == 20e6)[0])
    others = [f for f in OFFSETS_HZ if f != 20e6]
    sideband = measure.sideband_db(time, ip - in_, -(qp - qn), 20e6, start, stop, other_hz=others)

    bandwidth = measure.bandwidth_hz(OFFSETS_HZ, gain_db)

    window = (time >= start) & (time <= stop)
    power = np.trapezoid(supply[window], time[window]) / (stop - start) * supply_volts()

    emit("gain_db", gain_db[twenty])
    emit("sideband_db", sideband)
    emit("bw_mhz", bandwidth / 1e6)
    emit("power_mw", power * 1e3)
    for offset, value in zip(OFFSETS_HZ, gain_db):
        emit(f"gain_{offset / 1e6:.0f}mhz_db", value)


if __name__ == "__main__":
    main(run)
