# ============================================================================
# key.py   Prints the key of one macro run
# ============================================================================

import re
import sys
from pathlib import Path

from . import dump, post


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m pufrise.key RUN_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    try:
        passes = dump.read(folder / "macro.dump")
        figures = post.macro(passes)
        log = (folder / "run.log").read_text(errors="replace")
    except (dump.DumpError, OSError) as error:
        print(f"error: {folder}: {error}", file=sys.stderr)
        return 1
    record = passes[0]
    vddd = record.scalar("vddd")
    key = "".join("1" if level > post.HIGH_SHARE * vddd else "0" for level in record.field("key", post.CELLS))
    energy = re.findall(r"(?m)^energy_pj\s*=\s*(\S+)", log)
    print(f"key         {key}")
    print(f"key (hex)   {int(key[::-1], 2):016x}   (bit 0 is the least significant)")
    print(f"read errors {figures['read_errors']}")
    print(f"wake time   {figures.get('first_bit_ns', float('nan')):.1f} ns   (wake request to first valid bit)")
    print(f"energy      {energy[-1] if energy else 'not measured'} pJ")
    return 0 if figures["read_errors"] == 0 and energy else 1


if __name__ == "__main__":
    sys.exit(main())
