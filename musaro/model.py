from dataclasses import dataclass, field

import numpy as np

GROUPS = (8, 4, 2, 1)
# group of each slice position along the column
COLUMN = (8, 4, 8, 2, 8, 4, 8, 1, 8, 4, 8, 2, 8, 4, 8)
SLICES = len(COLUMN)
BOLTZMANN = 1.380649e-23
T_NOISE = 290.0
SOURCE_OHM = 50.0
# lo line on each pin (lo0 to lo3) of the first and of the second input's mixer
FIRST_LINES = (0, 1, 2, 3)
SECOND_LINES = (3, 0, 1, 2)
DUTY_ENDS_PCT = (48, 52)


class ModelError(ValueError):
    """A model parameter is missing or out of its physical range."""


@dataclass
class Parameters:
    """Block results at one corner, every one from a simulation at that corner.

    Currents and voltages are differential phasors. A window is the
    fundamental of one switch's conductance over an lo period, normalised to
    its on value; the maps give the share of a rail's or input's current that
    reaches each output.
    """

    gconv: complex              # i channel current over rx voltage, one slice, 50% clk2x
    slice_admittance: complex   # one slice's input current over rx voltage, a side
    couple_ohm: complex         # input coupling capacitor, a side, at the tone
    gm: complex                 # lnta current into vcm over rx voltage
    zout_ohm: complex           # lnta differential output impedance
    tia_freq_hz: np.ndarray
    tia_zt_ohm: np.ndarray      # tia output over the current into it, against frequency
    tia_zin_ohm: np.ndarray
    windows_50: np.ndarray      # four phases at 50% clk2x
    windows_48: np.ndarray      # four phases at 48% clk2x
    windows_52: np.ndarray      # four phases at 52% clk2x
    mixer_map: np.ndarray       # [lo pin, rail (p, n), output]
    select_map: np.ndarray      # [code, output, input]
    sigma_gain: float           # relative spread of slice gain
    sigma_phase_deg: float
    lnta_cubic: float           # a3/a1 of the lnta current against differential input, 1/V^2
    tia_cubic: float            # a3/a1 of the tia output against differential current, 1/A^2
    nf_dsb_db: float
    extra: dict = field(default_factory=dict)

    def check(self):
        if not abs(self.gconv) > 0:
            raise ModelError("slice conversion transconductance is zero")
        if not 0 <= self.sigma_gain < 0.5 or not 0 <= self.sigma_phase_deg < 30:
            raise ModelError(f"slice spread {self.sigma_gain:.3g}, {self.sigma_phase_deg:.3g} deg is not credible")
        for name in ("windows_50", "windows_48", "windows_52"):
            windows = np.asarray(getattr(self, name))
            if windows.shape != (4,) or not np.all(np.abs(windows) > 0):
                raise ModelError(f"{name} needs four non-zero phase windows")
        if np.asarray(self.mixer_map).shape != (4, 2, 4):
            raise ModelError("mixer map must be 4 phases by 2 rails by 4 outputs")
        if np.asarray(self.select_map).shape != (4, 4, 4):
            raise ModelError("select map must be 4 codes by 4 outputs by 4 inputs")
        if len(self.tia_freq_hz) < 2 or len(self.tia_freq_hz) != len(self.tia_zt_ohm):
            raise ModelError("tia response needs at least two frequencies")


def transimpedance(parameters, freq_hz):
    """Tia output over input current at a baseband frequency, interpolated on a log axis."""
    freqs = np.asarray(parameters.tia_freq_hz)
    if not freqs[0] <= freq_hz <= freqs[-1]:
        raise ModelError(f"{freq_hz:g} Hz lies outside the tia run ({freqs[0]:g} to {freqs[-1]:g} Hz)")
    zt = np.asarray(parameters.tia_zt_ohm)
    axis = np.log(freqs)
    magnitude = np.interp(np.log(freq_hz), axis, np.log(np.abs(zt)))
    phase = np.interp(np.log(freq_hz), axis, np.unwrap(np.angle(zt)))
    return np.exp(magnitude + 1j * phase)


