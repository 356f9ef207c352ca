# ============================================================================
# transfer.py   Crossings of the puf_cell M2 transfer curves
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from . import dump


def crossings(sweep, q_of_qb, qb_of_q):
    """States that both half circuits hold, the loop gain at each, and the largest round-trip gain.

    A pair (qb, q) lies on both curves where qb = g(f(qb)), f being q against qb
    and g being qb against q, so every sign change of g(f(x)) - x is one state.
    """
    sweep, q_of_qb, qb_of_q = (np.asarray(one, dtype=float) for one in (sweep, q_of_qb, qb_of_q))
    if sweep.size < 3 or not (sweep.size == q_of_qb.size == qb_of_q.size):
        raise dump.DumpError("the transfer curves differ in length or hold too few points")
    if np.any(np.diff(sweep) <= 0):
        raise dump.DumpError("the sweep does not rise")
    returned = np.interp(q_of_qb, sweep, qb_of_q) - sweep
    sign = np.sign(returned)
    found = []
    for index in np.flatnonzero(sign[:-1] * sign[1:] < 0):
        share = returned[index] / (returned[index] - returned[index + 1])
        qb = sweep[index] + share * (sweep[index + 1] - sweep[index])
        q = float(np.interp(qb, sweep, q_of_qb))
        found.append((qb, q))
    for index in np.flatnonzero(sign == 0):
        found.append((float(sweep[index]), float(q_of_qb[index])))
    slope_q = np.gradient(q_of_qb, sweep)
    slope_qb = np.gradient(qb_of_q, sweep)
    gains = [float(np.interp(qb, sweep, slope_q) * np.interp(q, sweep, slope_qb)) for qb, q in found]
    # round trip qb -> q -> qb from every start, the large-signal loop gain
    round_trip = slope_q * np.interp(q_of_qb, sweep, slope_qb)
    order = sorted(range(len(found)), key=lambda index: found[index][0])
    return [found[index] for index in order], [gains[index] for index in order], float(np.max(round_trip))


def figures(record):
    states, gains, largest = crossings(record.field("sweep"), record.field("q"), record.field("qb"))
    if not states:
        raise dump.DumpError("the transfer curves never meet")
    middle = min(range(len(states)), key=lambda index: abs(states[index][0] - states[index][1]))
    qb, q = states[middle]
    return {"crossings": len(states), "balance_mv": 1000.0 * (q + qb) / 2,
            "loop_gain": gains[middle], "loop_gain_max": largest, "vdd": record.scalar("vdd")}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[0]) if argv else folder / "m2_transfer.dump"
    try:
        passes = dump.read(path)
        found = figures(passes[0])
    except (dump.DumpError, OSError) as error:
        print(f"error: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
