"""Switch-current timing at the major carry."""
import os
import sys

import numpy as np

from measure import waves

UNITS = [1, 2, 4, 8, 16, 32, 32, 32, 32, 32, 32, 32]
LOAD_OHM = 50.0
UNIT_AMPS = 20e-6
BIT_OF_CELL = [0, 1, 2, 3, 4, 5, 6, 6, 7, 7, 7, 7]
LEAD = 2e-9
WINDOW = 4.5e-9
SETTLED = 1e-9


def cell_timing(t, current, t_edge, window=WINDOW):
    """Centroid and 50 % point of one cell's current step, both from the clock edge t_edge.

    The step is normalised to f = (i - before) / (after - before), before being the mean over
    LEAD ahead of the edge and after the mean over the last SETTLED of the window. The centroid
    is the integral of (1 - f) over the window: a step delayed by d gives d, and so does a ramp
    centred on d.
    """
    before = waves.mean_over(t, current, t_edge - LEAD, t_edge)
    after = waves.mean_over(t, current, t_edge + window - SETTLED, t_edge + window)
    step = after - before
    scale = max(abs(before), abs(after))
    if not np.isfinite(step) or abs(step) <= 1e-3 * scale:
        raise ValueError(f"no current step at {t_edge:g} s")
    span = (t >= t_edge) & (t <= t_edge + window)
    tt = np.concatenate([[t_edge], t[span], [t_edge + window]])
    ff = (np.interp(tt, t, current) - before) / step
    centroid = float(np.sum(((1 - ff[1:]) + (1 - ff[:-1])) * np.diff(tt)) / 2)
    half = waves.crossings(tt, ff, 0.5, rising=True)
    if len(half) == 0:
        raise ValueError(f"the current step at {t_edge:g} s never reaches half way")
    return centroid, float(half[0] - t_edge)


def tail_dip(t, tail, t_edge, period):
    """Largest drop of a tail below its own level one period earlier, over the period after t_edge."""
    grid = np.linspace(t_edge, t_edge + period, 20001)
    return float(np.max(np.interp(grid - period, t, tail) - np.interp(grid, t, tail)))


def tail_bump(t, tail, t_edge, period):
    """Largest rise of a tail above its own level one period earlier, over the period after t_edge."""
    return tail_dip(t, -np.asarray(tail), t_edge, period)


def carry_skew(bit7, low_bits):
    """Delay of bit 7 against the current-weighted mean delay of bits 0..6 (cells 0..7)."""
    weights = np.array(UNITS[:8], float)
    return float(np.mean(bit7) - np.dot(weights, low_bits) / weights.sum())


def bit_delays(delays):
    """Each bit's delay, the current-weighted mean over its cells."""
    delays = np.asarray(delays, float)
    out = []
    for b in range(8):
        cells = [k for k in range(12) if BIT_OF_CELL[k] == b]
        weights = np.array([UNITS[k] for k in cells], float)
        out.append(float(np.dot(weights, delays[cells]) / weights.sum()))
    return out


def partial_residue(bit7, low_bits):
    """Area (V.s) on vd left by bits 0 and 1 moving ahead of bit 7; each unit steps vd by
    2 x 20 uA x 50 ohm. Positive when they lead."""
    step = 2 * UNIT_AMPS * LOAD_OHM
    return float(sum(UNITS[k] * step * (np.mean(bit7) - low_bits[k]) for k in (0, 1)))


def worst(values):
    """The value of largest magnitude, in either order of the arguments."""
    return max(values, key=abs)


def coupled_area(t, terminal, channel, t_edge, window=WINDOW):
    """Area (V.s) that the charge coupled through a switch's capacitances puts on vd at one edge."""
    extra = terminal - channel
    offset = waves.mean_over(t, extra, t_edge - LEAD, t_edge)
    return LOAD_OHM * (waves.integral(t, extra, t_edge, t_edge + window) - offset * window)


