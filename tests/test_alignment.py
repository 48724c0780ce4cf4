import numpy as np
import pytest

from musaro import lo
from musaro.posts import lo_alignment

CLOCK = 1 / 1.2e9
EDGE = 2.0e-9
DELAY = 1.4e-9


def bisection(decision, early=-200e-12, late=100e-12, halvings=8, lag=0.0):
    """Rows as the deck writes them, for a flop that takes releases before decision."""
    rows = []
    for step in range(halvings + 2):
        offset = early if step == 0 else late if step == 1 else (early + late) / 2
        released = EDGE + offset + lag
        start = EDGE + DELAY + (CLOCK if offset + lag > decision else 0)
        rows.append([step, offset, released, EDGE, start])
        if step > 1:
            if offset + lag > decision:
                late = offset
            else:
                early = offset
    return np.array(rows)


@pytest.mark.parametrize("decision", [-48e-12, -11e-12, 3e-12])
def test_decision_point_is_found(decision):
    point, bracket = lo_alignment.decision_point(bisection(decision), CLOCK)
    assert bracket == pytest.approx(300e-12 / 256, rel=1e-6)
    assert point == pytest.approx(decision, abs=bracket / 2)


def test_decision_point_is_measured_at_the_pins():
    # the release reaches the pin 5 ps after the commanded time
    point, _ = lo_alignment.decision_point(bisection(-30e-12, lag=5e-12), CLOCK)
    assert point == pytest.approx(-30e-12, abs=0.6e-12)


def test_margins_name_each_window_edge(capsys):
    lo_alignment.decision(bisection(-40e-12), CLOCK)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["decision_ps"]) == pytest.approx(-40, abs=0.6)
    assert float(figures["decision_margin_early_ps"]) == pytest.approx(30, abs=0.6)
    assert float(figures["decision_margin_late_ps"]) == pytest.approx(50, abs=0.6)


def test_ends_must_straddle_one_clock_edge():
    rows = bisection(-30e-12)
    rows[1, 4] = rows[0, 4]
    with pytest.raises(lo.LoError, match="apart"):
        lo_alignment.decision_point(rows, CLOCK)
    rows[1, 4] = rows[0, 4] + 2 * CLOCK
    with pytest.raises(lo.LoError, match="apart"):
        lo_alignment.decision_point(rows, CLOCK)


def test_out_of_order_decisions_fail():
    rows = bisection(-30e-12)
    late = np.nonzero(rows[2:, 4] > rows[0, 4] + CLOCK / 2)[0][0] + 2
    rows[late, 4] = rows[0, 4]
    rows[late, 2] = rows[1, 2]
    with pytest.raises(lo.LoError, match="earlier"):
        lo_alignment.decision_point(rows, CLOCK)


def test_a_failed_measure_or_short_search_fails():
    rows = bisection(-30e-12)
    rows[4, 4] = np.nan
    with pytest.raises(lo.LoError, match="failed measure"):
        lo_alignment.decision_point(rows, CLOCK)
    with pytest.raises(lo.LoError, match="both ends"):
        lo_alignment.decision_point(bisection(-30e-12)[:2], CLOCK)
    with pytest.raises(lo.LoError, match="bracketed"):
        lo_alignment.decision(bisection(-30e-12, halvings=4), CLOCK)


def test_decision_file_is_checked(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(lo_alignment.WaveError, match="cannot read"):
        lo_alignment.load_decision()
    path = tmp_path / "lo_alignment_decision.txt"
    path.write_text("step released\n0 1e-9\n")
    with pytest.raises(lo_alignment.WaveError, match="header"):
        lo_alignment.load_decision()
    header = " ".join(lo_alignment.DECISION_COLUMNS)
    path.write_text(f"{header}\n0 -2e-10 1.8e-9 2e-9 3.4e-9\n1 1e-10 2.1e-9 2e-9\n")
    with pytest.raises(lo_alignment.WaveError):
        lo_alignment.load_decision()
    path.write_text(f"{header}\n0 -2e-10 1.8e-9 2e-9 oops\n")
    with pytest.raises(lo_alignment.WaveError):
        lo_alignment.load_decision()
    rows = bisection(-30e-12)
    path.write_text(header + "\n" + "\n".join(" ".join(f"{v:g}" for v in row) for row in rows) + "\n")
    assert lo_alignment.load_decision() == pytest.approx(rows)