def input_transfer(parameters):
    """rx over the receiver input node, and the input node over the source emf, a side."""
    load = 1 / (SLICES * parameters.slice_admittance)
    rx_over_input = load / (load + parameters.couple_ohm)
    receiver = parameters.couple_ohm + load
    input_over_emf = receiver / (receiver + SOURCE_OHM)
    return rx_over_input, input_over_emf


def pin_windows(windows, lines):
    """Window on each mixer pin, from the windows of the lo lines that drive the pins."""
    return np.asarray(windows)[list(lines)]


def end_windows(parameters, duty_pct):
    """Phase windows at one end of the clk2x duty range."""
    if duty_pct not in DUTY_ENDS_PCT:
        raise ModelError(f"no phase windows at {duty_pct}% clk2x")
    return getattr(parameters, f"windows_{duty_pct}")


def tia_inputs(parameters, code, windows):
    """Current into each tia input (i_p, q_p, i_n, q_n) per unit lnta current.

    The lnta's differential current leaves on the p rail and returns on the
    n rail. Each rail reaches a mixer output through the pin that conducts,
    weighted by that pin's window, and the phase select routes each mixer
    output to the tia inputs of the code.
    """
    rails = np.array([0.5, -0.5])
    mixer = np.einsum("r,krj,k->j", rails, parameters.mixer_map, np.conj(windows))
    return parameters.select_map[code] @ mixer


def slice_scale(parameters):
    """Lnta current per rx volt that makes one slice at code 0 and 50% give gconv."""
    inputs = tia_inputs(parameters, 0, parameters.windows_50)
    unit = inputs[0] - inputs[2]
    if abs(unit) == 0:
        raise ModelError("code 0 routes no current to the i channel")
    return parameters.gconv / unit


def draw_slices(parameters, rng):
    """One input's slice gains from the mismatch spread."""
    gain = 1 + parameters.sigma_gain * rng.standard_normal(SLICES)
    phase = np.radians(parameters.sigma_phase_deg) * rng.standard_normal(SLICES)
    return gain * np.exp(1j * phase)


def group_codes(codes):
    """Code of every slice position from the four group codes (c8, c4, c2, c1)."""
    if len(codes) != 4 or any(code not in (0, 1, 2, 3) for code in codes):
        raise ModelError(f"group codes must be four of 0 to 3, got {codes}")
    by_group = dict(zip(GROUPS, codes))
    return [by_group[group] for group in COLUMN]


def path_output(parameters, codes, slices=None, windows=None, freq_hz=20e6, rx=1.0,
                rx2=0.0, slices2=None, lines2=SECOND_LINES):
    """I and Q output phasors of one receiver for tones giving the rx phasors of both inputs.

    Each input has its own lnta and mixer in every slice, with its own slice
    gains, and both mixers feed the same phase select. The second mixer's
    pins take the lo lines in the order lines2.
    """
    windows = parameters.windows_50 if windows is None else windows
    positions = group_codes(codes)
    scale = slice_scale(parameters)
    total = np.zeros(4, dtype=complex)
    for amplitude, gains, lines in ((rx, slices, FIRST_LINES), (rx2, slices2, lines2)):
        if amplitude == 0:
            continue
        gains = np.ones(SLICES) if gains is None else gains
        pins = pin_windows(windows, lines)
        routes = [tia_inputs(parameters, code, pins) for code in range(4)]
        for code, gain in zip(positions, gains):
            total += scale * gain * amplitude * routes[code]
    zt = transimpedance(parameters, freq_hz)
    return zt * (total[0] - total[2]), zt * (total[1] - total[3])


def sideband_pair(i_out, q_out):
    """The components of I + jQ at plus and minus the tone's offset, from its I and Q phasors."""
    return (i_out + 1j * q_out) / 2, (np.conj(i_out) + 1j * np.conj(q_out)) / 2


