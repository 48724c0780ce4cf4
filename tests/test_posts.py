import numpy as np
import pytest

from musaro import measure
from musaro.measure import MeasureError
from musaro.posts import conversion, noise, phase, s11, stability, startup
from musaro.posts import slice as slice_bench
from musaro.waves import WaveError

VDD = 1.8


def write_dat(path, columns):
    names, data = [], []
    for name, values in columns.items():
        values = np.atleast_1d(np.asarray(values))
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = np.column_stack(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return tmp_path


def figures(capsys):
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


# stability

FREQ = np.logspace(4, 11, 141)


def loop_records(gain, z_forward, z_return):
    """Voltage and current injection results of a loop with a known gain.

    The return side is a source of -gain times the forward voltage behind
    z_return, and the forward side loads the break with z_forward.
    """
    # series source of 1 V from the forward side to the return side
    current = -1 / (z_forward * (1 + gain) + z_return)
    v_x = -z_forward * current
    v_y = v_x - 1
    voltage = (v_x, v_y, current)

    # 1 A into the forward node, the series source at 0 V
    node = 1 / (1 / z_forward + (1 + gain) / z_return)
    current_run = (node, node, node * (1 + gain) / z_return)
    return voltage, current_run


def two_pole(dc_gain, first_hz, second_hz):
    return dc_gain / ((1 + 1j * FREQ / first_hz) * (1 + 1j * FREQ / second_hz))


def write_loop(folder, loop, forward, ret, source, gain, differential=False, copies=1):
    records = loop_records(gain, 500.0, 50.0)
    for kind, (v_x, v_y, i_y) in zip("vi", records):
        columns = {"frequency": FREQ}
        if differential:
            for names, value in ((forward, v_x), (ret, v_y), (source, i_y)):
                columns[names[0]] = value / 2
                columns[names[1]] = -value / 2
        else:
            for k in range(copies):
                columns[forward[k]] = v_x
                columns[ret[k]] = v_y
                columns[source[k]] = i_y
        write_dat(folder / f"stability_{loop}_{kind}.dat", columns)


def write_stability(folder, gains, lo_levels=(VDD, 0, 0, 0), cartesian=VDD):
    for side in ("i", "q"):
        write_loop(folder, f"tia_{side}", [f"v({side}_p)", f"v({side}_n)"],
                   [f"v({side}fb_p)", f"v({side}fb_n)"], [f"i(vt{side}_p)", f"i(vt{side}_n)"],
                   gains[f"tia_{side}"], differential=True)
        write_loop(folder, f"tia_{side}_cm", [f"v({side}cm_ctl)"], [f"v({side}cm_out)"],
                   [f"i(vc{side})"], gains[f"tia_{side}_cm"])
    write_loop(folder, "lnta", ["v(rx_p)", "v(rx_n)"], ["v(lfb_p)", "v(lfb_n)"],
               ["i(vl_p)", "i(vl_n)"], gains["lnta"], differential=True)
    slices = range(1, 16)
    write_loop(folder, "lnta_cm", [f"v(lcm_ctl{k})" for k in slices],
               [f"v(lcm_out{k})" for k in slices], [f"i(vlc{k})" for k in slices],
               gains["lnta_cm"], copies=15)
    if "lnta2" in gains:
        write_loop(folder, "lnta2", ["v(rx2_p)", "v(rx2_n)"], ["v(l2fb_p)", "v(l2fb_n)"],
                   ["i(vl2_p)", "i(vl2_n)"], gains["lnta2"], differential=True)
        write_loop(folder, "lnta2_cm", [f"v(l2cm_ctl{k})" for k in slices],
                   [f"v(l2cm_out{k})" for k in slices], [f"i(vl2c{k})" for k in slices],
                   gains["lnta2_cm"], copies=15)
    write_dat(folder / "stability_lo.dat", {f"v(xdut.lo{k})": [level] for k, level in enumerate(lo_levels)}
              | {"v(cartesian)": [cartesian]})


def true_margin(gain):
    return measure.phase_margin_deg(FREQ, gain * 500.0 / 550.0)


STABLE = {
    "tia_i": two_pole(40, 1e6, 3e8),
    "tia_q": two_pole(40, 1e6, 1e8),
    "tia_i_cm": two_pole(300, 1e5, 5e7),
    "tia_q_cm": two_pole(300, 1e5, 2e8),
    "lnta": two_pole(5, 1e7, 2e9),
    "lnta_cm": two_pole(6, 1e6, 1e8),
    "lnta2": two_pole(5, 1e7, 2e8),
    "lnta2_cm": two_pole(6, 1e6, 2e7),
}


def test_stability_margins_from_known_loops(run_folder, capsys):
    write_stability(run_folder, STABLE)
    stability.run()
    printed = figures(capsys)

    assert printed["tia_margin_deg"] == pytest.approx(true_margin(STABLE["tia_q"]), abs=0.01)
    assert printed["tia_cm_margin_deg"] == pytest.approx(true_margin(STABLE["tia_i_cm"]), abs=0.01)
    assert printed["lnta_margin_deg"] == pytest.approx(true_margin(STABLE["lnta"]), abs=0.01)
    assert printed["lnta_cm_margin_deg"] == pytest.approx(true_margin(STABLE["lnta_cm"]), abs=0.01)
    assert printed["lnta2_margin_deg"] == pytest.approx(true_margin(STABLE["lnta2"]), abs=0.01)
    assert printed["lnta2_cm_margin_deg"] == pytest.approx(true_margin(STABLE["lnta2_cm"]), abs=0.01)
    assert printed["lnta2_margin_deg"] < printed["lnta_margin_deg"] - 5
    assert printed["lnta2_cm_margin_deg"] < printed["lnta_cm_margin_deg"] - 5
    assert printed["tia_margin_deg"] < true_margin(STABLE["tia_i"]) - 5
    low_gain = 20 * np.log10(abs(STABLE["lnta_cm"][0]) * 500.0 / 550.0)
    assert printed["lnta_cm_gain_db"] == pytest.approx(low_gain, abs=0.05)


def test_stability_second_lnta_left_out_in_vector_modulator_mode(run_folder, capsys):
    write_stability(run_folder, {name: gain for name, gain in STABLE.items() if "lnta2" not in name}, cartesian=0.0)
    stability.run()
    printed = figures(capsys)
    assert printed["lnta_margin_deg"] == pytest.approx(true_margin(STABLE["lnta"]), abs=0.01)
    assert not any(name.startswith("lnta2") for name in printed)


def test_stability_second_lnta_missing_in_cartesian_mode(run_folder):
    write_stability(run_folder, {name: gain for name, gain in STABLE.items() if "lnta2" not in name})
    with pytest.raises(WaveError):
        stability.run()


def test_stability_mode_pin_between_the_rails(run_folder):
    write_stability(run_folder, STABLE, cartesian=VDD / 2)
    with pytest.raises(MeasureError, match="cartesian pin"):
        stability.run()


def test_stability_fails_for_a_common_mode_loop_below_unity(run_folder, capsys):
    write_stability(run_folder, dict(STABLE, lnta_cm=two_pole(0.3, 1e6, 1e8)))
    with pytest.raises(MeasureError, match="lnta_cm: loop gain stays below unity"):
        stability.run()
    assert "lnta_cm_margin_deg" not in capsys.readouterr().out


def saturated(dc_gain, first_hz, second_hz):
    """A loop whose amplifier sits at a rail: its gain has collapsed to a small, flat fraction."""
    return 1e-3 * two_pole(dc_gain, first_hz, second_hz)


@pytest.mark.parametrize("loop", ["tia_q", "tia_i_cm", "lnta"])
def test_stability_fails_for_a_saturated_loop(run_folder, loop):
    write_stability(run_folder, dict(STABLE, **{loop: saturated(40, 1e6, 1e8)}))
    with pytest.raises(MeasureError, match=f"{loop}: loop gain stays below unity"):
        stability.run()


def test_stability_passes_a_loop_just_above_unity(run_folder, capsys):
    write_stability(run_folder, dict(STABLE, lnta_cm=two_pole(1.3, 1e6, 1e8)))
    stability.run()
    printed = figures(capsys)
    assert printed["lnta_cm_margin_deg"] < 180
    assert printed["lnta_cm_gain_db"] == pytest.approx(20 * np.log10(1.3 * 500.0 / 550.0), abs=0.05)


def test_stability_worst_side_in_both_orders(run_folder, capsys):
    swapped = dict(STABLE, tia_i=STABLE["tia_q"], tia_q=STABLE["tia_i"],
                   tia_i_cm=STABLE["tia_q_cm"], tia_q_cm=STABLE["tia_i_cm"])
    write_stability(run_folder, swapped)
    stability.run()
    printed = figures(capsys)

    assert printed["tia_margin_deg"] == pytest.approx(true_margin(STABLE["tia_q"]), abs=0.01)
    assert printed["tia_cm_margin_deg"] == pytest.approx(true_margin(STABLE["tia_i_cm"]), abs=0.01)


def test_stability_reversed_loop_fails(run_folder):
    write_stability(run_folder, dict(STABLE, lnta=-STABLE["lnta"]))
    with pytest.raises(MeasureError):
        stability.run()


def test_stability_needs_frozen_phase_zero(run_folder):
    write_stability(run_folder, STABLE, lo_levels=(0, 0, 0, 0))
    with pytest.raises(MeasureError, match="not frozen"):
        stability.run()


def test_stability_missing_record(run_folder):
    write_stability(run_folder, STABLE)
    (run_folder / "stability_lnta_cm_i.dat").unlink()
    with pytest.raises(WaveError, match="no such file"):
        stability.run()


# conversion

def conversion_record(folder, gain=10.0, pole_hz=100e6, image=0.001, q_sign=1.0):
    time = np.linspace(0, 130e-9, 13001)
    lo = conversion.LO_HZ
    amplitude = 4.47e-3
    in_diff = np.zeros_like(time)
    i_out = np.zeros_like(time)
    q_out = np.zeros_like(time)
    for k, offset in enumerate(conversion.OFFSETS_HZ):
        phase_rf = 0.7 * k
        in_diff += 2 * amplitude * np.cos(2 * np.pi * (lo + offset) * time + phase_rf)
        response = gain / (1 + 1j * offset / pole_hz)
        wanted = 2 * amplitude * response * np.exp(-1j * (2 * np.pi * offset * time + phase_rf))
        unwanted = image * 2 * amplitude * abs(response) * np.exp(1j * (2 * np.pi * offset * time))
        baseband = wanted + unwanted
        i_out += baseband.real
        q_out += q_sign * baseband.imag
    write_dat(folder / "conversion.dat", {
        "time": time, "v(in_p)": 0.9 + in_diff / 2, "v(in_n)": 0.9 - in_diff / 2,
        "v(out_ip)": 0.9 + i_out / 2, "v(out_in)": 0.9 - i_out / 2,
        "v(out_qp)": 0.9 + q_out / 2, "v(out_qn)": 0.9 - q_out / 2,
        "supply": np.full_like(time, 25e-3)})


def test_conversion_known_receiver(run_folder, capsys):
    conversion_record(run_folder)
    conversion.run()
    printed = figures(capsys)

    # the image adds into i with its own phase
    wanted = 10 / (1 + 0.2j) * np.exp(-0.7j)
    expected_gain = 20 * np.log10(abs(np.conj(wanted) + 0.001 * abs(wanted)))
    assert printed["gain_db"] == pytest.approx(expected_gain, abs=0.01)
    assert printed["sideband_db"] == pytest.approx(60.0, abs=0.05)
    # 3 dB under the 10 MHz gain, interpolated in dB between the 90 and 130 MHz tones
    tones = np.array([90.0, 130.0])
    drop = 10 * np.log10((1 + (tones / 100) ** 2) / 1.01)
    interpolated = 90 + (3.0 - drop[0]) / (drop[1] - drop[0]) * 40
    assert printed["bw_mhz"] == pytest.approx(interpolated, rel=0.01)
    assert printed["bw_mhz"] == pytest.approx(np.sqrt(1.01 * 10 ** 0.3 - 1) * 100, rel=0.05)
    assert printed["power_mw"] == pytest.approx(25e-3 * VDD * 1e3, rel=1e-6)


def test_conversion_swapped_q_reads_negative_sideband(run_folder, capsys):
    conversion_record(run_folder, q_sign=-1.0)
    conversion.run()
    assert figures(capsys)["sideband_db"] == pytest.approx(-60.0, abs=0.05)


def test_conversion_missing_vector(run_folder):
    write_dat(run_folder / "conversion.dat", {"time": np.arange(10) * 1e-9, "v(in_p)": np.zeros(10)})
    with pytest.raises(WaveError, match="no vector"):
        conversion.run()


# s11

def s11_records(folder, impedances, second=False):
    """Records at every lo with the port impedance of each tone, a side, before and after 40 ns."""
    tones, prefix, node = ((s11.SECOND_TONES_HZ, "s11_in2", "in2") if second else (s11.TONES_HZ, "s11", "in"))
    time = np.arange(0, 80e-9, 10e-12)
    for lo, tone in tones.items():
        drive = 4.47e-3 * np.exp(2j * np.pi * tone * time)
        code0, w1 = impedances[tone]
        z_side = np.where(time < 40e-9, code0, w1) / 2
        # source of 2 x drive differential through 50 ohm a side into z a side
        port = drive * z_side / (z_side + s11.SOURCE_OHM)
        kickback = 2e-3 * np.cos(2 * np.pi * lo * time) + 1e-3 * np.cos(2 * np.pi * 2 * lo * time)
        write_dat(folder / f"{prefix}_{lo / 1e6:.0f}e6.dat", {
            "time": time, "v(sp)": drive.real, "v(sn)": -drive.real,
            f"v({node}_p)": port.real + kickback, f"v({node}_n)": -port.real + kickback})


def gamma_db(z):
    return 20 * np.log10(abs((z - 100) / (z + 100)))


def test_s11_worst_of_six(run_folder, capsys):
    impedances = {400e6: (100.0, 150.0), 500e6: (120.0, 90.0), 600e6: (80.0, 110.0)}
    s11_records(run_folder, impedances)
    s11.run()
    printed = figures(capsys)

    assert printed["s11_400mhz_w1_db"] == pytest.approx(gamma_db(150.0), abs=0.05)
    assert printed["s11_600mhz_code0_db"] == pytest.approx(gamma_db(80.0), abs=0.05)
    assert printed["s11_db"] == pytest.approx(gamma_db(150.0), abs=0.05)


def test_s11_worst_in_the_other_order(run_folder, capsys):
    impedances = {400e6: (100.0, 110.0), 500e6: (120.0, 90.0), 600e6: (150.0, 105.0)}
    s11_records(run_folder, impedances)
    s11.run()
    assert figures(capsys)["s11_db"] == pytest.approx(gamma_db(150.0), abs=0.05)


def test_s11_tone_below_the_lo_at_the_low_band_edge(run_folder, capsys):
    s11_records(run_folder, {400e6: (70.0, 70.0), 500e6: (100.0, 100.0), 600e6: (100.0, 100.0)})
    s11.run()
    printed = figures(capsys)
    assert s11.TONES_HZ[420e6] == 400e6
    assert printed["s11_400mhz_code0_db"] == pytest.approx(gamma_db(70.0), abs=0.05)
    assert printed["s11_db"] == pytest.approx(gamma_db(70.0), abs=0.05)


def test_s11_second_input_worst_of_two(run_folder, capsys):
    s11_records(run_folder, {400e6: (130.0, 60.0), 600e6: (85.0, 60.0)}, second=True)
    s11.run(second=True)
    printed = figures(capsys)
    # only code 0 is stepped on the second input, so the later impedance never counts
    assert printed["s11_in2_400mhz_code0_db"] == pytest.approx(gamma_db(130.0), abs=0.05)
    assert printed["s11_in2_600mhz_code0_db"] == pytest.approx(gamma_db(85.0), abs=0.05)
    assert printed["s11_in2_db"] == pytest.approx(gamma_db(130.0), abs=0.05)
    assert "s11_db" not in printed


def test_s11_arguments():
    assert s11.second_input(["in2"]) is True
    assert s11.second_input([]) is False
    for garbled in (["in3"], ["in2", "in2"], ["IN2"]):
        with pytest.raises(MeasureError, match="s11 post"):
            s11.second_input(garbled)


def test_s11_missing_lo(run_folder):
    s11_records(run_folder, {tone: (120.0, 120.0) for tone in s11.TONES_HZ.values()})
    (run_folder / "s11_480e6.dat").unlink()
    with pytest.raises(WaveError):
        s11.run()


# phase

def phase_record(folder, errors_deg=None, rotation=1j):
    time = np.linspace(0, 270e-9, 13501)
    errors_deg = np.zeros(8) if errors_deg is None else np.asarray(errors_deg)
    i_out = np.zeros_like(time)
    q_out = np.zeros_like(time)
    starts = np.concatenate([[0.0], phase.STATE_ENDS_S[:-1]])
    for k, (start, end) in enumerate(zip(starts, phase.STATE_ENDS_S)):
        codes = phase.STATES[k]
        weight = sum(size * rotation ** code for size, code in zip((8, 4, 2, 1), codes))
        vector = 0.01 * weight * np.exp(1j * np.radians(30 + errors_deg[k])) + (0.02 + 0.01j)
        # the deck starts each code edge at the state's end
        inside = (time > start + 0.5e-9) & (time <= end + 0.5e-9) if k else (time <= end + 0.5e-9)
        ripple = 3e-3 * np.cos(2 * np.pi * 600e6 * time[inside])
        i_out[inside] = vector.real + ripple
        q_out[inside] = vector.imag + ripple
    write_dat(folder / "phase.dat", {"time": time, "v(out_ip)": 0.9 + i_out / 2, "v(out_in)": 0.9 - i_out / 2,
                                     "v(out_qp)": 0.9 + q_out / 2, "v(out_qn)": 0.9 - q_out / 2})


def test_phase_clean_states(run_folder, capsys):
    phase_record(run_folder)
    phase.run()
    printed = figures(capsys)

    assert printed["phase_error_deg"] < 0.01
    assert printed["offset_mv"] == pytest.approx(abs(0.02 + 0.01j) * 1e3, rel=1e-3)


def test_phase_one_state_off(run_folder, capsys):
    errors = np.zeros(8)
    errors[5] = 4.0
    phase_record(run_folder, errors)
    phase.run()
    assert 0.8 < figures(capsys)["phase_error_deg"] < 1.6


def test_phase_reversed_rotation(run_folder):
    # codes that turn the other way leave errors spread round the circle
    phase_record(run_folder, rotation=-1j)
    with pytest.raises(MeasureError, match="no common rotation"):
        phase.run()


# startup

LO_PERIOD = 2.5e-9
LO_START = 26.3e-9


def lo_lines(time, differences, start=LO_START, edge=60e-12):
    """Four lo phases from start, one width difference (fraction of a period) a period, widths 0.23 at vdd/2."""
    lines = {}
    for index in range(4):
        sign = 1 if index % 2 == 0 else -1
        corners, levels = [time[0]], [0.0]
        for number, difference in enumerate(differences):
            rise = start + number * LO_PERIOD + index * LO_PERIOD / 4
            width = (0.23 + sign * difference / 2) * LO_PERIOD
            corners += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
            levels += [0.0, VDD, VDD, 0.0]
        corners.append(time[-1])
        levels.append(0.0)
        lines[f"v(xdut.xcore.lo{index})"] = np.interp(time, corners, levels)
    return lines


def startup_records(folder, op_shift=0.0, end_shift=0.0, tau=10e-9, differences=None):
    names = startup.NODES
    write_dat(folder / "startup_op.dat", {name: [VDD / 2 + op_shift] for name in names})
    time = np.arange(0, 200e-9, 20e-12)
    supply = np.clip(time / 20e-9, 0, 1) * VDD
    count = int((time[-1] - LO_START) / LO_PERIOD) + 1
    differences = np.full(count, 0.002) if differences is None else differences
    columns = {"time": time, "v(vdd)": supply, **lo_lines(time, differences)}
    for k, name in enumerate(names):
        delay = 18e-9 + 2e-9 * k
        settled = 1 - np.exp(-np.clip(time - delay, 0, None) / tau)
        columns[name] = (VDD / 2 + op_shift) * settled + end_shift
    write_dat(folder / "startup.dat", columns)


def test_startup_settle_time(run_folder, capsys):
    startup_records(run_folder)
    startup.run()
    printed = figures(capsys)

    # latest node starts 18 + 2 x 17 ns in, and needs tau ln(0.9 / 0.02) to enter the band
    t90 = 0.9 * 20e-9
    expected = 18e-9 + 34e-9 + 10e-9 * np.log(0.9 / 0.02) - t90
    assert printed["settle_ns"] == pytest.approx(expected * 1e9, abs=1.5)
    assert printed["cm_settle_ns"] == printed["settle_ns"]
    assert printed["width_difference_pct"] == pytest.approx(0.2, abs=1e-4)
    # the lo starts at 26.3 ns, so the slot before the first rise of lo0 ends an eighth of a period before it
    assert printed["width_settle_ns"] == pytest.approx((LO_START - LO_PERIOD / 8 - t90) * 1e9, abs=1e-3)


def test_startup_counts_the_width_balance(run_folder, capsys):
    count = int((200e-9 - LO_START) / LO_PERIOD) + 1
    # -3% decaying by a period in 8: outside 0.1% of its final value up to period 27
    differences = -0.03 * np.exp(-np.arange(count) / 8) - 0.001
    startup_records(run_folder, differences=differences)
    startup.run()
    printed = figures(capsys)

    last = np.flatnonzero(0.03 * np.exp(-np.arange(count) / 8) > 1e-3)[-1]
    assert last == 27
    expected = LO_START - LO_PERIOD / 8 + (last + 1) * LO_PERIOD - 0.9 * 20e-9
    assert printed["width_settle_ns"] == pytest.approx(expected * 1e9, abs=0.01)
    assert printed["settle_ns"] == printed["width_settle_ns"]
    assert printed["settle_ns"] > printed["cm_settle_ns"] + 4
    assert printed["width_difference_pct"] == pytest.approx(-0.1, abs=2e-3)


def test_startup_width_balance_not_settled(run_folder):
    count = int((200e-9 - LO_START) / LO_PERIOD) + 1
    startup_records(run_folder, differences=-0.03 + 0.002 * np.arange(count))
    with pytest.raises(MeasureError, match="width balance: .*not settled"):
        startup.run()


def test_startup_lo_that_never_starts(run_folder):
    startup_records(run_folder, differences=[])
    with pytest.raises(MeasureError, match="width balance: lo0 does not rise"):
        startup.run()


def test_startup_operating_point_away_from_midsupply(run_folder):
    startup_records(run_folder, op_shift=0.1)
    with pytest.raises(MeasureError, match="not near vdd/2"):
        startup.run()


def test_startup_ends_away_from_operating_point(run_folder):
    startup_records(run_folder, end_shift=0.05)
    with pytest.raises(MeasureError, match="away from its operating point"):
        startup.run()


# noise

BOLTZMANN_300K = 4 * 1.380649e-23 * 300.15


EXTRACTED_SLICE = """* slice, extracted by Magic
.subckt slice rx_p rx_n fb_p fb_n cm_out cm_ctl lo0 lo1 lo2 lo3 sel0 sel1 sel2 sel3 i_p q_p i_n q_n vcm vdd vss
X0 i_p sel2 bb2 vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 lnta_n rx_n vss vss sky130_fd_pr__nfet_01v8 ad=0.47 pd=3.54 as=0.94 ps=7.08 w=3.25 l=0.28
X9 lnta_n lo1 bb3 vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X66 fb_p lnta_p vss sky130_fd_pr__res_high_po_1p41 l=5.75
C0 lnta_p vss 1e-15
.ends
"""
# schematic names and their places in the extracted slice
EXTRACTED_NAMES = {"r.xdut.xs1.xlnta.xr1": "r.xdut.xs1.x66.x0.rbody",
                   "m.xdut.xs1.xsel.xm3": "m.xdut.xs12.x0.msky130_fd_pr__nfet_01v8_lvt",
                   "m.xdut.xs1.xmix.xm6": "m.xdut.xs3.x9.msky130_fd_pr__nfet_01v8_lvt"}


def noise_records(folder, lo_levels=(VDD, 0, 0, 0), poly_scale=1.0, extracted=False):
    write_dat(folder / "noise_lo.dat", {f"v(xdut.lo{k})": [level] for k, level in enumerate(lo_levels)})
    terms = {
        "a_i": {"rsp": 2e-18, "rsn": 2e-18, "r.xdut.xs1.xlnta.xr1": 1e-18, "m.xdut.xtia_i.xmn1": 5e-19,
                "rclk": 1e-24},
        "a_q": {"rsp": 1e-22, "rsn": 1e-22, "r.xdut.xs1.xlnta.xr1": 1e-22, "m.xdut.xtia_q.xmn1": 5e-19,
                "rclk": 1e-24},
        "b_i": {"rsp": 1e-17, "rsn": 1e-17, "r.xdut.xs1.xlnta.xr1": 1e-17, "m.xdut.xtia_i.xmn1": 3e-15,
                "m.xdut.xs1.xsel.xm3": 6e-16, "m.xdut.xs1.xmix.xm6": 4e-16, "rclk": 1e-24},
        "b_q": {"rsp": 1e-22, "rsn": 1e-22, "r.xdut.xs1.xlnta.xr1": 1e-22, "m.xdut.xtia_q.xmn1": 4e-15,
                "rclk": 1e-24},
    }
    if extracted:
        (folder / "cells.spice").write_text(EXTRACTED_SLICE)
    for name, values in terms.items():
        columns = {"frequency": [620e6]}
        columns.update({f"onoise_{EXTRACTED_NAMES.get(device, device) if extracted else device}": [value]
                        for device, value in values.items()})
        columns["onoise_spectrum"] = [sum(values.values())]
        write_dat(folder / f"noise_{name}.dat", columns)
    for side in ("i", "q"):
        write_dat(folder / f"noise_z_{side}_a.dat", {"frequency": [620e6], f"v({side}_p)": [10 + 0j],
                                                       f"v({side}_n)": [-10 + 0j]})
        write_dat(folder / f"noise_z_{side}_b.dat", {"frequency": [20e6], f"v(out_{side}p)": [250 + 0j],
                                                       f"v(out_{side}n)": [-250 + 0j]})
    resistances = {"bias": 1e4, "rf": 1.6e3, "rfb": 800.0, "tail": 1.7e4}
    write_dat(folder / "noise_poly_r.dat", {f"i(vrv_{name})": [-1 / value] for name, value in resistances.items()})
    for name, value in resistances.items():
        write_dat(folder / f"noise_poly_{name}.dat", {"frequency": [1e6],
                                                       "onoise_spectrum": [poly_scale * BOLTZMANN_300K * value]})


def test_noise_split_estimate(run_folder, capsys):
    noise_records(run_folder)
    noise.run()
    printed = figures(capsys)

    # front-end share 5e-18 over 4e-18, source current 4e-18 / 20^2, output share over both
    # sidebands; the q channel carries almost no source noise, so channel i is the one taken
    front = 5e-18 / 4e-18
    source_out = 2 * (2 / np.pi ** 2) * (4e-18 / 20 ** 2) * 500 ** 2
    expected = 10 * np.log10(front * 10 ** 0.09 + 4e-15 / source_out)
    assert printed["nf_dsb_db"] == pytest.approx(expected, abs=1e-3)
    assert printed["poly_noise_ratio_low"] == pytest.approx(1.0, abs=1e-3)
    assert printed["z_node_ohm"] == pytest.approx(20.0)


def test_noise_groups_the_extracted_slice_by_gate(run_folder, capsys):
    noise_records(run_folder)
    noise.run()
    schematic = figures(capsys)
    noise_records(run_folder, extracted=True)
    noise.run()
    extracted = figures(capsys)

    assert extracted["nf_dsb_db"] == pytest.approx(schematic["nf_dsb_db"], abs=1e-9)
    assert extracted["nf_front_db"] == pytest.approx(schematic["nf_front_db"], abs=1e-9)
    named = noise.groups()
    assert ".xs12.x0." in named["back"] and ".xs3.x9." in named["back"]
    assert ".xs15.x1." in named["front"] and ".xs1.x66." in named["front"]


def test_noise_fails_on_an_extracted_device_it_cannot_place(run_folder):
    noise_records(run_folder, extracted=True)
    (run_folder / "cells.spice").write_text(EXTRACTED_SLICE.replace("X9 ", "X8 "))
    with pytest.raises(MeasureError, match="matches no group"):
        noise.run()


def test_noise_poly_resistor_off(run_folder):
    noise_records(run_folder, poly_scale=0.5)
    with pytest.raises(MeasureError, match="poly resistor"):
        noise.run()


def test_noise_needs_frozen_phase_zero(run_folder):
    noise_records(run_folder, lo_levels=(0, 0, VDD, 0))
    with pytest.raises(MeasureError, match="not frozen"):
        noise.run()


# slice

def slice_record(folder, gconv=0.7e-3, q_sign=1.0, swap_i=False, rf_hz=None, zt=750.0):
    time = np.arange(0, 80e-9 + 1e-15, 20e-12)
    lo = slice_bench.LO_HZ
    offset = slice_bench.OFFSET_HZ
    rf_hz = lo + offset if rf_hz is None else rf_hz
    amplitude = 4.2e-3
    rx = amplitude * np.cos(2 * np.pi * rf_hz * time + 0.4)
    kickback = 0.2e-3 * np.cos(2 * np.pi * 3 * lo * time)

    # wanted sideband: q leads i by 90 degrees
    wanted = gconv * amplitude * np.exp(1j * (2 * np.pi * offset * time + 1.1))
    i_channel = wanted.real
    q_channel = q_sign * (1j * wanted).real
    chopping = 6e-6 * np.cos(2 * np.pi * lo * time) + 3e-6 * np.cos(2 * np.pi * 2 * lo * time + 0.3)
    i_p, i_n = 20e-9 + i_channel / 2 + chopping, 20e-9 - i_channel / 2 + chopping
    if swap_i:
        i_p, i_n = i_n, i_p
    output = (-slice_bench.SLICES * zt * np.exp(-0.3j) * wanted).real

    write_dat(folder / "slice.dat", {
        "time": time, "v(rx_p)": 0.9 + rx / 2 + kickback, "v(rx_n)": 0.9 - rx / 2 + kickback,
        "v(out_ip)": 0.9 + output / 2, "v(out_in)": 0.9 - output / 2,
        "i_ip": i_p, "i_in": i_n,
        "i_qp": 20e-9 + q_channel / 2 + chopping, "i_qn": 20e-9 - q_channel / 2 + chopping,
        "supply": 0.7e-3 + 0.1e-3 * np.cos(2 * np.pi * 2 * lo * time)})


def test_slice_known_transconductance(run_folder, capsys):
    slice_record(run_folder)
    slice_bench.run()
    printed = figures(capsys)

    assert printed["gconv_ms"] == pytest.approx(0.7, rel=0.01)
    assert printed["iq_ratio_db"] == pytest.approx(0.0, abs=0.05)
    assert printed["iq_phase_error_deg"] == pytest.approx(0.0, abs=0.1)
    assert printed["zt_ohm"] == pytest.approx(750.0, rel=0.01)
    assert printed["rx_gain_db"] == pytest.approx(20 * np.log10(15 * 0.7e-3 * 750), abs=0.05)
    assert printed["supply_ma"] == pytest.approx(0.7, rel=0.01)


@pytest.mark.parametrize("case", [
    {"q_sign": -1.0},
    {"swap_i": True},
    {"rf_hz": slice_bench.LO_HZ - slice_bench.OFFSET_HZ, "q_sign": -1.0},
], ids=["q_inverted", "i_swapped", "tone_below_lo"])
def test_slice_wrong_sign_or_sideband_fails(run_folder, case):
    slice_record(run_folder, **case)
    with pytest.raises(MeasureError):
        slice_bench.run()


def test_slice_missing_record(run_folder):
    with pytest.raises(WaveError, match="no such file"):
        slice_bench.run()


def test_slice_missing_vector(run_folder):
    slice_record(run_folder)
    path = run_folder / "slice.dat"
    path.write_text(path.read_text().replace("i_qn", "i_qx", 1))
    with pytest.raises(WaveError, match="no vector"):
        slice_bench.run()


def test_slice_garbled_record(run_folder):
    slice_record(run_folder)
    path = run_folder / "slice.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        slice_bench.run()
