"""SFDR of a DAC output from the exact step times"""
import numpy as np


def step_spectrum(times, amplitudes, record, m_max, tau=0.0):
    """|X_m| for m = 0..m_max of the repeated step train (m = 0 set to 0).

    A coherent record of length T holding v(t) = sum_j a_j u(t - t_j) has the coefficients
        X_m = sum_j a_j exp(-i w_m t_j) / (i w_m T),   w_m = 2 pi m / T,  m != 0,
    optionally shaped by the output pole H(w) = 1 / (1 + i w tau). Point samples 32 a clock
    would miss a skew that falls between two samples, so the edge times are used exactly.
    tau may also give each step its own pole (an output whose time constant follows the code).
    """
    return np.abs(step_coefficients(times, amplitudes, record, m_max, tau))


def step_coefficients(times, amplitudes, record, m_max, tau=0.0, pulse=False):
    """X_m of step_spectrum, complex. With pulse, each a_j is instead the height of a jump that
    decays with tau_j: a_j tau_j exp(-i w t_j) / (T (1 + i w tau_j))."""
    times = np.asarray(times, float) % record
    amplitudes = np.asarray(amplitudes, float)
    taus = np.broadcast_to(np.asarray(tau, float), times.shape)
    m = np.arange(1, m_max + 1)
    w = 2 * np.pi * m / record
    x = np.zeros(m_max + 1, complex)
    chunk = max(1, 4_000_000 // max(1, len(times)))
    for start in range(0, m_max, chunk):
        mm = slice(start, min(m_max, start + chunk))
        phase = np.exp(-1j * np.outer(w[mm], times)) / (1 + 1j * np.outer(w[mm], taus))
        if pulse:
            x[start + 1:mm.stop + 1] = phase @ (amplitudes * taus) / record
        else:
            x[start + 1:mm.stop + 1] = phase @ amplitudes / (1j * w[mm] * record)
    return x


def sfdr_db(spectrum, fundamental_bin, first_bin=1, last_bin=None):
    spectrum = np.asarray(spectrum, float)
    last_bin = len(spectrum) - 1 if last_bin is None else last_bin
    bins = [m for m in range(first_bin, last_bin + 1) if m != fundamental_bin]
    spur = max(spectrum[bins])
    return float(20 * np.log10(spectrum[fundamental_bin] / spur)), int(bins[int(np.argmax(spectrum[bins]))])


def edges_of_cells(levels, weights, t_clock, delay_rise, delay_fall):
    """Step times and amplitudes for a sequence of cell states.

    levels: (n_clocks, n_cells) 0/1 states; weights: output step of each cell (volts);
    delay_rise/fall: per-cell delay after the clock edge for a 0->1 / 1->0 transition.
    The sequence repeats, so the step into clock 0 comes from the last clock's state.
    """
    levels = np.asarray(levels, int)
    prev = np.roll(levels, 1, axis=0)
    change = levels - prev
    times, amps = [], []
    for clock, cell in zip(*np.nonzero(change)):
        up = change[clock, cell] > 0
        times.append(clock * t_clock + (delay_rise[cell] if up else delay_fall[cell]))
        amps.append(weights[cell] * change[clock, cell])
    return np.array(times), np.array(amps)


def interval_means(times, amplitudes, record, n_intervals, start_level=0.0):
    """Exact mean of the step train over each of n_intervals equal intervals of the record.

    start_level is the level at time 0, before the record's own steps.
    """
    times = np.asarray(times, float) % record
    amplitudes = np.asarray(amplitudes, float)
    h = record / n_intervals
    edges = np.arange(n_intervals + 1) * h
    # integral of u(t - t_j) from 0 to e is max(0, e - t_j)
    cum = np.maximum(0.0, edges[:, None] - times[None, :]) @ amplitudes
    return np.diff(cum) / h + start_level
