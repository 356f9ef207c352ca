# ============================================================================
# sensitivity.py   Mismatch weights and predicted flips of puf_cell
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import dump

ENROLL = "enroll"
PARAMS = ("delvto", "factuo", "w", "l")
# Devices on the q side of a matched pair. The rest have no twin.
PAIRED = ("xmp1", "xmp3", "xmn1", "xmn2", "xmn3", "xmpa", "xmna")
PAIR_NAMES = {"xmp1": "p1_p2", "xmp3": "p3_p4", "xmn1": "n1_n4", "xmn2": "n2_n5", "xmn3": "n3_n6",
              "xmpa": "buffer_p", "xmna": "buffer_n", "xmnt": "gate_n", "xmpt": "gate_p"}
# load whose threshold step gives the M2 gain
LOAD = "xmn2"
# Sample of the storage-node difference taken as delayed-reset falls (1 ns after the first).
M2_SAMPLE = 4
# The decision is read at the last sample where every run is still within this of nominal, so
# the cell is still linear in each perturbation.
LINEAR_V = 0.03
MONTE_CARLO = 400_000
SEED = 1

SUBCKT = re.compile(r"^\.subckt\s+puf_cell\b(.*?)^\.ends", re.S | re.M | re.I)
DEVICE = re.compile(r"^(x\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_(nmos|pmos)\s+(.*)$")
SIZE = re.compile(r"(\w+)\s*=\s*([0-9.eE+-]+)(u?)")


class SensitivityError(ValueError):
    """A sensitivity dump or netlist that cannot give weights."""


def devices(netlist):
    """Kind, width and length in metres and finger count of each transistor of puf_cell, or of the only cell."""
    text = Path(netlist).read_text()
    cell = SUBCKT.search(text)
    found = {}
    for line in (cell[1] if cell else text).splitlines():
        match = DEVICE.match(line.strip())
        if not match:
            continue
        sizes = {key: float(value) * (1e-6 if micro else 1.0) for key, value, micro in SIZE.findall(match[3])}
        if "w" not in sizes or "l" not in sizes:
            raise SensitivityError(f"{match[1]} has no w or l")
        found[match[1]] = (match[2], sizes["w"], sizes["l"], max(1, round(sizes.get("ng", 1))))
    if not found:
        raise SensitivityError(f"{netlist} holds no kit transistor")
    return found


def kit_mismatch(library):
    """The kit's mismatch parameters, such as sg13g2_lv_nmos_delvto_mm."""
    values = dict(re.findall(r"\.param\s+(sg13g2_lv_\w+_mm)\s*=\s*([0-9.eE+-]+)", Path(library).read_text()))
    if len(values) < 8:
        raise SensitivityError(f"{library} lacks the lv mismatch parameters")
    return {name: float(value) for name, value in values.items()}


def sigma(kind, width, length, param, kit, fingers=1):
    """One kit sigma of a mismatch term of one device, its fingers drawn apart.

    Threshold and current-factor terms follow the whole area either way. Each
    finger's own width error moves the total width, so the width term grows
    with the square root of the finger count, and each finger's length error
    moves only its share of the current, so the length term shrinks by it.
    """
    area = width * length * 1e12
    if param in ("delvto", "factuo"):
        return kit[f"sg13g2_lv_{kind}_{param}_mm"] / math.sqrt(area)
    spread = math.sqrt(fingers) if param == "w" else 1 / math.sqrt(fingers)
    return kit[f"sg13g2_lv_{kind}_d{param}_mm"] * spread


