import numpy as np
import pytest

from measure import seqwalk

VDD = 1.8
PERIOD = 10e-9
LSB = 2e-3
REFERENCE = np.array([0.0] + [LSB * w for w in (1, 2, 4, 8, 16, 32, 32, 32, 32, 32, 32, 32)] + [255 * LSB]) - 0.25


def bits_of(state):
    if state == 0:
        return [0] * 12
    if state == 13:
        return [1] * 12
    return [1 if i == state - 1 else 0 for i in range(12)]


def record(skip=None, offset=None, stuck_in_pd=False, unknown_at=None):
    """A walk as the bench makes it: 50 ns tester clocks to 870 ns, then 100 MHz from 905 ns;
    TEST_EN up at 46 ns, PD 921-961 ns, TEST_EN low 1021-1031 ns."""
    t = np.arange(0, 1100e-9, 0.05e-9)
    edges = np.concatenate([20e-9 + 50e-9 * np.arange(18), 905e-9 + PERIOD * np.arange(20)])
    state, states = 0, []
    for e in edges:
        ten = e > 46e-9 and not (1021e-9 < e < 1035e-9)
        pd = 921e-9 < e < 965e-9
        if pd and not stuck_in_pd or not ten:
            state = 0
        elif e > 160e-9:
            state = (state + 1) % 14
            if skip is not None and state == skip:
                state += 1
        states.append(state)
    index = np.clip(np.searchsorted(edges, t - 0.5e-9) - 1, 0, None)
    active = t >= edges[0] + 0.5e-9
    held = np.where(active, np.array(states)[index], 0)
    slow = (t < 895e-9) & ((t - 20e-9) % 50e-9 < 25e-9) & (t >= 20e-9)
    fast = (t >= 905e-9) & ((t - 905e-9) % PERIOD < PERIOD / 2)
    w = {"clk": np.where(slow | fast, VDD, 0.0),
         "ten": np.where((t > 46e-9) & ~((t > 1021e-9) & (t < 1031e-9)), VDD, 0.0),
         "pd": np.where((t > 921e-9) & (t < 961e-9), VDD, 0.0)}
    for i in range(12):
        w[f"t{i}"] = np.array([bits_of(s)[i] for s in held], float) * VDD
    if unknown_at is not None:
        w["t3"][(t > unknown_at) & (t < unknown_at + 3e-9)] = VDD / 2
    level = REFERENCE[held].copy()
    if offset is not None:
        state_with_offset, volts = offset
        level[held == state_with_offset] += volts
    w["ioutp"] = 1.7 - level / 2
    w["ioutn"] = 1.7 + level / 2
    w["clk"][0] = 0.0
    return t, w


def test_clean_walk_matches():
    t, w = record()
    figures = seqwalk.measure(t, w, REFERENCE, VDD)
    assert figures["seqwalk_misses"] == 0
    assert figures["seqwalk_states"] == 14
    assert figures["seqwalk_error_lsb"] < 1e-6
    assert figures["seqwalk_lsb_mv"] == pytest.approx(2.0)


@pytest.mark.parametrize("state", [2, 12])
def test_level_error_of_one_state_is_found(state):
    t, w = record(offset=(state, 0.1 * LSB))
    assert seqwalk.measure(t, w, REFERENCE, VDD)["seqwalk_error_lsb"] == pytest.approx(0.1, rel=1e-3)


def test_worst_of_two_errors_in_both_orders():
    for first, second in ((3, 9), (9, 3)):
        t, w = record(offset=(first, 0.04 * LSB))
        w2 = dict(w)
        held_second = np.isclose(w["ioutn"] - w["ioutp"], REFERENCE[second])
        w2["ioutn"] = w["ioutn"] + np.where(held_second, 0.03 * LSB / 2, 0)
        w2["ioutp"] = w["ioutp"] - np.where(held_second, 0.03 * LSB / 2, 0)
        assert seqwalk.measure(t, w2, REFERENCE, VDD)["seqwalk_error_lsb"] == pytest.approx(0.04, rel=1e-3)


def test_skipped_state_is_a_miss():
    t, w = record(skip=5)
    assert seqwalk.measure(t, w, REFERENCE, VDD)["seqwalk_misses"] > 0


def test_walk_going_on_through_pd_is_a_miss():
    t, w = record(stuck_in_pd=True)
    assert seqwalk.measure(t, w, REFERENCE, VDD)["seqwalk_misses"] > 0


def test_unknown_output_is_a_miss():
    t, w = record(unknown_at=343e-9)
    assert seqwalk.measure(t, w, REFERENCE, VDD)["seqwalk_misses"] > 0


def test_state_decoding():
    assert seqwalk.state_of([0] * 12) == 0
    assert seqwalk.state_of([1] * 12) == 13
    assert seqwalk.state_of(bits_of(7)) == 7
    assert seqwalk.state_of([1, 1] + [0] * 10) == -1


def test_garbled_inputs_fail():
    t, w = record()
    with pytest.raises(ValueError):
        seqwalk.measure(t, w, REFERENCE[:13], VDD)
    with pytest.raises(ValueError):
        seqwalk.measure(t, w, REFERENCE[::-1], VDD)
    w["pd"] = np.zeros_like(t)
    with pytest.raises(ValueError):
        seqwalk.measure(t, w, REFERENCE, VDD)
