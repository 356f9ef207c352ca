# ============================================================================
# test_transfer.py   Crossings of the puf_cell M2 transfer curves
# ============================================================================

import numpy as np
import pytest

from pufrise import dump, transfer

SWEEP = np.linspace(0.0, 1.2, 241)


def inverter(gain, middle=0.4):
    """A falling half-circuit curve through (middle, middle) with the given slope there."""
    return np.clip(middle - gain * np.tanh((SWEEP - middle) / 0.1) * 0.1, 0.0, 1.2)


def record(q_of_qb, qb_of_q):
    text = "\n".join(["pass transfer", "vdd 1.2", "sweep " + " ".join(f"{x:.9g}" for x in SWEEP),
                      "q " + " ".join(f"{x:.9g}" for x in q_of_qb),
                      "qb " + " ".join(f"{x:.9g}" for x in qb_of_q), "end 1"])
    return dump.parse(text)[0]


def test_shallow_curves_meet_once():
    found = transfer.figures(record(inverter(0.3), inverter(0.3)))
    assert found["crossings"] == 1
    assert found["balance_mv"] == pytest.approx(400, abs=3)
    assert found["loop_gain"] == pytest.approx(0.09, rel=0.05)


def test_steep_curves_hold_two_more_states():
    states, gains, largest = transfer.crossings(SWEEP, inverter(3.0), inverter(3.0))
    assert len(states) == 3
    assert gains[1] == pytest.approx(9.0, rel=0.05)
    assert largest == pytest.approx(9.0, rel=0.05)
    low, high = states[0], states[2]
    assert low[0] < 0.4 < low[1] and high[1] < 0.4 < high[0]


def test_falling_sweep_raises():
    with pytest.raises(dump.DumpError):
        transfer.crossings(SWEEP[::-1], inverter(0.3), inverter(0.3))
