#!/usr/bin/env python3
# ============================================================================
# plots.py   Datasheet plots from recorded runs
# ============================================================================

import argparse
import csv
import itertools
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pufrise import dump, metrics, post, wave  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
SEEDS = 8
CHIPS_SEEDS = 2
FLIPS_LIMIT = 5.0
FLIPS_STRETCH = 2.0
UNIQUENESS = (42.0, 58.0)
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
DPI = 100


class PlotError(ValueError):
    """A recorded run that is missing or does not hold what a plot needs."""


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def figures_of(log):
    try:
        return {name: float(value) for name, value in FIGURE.findall(Path(log).read_text())}
    except (OSError, ValueError) as error:
        raise PlotError(f"{log}: {error}") from None


def row_values(spec, row):
    """Values of one row in a run's values.csv, by the text of their place."""
    path = Path(spec) / "values.csv"
    try:
        with open(path, newline="") as stream:
            found = {line["where"]: float(line["value"]) for line in csv.DictReader(stream) if line["row"] == row}
    except (OSError, KeyError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    if not found:
        raise PlotError(f"{path} has no row {row}")
    return found


def flips(specs):
    """Per corner, the mean flips of the values.csv and each seed's figure."""
    found = {}
    for spec in specs:
        for where, mean in row_values(spec, "flips").items():
            corner = where.split(",")[0]
            seeds = []
            for seed in range(1, SEEDS + 1):
                figures = figures_of(Path(spec) / "array" / f"{corner}_sample_{seed}" / "post.log")
                if "flips_pct" not in figures:
                    raise PlotError(f"{corner} seed {seed} printed no flips_pct")
                seeds.append(figures["flips_pct"])
            if abs(np.mean(seeds) - mean) > 1e-3:
                raise PlotError(f"{corner}: the seeds average {np.mean(seeds):.4f}%, values.csv says {mean}%")
            if corner in found:
                raise PlotError(f"{corner} appears in two runs")
            found[corner] = (mean, seeds)
    if missing := [corner for corner in CORNERS if corner not in found]:
        raise PlotError(f"no flips at {', '.join(missing)}")
    return found


def chip_distances(run):
    """Fractional Hamming distances of the 28 chip pairs, per seed, in %."""
    found = {}
    means = row_values(Path(run) / "spec", "uniqueness")
    for seed in range(1, CHIPS_SEEDS + 1):
        try:
            passes = dump.read(Path(run) / "spec" / "chips" / f"tt_sample_{seed}" / "chips.dump")
            responses = [post.response(one) for one in passes]
        except dump.DumpError as error:
            raise PlotError(f"chips seed {seed}: {error}") from None
        pairs = [100.0 * metrics.fractional_hd(first, second) for first, second in itertools.combinations(responses, 2)]
        if len(pairs) != 28:
            raise PlotError(f"chips seed {seed} holds {len(responses)} chips, not 8")
        recorded = means.get(f"tt sample {seed}")
        if recorded is None or abs(np.mean(pairs) - recorded) > 1e-3:
            raise PlotError(f"chips seed {seed}: the pairs average {np.mean(pairs):.4f}%, values.csv says {recorded}")
        found[seed] = pairs
    return found


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot_signals(axes, time, table, groups, supplies):
    for axis, (title, signals) in zip(axes, groups):
        for name, label, style in signals:
            axis.plot(time, table[name], label=label, **style)
        axis.set_ylabel(f"{title} (V)", fontsize=8)
        axis.set_ylim(-0.1, 1.1 * max(supplies.values()))
        axis.legend(loc="center right", fontsize=7, frameon=False)
        axis.tick_params(labelsize=8)
        axis.grid(alpha=0.3)


def mark(axes, times, labels):
    for when, label in zip(times, labels):
        for axis in axes:
            axis.axvline(when, color="grey", linewidth=0.6, linestyle=":")
        axes[0].annotate(label, (when, 1.0), xycoords=("data", "axes fraction"), xytext=(2, 2),
                         textcoords="offset points", fontsize=7, color="grey")


THIN = {"linewidth": 1.0}
WIDE = {"linewidth": 3.0, "alpha": 0.35}


def plot_wake(table, supplies, out, zoom):
    found = wave.events(table, supplies)
    start = found["wake"]
    time = (table["time"] - start) * 1e9
    after = {name: (when - start) * 1e9 for name, when in found.items()}

    # whole wake, up to the sixth key bit
    stop = after["key_valid"] + 6 * 20
    groups = [
        ("request", [("wake", "wake", THIN), ("hdr_en", "hdr_en", THIN)]),
        ("island", [("vddi", "vddi", THIN), ("pg", "pg", THIN), ("hgate", "header gate", THIN)]),
        ("reset", [("rst", "rst", THIN), ("rst_cell", "rst (cells)", THIN), ("rstd", "rstd", THIN)]),
        ("cell (0, 0)", [("q", "q", THIN), ("qb", "qb", THIN)]),
        ("read-out", [("key_valid", "key_valid", WIDE), ("key", "key", THIN)]),
    ]
    figure, axes = plt.subplots(len(groups), 1, sharex=True, figsize=(7.5, 6.5))
    plot_signals(axes, time, table, groups, supplies)
    mark(axes, [after["pg"], after["rstd"], after["key_valid"]], ["pg", "rstd", "first bit"])
    axes[-1].set_xlabel("time after the wake request (ns)", fontsize=8)
    axes[-1].set_xlim(-20, stop)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)

    # evaluation, M2 and M3
    groups = [
        ("reset", [("rst_cell", "rst (cells)", THIN), ("rstd", "rstd", THIN)]),
        ("cell (0, 0)", [("q", "q", THIN), ("qb", "qb", THIN), ("vddi", "vddi", THIN)]),
    ]
    figure, axes = plt.subplots(len(groups), 1, sharex=True, figsize=(7.5, 3.2))
    plot_signals(axes, time, table, groups, supplies)
    mark(axes, [after["rst_cell"], after["rstd"]], ["M2", "M3"])
    axes[-1].set_xlabel("time after the wake request (ns)", fontsize=8)
    axes[-1].set_xlim(after["rst_cell"] - 10, after["rstd"] + 30)
    figure.tight_layout()
    figure.savefig(zoom, dpi=DPI)
    plt.close(figure)
    return after


