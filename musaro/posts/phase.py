import numpy as np

from musaro import measure
from musaro.posts.common import load, main
from musaro.waves import emit

STATE_ENDS_S = 60e-9 + 30e-9 * np.arange(8)
AVERAGE_S = 10e-9

# group codes (8, 4, 2, 1) of the eight states, in the order the deck steps them
STATES = [(0, 0, 0, 0), (1, 1, 1, 1), (2, 2, 2, 2), (3, 3, 3, 3),
          (0, 1, 1, 1), (1, 2, 2, 2), (2, 3, 3, 3), (3, 0, 0, 0)]


def weight(codes):
    return sum(size * 1j ** code for size, code in zip((8, 4, 2, 1), codes))


def window_mean(time, signal, start, stop):
    """Mean over exactly start to stop, so that whole lo periods cancel their ripple."""
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 2 or start < time[0] or stop > time[-1]:
        raise measure.MeasureError(f"too few samples between {start} and {stop} s")
    edges = np.interp([start, stop], time, signal)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[edges[0]], signal[inside], [edges[1]]])
    return np.trapezoid(values, points) / (stop - start)


def run():
    time, ip, in_, qp, qn = load("phase", "time", "v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)")
    if time[-1] < STATE_ENDS_S[-1] - 1e-12:
        raise measure.MeasureError(f"record ends at {time[-1]} s, before the last state")

    states = np.array([window_mean(time, ip - in_, end - AVERAGE_S, end)
                       + 1j * window_mean(time, qp - qn, end - AVERAGE_S, end)
                       for end in STATE_ENDS_S])
    ideal = np.array([weight(codes) for codes in STATES])
    error, offset = measure.phase_error_deg(states, ideal)

    emit("phase_error_deg", error)
    emit("offset_mv", abs(offset) * 1e3)
    emit("state_min_mv", np.min(np.abs(states - offset)) * 1e3)


if __name__ == "__main__":
    main(run)
