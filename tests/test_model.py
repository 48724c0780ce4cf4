import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from musaro import blocks, calibration, model, model_bench
from musaro.waves import WaveError


def pulse_windows(widths, starts=None):
    """Fundamentals of four ideal conduction windows (fractions of a period)."""
    starts = [0.0, 0.25, 0.5, 0.75] if starts is None else starts
    t = (np.arange(40000) + 0.5) / 40000
    result = []
    for start, width in zip(starts, widths):
        inside = ((t - start) % 1.0) < width
        result.append(np.mean(inside * np.exp(-2j * np.pi * t)))
    return np.array(result)


def ideal_parameters(**changes):
    mixer = np.zeros((4, 2, 4))
    select = np.zeros((4, 4, 4))
    for phase in range(4):
        mixer[phase, 0, phase] = 1
        mixer[phase, 1, (phase + 2) % 4] = 1
    for code in range(4):
        for source in range(4):
            select[code, (source + code) % 4, source] = 1
    freqs = np.array([1e6, 1e7, 1e8, 1e9])
    parameters = model.Parameters(
        gconv=0.5e-3 + 0j,
        slice_admittance=1 / (15 * 50.0) + 0j,
        couple_ohm=-8j,
        gm=2e-3 + 0j,
        zout_ohm=800 + 0j,
        tia_freq_hz=freqs,
        tia_zt_ohm=np.full(4, -800 + 0j),
        tia_zin_ohm=np.full(4, 30 + 0j),
        windows_50=pulse_windows([0.25] * 4),
        windows_48=pulse_windows([0.25] * 4),
        windows_52=pulse_windows([0.25] * 4),
        mixer_map=mixer,
        select_map=select,
        sigma_gain=0.0,
        sigma_phase_deg=0.0,
        lnta_cubic=-1.0,
        tia_cubic=-1e4,
        nf_dsb_db=10.0,
    )
    return replace(parameters, **changes)


# arctangent estimate

@pytest.mark.parametrize("angle_deg", [30, 120, 210, 300, -45, 180])
def test_quadrant_angle_in_every_quadrant(angle_deg):
    a = 1.3 * np.exp(0.4j)
    b = 2.1 * np.exp(0.4j + 1j * math.radians(angle_deg))
    powers = [abs(a + b * 1j ** q) ** 2 for q in range(4)]
    estimate = math.degrees(calibration.quadrant_angle(powers))
    assert (estimate - angle_deg + 180) % 360 - 180 == pytest.approx(0, abs=1e-9)


def test_quadrant_magnitudes_take_the_larger_as_cancellation():
    a, b = 0.7, 1.9 * np.exp(2.0j)
    powers = [abs(a + b * 1j ** q) ** 2 for q in range(4)]
    smaller, larger = calibration.quadrant_magnitudes(powers)
    assert smaller == pytest.approx(0.7, rel=1e-9)
    assert larger == pytest.approx(1.9, rel=1e-9)


