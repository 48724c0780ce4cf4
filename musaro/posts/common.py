import os
import sys
from pathlib import Path

from musaro.measure import MeasureError
from musaro.waves import WaveError, read_wrdata, vector


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply_volts():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise WaveError("SIGNOFF_VDD is not set to a number") from None


def load(name, *names):
    """Read NAME.dat from the run folder and return the named vectors in order."""
    path = run_dir() / f"{name}.dat"
    vectors = read_wrdata(path)
    return [vector(vectors, item, path) for item in names]


def check_frozen(name):
    """Fail unless the operating point holds lo0 high and the other phases low."""
    levels = [float(level[-1]) for level in load(name, *(f"v(xdut.lo{k})" for k in range(4)))]
    vdd = supply_volts()
    if levels[0] < 0.9 * vdd or max(levels[1:]) > 0.1 * vdd:
        volts = ", ".join(f"{level:.3f}" for level in levels)
        raise MeasureError(f"switches are not frozen in phase 0 (lo0 to lo3 at {volts} V)")


def main(measure):
    """Run one post script, turning a failed measurement into a non-zero exit."""
    try:
        measure()
    except (WaveError, MeasureError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
