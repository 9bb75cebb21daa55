"""DC linearity and the weight walk"""
import sys

import numpy as np

from measure import waves

CELLS_OF_BIT = {0: [0], 1: [1], 2: [2], 3: [3], 4: [4], 5: [5], 6: [6, 7], 7: [8, 9, 10, 11]}


def dnl_inl(vd):
    vd = np.asarray(vd, float)
    if len(vd) < 3:
        raise ValueError("a staircase needs at least three codes")
    lsb = (vd[-1] - vd[0]) / (len(vd) - 1)
    dnl = np.diff(vd) / lsb - 1
    inl = (vd - vd[0]) / lsb - np.arange(len(vd))
    return dnl, inl, lsb


def cells_of_code(k):
    return [c for b, cs in CELLS_OF_BIT.items() if (k >> b) & 1 for c in cs]


def reconstruct(all_off, singles, n_codes=256):
    """vd'(k) from the walk: all-off level and the twelve single-cell levels."""
    w = np.asarray(singles, float) - all_off
    return np.array([all_off + sum(w[c] for c in cells_of_code(k)) for k in range(n_codes)])


def walk_error(vd, all_off, singles):
    dnl, _, _ = dnl_inl(vd)
    dnl_walk, _, _ = dnl_inl(reconstruct(all_off, singles, len(vd)))
    return float(np.max(np.abs(dnl_walk - dnl)))


def walk_inl_error(vd, all_off, singles, all_on):
    """max |INL'(k) - INL(k)|: INL' as the tester computes it, from the reconstruction with the LSB
    taken from the measured all-on level, INL from the sweep against its endpoint line."""
    _, inl, _ = dnl_inl(vd)
    lsb = (all_on - all_off) / 255
    if not lsb > 0:
        raise ValueError("the walk's all-on level is not above its all-off level")
    rebuilt = reconstruct(all_off, singles, len(vd))
    inl_walk = (rebuilt - rebuilt[0]) / lsb - np.arange(len(vd))
    return float(np.max(np.abs(inl_walk - inl)))


def gray_to_code_order(swept):
    """Levels swept in Gray order (step s holds code s ^ (s >> 1)) put back in code order."""
    swept = np.asarray(swept, float)
    steps = np.arange(len(swept))
    out = np.empty_like(swept)
    out[steps ^ (steps >> 1)] = swept
    return out


def measure(vd, walk):
    """vd: 256 code levels; walk: 14 levels, all-off, cells 0..11 alone, all-on.

    LSB = (vd(255) - vd(0)) / 255; DNL(k) = (vd(k) - vd(k-1)) / LSB - 1; INL(k) = (vd(k) - vd(0))
    / LSB - k (endpoint line). Walk: w_i = vd(cell i alone) - vd(all-off); vd'(k) = vd(all-off)
    + sum of w_i over the cells of code k gives DNL'(k), and walk_error_lsb = max |DNL' - DNL|;
    with the LSB from the all-on level, INL'(k) = (vd'(k) - vd'(0)) / LSB - k, and
    walk_inl_error_lsb = max |INL' - INL|.
    Cells: C0..C4 are bits 0..4, C5 bit 5, C6-C7 bit 6, C8-C11 bit 7.
    """
    if len(vd) != 256 or len(walk) != 14:
        raise ValueError(f"expected 256 codes and 14 walk states, got {len(vd)} and {len(walk)}")
    dnl, inl, lsb = dnl_inl(vd)
    return {"dnl_lsb": float(np.max(np.abs(dnl))), "inl_lsb": float(np.max(np.abs(inl))),
            "walk_error_lsb": walk_error(vd, walk[0], walk[1:13]),
            "walk_inl_error_lsb": walk_inl_error(vd, walk[0], walk[1:13], walk[13]), "lsb_mv": lsb * 1e3,
            "walk_span_lsb": float((walk[13] - walk[0]) / lsb)}


def main():
    w = waves.read_wrdata(waves.run_dir() / "linearity.txt", ["ioutn", "ioutp"])
    vd = w["ioutn"] - w["ioutp"]
    if len(vd) != 270:
        raise ValueError(f"linearity.txt holds {len(vd)} operating points, expected 256 codes and 14 walk states")
    for name, value in measure(gray_to_code_order(vd[:256]), vd[256:]).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
