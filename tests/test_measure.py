import numpy as np
import pytest

from milan import measure


def butterworth(freq, edge, order=5):
    return 1.0 / np.sqrt(1.0 + (freq / edge) ** (2 * order))


FREQ = np.logspace(0, np.log10(200), 400)


# EDGE AND REJECTION
def test_edge_of_known_filter():
    mag = 3.0 * butterworth(FREQ, 45.0)
    assert measure.edge_hz(FREQ, mag) == pytest.approx(45.0, rel=2e-3)


def test_edge_twice_as_high():
    assert measure.edge_hz(FREQ, butterworth(FREQ, 90.0)) == pytest.approx(90.0, rel=2e-3)


def test_edge_needs_a_fall():
    with pytest.raises(measure.MeasureError):
        measure.edge_hz(FREQ, np.ones_like(FREQ))


def test_rejection_sign_and_size():
    mag = butterworth(FREQ, 45.0)
    expected = 10 * np.log10((1 + (60 / 45) ** 10) / (1 + (10 / 45) ** 10))
    assert measure.rejection_db(FREQ, mag, 60.0) == pytest.approx(expected, abs=0.05)
    assert measure.rejection_db(FREQ, mag, 60.0) > 0


def test_band_rejection_takes_the_least():
    freq = np.linspace(59, 61, 21)
    mag = np.full(21, 0.01)
    mag[3] = 0.02
    assert measure.band_rejection_db(freq, mag, 1.0, 59, 61) == pytest.approx(-20 * np.log10(0.02))
    assert measure.band_rejection_db(freq, mag[::-1].copy(), 1.0, 59, 61) == pytest.approx(-20 * np.log10(0.02))


def test_garbled_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.edge_hz(FREQ[::-1], butterworth(FREQ, 45.0))
    with pytest.raises(measure.MeasureError):
        measure.gain_at(FREQ, np.full_like(FREQ, np.nan), 10.0)
    with pytest.raises(measure.MeasureError):
        measure.gain_at(FREQ, butterworth(FREQ, 45.0), 500.0)


# TRIM CHOICE
def test_choose_code_nearest():
    edges = [36 + 1.5 * k for k in range(16)]
    assert measure.choose_code(edges) == 6
    assert measure.choose_code(edges[::-1]) == 9


def test_choose_code_needs_all_codes():
    with pytest.raises(measure.MeasureError):
        measure.choose_code([45.0] * 15)
    with pytest.raises(measure.MeasureError):
        measure.choose_code([45.0] * 15 + [float("nan")])


def counted(edges):
    calls = []

    def edge_of(code):
        calls.append(code)
        return edges[code]
    return edge_of, calls


def test_search_code_known_answer():
    edges = [36 + 1.5 * k for k in range(16)]
    edge_of, calls = counted(edges)
    code, read = measure.search_code(edge_of)
    assert code == 6
    assert read[6] == edges[6]
    assert len(calls) <= 5


def test_search_code_tie_takes_lower():
    edges = [40.0 + k for k in range(16)]
    edges[4], edges[5] = 44.5, 45.5
    assert measure.choose_code(edges) == 4
    assert measure.search_code(lambda code: edges[code])[0] == 4


def test_search_code_nearest_above_and_below():
    below = [30 + 2 * k for k in range(16)]
    below[7], below[8] = 44.9, 46.0
    above = list(below)
    above[7], above[8] = 43.0, 45.1
    assert measure.search_code(lambda code: below[code])[0] == 7
    assert measure.search_code(lambda code: above[code])[0] == 8


def test_search_code_ends_of_range():
    low = [50 + k for k in range(16)]
    high = [20 + k for k in range(16)]
    assert measure.search_code(lambda code: low[code])[0] == 0
    assert measure.search_code(lambda code: high[code])[0] == 15


def test_search_code_matches_full_sweep():
    rng = np.random.default_rng(7)
    for _ in range(200):
        edges = list(np.cumsum(rng.uniform(0.1, 4.0, 16)) + rng.uniform(10, 50))
        assert measure.search_code(lambda code: edges[code])[0] == measure.choose_code(edges)