def sidebands(i_out, q_out):
    """The wanted sideband, the larger of the two, and the image."""
    upper, lower = sideband_pair(i_out, q_out)
    return (upper, lower) if abs(upper) >= abs(lower) else (lower, upper)


def conversion_gain_db(parameters, freq_hz=20e6):
    """I output over the receiver input node, all slices in phase, 50% clk2x."""
    rx_over_input, _ = input_transfer(parameters)
    i_out, _ = path_output(parameters, (0, 0, 0, 0), freq_hz=freq_hz, rx=rx_over_input)
    return float(20 * np.log10(abs(i_out)))


def image_db(parameters, windows=None):
    """Image against wanted of I + jQ at code 0, with the 48% phases unless windows are given."""
    windows = parameters.windows_48 if windows is None else windows
    i_out, q_out = path_output(parameters, (0, 0, 0, 0), windows=windows)
    wanted, image = sidebands(i_out, q_out)
    # an exact quadrature leaves no image at all; report it 300 dB down
    return float(20 * np.log10(max(abs(image) / abs(wanted), 1e-15)))


def second_input(parameters, codes=(0, 0, 0, 0), windows=None, slices=None, slices2=None,
                 lines2=SECOND_LINES):
    """Gain ratio and phase in degrees of the second input against the first, equal tones on both.

    Both are read on the first input's wanted sideband, in the frame in
    which code 1 on every group turns the first input by +90 degrees.
    """
    first = sideband_pair(*path_output(parameters, codes, slices, windows))
    second = sideband_pair(*path_output(parameters, codes, windows=windows, rx=0.0,
                                        rx2=1.0, slices2=slices2, lines2=lines2))
    wanted = 0 if abs(first[0]) >= abs(first[1]) else 1
    ratio = second[wanted] / first[wanted]

    reference = sideband_pair(*path_output(parameters, (0, 0, 0, 0), windows=windows))[wanted]
    turned = sideband_pair(*path_output(parameters, (1, 1, 1, 1), windows=windows))[wanted]
    if np.angle(turned / reference) < 0:
        ratio = np.conj(ratio)
    return float(abs(ratio)), float(np.degrees(np.angle(ratio)))


def output_noise(parameters, freq_hz=20e6):
    """Noise density of the differential I output (V^2/Hz) from the double-sideband figure."""
    rx_over_input, input_over_emf = input_transfer(parameters)
    i_out, _ = path_output(parameters, (0, 0, 0, 0), freq_hz=freq_hz, rx=rx_over_input * input_over_emf)
    source = 4 * BOLTZMANN * T_NOISE * 2 * SOURCE_OHM
    return float(10 ** (parameters.nf_dsb_db / 10) * 2 * source * abs(i_out) ** 2)


def iip3_dbm(parameters):
    """In-band IIP3 from the lnta and tia cubic terms, as available power from the source.

    Third-order products of the two stages add with their signs; each stage's
    ratio of product to fundamental is 3/4 a3/a1 times its input amplitude squared.
    """
    rx_over_input, input_over_emf = input_transfer(parameters)
    current_per_rx = SLICES * abs(parameters.gconv)
    cubic = parameters.lnta_cubic + parameters.tia_cubic * current_per_rx ** 2
    if cubic == 0:
        raise ModelError("no cubic term in either stage")
    rx_amplitude = np.sqrt(4 / (3 * abs(cubic)))
    emf = rx_amplitude / abs(rx_over_input * input_over_emf)
    watts = emf ** 2 / (8 * 2 * SOURCE_OHM)
    return float(10 * np.log10(watts / 1e-3))


def compression(parameters, rx_amplitude):
    """Gain factor that the cubic terms leave on a single tone of that rx amplitude."""
    current = SLICES * abs(parameters.gconv) * rx_amplitude
    return 1 + 0.75 * (parameters.lnta_cubic * rx_amplitude ** 2 + parameters.tia_cubic * current ** 2)
