# ============================================================================
# runtime.py   Core-minutes of each bench in a signoff run folder
# ============================================================================
# Every bench run is one single-threaded process (ngspice, Icarus or a
# command of this project run one at a time), so the time from the start of
# a run folder to its last written file is the core time that run held. A
# run starts when signoff writes its command file (run.log.cmd or
# command.log.cmd).

import argparse
import sys
from pathlib import Path

STARTS = ("run.log.cmd", "command.log.cmd")


def run_seconds(folder):
    """Seconds from the command file of one run folder to its last written file."""
    folder = Path(folder)
    starts = [folder / name for name in STARTS if (folder / name).is_file()]
    if not starts:
        raise ValueError(f"{folder} has no command file")
    start = min(path.stat().st_mtime for path in starts)
    end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return end - start


def benches(spec):
    """{bench: (runs, core-minutes)} of one signoff spec folder."""
    found = {}
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        runs = [path for path in sorted(bench.iterdir()) if path.is_dir()]
        if not runs:
            raise ValueError(f"{bench} holds no run")
        found[bench.name] = (len(runs), sum(run_seconds(run) for run in runs) / 60.0)
    if not found:
        raise ValueError(f"{spec} holds no bench")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pufrise.runtime", description="Core-minutes of each bench in a signoff run folder")
    parser.add_argument("spec", help="spec folder of a signoff run, such as build/signoff/pufrise/spec")
    arguments = parser.parse_args(argv)
    try:
        found = benches(arguments.spec)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<14}{'runs':>6}{'core-min':>10}")
    for bench, (runs, minutes) in found.items():
        print(f"{bench:<14}{runs:>6}{minutes:>10.1f}")
    print(f"{'total':<14}{sum(runs for runs, _ in found.values()):>6}{sum(minutes for _, minutes in found.values()):>10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