def test_search_code_falling_edges_fail():
    edges = [60 - 1.5 * k for k in range(16)]
    with pytest.raises(measure.MeasureError):
        measure.search_code(lambda code: edges[code])


def test_search_code_missing_edge_fails():
    edges = [36 + 1.5 * k for k in range(16)]
    for bad in (None, float("nan"), float("inf")):
        garbled = list(edges)
        garbled[7] = bad
        with pytest.raises(measure.MeasureError):
            measure.search_code(lambda code: garbled[code])


# HARMONICS
def test_hd3_known_answer():
    t = np.linspace(0, 0.5, 50001)
    y = 0.01 * np.sin(2 * np.pi * 10 * t) + 0.01e-3 * np.sin(2 * np.pi * 30 * t + 0.3)
    assert measure.hd3_dbc(t, y, 10.0, 0.2) == pytest.approx(-60.0, abs=0.1)


def test_hd3_ignores_second_harmonic():
    t = np.linspace(0, 0.5, 50001)
    y = np.sin(2 * np.pi * 10 * t) + 0.1 * np.sin(2 * np.pi * 20 * t) + 0.001 * np.sin(2 * np.pi * 30 * t)
    assert measure.hd3_dbc(t, y, 10.0, 0.2) == pytest.approx(-60.0, abs=0.1)


def test_tone_amplitudes_both_orders():
    t = np.linspace(0, 0.4, 40001)
    y = 2.0 * np.sin(2 * np.pi * 10 * t) + 0.5 * np.sin(2 * np.pi * 60 * t)
    a10, a60 = measure.tone_amplitudes(t, y, [10, 60], 0.1, 10)
    assert (a10, a60) == (pytest.approx(2.0, rel=1e-3), pytest.approx(0.5, rel=1e-3))
    b60, b10 = measure.tone_amplitudes(t, y, [60, 10], 0.1, 10)
    assert (b10, b60) == (pytest.approx(2.0, rel=1e-3), pytest.approx(0.5, rel=1e-3))


def test_hd3_record_too_short():
    t = np.linspace(0, 0.05, 501)
    with pytest.raises(measure.MeasureError):
        measure.hd3_dbc(t, np.sin(2 * np.pi * 10 * t), 10.0, 0.0)


# CURRENTS AND TIMES
def test_mean_current_uneven_steps():
    t = np.array([0.0, 1.0, 1.5, 4.0])
    i = np.array([2.0, 2.0, 4.0, 4.0])
    assert measure.mean_current(t, i, 0.0, 4.0) == pytest.approx((2 + 1.5 + 10) / 4)
    assert measure.mean_current(t, -i, 0.0, 4.0) == pytest.approx(-(2 + 1.5 + 10) / 4)


def test_mean_current_window_outside():
    with pytest.raises(measure.MeasureError):
        measure.mean_current([0, 1], [1, 1], 0.5, 2.0)


def test_settle_time():
    t = np.linspace(0, 0.1, 10001)
    y = 1.0 - np.exp(-t / 0.01)
    assert measure.settle_time(t, y, 0.0, 0.02, 1.0) == pytest.approx(0.01 * np.log(50), abs=2e-5)


def test_crossing_directions():
    t = np.linspace(0, 1, 101)
    y = np.sin(2 * np.pi * t)
    assert measure.crossing_time(t, y, 0.0, rising=False) == pytest.approx(0.5, abs=1e-3)
    assert measure.crossing_time(t, y, 0.5, rising=True) == pytest.approx(1 / 12, abs=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.crossing_time(t, y, 2.0)


# PHASE MARGIN
def test_phase_margin_two_poles():
    freq = np.logspace(0, 7, 2000)
    s = 2j * np.pi * freq
    p1, p2, gain = 2 * np.pi * 10, 2 * np.pi * 1e5, 1e4
    loop = gain / ((1 + s / p1) * (1 + s / p2))
    crossing = freq[np.argmin(abs(abs(loop) - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / 10) + np.arctan(crossing / 1e5))
    assert measure.phase_margin_deg(freq, loop) == pytest.approx(expected, abs=0.5)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(freq, -loop)


def test_phase_margin_no_crossing():
    freq = np.logspace(0, 3, 50)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(freq, np.full(50, 10.0 + 0j))
