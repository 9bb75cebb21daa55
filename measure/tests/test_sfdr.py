"""Known-answer tests of the SFDR measure: a coherent tone with a known spur, unequal rise and
fall, and a cell skewed by a few picoseconds (a review case: point samples miss it)."""
import numpy as np
import pytest

from measure import sfdr

N = 2048
TCLK = 10e-9
REC = N * TCLK
BIN = 389


def sinc(x):
    return np.sinc(x)   # numpy's sinc is sin(pi x) / (pi x)


def steps_of_sequence(x, delay=0.0):
    """Zero-order hold of the sequence x: a step at each clock edge."""
    amps = x - np.roll(x, 1)
    return np.arange(N) * TCLK + delay, amps


def test_coherent_tone_with_known_spur():
    n = np.arange(N)
    eps = 10 ** (-50 / 20)
    x = np.cos(2 * np.pi * BIN * n / N) + eps * np.cos(2 * np.pi * 2 * BIN * n / N + 0.3)
    t, a = steps_of_sequence(x, delay=0.37e-9)
    spec = sfdr.step_spectrum(t, a, REC, N // 2)
    value, spur_bin = sfdr.sfdr_db(spec, BIN)
    hold = 20 * np.log10(sinc(BIN / N) / sinc(2 * BIN / N))   # the hold's droop, known
    assert spur_bin == 2 * BIN
    assert value == pytest.approx(50 + hold, abs=0.01)


def test_unequal_rise_and_fall_gives_known_even_harmonic():
    """One cell, 4 clocks on and 4 off, its fall 20 ps later than its rise: the pulse is 40 ns + 20 ps
    wide, so |c2| / |c1| = sin(2 pi d / P) / (2 sin(pi/2 + pi d / P))."""
    levels = ((np.arange(N) // 4) % 2 == 0).astype(int)[:, None]
    d = 20e-12
    t, a = sfdr.edges_of_cells(levels, [1.0], TCLK, [0.3e-9], [0.3e-9 + d])
    spec = sfdr.step_spectrum(t, a, REC, N // 2)
    fund = N // 8
    period = 8 * TCLK
    expect = np.sin(2 * np.pi * d / period) / (2 * np.sin(np.pi / 2 + np.pi * d / period))
    assert spec[2 * fund] / spec[fund] == pytest.approx(expect, rel=1e-6)


def tone_cells():
    n = np.arange(N)
    codes = np.round(127.5 + 127.5 * np.cos(2 * np.pi * BIN * n / N)).astype(int)
    return ((codes[:, None] >> np.arange(8)) & 1), 2e-3 * 2.0 ** np.arange(8)


def sfdr_of(levels, weights, rise, fall):
    t, a = sfdr.edges_of_cells(levels, weights, TCLK, rise, fall)
    return sfdr.sfdr_db(sfdr.step_spectrum(t, a, REC, N // 2), BIN)[0]


def test_common_delay_changes_nothing():
    levels, weights = tone_cells()
    a = sfdr_of(levels, weights, [0.45e-9] * 8, [0.45e-9] * 8)
    b = sfdr_of(levels, weights, [0.623e-9] * 8, [0.623e-9] * 8)   # straddles a 1/32-clock sample point
    assert a == pytest.approx(b, abs=1e-9)


def test_a_few_ps_skew_is_seen_wherever_it_falls():
    """Bit 7 five ps late: the added spectrum is -delta * sum_j a_j exp(-i w t_j) / T to first order
    (known answer), and is the same whether or not the skew straddles a 1/32-clock point."""
    levels, weights = tone_cells()
    delta = 5e-12
    added = []
    for base in (0.45e-9, 0.622e-9):   # 0.622 + 0.005 ns straddles 0.625 ns
        t0, a0 = sfdr.edges_of_cells(levels, weights, TCLK, [base] * 8, [base] * 8)
        t1, a1 = sfdr.edges_of_cells(levels, weights, TCLK, [base] * 7 + [base + delta], [base] * 7 + [base + delta])
        # the difference of two step trains is itself a step train: both edge sets, the first negated
        err = sfdr.step_spectrum(np.concatenate([t1, t0]), np.concatenate([a1, -a0]), REC, N // 2)
        t7, a7 = sfdr.edges_of_cells(levels[:, 7:8], weights[7:8], TCLK, [base], [base])
        m = np.arange(1, N // 2 + 1)
        w = 2 * np.pi * m / REC
        first_order = np.abs(delta * np.exp(-1j * np.outer(w, t7)) @ a7 / REC)
        assert err[1:] == pytest.approx(first_order, rel=2e-3, abs=1e-12)
        added.append(err)
    assert added[0] == pytest.approx(added[1], rel=1e-6, abs=1e-15)
    assert max(added[0]) > 1e-6   # a few microvolts of spur: seen, not rounded away


def test_point_samples_would_miss_it():
    """The plan's first rule (point samples 32 a clock) reads a 100 ps skew of bit 7 that falls between
    two samples as zero, while the exact-edge spectrum sees it: why the model uses exact edges."""
    levels, weights = tone_cells()
    def point_sampled(rise):
        t, a = sfdr.edges_of_cells(levels, weights, TCLK, rise, rise)
        h = TCLK / 32
        samples = np.arange(N * 32) * h
        v = np.cumsum(np.zeros(len(samples)))
        order = np.argsort(t % REC)
        tt, aa = (t % REC)[order], a[order]
        v = np.searchsorted(tt, samples, side="right")
        level = np.concatenate([[0], np.cumsum(aa)])[v]
        spec = np.abs(np.fft.rfft(level))[: N // 2 + 1]
        return sfdr.sfdr_db(spec, BIN)[0]
    even = point_sampled([0.45e-9] * 8)
    skewed = point_sampled([0.45e-9] * 7 + [0.55e-9])   # no sample between 0.45 and 0.55 + 0.3125 k
    assert skewed == pytest.approx(even, abs=1e-9)
    exact_even = sfdr_of(levels, weights, [0.45e-9] * 8, [0.45e-9] * 8)
    exact_skewed = sfdr_of(levels, weights, [0.45e-9] * 7 + [0.55e-9], [0.45e-9] * 7 + [0.55e-9])
    assert exact_skewed < exact_even - 3


def test_interval_means_are_exact():
    t = np.array([1.0, 2.5])
    a = np.array([1.0, -1.0])
    m = sfdr.interval_means(t, a, 4.0, 4)
    assert m == pytest.approx([0.0, 1.0, 0.5, 0.0])