def measure(t, edges, codes, currents, terminals, tails, period):
    """Figures of the skew bench.

    currents: the twelve cells' differential channel currents, i(P switch) - i(N switch);
    terminals: the same at the drain terminals, with the charge of the switches' capacitances;
    tails: the twelve tail voltages. A cell rises when its bit goes to 1.
    """
    if len(currents) != 12 or len(terminals) != 12 or len(tails) != 12:
        raise ValueError(f"expected 12 channel currents, 12 terminal currents and 12 tails, "
                         f"got {len(currents)}, {len(terminals)} and {len(tails)}")
    if not all(np.all(np.isfinite(wave)) for wave in [*currents, *tails, *terminals]):
        raise ValueError("a cell current or tail holds a value that is not a number")
    ups = [i for i in range(1, len(codes)) if codes[i - 1] == 127 and codes[i] == 128]
    downs = [i for i in range(1, len(codes)) if codes[i - 1] == 128 and codes[i] == 127]
    if not (ups and downs):
        raise ValueError(f"the code sequence lacks 127->128 or 128->127: {list(codes)}")
    t_up, t_down = edges[ups[0]], edges[downs[0]]
    out = {}
    rise, fall = [], []
    for k in range(12):
        # bit 7 rises at 127 -> 128, bits 0..6 fall there
        up_edge, down_edge = (t_up, t_down) if BIT_OF_CELL[k] == 7 else (t_down, t_up)
        rise.append(cell_timing(t, currents[k], up_edge))
        fall.append(cell_timing(t, currents[k], down_edge))
    for k in range(12):
        out[f"delay_rise_c{k}_ps"] = rise[k][0] * 1e12
        out[f"delay_fall_c{k}_ps"] = fall[k][0] * 1e12
        out[f"midpoint_rise_c{k}_ps"] = rise[k][1] * 1e12
        out[f"midpoint_fall_c{k}_ps"] = fall[k][1] * 1e12
    rise_c = np.array([r[0] for r in rise])
    fall_c = np.array([f[0] for f in fall])
    skew_up = carry_skew(rise_c[8:], fall_c[:8])
    skew_down = carry_skew(fall_c[8:], rise_c[:8])
    out["skew_carry_up_ps"] = skew_up * 1e12
    out["skew_carry_down_ps"] = skew_down * 1e12
    out["skew_carry_ps"] = abs(worst([skew_up, skew_down])) * 1e12
    # bit 7 against each lower bit, in the opposite direction: positive when bit 7 lags
    for name, seven, low in (("up", rise_c, fall_c), ("down", fall_c, rise_c)):
        bit7 = bit_delays(seven)[7]
        for b, delay in enumerate(bit_delays(low)[:7]):
            out[f"lag_b{b}_{name}_ps"] = (bit7 - delay) * 1e12
    residue_up = partial_residue(rise_c[8:], fall_c[:8])
    residue_down = partial_residue(fall_c[8:], rise_c[:8])
    out["residue_b01_up_pvs"] = residue_up * 1e12
    out["residue_b01_down_pvs"] = residue_down * 1e12
    out["residue_b01_pvs"] = abs(worst([residue_up, residue_down])) * 1e12
    out["spread_rise_ps"] = float(rise_c.max() - rise_c.min()) * 1e12
    out["spread_fall_ps"] = float(fall_c.max() - fall_c.min()) * 1e12
    # cells 0 and 1 hang on latches padded to 1/4 and 1/2 of the full load: spread of the rest too
    out["spread_full_rise_ps"] = float(rise_c[2:].max() - rise_c[2:].min()) * 1e12
    out["spread_full_fall_ps"] = float(fall_c[2:].max() - fall_c[2:].min()) * 1e12
    for name, t_edge in (("up", t_up), ("down", t_down)):
        area = sum(coupled_area(t, terminals[k], currents[k], t_edge) for k in range(12))
        out[f"coupled_{name}_pvs"] = area * 1e12
    dips = [max(tail_dip(t, tails[k], t_edge, period) for t_edge in (t_up, t_down)) for k in range(12)]
    for k in range(12):
        out[f"dip_c{k}_mv"] = dips[k] * 1e3
    out["dip_max_mv"] = max(dips) * 1e3
    bumps = [max(tail_bump(t, tails[k], t_edge, period) for t_edge in (t_up, t_down)) for k in range(12)]
    out["bump_max_mv"] = max(bumps) * 1e3
    return out


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    names = (["clk"] + [f"d{b}" for b in range(8)] + [f"c{k}" for k in range(12)]
             + [f"terminal{k}" for k in range(12)] + [f"channel{k}" for k in range(12)])
    print("skew: reading skew.txt")
    w = waves.read_wrdata(waves.run_dir() / "skew.txt", names)
    cols = waves.unique_times(w["scale"], *[w[n] for n in names])
    t, wv = cols[0], dict(zip(names, cols[1:]))
    if not all(np.all(np.isfinite(v)) for v in cols):
        raise ValueError("skew.txt holds a value that is not a number")
    edges, codes = waves.codes_at_edges(t, wv["clk"], [wv[f"d{b}"] for b in range(8)], vdd)
    print(f"skew: {len(edges)} clock edges, codes {[int(c) for c in codes]}")
    period = float(np.median(np.diff(edges)))
    channels = [wv[f"channel{k}"] for k in range(12)]
    terminals = [wv[f"terminal{k}"] for k in range(12)]
    tails = [wv[f"c{k}"] for k in range(12)]
    for name, value in measure(t, edges, codes, channels, terminals, tails, period).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
