# ============================================================================
# wave.py   Wake waveform tables and their edge times
# ============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np

# Each signal is judged at half of its own rail.
LOGIC = ("wake", "hdr_en", "rst", "key", "key_valid")
ANALOG = ("hgate", "vddi", "pg", "rst_cell", "rstd", "q", "qb")
VECTOR = re.compile(r"v\((?:[a-z0-9_]+\.)*([a-z0-9_]+)\)")
PARAMETER = re.compile(r"(?im)^\.param\s+(vddd?)\s*=\s*([0-9.eE+-]+)\s*$")

# compression of the raw run
STEP_SHARE = 0.01
LONGEST_GAP = 5e-9


class WaveError(ValueError):
    """A waveform that is truncated, garbled or lacks a signal."""


# ----------------------------------------------------------------------------
# Raw ngspice output
# ----------------------------------------------------------------------------

def read_raw(path):
    """Column names and values of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveError(f"cannot read the waveform: {error}") from None
    if len(lines) < 3:
        raise WaveError("the waveform holds fewer than two points")
    head = lines[0].split()
    if head[0] != "time":
        raise WaveError("the waveform does not start with a time column")
    names = []
    for vector in head[1:]:
        found = VECTOR.fullmatch(vector)
        if not found:
            raise WaveError(f"column {vector!r} is no node voltage")
        names.append(found.group(1))
    if len(set(names)) != len(names):
        raise WaveError("two columns have the same node name")
    values = _numbers(lines[1:], len(head), 2)
    return ["time"] + names, values


def compress(values, supply):
    """Rows to keep: every row after which some signal has moved by 1% of the
    supply, or after 5 ns without such a move, and the last."""
    keep = [0]
    for row in range(1, len(values)):
        last = values[keep[-1]]
        moved = np.max(np.abs(values[row, 1:] - last[1:])) >= STEP_SHARE * supply
        if moved or values[row, 0] - last[0] >= LONGEST_GAP:
            if row - 1 != keep[-1] and moved:
                keep.append(row - 1)
            keep.append(row)
    if keep[-1] != len(values) - 1:
        keep.append(len(values) - 1)
    return np.array(keep)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def write_table(path, names, values, vdd, vddd):
    """Writes a table in ns and V, with its supplies and an end line."""
    lines = [f"# wake waveform, time in ns, voltages in V", f"vdd {vdd:.6g}", f"vddd {vddd:.6g}",
             " ".join(["time_ns"] + names[1:])]
    for row in values:
        lines.append(" ".join([f"{row[0] * 1e9:.4f}"] + [f"{value:.4f}" for value in row[1:]]))
    lines.append(f"end {len(values)}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """The table as a dict of arrays (time in s), with vdd and vddd."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise WaveError(f"cannot read the table: {error}") from None
    if len(lines) < 5 or not lines[-1].startswith("end "):
        raise WaveError("the table has no end line, so it was cut short")
    supplies = {}
    for line in lines[:2]:
        words = line.split()
        if len(words) != 2 or words[0] not in ("vdd", "vddd"):
            raise WaveError(f"expected a supply line, found {line!r}")
        supplies[words[0]] = _numbers([words[1]], 1, 1)[0, 0]
    if set(supplies) != {"vdd", "vddd"}:
        raise WaveError("the table needs both vdd and vddd")
    names = lines[2].split()
    if names[0] != "time_ns" or len(set(names)) != len(names):
        raise WaveError("the column line must start with time_ns and name each column once")
    values = _numbers(lines[3:-1], len(names), 2)
    count = lines[-1].split()[1]
    if not count.isdigit() or int(count) != len(values):
        raise WaveError(f"the end line says {count}, and the table holds {len(values)} rows")
    table = {name: values[:, column] for column, name in enumerate(names)}
    table["time"] = table.pop("time_ns") * 1e-9
    return table, supplies


def _numbers(lines, width, least):
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != width:
            raise WaveError(f"row {number} holds {len(words)} values, not {width}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"row {number} holds a word that is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveError(f"row {number} holds a value that is not finite")
        rows.append(row)
    if len(rows) < least:
        raise WaveError(f"fewer than {least} rows")
    values = np.array(rows)
    if np.any(np.diff(values[:, 0]) < 0):
        raise WaveError("time runs backwards")
    return values


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossing(time, signal, level, edge, after=0.0):
    """First time after `after` at which the signal crosses the level on a
    rising or falling edge, interpolated linearly."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    above = signal >= level
    if edge == "rise":
        steps = np.flatnonzero(~above[:-1] & above[1:])
    else:
        steps = np.flatnonzero(above[:-1] & ~above[1:])
    steps = steps[time[steps + 1] > after]
    if steps.size == 0:
        raise WaveError(f"no {edge} through {level:.3g} V after {after * 1e9:.1f} ns")
    step = steps[0]
    share = (level - signal[step]) / (signal[step + 1] - signal[step])
    return float(time[step] + share * (time[step + 1] - time[step]))


def events(table, supplies):
    """Times of the wake sequence in s, from the wake request on."""
    for name in LOGIC + ANALOG:
        if name not in table:
            raise WaveError(f"the table has no column {name}")
    time = table["time"]
    half = {name: supplies["vddd"] / 2 for name in LOGIC} | {name: supplies["vdd"] / 2 for name in ANALOG}

    def edge(name, direction, after, level=None):
        return crossing(time, table[name], half[name] if level is None else level, direction, after)

    wake = edge("wake", "rise", 0.0)
    found = {"wake": wake}
    found["hdr_en"] = edge("hdr_en", "rise", wake)
    found["vddi_90"] = edge("vddi", "rise", found["hdr_en"], 0.9 * supplies["vdd"])
    found["pg"] = edge("pg", "rise", found["hdr_en"])
    found["rst"] = edge("rst", "fall", found["pg"])
    found["rst_cell"] = edge("rst_cell", "fall", found["pg"])
    found["rstd"] = edge("rstd", "fall", found["rst_cell"])
    found["key_valid"] = edge("key_valid", "rise", found["rstd"])
    found["down"] = edge("hdr_en", "fall", found["key_valid"])
    found["vddi_10"] = edge("vddi", "fall", found["down"], 0.1 * supplies["vdd"])
    return found


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def supplies_of(deck):
    """vdd and vddd from the .param lines of a run deck."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise WaveError(f"cannot read the run deck: {error}") from None
    found = {name: float(value) for name, value in PARAMETER.findall(text)}
    if set(found) != {"vdd", "vddd"}:
        raise WaveError(f"{deck} does not set both vdd and vddd")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m pufrise.wave RUN_FOLDER TABLE", file=sys.stderr)
        return 2
    folder, out = Path(argv[0]), argv[1]
    try:
        supplies = supplies_of(folder / "run.sp")
        names, values = read_raw(folder / "wake_wave.raw")
        if missing := [name for name in LOGIC + ANALOG if name not in names]:
            raise WaveError(f"the run saved no {', '.join(missing)}")
        # Only the tabled signals set the compression, so the clock adds no points.
        columns = [0] + [names.index(name) for name in LOGIC + ANALOG]
        names, values = [names[column] for column in columns], values[:, columns]
        kept = values[compress(values, supplies["vdd"])]
        write_table(out, names, kept, supplies["vdd"], supplies["vddd"])
        table, supplies = read_table(out)
        found = events(table, supplies)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{out}: {len(kept)} of {len(values)} points")
    for name, when in found.items():
        print(f"{name:<10} {(when - found['wake']) * 1e9:9.2f} ns after the wake request")
    return 0


if __name__ == "__main__":
    sys.exit(main())
