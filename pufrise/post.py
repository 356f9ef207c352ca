# ============================================================================
# post.py   Figures of the array, chips and macro benches
# ============================================================================

import os
import sys

import numpy as np

from . import dump, metrics

CELLS = 64
TILE_CELLS = 16
ENROLL = "enroll"
# A storage node pair closer than this share of the island supply has not resolved.
RESOLVED_SHARE = 0.5
# Logic thresholds on key and key_valid, as shares of vddd.
HIGH_SHARE = 0.7
LOW_SHARE = 0.3


def response(record, name="final", cells=CELLS):
    """Bits of one power-up: 1 where v(q) > v(qb)."""
    return (record.field(name, cells) > 0).astype(np.uint8)


def unresolved(record, cells=CELLS):
    return int(np.count_nonzero(np.abs(record.field("final", cells)) < RESOLVED_SHARE * record.scalar("vdd")))


def array(passes):
    """Flips against enrollment at the supply and temperature extremes."""
    by_label = {record.label: record for record in passes}
    if ENROLL not in by_label:
        raise dump.DumpError("the array dump has no enrollment pass")
    enrolled = response(by_label[ENROLL])
    others = [record for record in passes if record.label != ENROLL]
    if not others:
        raise dump.DumpError("the array dump has no pass besides enrollment")
    figures = {"flips_pct": 100.0 * np.count_nonzero(metrics.flipped(enrolled, [response(one) for one in others])) / CELLS}
    each = {one.label: 100.0 * metrics.fractional_hd(enrolled, response(one)) for one in others}
    figures |= {f"flips_{label}_pct": value for label, value in each.items()}
    figures["flips_worst_pct"] = metrics.worst(each)[1]
    figures["hw_enroll_pct"] = 100.0 * metrics.fractional_hw(enrolled)
    figures["dv_m2_mv"] = 1000.0 * float(np.mean(np.abs(by_label[ENROLL].field("m2", CELLS))))
    figures["m2_agree_pct"] = 100.0 * float(np.mean(response(by_label[ENROLL], "m2") == enrolled))
    figures["vddi_min_v"] = metrics.worst({one.label: one.scalar("vmin") for one in passes}, higher_is_worse=False)[1]
    droops = {one.label: 100.0 * (1.0 - one.scalar("vmin") / one.scalar("vdd")) for one in passes}
    figures["droop_pct"] = metrics.worst(droops)[1]
    figures["unresolved_cells"] = max(unresolved(one) for one in passes)
    return figures


def chips(passes):
    """Uniqueness and weight over the chips of one deck."""
    if len(passes) < 2:
        raise dump.DumpError("the chips dump needs at least two chips")
    responses = [response(one) for one in passes]
    return {
        "hd_inter_pct": 100.0 * metrics.mean_inter_hd(responses),
        "hw_pct": 100.0 * float(np.mean(np.concatenate(responses))),
        "dv_m2_mv": 1000.0 * float(np.mean([np.mean(np.abs(one.field("m2", CELLS))) for one in passes])),
        "unresolved_cells": sum(unresolved(one) for one in passes),
    }


def macro(passes):
    """Key bits read out against the storage nodes of their cells."""
    if len(passes) != 1:
        raise dump.DumpError(f"the macro dump holds {len(passes)} passes, not one")
    record = passes[0]
    vddd = record.scalar("vddd")
    key, valid = record.field("key", CELLS), record.field("valid", CELLS)
    cells = response(record)
    resolved = np.abs(record.field("final", CELLS)) >= RESOLVED_SHARE * record.scalar("vdd")
    clean = (key > HIGH_SHARE * vddd) | (key < LOW_SHARE * vddd)
    read = (key > HIGH_SHARE * vddd).astype(np.uint8)
    right = (valid > HIGH_SHARE * vddd) & clean & resolved & (read == cells)
    figures = {"read_errors": int(CELLS - np.count_nonzero(right)), "key_hw_pct": 100.0 * metrics.fractional_hw(read)}
    # The wake time counts only when the first bit is its cell's own.
    if right[0]:
        figures["first_bit_ns"] = record.scalar("first_ns")
    return figures


def powerup(passes):
    """Unresolved cells and the M2 difference of one tile power-up."""
    if len(passes) != 1:
        raise dump.DumpError(f"the powerup dump holds {len(passes)} passes, not one")
    record = passes[0]
    return {
        "unresolved_cells": unresolved(record, TILE_CELLS),
        "dv_m2_mv": 1000.0 * float(np.mean(np.abs(record.field("m2", TILE_CELLS)))),
    }


BENCHES = {"array": array, "chips": chips, "macro": macro, "powerup": powerup}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: python3 -m pufrise.post {{{'|'.join(BENCHES)}}} [DUMP]", file=sys.stderr)
        return 2
    path = argv[1] if len(argv) == 2 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{argv[0]}.dump")
    try:
        figures = BENCHES[argv[0]](dump.read(path))
    except dump.DumpError as error:
        print(f"error: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
