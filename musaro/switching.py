import numpy as np

from musaro import lo
from musaro.lo import LoError


def conduction_level(gate, conductance, fraction=0.1):
    """Gate voltage at which a switch reaches fraction of its conductance at the top of the sweep.

    The sweep must rise monotonically in gate voltage, and the conductance must
    cross the threshold exactly once, from below.
    """
    gate = lo._signal("gate", gate)
    conductance = lo._signal("conductance", conductance, len(gate))
    if np.any(np.diff(gate) <= 0):
        raise LoError("gate: the sweep does not rise")
    if not 0 < fraction < 1:
        raise LoError(f"fraction must lie between 0 and 1, got {fraction!r}")
    full = conductance[-1]
    if not full > 0:
        raise LoError(f"the switch does not conduct at {gate[-1]:g} V ({full:g} S)")
    target = fraction * full
    above = conductance > target
    if above[0]:
        raise LoError(f"the switch already conducts {fraction:.0%} at {gate[0]:g} V")
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if len(index) != 1:
        raise LoError(f"the conductance crosses {fraction:.0%} {len(index)} times, once expected")
    first = index[0]
    g0, g1 = conductance[first], conductance[first + 1]
    v0, v1 = gate[first], gate[first + 1]
    return float(v0 + (v1 - v0) * (target - g0) / (g1 - g0))


def dead_time(t, phases, level, period, t_start, t_stop):
    """Longest handover in which lo(r) has fallen below level before lo(r+1) rises above it.

    Every fall of lo(r) inside whole periods of the window is paired with the
    next rise of lo(r+1), lo3 handing over to lo0. A handover where the next
    phase rises first (an overlap) counts as no dead time.
    """
    t = lo._time(t)
    phases = lo._phases(t, phases)
    start, stop = lo.whole_periods(t_start, t_stop, period)
    lo._window(t, start, stop)
    count = round((stop - start) / period)
    longest = 0.0
    for index in range(4):
        falls = lo.crossings(t, phases[index], level, -1)
        falls = falls[(falls >= start) & (falls < stop)]
        if len(falls) != count:
            raise LoError(f"lo{index} falls {len(falls)} times in {count} LO periods")
        following = (index + 1) % 4
        rises = lo.crossings(t, phases[following], level, 1)
        for fall in falls:
            nearby = rises[np.abs(rises - fall) < period / 4]
            if len(nearby) != 1:
                raise LoError(f"lo{following} rises {len(nearby)} times within a quarter "
                              f"period of lo{index} falling at {fall:g} s, once expected")
            longest = max(longest, nearby[0] - fall)
    return longest