def weights(passes, cell, kit):
    """Per condition: sigma-scaled weights of every term on the decision and on the M2 difference."""
    by_label = {one.label: one for one in passes}
    conditions = [one.label.split("__")[0] for one in passes if one.label.endswith("__nominal__none__z")]
    if ENROLL not in conditions:
        raise SensitivityError("the dump has no enrollment")
    terms = [(device, param) for device in PAIR_NAMES for param in PARAMS]
    result = {}
    for condition in conditions:
        nominal = by_label[f"{condition}__nominal__none__z"].field("vd")
        slopes, reach, gain = [], [], None
        for device, param in terms:
            plus = by_label.get(f"{condition}__{device}__{param}__p")
            minus = by_label.get(f"{condition}__{device}__{param}__m")
            if plus is None or minus is None:
                raise SensitivityError(f"{condition}: no runs of {device} {param}")
            high, low = plus.field("vd", nominal.size), minus.field("vd", nominal.size)
            step = plus.scalar("step")
            kind, width, length, fingers = cell[device]
            scale = sigma(kind, width, length, param, kit, fingers) * (math.sqrt(2) if device in PAIRED else 1.0)
            slopes.append((high - low) / (2 * step) * scale)
            if (device, param) == (LOAD, "delvto"):
                gain = (high[M2_SAMPLE] - low[M2_SAMPLE]) / (2 * step)
            reach.append(np.maximum(np.abs(high - nominal), np.abs(low - nominal)))
        slopes, reach = np.array(slopes), np.array(reach)
        linear = np.flatnonzero(reach.max(axis=0) <= LINEAR_V)
        if linear.size == 0 or linear[-1] < M2_SAMPLE:
            raise SensitivityError(f"{condition}: the cell leaves its linear range before delayed-reset falls")
        pick = linear[-1]
        record = by_label[f"{condition}__nominal__none__z"]
        result[condition] = {"decision": slopes[:, pick], "m2": slopes[:, M2_SAMPLE],
                             "offset": nominal[pick], "sample": int(pick),
                             "m2_gain": abs(gain),
                             "m2_ns": 1e9 * (record.scalar("t_rstd") - record.scalar("t_cell")),
                             "droop_pct": 100 * (1 - record.scalar("vmin") / record.scalar("vdd"))}
    return terms, result


def angle(first, second):
    cosine = float(np.dot(first, second) / (np.linalg.norm(first) * np.linalg.norm(second)))
    return math.acos(max(-1.0, min(1.0, cosine)))


def figures(terms, result):
    names = [PAIR_NAMES[device] for device, _ in terms]
    pairs = list(dict.fromkeys(names))
    enroll = result[ENROLL]
    draws = np.random.default_rng(SEED).standard_normal((MONTE_CARLO, len(terms)))
    enrolled = draws @ enroll["decision"] + enroll["offset"] > 0
    found, any_flip = {}, np.zeros(MONTE_CARLO, dtype=bool)
    for condition, one in result.items():
        power = one["decision"] ** 2
        for pair in pairs:
            share = sum(value for value, name in zip(power, names) if name == pair) / power.sum()
            found[f"share_{pair}_{condition}_pct"] = 100 * share
        found[f"m2_gain_{condition}"] = one["m2_gain"]
        found[f"m2_ns_{condition}"] = one["m2_ns"]
        found[f"droop_{condition}_pct"] = one["droop_pct"]
        m2_power = one["m2"] ** 2
        found[f"m2_share_n2_n5_{condition}_pct"] = 100 * sum(
            value for value, name in zip(m2_power, names) if name == "n2_n5") / m2_power.sum()
        found[f"m2_agree_{condition}_pct"] = 100 * (1 - angle(one["m2"], one["decision"]) / math.pi)
        if condition == ENROLL:
            continue
        decided = draws @ one["decision"] + one["offset"] > 0
        flips = decided != enrolled
        any_flip |= flips
        found[f"angle_{condition}_pct"] = 100 * angle(one["decision"], enroll["decision"]) / math.pi
        found[f"flips_{condition}_pct"] = 100 * float(np.mean(flips))
    found["flips_pct"] = 100 * float(np.mean(any_flip))
    return found


def table(terms, result):
    """Each term's share of the decision at every condition, largest at enrollment first."""
    conditions = list(result)
    lines = ["term              " + "".join(f"{name:>11}" for name in conditions)]
    power = {name: one["decision"] ** 2 / np.sum(one["decision"] ** 2) for name, one in result.items()}
    for index in np.argsort(-power[ENROLL]):
        device, param = terms[index]
        lines.append(f"{device:6} {param:10} " + "".join(f"{100 * power[name][index]:10.2f}%" for name in conditions))
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[0]) if argv else folder / "sensitivity.dump"
    root = Path(os.environ.get("SIGNOFF_ROOT", Path(__file__).resolve().parent.parent))
    library = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")
    try:
        # the cell that the run simulated, else the project's schematic
        netlist = path.parent / "cells.spice"
        if not netlist.exists():
            netlist = root / "ip/puf_cell.spice"
        terms, result = weights(dump.read(path), devices(netlist), kit_mismatch(library))
        found = figures(terms, result)
        (path.parent / "sensitivity.txt").write_text(table(terms, result) + "\n")
    except (dump.DumpError, SensitivityError, OSError) as error:
        print(f"error: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
