import itertools
from dataclasses import dataclass

import numpy as np

from musaro import model

GROUP_CODES = tuple(itertools.product(range(4), repeat=4))
MAIN_CODE = (0, 0, 0, 0)
MAIN_ATTENUATION_DB = 4
STEP_DB = 1
# the longest code is taken from those within this angle of the estimate
ANGLE_WINDOW_DEG = 6.0
# cancellation codes searched around the chosen one
NEIGHBOURS = 8
# main-path codes searched: those within this distance of |w| = 15, which rotate the wanted signal by about 4 degrees
MAIN_RADIUS = 1.5
DRAWS = 100
SEED = 20261220
# interferer at each path's input and the record each power is measured over
INTERFERER_DBM = -40.0
RECORD_S = 1e-6


def weight(codes):
    """The ideal complex weight of four group codes."""
    return sum(group * 1j ** code for group, code in zip(model.GROUPS, codes))


WEIGHTS = np.array([weight(codes) for codes in GROUP_CODES])


def quadrant_angle(powers):
    """Angle of conj(a) b from the powers |a + b j^q|^2 at q = 0, 1, 2, 3."""
    powers = np.asarray(powers, dtype=float)
    if powers.shape != (4,) or not np.all(np.isfinite(powers)) or np.any(powers < 0):
        raise ValueError(f"four non-negative quadrant powers are needed, got {powers}")
    return float(np.arctan2(powers[3] - powers[1], powers[0] - powers[2]))


def quadrant_magnitudes(powers):
    """|a| and |b| from the quadrant powers, taking b as the larger one.

    At the quadrant weights with the cancellation attenuator at 0 dB the
    cancellation path is the stronger, because the main path keeps 4 dB of
    attenuation in reserve.
    """
    powers = np.asarray(powers, dtype=float)
    total = powers.mean()
    product = np.hypot(powers[0] - powers[2], powers[1] - powers[3]) / 4
    spread = np.sqrt(max(total ** 2 - 4 * product ** 2, 0.0))
    larger = np.sqrt((total + spread) / 2)
    smaller = np.sqrt(max(total - spread, 0.0) / 2)
    return smaller, larger


def longest_code(angle):
    """Index of the longest code whose angle lies within the window of the target angle."""
    error = np.degrees(np.angle(WEIGHTS * np.exp(-1j * angle)))
    inside = np.flatnonzero(np.abs(error) <= ANGLE_WINDOW_DEG)
    if inside.size == 0:
        return int(np.argmin(np.abs(error)))
    return int(inside[np.argmax(np.abs(WEIGHTS[inside]))])


def neighbours(index, count=NEIGHBOURS):
    """The code itself and the count codes whose weights lie closest to it."""
    distance = np.abs(WEIGHTS - WEIGHTS[index])
    return [int(item) for item in np.argsort(distance, kind="stable")[:count + 1]]


MAIN_CODES = [index for index in np.flatnonzero(np.abs(WEIGHTS - weight(MAIN_CODE)) <= MAIN_RADIUS)]


def attenuation(magnitude_db):
    """Attenuator setting in whole steps, never below 0 dB."""
    return max(0, int(round(magnitude_db / STEP_DB)) * STEP_DB)


@dataclass
class Scene:
    """Two receivers of one draw and the interferer that reaches them."""

    parameters: model.Parameters
    main_slices: np.ndarray
    cancel_slices: np.ndarray
    phase: float                # interferer at the cancellation path relative to the main path
    level_db: float
    rx: float                   # rx amplitude of the interferer before the attenuators
    noise: float                # variance of each measured component
    rng: np.random.Generator    # measurement noise
    windows: np.ndarray = None  # phase windows of one clk2x end, 48% unless given

    def outputs(self, main_index, cancel_index, cancel_db, with_main=True, with_cancel=True):
        """Wanted and image sidebands of the interferer at the combined output."""
        parameters = self.parameters
        windows = parameters.windows_48 if self.windows is None else self.windows
        total = np.zeros(2, dtype=complex)
        paths = []
        if with_main:
            paths.append((GROUP_CODES[main_index], self.main_slices, 10 ** (-MAIN_ATTENUATION_DB / 20)))
        if with_cancel:
            level = 10 ** ((self.level_db - cancel_db) / 20) * np.exp(1j * self.phase)
            paths.append((GROUP_CODES[cancel_index], self.cancel_slices, level))
        for codes, slices, level in paths:
            rx = self.rx * level
            i_out, q_out = model.path_output(parameters, codes, slices, windows, rx=rx)
            squeeze = model.compression(parameters, abs(rx))
            total += squeeze * np.array(model.sideband_pair(i_out, q_out))
        return total

    def power(self, main_index, cancel_index, cancel_db, **paths):
        """The true interferer power at the combined output, image included."""
        return float(np.sum(np.abs(self.outputs(main_index, cancel_index, cancel_db, **paths)) ** 2))

    def measure(self, main_index, cancel_index, cancel_db):
        """Power as the calibration reads it, with the output noise of one record."""
        tones = self.outputs(main_index, cancel_index, cancel_db)
        noise = np.sqrt(self.noise / 2) * (self.rng.standard_normal(2) + 1j * self.rng.standard_normal(2))
        return float(np.sum(np.abs(tones + noise) ** 2))