def plot_flips(found, out):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    places = np.arange(len(CORNERS))
    axis.bar(places, [found[corner][0] for corner in CORNERS], width=0.55, color="tab:blue", alpha=0.6,
             label="mean of 8 seeds")
    for place, corner in zip(places, CORNERS):
        seeds = found[corner][1]
        axis.plot(np.full(len(seeds), place) + np.linspace(-0.18, 0.18, len(seeds)), seeds, "o", markersize=3,
                  color="black", label="each seed" if place == 0 else None)
    axis.axhline(FLIPS_LIMIT, color="tab:red", linewidth=1.0, label="limit, mean at most 5%")
    axis.axhline(FLIPS_STRETCH, color="tab:red", linewidth=1.0, linestyle="--", label="stretch, at most 2%")
    axis.set_xticks(places, CORNERS)
    axis.set_ylabel("flips (% of 64 bits)")
    axis.set_ylim(0, 16)
    axis.legend(fontsize=7, frameon=False, loc="upper right")
    axis.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_distances(found, out):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    # two bits a bin, centred on whole bit counts
    bins = (np.arange(16, 50, 2) - 0.5) * 100 / 64
    axis.hist([found[seed] for seed in sorted(found)], bins=bins, stacked=True,
              label=[f"seed {seed}, mean {np.mean(found[seed]):.1f}%" for seed in sorted(found)])
    axis.axvspan(*UNIQUENESS, color="tab:green", alpha=0.12, label="limit of the mean, 42 to 58%")
    axis.set_xlabel("fractional Hamming distance between two chips (%)")
    axis.set_ylabel("chip pairs")
    axis.legend(fontsize=7, frameon=False, loc="upper left")
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from recorded runs")
    parser.add_argument("--wave", help="table written by python3 -m pufrise.wave; without it the wake plots are left as they are")
    parser.add_argument("--array", required=True, nargs="+", help="spec folders of array runs")
    parser.add_argument("--chips", required=True, help="run folder of the chips bench at tt")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        times = {}
        if arguments.wave:
            table, supplies = wave.read_table(arguments.wave)
            times = plot_wake(table, supplies, out / "wake.png", out / "wake_eval.png")
        found = flips(arguments.array)
        plot_flips(found, out / "flips.png")
        distances = chip_distances(arguments.chips)
        plot_distances(distances, out / "chips_distance.png")
    except (PlotError, wave.WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if times:
        print("wake sequence, ns after the wake request")
        for name, when in times.items():
            print(f"  {name:<10} {when:9.2f}")
    else:
        print("wake plots not drawn: no --wave table")
    print("flips, % of 64 bits")
    for corner in CORNERS:
        mean, seeds = found[corner]
        print(f"  {corner:<8} mean {mean:6.3f}   seeds {' '.join(f'{value:.2f}' for value in seeds)}")
    print("inter-chip distance of 28 pairs, %")
    for seed, pairs in distances.items():
        print(f"  seed {seed}  mean {np.mean(pairs):.3f}  least {min(pairs):.2f}  greatest {max(pairs):.2f}")
    drawn = ("wake.png", "wake_eval.png") if times else ()
    for name in (*drawn, "flips.png", "chips_distance.png"):
        size = (out / name).stat().st_size
        print(f"{out / name}: {size / 1000:.0f} kB")
        if size > 100_000:
            print(f"error: {out / name} is over 100 kB", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
