"""measure.py (architecture section 8): the energy split, NED, NSD, rms and rms_dd against a
hand-made current whose figures are known in closed form; crossings just inside and just past
50 %; the worst and the spread with the extreme first and last; missing, truncated and garbled
waveforms fail; a flat current has rms 0, identical cycles rms_dd 0."""

import math

import pytest

from epsilon_rail.characterisation import measure

VDD, HALF = 1.8, 2e-9


def stepped(levels, per_half=200):
    """A current held at each level for a half cycle: levels [(pre, eval), ...] per cycle. Each
    jump takes 1e-15 s, so a trapezoid over it is exact to 1 part in 1e6 of a half."""
    times, cur = [], []
    dt = HALF / per_half
    t = 0.0
    for pre, ev in levels:
        for level in (pre, ev):
            times += [t + 1e-15] + [t + dt * j for j in range(1, per_half + 1)]
            cur += [level] * (per_half + 1)
            t += HALF
    times[0] = 0.0
    return times, cur


LEVELS = [(10e-6, 30e-6), (20e-6, 20e-6), (5e-6, 45e-6), (15e-6, 25e-6)]


def starts(n):
    return [k * 2 * HALF for k in range(n)]


def test_energy_split_matches_closed_form():
    times, cur = stepped(LEVELS)
    e = measure.energies(times, cur, VDD, starts(len(LEVELS)), HALF)
    for (pre, ev), (a, b) in zip(e, LEVELS):
        assert pre == pytest.approx(VDD * a * HALF, rel=1e-5)
        assert ev == pytest.approx(VDD * b * HALF, rel=1e-5)


def test_ned_nsd_rms_match_closed_form():
    times, cur = stepped(LEVELS)
    tot = [VDD * HALF * (a + b) for a, b in LEVELS]
    e = [a + b for a, b in measure.energies(times, cur, VDD, starts(len(LEVELS)), HALF)]
    assert measure.ned(e) == pytest.approx((max(tot) - min(tot)) / max(tot), rel=1e-4)
    mu = sum(tot) / len(tot)
    assert measure.nsd(e) == pytest.approx(
        math.sqrt(sum((x - mu) ** 2 for x in tot) / len(tot)) / mu, rel=1e-4)
    # each cycle is a square wave: its deviation from its mean is +-(a - b) / 2
    want = math.sqrt(sum(((a - b) / 2) ** 2 for a, b in LEVELS) / len(LEVELS))
    assert measure.rms(times, cur, starts(len(LEVELS)), 2 * HALF) == pytest.approx(want, rel=1e-3)
    a_bar = sum(a for a, _ in LEVELS) / len(LEVELS)
    b_bar = sum(b for _, b in LEVELS) / len(LEVELS)
    dd = math.sqrt(sum((a - a_bar) ** 2 + (b - b_bar) ** 2 for a, b in LEVELS) / (2 * len(LEVELS)))
    assert measure.rms_dd(times, cur, starts(len(LEVELS)), 2 * HALF, 400) == pytest.approx(dd, rel=1e-3)


def test_flat_current_has_no_rms_and_identical_cycles_no_data_dependent_rms():
    times, cur = stepped([(7e-6, 7e-6)] * 3)
    assert measure.rms(times, cur, starts(3), 2 * HALF) == pytest.approx(0, abs=1e-12)
    times, cur = stepped([(3e-6, 9e-6)] * 3)
    assert measure.rms(times, cur, starts(3), 2 * HALF) == pytest.approx(3e-6, rel=1e-3)
    assert measure.rms_dd(times, cur, starts(3), 2 * HALF, 400) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("values", [[5.0, 1.0, 2.0, 3.0], [1.0, 2.0, 3.0, 5.0],
                                    [1.0, 5.0, 3.0, 2.0], [5.0, 2.0, 3.0, 1.0]])
def test_spread_whatever_the_order_of_the_extremes(values):
    assert measure.ned(values) == pytest.approx(0.8)
    mu = 11 / 4
    assert measure.nsd(values) == pytest.approx(
        math.sqrt(sum((v - mu) ** 2 for v in values) / 4) / mu)


def test_worst_in_both_orders_and_ties_go_first():
    assert measure.worst([(2.0, "b"), (1.0, "a")]) == (2.0, "b")
    assert measure.worst([(1.0, "a"), (2.0, "b")]) == (2.0, "b")
    assert measure.worst([(2.0, "x"), (2.0, "y")]) == (2.0, "x")
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def test_no_energy_has_no_spread():
    for f in (measure.ned, measure.nsd):
        with pytest.raises(measure.MeasureError):
            f([])
        with pytest.raises(measure.MeasureError):
            f([0.0, 0.0])


@pytest.mark.parametrize("peak, crosses", [(0.501, True), (0.499, False)])
def test_a_crossing_just_past_50_percent_counts_and_just_inside_does_not(peak, crosses):
    times = [0.0, 1e-10, 2e-10, 3e-10, 4e-10, 5e-10]
    a = [0.0, VDD, VDD, VDD, VDD, VDD]                   # the input rises at 50 ps
    y = [0.0, 0.0, 0.0, peak * VDD, peak * VDD, peak * VDD]
    d = measure.delays(times, {"A": a, "Y": y}, ["A"], ["Y"], [(0.0, 5e-10, "side")], VDD)
    assert bool(d) == crosses
    if crosses:
        t_y = 2e-10 + (0.5 / peak) * 1e-10
        assert d[0][0] == pytest.approx(t_y - 0.5e-10) and d[0][1] == "A rise -> Y rise (side)"


def test_an_output_edge_takes_the_last_input_edge_before_it():
    times = [i * 1e-10 for i in range(8)]
    a = [0, VDD, VDD, VDD, VDD, VDD, VDD, VDD]            # A rises near 50 ps
    b = [0, 0, 0, VDD, VDD, VDD, VDD, VDD]                 # B rises near 250 ps
    y = [VDD, VDD, VDD, VDD, VDD, 0, 0, 0]                  # Y falls near 450 ps
    (d, arc), = measure.delays(times, {"A": a, "B": b, "Y": y}, ["A", "B"], ["Y"],
                               [(0.0, 8e-10, "D=1")], VDD)
    assert d == pytest.approx(2e-10) and arc == "B rise -> Y fall (D=1)"


# -- failures -------------------------------------------------------------------------------------
def write(tmp_path, text):
    p = tmp_path / "w.txt"
    p.write_text(text)
    return p


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="no waveforms"):
        measure.read(tmp_path / "absent.txt", ["a"])


@pytest.mark.parametrize("text, says", [
    ("0 1 0 2\n1e-9 x 1e-9 2\n", "not numbers"),
    ("0 1 0 2\n1e-9 1\n", "2 columns, not 4"),
    ("0 1 0 2\n", "no waveform"),
    ("1e-9 1 1e-9 2\n0 1 0 2\n", "time runs backwards"),
    ("0 nan 0 2\n1e-9 1 1e-9 2\n", "not a number"),
])
def test_garbled_waveforms_fail(tmp_path, text, says):
    with pytest.raises(measure.MeasureError, match=says):
        measure.read(write(tmp_path, text), ["a", "b"])


def test_a_waveform_cut_short_fails():
    times, cur = stepped(LEVELS[:2])
    with pytest.raises(measure.MeasureError, match="cut short"):
        measure.energies(times, cur, VDD, starts(len(LEVELS)), HALF)
