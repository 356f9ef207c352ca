# ============================================================================
# post.py   Figures of the array, chips, macro and remanence benches
# ============================================================================

import os
import sys

import numpy as np

from . import dump, metrics

CELLS = 64
TILE_CELLS = 16
ENROLL = "enroll"
FRESH = "fresh"
EXTREMES = ("cold_low", "cold_high", "hot_low", "hot_high")
# first state of each forced pass: q pulled low reads 0, qb pulled low reads 1
FORCED = {"q": 0, "b": 1}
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
    inner = [one for one in others if one.label not in EXTREMES]
    if inner:
        corners = [response(one) for one in others if one.label in EXTREMES]
        if len(corners) != len(EXTREMES):
            raise dump.DumpError("a grid dump needs all four extremes")
        bounded = metrics.flipped(enrolled, corners)
        figures["flips_extremes_pct"] = 100.0 * np.count_nonzero(bounded) / CELLS
        figures["flips_inner_only_pct"] = 100.0 * np.count_nonzero(metrics.flipped(enrolled, [response(one) for one in inner]) & ~bounded) / CELLS
    figures["hw_enroll_pct"] = 100.0 * metrics.fractional_hw(enrolled)
    figures["dv_m2_mv"] = 1000.0 * float(np.mean(np.abs(by_label[ENROLL].field("m2", CELLS))))
    figures["m2_agree_pct"] = 100.0 * float(np.mean(response(by_label[ENROLL], "m2") == enrolled))
    figures["vddi_min_v"] = metrics.worst({one.label: one.scalar("vmin") for one in passes}, higher_is_worse=False)[1]
    droops = {one.label: 100.0 * (1.0 - one.scalar("vmin") / one.scalar("vdd")) for one in passes}
    figures["droop_pct"] = metrics.worst(droops)[1]
    figures["unresolved_cells"] = max(unresolved(one) for one in passes)
    return figures


def duration(seconds):
    """A time as a figure name: 2e-7 is 200n, 0.0025 is 2p5m."""
    if not seconds > 0:
        raise dump.DumpError(f"an off time of {seconds} s")
    scale, unit = next(((scale, unit) for scale, unit in ((1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n")) if seconds >= 0.9995 * scale), (1e-12, "p"))
    return f"{seconds / scale:.3g}".replace(".", "p") + unit


def remanence(passes):
    """Bits that a second wake takes from the residue of a forced first state."""
    by_label = {record.label: record for record in passes}
    if FRESH not in by_label:
        raise dump.DumpError("the remanence dump has no fresh pass")
    fresh = response(by_label[FRESH])
    figures = {}
    independent = []
    wakes = [record.label for record in passes if record.label != FRESH]
    if odd := [label for label in wakes if label.split("_", 1)[0] not in FORCED or "_" not in label]:
        raise dump.DumpError(f"pass {odd[0]} is neither fresh nor a forced wake")
    for off in dict.fromkeys(label.split("_", 1)[1] for label in wakes):
        kept, residue = 0, np.zeros(CELLS)
        for side, forced in FORCED.items():
            record = by_label.get(f"{side}_{off}")
            if record is None:
                raise dump.DumpError(f"the remanence dump has no pass {side}_{off}")
            first = response(record, "first")
            if np.any(first != forced):
                raise dump.DumpError(f"pass {side}_{off}: {np.count_nonzero(first != forced)} cells did not take the forced state")
            # Only cells whose own bit is the other one tell residue from mismatch.
            kept += int(np.count_nonzero((fresh != forced) & (response(record) == forced)))
            residue += (1 if forced else -1) * record.field("m2", CELLS) / 2
        seconds = by_label[f"q_{off}"].scalar("off")
        if by_label[f"b_{off}"].scalar("off") != seconds:
            raise dump.DumpError(f"passes q_{off} and b_{off} have different off times")
        name = duration(seconds)
        figures[f"repeat_{name}_pct"] = 100.0 * kept / CELLS
        figures[f"rem_{name}_mv"] = 1000.0 * float(np.mean(residue))
        independent.append((seconds, kept == 0))
    if not independent:
        raise dump.DumpError("the remanence dump has no second wake")
    # shortest off time from which every longer one repeats no bit
    longest_repeating = max((seconds for seconds, clean in independent if not clean), default=None)
    after = [seconds for seconds, clean in independent if clean and (longest_repeating is None or seconds > longest_repeating)]
    if after:
        figures["independent_off_ms"] = 1000.0 * min(after)
    figures["dv_m2_mv"] = 1000.0 * float(np.mean(np.abs(by_label[FRESH].field("m2", CELLS))))
    figures["hw_fresh_pct"] = 100.0 * metrics.fractional_hw(fresh)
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


BENCHES = {"array": array, "chips": chips, "macro": macro, "powerup": powerup, "remanence": remanence}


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