def test_quadrant_angle_rejects_garbled_powers():
    with pytest.raises(ValueError):
        calibration.quadrant_angle([1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        calibration.quadrant_angle([1.0, float("nan"), 3.0, 4.0])


# code table

def test_weights_span_the_diamond():
    assert len(calibration.WEIGHTS) == 256
    assert calibration.weight((0, 0, 0, 0)) == 15
    assert calibration.weight((1, 1, 1, 1)) == 15j
    assert calibration.weight((0, 1, 0, 1)) == 10 + 5j
    longest = calibration.longest_code(math.radians(45))
    assert abs(calibration.WEIGHTS[longest]) == pytest.approx(math.hypot(8, 7))
    assert calibration.attenuation(-2.0) == 0


# model equations

def test_ideal_windows_are_a_quarter_apart():
    windows = pulse_windows([0.25] * 4)
    assert np.abs(windows) == pytest.approx(np.full(4, math.sin(math.pi / 4) / math.pi), rel=1e-4)
    steps = np.degrees(np.angle(windows[1:] / windows[:-1]))
    assert steps == pytest.approx(np.full(3, -90.0), abs=0.01)


def test_conversion_gain_follows_the_chain():
    parameters = ideal_parameters()
    rx_over_input, _ = model.input_transfer(parameters)
    expected = 20 * math.log10(15 * 0.5e-3 * 800 * abs(rx_over_input))
    assert model.conversion_gain_db(parameters) == pytest.approx(expected, abs=1e-9)
    assert model.conversion_gain_db(replace(parameters, gconv=1e-3 + 0j)) == pytest.approx(expected + 6.0206, abs=1e-3)


def test_image_from_unequal_phase_widths():
    assert model.image_db(ideal_parameters()) < -100
    # i phases 24%, q phases 26%: gain error of sin(0.24 pi)/sin(0.26 pi)
    skewed = ideal_parameters(windows_48=pulse_windows([0.24, 0.26, 0.24, 0.26], [0, 0.24, 0.5, 0.74]))
    ratio = math.sin(0.24 * math.pi) / math.sin(0.26 * math.pi)
    expected = 20 * math.log10(abs((1 - ratio) / (1 + ratio)))
    assert model.image_db(skewed) == pytest.approx(expected, abs=0.3)


def test_image_at_each_duty_end():
    skewed = pulse_windows([0.24, 0.26, 0.24, 0.26], [0, 0.24, 0.5, 0.74])
    parameters = ideal_parameters(windows_52=skewed)
    ratio = math.sin(0.24 * math.pi) / math.sin(0.26 * math.pi)
    expected = 20 * math.log10(abs((1 - ratio) / (1 + ratio)))
    assert model.image_db(parameters, model.end_windows(parameters, 52)) == pytest.approx(expected, abs=0.3)
    assert model.image_db(parameters, model.end_windows(parameters, 48)) < -100
    with pytest.raises(model.ModelError):
        model.end_windows(parameters, 50)


def test_rotation_by_code():
    parameters = ideal_parameters()
    reference, _ = model.sidebands(*model.path_output(parameters, (0, 0, 0, 0)))
    turns = []
    for code in range(4):
        wanted, _ = model.sidebands(*model.path_output(parameters, (code,) * 4))
        assert abs(wanted) == pytest.approx(abs(reference), rel=1e-9)
        turns.append(np.degrees(np.angle(wanted / reference)))
    assert abs(turns[1]) == pytest.approx(90, abs=1e-6)
    for code in range(4):
        assert (turns[code] - code * turns[1]) % 360 == pytest.approx(0, abs=1e-6)
    i_eight, _ = model.path_output(parameters, (0, 2, 2, 2))
    i_all, _ = model.path_output(parameters, (0, 0, 0, 0))
    assert abs(i_eight) / abs(i_all) == pytest.approx(1 / 15, rel=1e-9)


# second input

def test_second_input_is_a_quarter_turn_ahead():
    parameters = ideal_parameters()
    ratio, phase = model.second_input(parameters)
    assert ratio == pytest.approx(1.0, abs=1e-9)
    assert phase == pytest.approx(90.0, abs=1e-9)

    # lo1, lo2, lo3, lo0 on the second mixer would land it a quarter turn behind
    swapped_ratio, swapped = model.second_input(parameters, lines2=(1, 2, 3, 0))
    assert swapped_ratio == pytest.approx(1.0, abs=1e-9)
    assert swapped == pytest.approx(-90.0, abs=1e-9)
    assert (phase - swapped) % 360 == pytest.approx(180.0, abs=1e-9)


@pytest.mark.parametrize("codes", [(1, 1, 1, 1), (2, 2, 2, 2), (3, 0, 1, 2), (0, 3, 3, 1)])
def test_second_input_keeps_its_turn_at_every_code(codes):
    ratio, phase = model.second_input(ideal_parameters(), codes)
    assert ratio == pytest.approx(1.0, abs=1e-9)
    assert phase == pytest.approx(90.0, abs=1e-9)


def test_both_inputs_add_as_one_plus_j():
    parameters = ideal_parameters()
    first, _ = model.sidebands(*model.path_output(parameters, (0, 0, 0, 0)))
    both, image = model.sidebands(*model.path_output(parameters, (0, 0, 0, 0), rx=1.0, rx2=1.0))
    assert both / first == pytest.approx(1 + 1j, abs=1e-9)
    assert abs(image) < 1e-9 * abs(both)
    doubled, _ = model.sidebands(*model.path_output(parameters, (0, 0, 0, 0), rx2=2.0))
    assert doubled / first == pytest.approx(1 + 2j, abs=1e-9)


@pytest.mark.parametrize("lines, turn_deg", [((0, 1, 2, 3), 0.0), ((3, 0, 1, 2), 90.0),
                                             ((2, 3, 0, 1), 180.0), ((1, 2, 3, 0), -90.0)])
def test_second_input_turn_follows_its_pin_windows(lines, turn_deg):
    ratio, phase = model.second_input(ideal_parameters(), lines2=lines)
    assert ratio == pytest.approx(1.0, abs=1e-9)
    assert (phase - turn_deg + 180) % 360 - 180 == pytest.approx(0.0, abs=1e-9)


def test_second_input_at_code_0_is_the_first_at_code_1():
    # each pin takes the line that code 1 routes to the same tia input, so unequal widths and a
    # late phase change both alike
    skewed = pulse_windows([0.24, 0.26, 0.23, 0.26], [0, 0.24, 0.5, 0.76])
    parameters = ideal_parameters(windows_50=skewed)
    first = model.path_output(parameters, (1, 1, 1, 1), windows=skewed)
    second = model.path_output(parameters, (0, 0, 0, 0), windows=skewed, rx=0.0, rx2=1.0)
    assert second == pytest.approx(first, abs=1e-12)
    swapped = model.path_output(parameters, (0, 0, 0, 0), windows=skewed, rx=0.0, rx2=1.0, lines2=(1, 2, 3, 0))
    assert swapped == pytest.approx(model.path_output(parameters, (3, 3, 3, 3), windows=skewed), abs=1e-12)


def test_second_input_with_slices_of_its_own():
    parameters = ideal_parameters()
    second = np.full(15, 1.1 * np.exp(1j * math.radians(2.0)))
    ratio, phase = model.second_input(parameters, slices=np.ones(15), slices2=second)
    assert ratio == pytest.approx(1.1, abs=1e-9)
    # the weights' sideband is the conjugate one, so a lead at rf reads as a lag there
    assert phase == pytest.approx(88.0, abs=1e-9)


def test_second_input_in_the_netlist():
    # the model's pin order against the slice's mixer instances
    text = (blocks.ROOT / "spice" / "slice.spice").read_text()
    instances = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("xmix")}
    first = [int(name[2]) for name in instances["xmix"][3:7]]
    second = [int(name[2]) for name in instances["xmix2"][3:7]]
    assert instances["xmix2"][3:7] == ["lo3_c", "lo0_c", "lo1_c", "lo2_c"]
    assert tuple(first) == model.FIRST_LINES
    assert tuple(second) == model.SECOND_LINES


def test_second_input_spread_over_draws():
    gains, phases = model_bench.second_input_spread(ideal_parameters(), count=5)
    assert gains == pytest.approx(np.zeros(5), abs=1e-9)
    assert phases == pytest.approx(np.full(5, 90.0), abs=1e-9)
    gains, phases = model_bench.second_input_spread(ideal_parameters(sigma_gain=0.02, sigma_phase_deg=0.5), count=40)
    assert 0 < np.std(phases) < 1.0
    assert np.mean(phases) == pytest.approx(90.0, abs=0.3)


def test_iip3_from_a_known_cubic():
    parameters = ideal_parameters(lnta_cubic=-4.0 / 3, tia_cubic=0.0)
    rx_over_input, input_over_emf = model.input_transfer(parameters)
    emf = 1.0 / abs(rx_over_input * input_over_emf)
    expected = 10 * math.log10(emf ** 2 / (8 * 100) / 1e-3)
    assert model.iip3_dbm(parameters) == pytest.approx(expected, abs=1e-9)
    quarter = ideal_parameters(lnta_cubic=-16.0 / 3, tia_cubic=0.0)
    assert model.iip3_dbm(quarter) == pytest.approx(expected - 6.0206, abs=1e-3)


def test_cubic_ratio_of_a_polynomial():
    x = np.linspace(-0.2, 0.2, 101)
    y = -3e-3 * x + 2e-3 * x ** 3 + 0.01 * x ** 2
    assert model_bench.cubic_ratio(x, y, "test") == pytest.approx(-2 / 3, rel=1e-6)


def test_parameters_check_catches_a_garbled_map():
    with pytest.raises(model.ModelError):
        ideal_parameters(mixer_map=np.zeros((4, 4))).check()
    with pytest.raises(model.ModelError):
        ideal_parameters(sigma_gain=2.0).check()
    with pytest.raises(model.ModelError, match="windows_52"):
        ideal_parameters(windows_52=np.zeros(4)).check()
    with pytest.raises(model.ModelError):
        model.group_codes((0, 4, 0, 0))


# calibration cases

def fixed_scene(parameters, phase, level_db=0.0, seed=1):
    rng = np.random.default_rng(seed)
    return calibration.Scene(parameters, np.ones(15), np.ones(15), phase, level_db,
                             calibration.interferer_rx(parameters), calibration.noise_variance(parameters), rng)


def test_interferer_needing_45_degrees_is_cancelled():
    parameters = ideal_parameters()
    # the cancellation path must add 180 + 45 degrees to its input's phase to meet the main path
    scene = fixed_scene(parameters, math.radians(180 - 45))
    value, (main, cancel, steps) = calibration.rejection_db(scene)
    assert steps >= 0
    assert value >= 20


def test_phase_sweep_with_ideal_slices_stays_above_20_db():
    parameters = ideal_parameters()
    values = [calibration.rejection_db(fixed_scene(parameters, math.radians(angle)))[0]
              for angle in range(0, 360, 15)]
    assert min(values) >= 20


def test_quantisation_alone_leaves_23_db():
    values = calibration.draws(ideal_parameters(), count=100, seed=5)
    assert calibration.fifth_percentile(values) >= 23


def test_a_model_that_forgets_the_phase_reads_better():
    # phases of 23.5% and 26.5% leave an image 22 dB down, which cancels only when both paths see
    # the interferer in phase
    parameters = ideal_parameters(sigma_gain=0.03, sigma_phase_deg=0.8,
                                  windows_48=pulse_windows([0.235, 0.265, 0.235, 0.265],
                                                           [0, 0.235, 0.5, 0.735]))
    drawn = calibration.draws(parameters, count=40, seed=3)
    held = calibration.draws(parameters, count=40, seed=3, phase=0.0)
    assert calibration.fifth_percentile(held) > calibration.fifth_percentile(drawn) + 1


def test_draws_repeat_with_the_seed():
    parameters = ideal_parameters(sigma_gain=0.03, sigma_phase_deg=0.8)
    first = calibration.draws(parameters, count=5, seed=9)
    second = calibration.draws(parameters, count=5, seed=9)
    assert np.array_equal(first, second)


def test_worse_duty_end_sets_the_rejection():
    skewed = pulse_windows([0.235, 0.265, 0.235, 0.265], [0, 0.235, 0.5, 0.735])
    ideal = pulse_windows([0.25] * 4)
    parameters = ideal_parameters(sigma_gain=0.03, sigma_phase_deg=0.8, windows_48=ideal, windows_52=skewed)
    rejections, worst = calibration.duty_ends(parameters, count=20, seed=3)
    assert worst == 52
    assert np.array_equal(rejections[48], calibration.draws(parameters, count=20, seed=3, windows=ideal))
    assert np.array_equal(rejections[52], calibration.draws(parameters, count=20, seed=3, windows=skewed))
    assert calibration.fifth_percentile(rejections[52]) < calibration.fifth_percentile(rejections[48])

    flipped = replace(parameters, windows_48=skewed, windows_52=ideal)
    flipped_rejections, flipped_worst = calibration.duty_ends(flipped, count=20, seed=3)
    assert flipped_worst == 48
    assert np.array_equal(flipped_rejections[48], rejections[52])
    assert np.array_equal(flipped_rejections[52], rejections[48])


def test_equal_ends_see_the_same_draws():
    parameters = ideal_parameters(sigma_gain=0.03, sigma_phase_deg=0.8)
    rejections, _ = calibration.duty_ends(parameters, count=10, seed=4)
    assert np.array_equal(rejections[48], rejections[52])


# block results

def test_corner_needs_the_signoff_environment():
    with pytest.raises(blocks.BlockError, match="SIGNOFF_HEADER"):
        blocks.Corner({})


def test_missing_block_result_fails(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        model_bench.mismatch_results(tmp_path)


def test_garbled_block_result_fails(tmp_path):
    (tmp_path / "mismatch.dat").write_text("frequency rx slice1\n6.2e8 x 1\n")
    with pytest.raises(WaveError, match="unreadable"):
        model_bench.mismatch_results(tmp_path)


def test_a_mixer_phase_that_connects_nothing_fails(tmp_path):
    header = "vdd v(vcm) i(bmb0) i(bmb1) i(bmb2) i(bmb3)\n"
    for phase in range(4):
        for rail in "pn":
            currents = [0.0] * 4 if (phase, rail) == (2, "n") else [1e-5, 0, 0, 0]
            (tmp_path / f"mixer_{phase}{rail}.dat").write_text(
                header + "1.8 0.9 " + " ".join(str(item) for item in currents) + "\n")
    with pytest.raises(blocks.BlockError, match="phase 2 connects the n rail to no output"):
        model_bench.switch_results(tmp_path)


def test_record_keeps_the_worse_end_as_the_draws(tmp_path):
    rejections = {48: np.full(100, 27.0), 52: np.full(100, 24.0)}
    model_bench.record(tmp_path, ideal_parameters(), rejections, 52)
    assert np.loadtxt(tmp_path / "rejection_draws.csv", skiprows=1) == pytest.approx(rejections[52])
    assert np.loadtxt(tmp_path / "rejection_draws_48.csv", skiprows=1) == pytest.approx(rejections[48])
    assert (tmp_path / "rejection_draws.csv").read_text().splitlines()[0] == "rejection_db"


def scratch_corner(folder):
    """A typical corner whose header and cell netlist are empty files in folder."""
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return blocks.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                          "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})


def test_deck_takes_the_corner_includes(tmp_path):
    corner = scratch_corner(tmp_path)
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include build/netlist/tia.spice\n.include $ROOT/spice/musaro.spice\n"
                    ".param rload=400\nr1 a 0 {rload}\n")
    text = blocks.deck_text(deck, corner, {"rload": "512", "extra": "1"})
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1] == f".include {corner.header}"
    assert lines[2] == f".include {corner.netlist}"
    assert "build/netlist" not in text
    assert f".include {blocks.ROOT}/spice/musaro.spice" in lines
    assert ".param rload=512" in lines and ".param extra=1" in lines
    assert ".param rload=400" not in lines
