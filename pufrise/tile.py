# ============================================================================
# tile.py   Extracted puf_tile against its schematic, one seed
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import dump, netlist, post, spice

TOP = "puf_tile"
PROBE = re.compile(r"\b(xtile\.xc\d+_\d+)\.(qb|q)\b")


def deck(body, header, options, tile, title):
    """A power-up deck from the body of the plain bench deck."""
    return "\n".join([title, f".include {header}", f".options {options}", f".include {tile}", body, ".end", ""])


def body_of(path):
    """The bench deck without its title line, with its includes made absolute
    and its probes renamed as the flattened nets are."""
    lines = Path(path).read_text().splitlines()[1:]
    text = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include":
            line = f".include {(Path(path).parent / words[1]).resolve()}"
        elif words and words[0].lower() == ".end":
            continue
        text.append(PROBE.sub(r"\1_\2", line))
    return "\n".join(text)


def simulate(folder, text):
    spice.run(folder, text)
    passes = dump.read(folder / "powerup.dump")
    if len(passes) != 1:
        raise dump.DumpError(f"{folder}: the powerup dump holds {len(passes)} passes, not one")
    return passes[0]


def compare(extracted, schematic):
    """Figures of one seed from the two power-ups."""
    bits = {name: post.response(record, cells=post.TILE_CELLS) for name, record in (("extracted", extracted), ("schematic", schematic))}
    m2 = {name: record.field("m2", post.TILE_CELLS) for name, record in (("extracted", extracted), ("schematic", schematic))}
    return {
        "diff_pct": 100.0 * np.count_nonzero(bits["extracted"] != bits["schematic"]) / post.TILE_CELLS,
        "dv_m2_mv": 1000.0 * float(np.mean(np.abs(m2["extracted"]))),
        "m2_shift_mv": 1000.0 * float(np.mean(m2["extracted"] - m2["schematic"])),
        "unresolved_cells": max(post.unresolved(extracted, post.TILE_CELLS), post.unresolved(schematic, post.TILE_CELLS)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pufrise.tile", description="Extracted puf_tile against its schematic, one seed")
    parser.add_argument("deck", help="plain power-up deck that instantiates xtile")
    parser.add_argument("schematic", nargs="+", help="SPICE files of the tile's schematic")
    parser.add_argument("--options", default="", help="ngspice options, as in the configuration's [spice]")
    arguments = parser.parse_args(argv)

    try:
        header = os.environ["SIGNOFF_HEADER"]
        extracted_path = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    except KeyError as missing:
        print(f"error: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2

    try:
        subckts = netlist.read(*arguments.schematic)
        extracted = netlist.read(extracted_path)
        if TOP not in extracted:
            raise netlist.NetlistError(f"{extracted_path} holds no {TOP}")
        flat = netlist.flatten(subckts, TOP)
        (folder / "tile_extracted.spice").write_text(netlist.sort(flat, extracted[TOP], TOP))
        (folder / "tile_schematic.spice").write_text(netlist.flat_text(netlist.with_areas(flat), subckts[TOP].ports, TOP))

        records = {}
        for name in ("extracted", "schematic"):
            text = deck(body_of(arguments.deck), header, arguments.options,
                        (folder / f"tile_{name}.spice").resolve(), f"tile power-up, {name} tile")
            records[name] = simulate(folder / name, text)
        figures = compare(records["extracted"], records["schematic"])
    except (netlist.NetlistError, dump.DumpError, RuntimeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