def calibrate(scene, main_search=True):
    """Cancellation code and attenuation, and main code, as the calibration chooses them."""
    main = GROUP_CODES.index(MAIN_CODE)
    quadrants = [GROUP_CODES.index((q, q, q, q)) for q in range(4)]
    powers = [scene.measure(main, index, 0) for index in quadrants]

    angle = np.pi - quadrant_angle(powers)
    main_size, cancel_size = quadrant_magnitudes(powers)
    if main_size == 0:
        raise ValueError("the quadrant powers show no main path")
    cancel = longest_code(angle)
    wanted = abs(WEIGHTS[cancel]) / 15 * cancel_size / main_size
    steps = attenuation(20 * np.log10(wanted))

    mains = MAIN_CODES if main_search else [main]
    settings = [(m, c, s) for m in mains for c in neighbours(cancel)
                for s in (steps - STEP_DB, steps, steps + STEP_DB) if s >= 0]
    readings = [scene.measure(*setting) for setting in settings]
    return settings[int(np.argmin(readings))]


def noise_variance(parameters):
    """Variance of each measured sideband: two receivers' I and Q noise in one record's bin."""
    return 2 * 2 * model.output_noise(parameters) / RECORD_S


def interferer_rx(parameters):
    """Rx amplitude of the interferer, from its available power and the input network."""
    rx_over_input, input_over_emf = model.input_transfer(parameters)
    emf = np.sqrt(10 ** (INTERFERER_DBM / 10) * 1e-3 * 8 * 2 * model.SOURCE_OHM)
    return float(emf * abs(rx_over_input * input_over_emf))


def scene(parameters, rng, phase=None, rx=None, noise=None, windows=None, noise_rng=None):
    """One draw: both paths' slice mismatch, the interferer's relative phase and level.

    The second inputs stay idle in the vector-modulator mode, so only the
    first input's slices are drawn.
    """
    main_slices = model.draw_slices(parameters, rng)
    cancel_slices = model.draw_slices(parameters, rng)
    drawn_phase = rng.uniform(0, 2 * np.pi)
    level_db = rng.uniform(-STEP_DB / 2, STEP_DB / 2)
    return Scene(parameters, main_slices, cancel_slices,
                 drawn_phase if phase is None else phase, level_db,
                 interferer_rx(parameters) if rx is None else rx,
                 noise_variance(parameters) if noise is None else noise,
                 rng if noise_rng is None else noise_rng, windows)


def rejection_db(one, main_search=True):
    """Interferer at the combined output after calibration against the main path alone."""
    main, cancel, steps = calibrate(one, main_search)
    alone = one.power(main, cancel, steps, with_cancel=False)
    combined = one.power(main, cancel, steps)
    # ideal slices can cancel exactly; such a draw reads 200 dB
    return float(10 * np.log10(alone / max(combined, alone * 1e-20))), (main, cancel, steps)


def draws(parameters, count=DRAWS, seed=SEED, phase=None, main_search=True, windows=None):
    """Rejection of every draw at one clk2x end; phase fixes the interferer's relative phase when given.

    The draws and the measurement noise take separate streams of the seed.
    The number of readings differs between ends, and a shared stream would
    then hand each end different draws.
    """
    draw_seed, noise_seed = np.random.SeedSequence(seed).spawn(2)
    rng = np.random.default_rng(draw_seed)
    noise_rng = np.random.default_rng(noise_seed)
    rx = interferer_rx(parameters)
    noise = noise_variance(parameters)
    results = []
    for _ in range(count):
        one = scene(parameters, rng, phase, rx, noise, windows, noise_rng)
        value, _ = rejection_db(one, main_search)
        results.append(value)
    return np.array(results)


def duty_ends(parameters, count=DRAWS, seed=SEED):
    """Rejection draws at each end of the clk2x duty range, and the end with the lower 5th percentile."""
    rejections = {duty: draws(parameters, count, seed, windows=model.end_windows(parameters, duty))
                  for duty in model.DUTY_ENDS_PCT}
    worst = min(rejections, key=lambda duty: fifth_percentile(rejections[duty]))
    return rejections, worst


def fifth_percentile(values):
    return float(np.percentile(values, 5))
