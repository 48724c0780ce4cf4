import os

import numpy as np

from musaro import measure
from musaro.posts.common import check_frozen, load, main, run_dir
from musaro.waves import WaveError, emit, read_wrdata

# substrings of the instance path, which for a top-level bench element is its bare name
GROUPS = {
    "source": ["rsp", "rsn"],
    "front": [".xlnta.", ".xlnta2.", ".xbias.", ".xcin", "rt2_"],
    "back": [".xmix.", ".xmix2.", ".xsel.", ".xtia_", ".xdec", ".xlo."],
    "bench": ["rclk", "rrst", "rmode", "rc8_", "rc4_", "rc2_", "rc1_", "xrn_", "xrv_"],
}
SLICES = 15
# a drawn slice's devices are renumbered by the extraction, so they are grouped by gate net:
# switches clocked by an lo phase or a select line belong to the back end
BACK_GATES = {"lo0", "lo1", "lo2", "lo3", "lo0_c", "lo1_c", "lo2_c", "lo3_c", "sel0", "sel1", "sel2", "sel3"}
POLY = ["bias", "rf", "rfb", "tail"]
# a kit resistor whose noise is off by more than this is not trusted in .noise
POLY_TOLERANCE = 0.1


def slice_devices(path):
    """Kit devices of the slice subcircuit in the run's cells, by name, with their nodes."""
    devices = {}
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == "slice"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            model = next((word for word in words[1:] if word.lower().startswith("sky130_fd_pr__")), None)
            if model is not None:
                devices[keyword] = [word.lower() for word in words[1:words.index(model)]]
    return devices


def groups():
    """Name groups, extended by the drawn slice's devices when the run simulated its extraction."""
    extended = {name: list(patterns) for name, patterns in GROUPS.items()}
    cells = run_dir() / "cells.spice"
    if not cells.exists():
        return extended
    for device, nodes in slice_devices(cells).items():
        mos = len(nodes) == 4
        side = "back" if mos and nodes[1] in BACK_GATES else "front"
        extended[side] += [f".xs{index}.{device}." for index in range(1, SLICES + 1)]
    return extended


def contributions(path, named_groups):
    data = read_wrdata(path)
    terms = {name: value[-1] for name, value in data.items() if name != "frequency"}
    if not any(name.startswith("onoise") for name in terms):
        raise WaveError(f"{path}: no per-device noise terms")
    return measure.classify_noise(terms, named_groups)


def magnitude(name, plus, minus):
    high, low = load(name, plus, minus)
    return float(np.abs(high[-1] - low[-1]))


def channel(name, inputs, outputs, named_groups):
    folder = run_dir()
    front_end = contributions(folder / f"noise_a_{name}.dat", named_groups)
    back_end = contributions(folder / f"noise_b_{name}.dat", named_groups)
    z_node = magnitude(f"noise_z_{name}_a", *inputs)
    z_t = magnitude(f"noise_z_{name}_b", *outputs)
    return front_end, back_end, z_node, z_t


def poly_check():
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    currents = load("noise_poly_r", *(f"i(vrv_{name})" for name in POLY))
    ratios = []
    for name, current in zip(POLY, currents):
        resistance = 1.0 / abs(float(current[-1]))
        (spectrum,) = load(f"noise_poly_{name}", "onoise_spectrum")
        ratio = measure.noise_power_check(float(spectrum[-1]), resistance, temp)
        if abs(ratio - 1) > POLY_TOLERANCE:
            raise measure.MeasureError(f"poly resistor {name}: noise is {ratio:.3f} of 4kTR")
        emit(f"poly_{name}_noise_ratio", ratio)
        ratios.append(ratio)
    emit("poly_noise_ratio_low", min(ratios))
    emit("poly_noise_ratio_high", max(ratios))


def run():
    check_frozen("noise_lo")
    poly_check()
    named_groups = groups()
    results = {
        "i": channel("i", ("v(i_p)", "v(i_n)"), ("v(out_ip)", "v(out_in)"), named_groups),
        "q": channel("q", ("v(q_p)", "v(q_n)"), ("v(out_qp)", "v(out_qn)"), named_groups),
    }
    # the frozen phase feeds one tia only; that is the channel whose source term is larger
    active = max(results, key=lambda name: results[name][0]["source"])
    front_end, back_end, z_node, z_t = results[active]
    figure = measure.nf_dsb_db(front_end["source"], front_end["front"], back_end["back"], z_node, z_t)

    emit("nf_dsb_db", figure)
    emit("nf_front_db", 10 * np.log10(1 + front_end["front"] / front_end["source"]))
    emit("z_node_ohm", z_node)
    emit("z_t_ohm", z_t)


if __name__ == "__main__":
    main(run)
