# ============================================================================
# paired.py   Array responses of two netlists under the same draws
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from . import dump, post


def compare(first, second):
    """Figures of one seed from the array dumps of two variants."""
    one = {record.label: record for record in first}
    two = {record.label: record for record in second}
    if sorted(one) != sorted(two):
        raise dump.DumpError(f"the dumps hold different passes: {sorted(one)} and {sorted(two)}")
    enrolled = [post.response(side[post.ENROLL]) for side in (one, two)]
    shift = one[post.ENROLL].field("m2", post.CELLS) - two[post.ENROLL].field("m2", post.CELLS)
    return {
        "enroll_diff_pct": 100.0 * np.count_nonzero(enrolled[0] != enrolled[1]) / post.CELLS,
        "any_diff_pct": 100.0 * np.count_nonzero(np.any([post.response(one[label]) != post.response(two[label]) for label in one], axis=0)) / post.CELLS,
        "flips_first_pct": post.array(first)["flips_pct"],
        "flips_second_pct": post.array(second)["flips_pct"],
        "m2_shift_mv": 1000.0 * float(np.mean(shift)),
    }


def runs(folder):
    """{run name: array dump} of one signoff sim output folder."""
    found = {path.parent.name: path for path in sorted(Path(folder).glob("spec/array/*/array.dump"))}
    if not found:
        raise dump.DumpError(f"{folder} holds no array run")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pufrise.paired", description="Array responses of two netlists under the same draws")
    parser.add_argument("first", help="signoff sim output folder of the first variant")
    parser.add_argument("second", help="signoff sim output folder of the second variant")
    arguments = parser.parse_args(argv)

    try:
        first, second = runs(arguments.first), runs(arguments.second)
        if sorted(first) != sorted(second):
            raise dump.DumpError(f"the folders hold different runs: {sorted(first)} and {sorted(second)}")
        names = ("enroll_diff_pct", "any_diff_pct", "flips_first_pct", "flips_second_pct", "m2_shift_mv")
        print(f"{'run':<20}" + "".join(f"{name:>18}" for name in names))
        for run in sorted(first):
            figures = compare(dump.read(first[run]), dump.read(second[run]))
            print(f"{run:<20}" + "".join(f"{figures[name]:>18.4g}" for name in names))
    except dump.DumpError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
