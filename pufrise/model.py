# ============================================================================
# model.py   Real-number model against the transistors, one seed
# ============================================================================
#
# Offsets are referred to the threshold of each cell's q-side diode load
# (N2). A cell with offset x decides 1 when x > 0, and lowering N2's
# threshold by x balances it. Every deck holds the same devices in the same
# order, because ngspice draws mismatch in netlist order.

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import dump, netlist, post, spice

ROOT = Path(__file__).resolve().parent.parent
ARRAY = ROOT / "bench" / "model_array.spice"
BIAS = ROOT / "bench" / "bias_source.spice"
TOP_SV = ROOT / "bench" / "model_wake.sv"
MODEL_SV = ROOT / "model" / "pufrise_analog.sv"
SEQUENCER_SV = ROOT / "rtl" / "pufrise_seq.sv"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_SPICE = "ihp-sg13g2/libs.tech/ngspice"
CONFIG = ROOT / "signoff" / "pufrise.toml"
LIMITS = ROOT / "signoff" / "pufrise.limits.toml"
SCHEMATIC = ROOT / "ip" / "{cell}.spice"
LEAVES = ["puf_header", "puf_pgood", "puf_rstgen", "puf_colmux", "puf_latch"]
CHECK_CORNER = "tt"
BITS_ROW = "model_bits"

ROWS = 8
CELLS = post.CELLS
PROBE = "xana.xarr.xc{row}_{column}"
NOISE_CELL = 0

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
LOAD_STEP_V    = 1e-3     # threshold step on N2, each way
LINEAR_V       = 0.05     # storage-node difference still taken as linear
NOISE_LOW_HZ   = 100.0    # wakes at least 10 ms apart
NOISE_SIGMAS   = 3.0      # a cell is unstable within this many sigma
T_EN           = 20e-9    # header enable, as in the array bench
T_RST          = 180e-9   # reset release, 160 ns after the enable
T_DECIDED      = 200e-9   # end of the evaluate runs
T_READ         = 220e-9   # first row read, two clocks after the release
T_ROW          = 20e-9    # one row a clock
EDGE           = 100e-12


class BenchError(RuntimeError):
    """A run that failed or gave a result that cannot be read."""


# ----------------------------------------------------------------------------
# Cell devices
# ----------------------------------------------------------------------------

def load_fingers(cell):
    """Names of the MOS elements that make up N2, the diode load on q: NMOS
    with the gate on q and q on one side of the channel."""
    fingers = [element.name for element in cell.elements
               if element.is_mos and element.model.endswith("nmos")
               and element.nets[1] == "q" and "q" in (element.nets[0], element.nets[2])]
    if not fingers:
        raise BenchError(f"{cell.name} has no diode load on q")
    return fingers


def instance(index, finger):
    """The threshold shift of one finger of cell index, as ngspice names it."""
    probe = PROBE.format(row=index // ROWS, column=index % ROWS)
    return f"@n.{probe}.{finger}.nsg13_lv_nmos[delvto]"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _ns(seconds):
    return f"{seconds * 1e9:.4f}n"


def driver(steps):
    """Source text for a logic input that a kit inverter on vddd drives.
    steps are the (time, level) of the input itself, so the source carries
    the inverse, with EDGE-long edges."""
    def volts(level):
        return "0" if level else "{vddd}"

    if all(level == steps[0][1] for _, level in steps):
        return f"dc {volts(steps[0][1])}"
    level = steps[0][1]
    points = [f"0 {volts(level)}"]
    for time, target in steps[1:]:
        if target != level:
            points += [f"{_ns(time)} {volts(level)}", f"{_ns(time + EDGE)} {volts(target)}"]
            level = target
    return "pwl(" + " ".join(points) + ")"


def stimulus(reads):
    """Drivers of a power-up from the header, with the row reads or without."""
    inputs = {"hdr_en": [(0.0, 0), (T_EN, 1)], "rst": [(0.0, 1), (T_RST, 0)], "sel": [(0.0, 0)], "le": [(0.0, 0)]}
    for row in range(ROWS):
        start = T_READ + row * T_ROW
        inputs[f"row{row}"] = [(0.0, 0), (start, 1), (start + T_ROW, 0)] if reads else [(0.0, 0)]
    if reads:
        inputs["sel"] = inputs["le"] = [(0.0, 0), (T_READ, 1), (T_READ + ROWS * T_ROW, 0)]
    return {name: driver(steps) for name, steps in inputs.items()}


def circuit(header, cells, drivers, tie):
    """The part of every deck that holds devices. The drivers and loads are
    the same in every deck, so every deck draws the same mismatch."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    lines = [
        f".include {header}",
        f".include {cells}",
        f".include {Path(pdk) / STDCELLS}",
        f".include {BIAS}",
        f".include {ARRAY}",
        "",
        "vdda   vdda   0  {vdd}  ac 1",
        "vddd   vddd   0  {vddd}",
        "vbias  vbias  0  {vdd}",
        "vbref  vbref  0  {vdd}",
        "xbias  ibias  vbias  vbref  bias_source",
        "",
    ]
    for name in ["hdr_en", "rst", *(f"row{row}" for row in range(ROWS)), "sel", "le"]:
        lines.append(f"v{name}  {name}_n  0  {drivers[name]}")
        lines.append(f"xd{name}  {name}  {name}_n  vddd  0  sg13g2_inv_1")
    lines += [
        "",
        "xana   vdda  0  ibias  hdr_en  rst  rstd  rstd_cells  vddi",
        "+      row0 row1 row2 row3 row4 row5 row6 row7  sel  le  pg",
        "+      dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7  model_array",
        tie,
        "",
        "xlpg   pg_l  pg  vddd  0  sg13g2_inv_1",
        *(f"xld{column}   dout{column}_l  dout{column}  vddd  0  sg13g2_inv_1" for column in range(ROWS)),
    ]
    return "\n".join(lines)


def _probes():
    return [PROBE.format(row=index // ROWS, column=index % ROWS) for index in range(CELLS)]


TIE = "vtie   rstd_cells  rstd  0"


def bits_deck(header, cells):
    """Power-up from the header and a read of every row. le stays high
    through the reads, so each latch passes its column to dout and a row
    costs one select edge."""
    end = T_READ + ROWS * T_ROW + 2e-9
    control = [
        ".control",
        "save vddi rstd xana.rst_cell " + " ".join(f"dout{column}" for column in range(ROWS)),
        "save " + " ".join(f"{probe}.q {probe}.qb" for probe in _probes()),
        "option trtol = 20",
        f"tran 20p {_ns(end)} 0 5n",
        "let supply = @vdda[dc]",
        "let half = supply / 2",
        "meas tran t_cell when v(xana.rst_cell) = $&half fall=1",
        "meas tran t_rstd when v(rstd) = $&half fall=1",
        "let chain_ns = (t_rstd - t_cell) * 1e9",
        "let fall = mean(time lt t_rstd) * length(time)",
        f"let ready = mean(time lt {T_READ:.6g}) * length(time)",
        'set m2 = "m2"',
        'set final = "final"',
    ]
    for probe in _probes():
        control += [
            f"let difference = {probe}.q[fall] - {probe}.qb[fall]",
            'set m2 = "$m2 $&difference"',
            f"let difference = {probe}.q[ready] - {probe}.qb[ready]",
            'set final = "$final $&difference"',
        ]
    control.append('set read = "read"')
    for row in range(ROWS):
        control.append(f"let place = mean(time lt {T_READ + (row + 0.95) * T_ROW:.6g}) * length(time)")
        for column in range(ROWS):
            control += [f"let level = v(dout{column})[place]", 'set read = "$read $&level"']
    control += [
        'echo "# bits dump" > bits.dump',
        'echo "pass bits" >> bits.dump',
        'echo "vdd $&supply" >> bits.dump',
        'echo "chain_ns $&chain_ns" >> bits.dump',
        'echo "$m2" >> bits.dump',
        'echo "$final" >> bits.dump',
        'echo "$read" >> bits.dump',
        'echo "end 1" >> bits.dump',
        "rusage accept rejected totiter trantime",
        ".endc",
    ]
    return "\n".join(["model bench: array power-up and row reads", circuit(header, cells, stimulus(True), TIE), "",
                      *control, ".end", ""])


def _alter(fingers, change):
    lines = []
    for index in range(CELLS):
        for finger in fingers:
            target = instance(index, finger)
            lines += [f"let moved = {target} + {change:.6g}", f"alter {target} = $&moved"]
    return lines


def evaluate_deck(header, cells, fingers):
    """The power-up of the bits run up to the decision, with N2 raised and
    then lowered."""
    differences = " ".join(f"d{index}" for index in range(CELLS))
    lets = [f"let d{index} = {probe}.q - {probe}.qb" for index, probe in enumerate(_probes())]
    start = T_RST - 5e-9
    control = [
        ".control",
        "save rstd " + " ".join(f"{probe}.q {probe}.qb" for probe in _probes()),
        "set wr_singlescale",
        "set wr_vecnames",
        "option trtol = 20",
        *_alter(fingers, LOAD_STEP_V),
        f"tran 20p {_ns(T_DECIDED)} {_ns(start)} 5n",
        *lets,
        f"wrdata raised.txt v(rstd) {differences}",
        *_alter(fingers, -2 * LOAD_STEP_V),
        f"tran 20p {_ns(T_DECIDED)} {_ns(start)} 5n",
        *lets,
        f"wrdata lowered.txt v(rstd) {differences}",
        "rusage accept rejected totiter trantime",
        ".endc",
    ]
    return "\n".join(["model bench: evaluation with the diode load stepped", circuit(header, cells, stimulus(False), TIE),
                      "", *control, ".end", ""])


def noise_deck(header, cells, band_hz):
    """The array with its delayed reset tied to the island, so every cell
    sits in M2, and the noise of one cell integrated up to band_hz."""
    drivers = {name: driver([(0.0, 0)]) for name in ["sel", "le", *(f"row{row}" for row in range(ROWS))]}
    drivers |= {"hdr_en": driver([(0.0, 1)]), "rst": driver([(0.0, 0)])}
    probe = _probes()[NOISE_CELL]
    control = [
        ".control",
        f"noise v({probe}.q, {probe}.qb) vdda dec 10 {NOISE_LOW_HZ:g} {band_hz:.6g}",
        "setplot noise2",
        "let total = onoise_total",
        'echo "# noise dump" > noise.dump',
        'echo "pass noise" >> noise.dump',
        'echo "onoise $&total" >> noise.dump',
        'echo "end 1" >> noise.dump',
        ".endc",
    ]
    return "\n".join(["model bench: one cell held in M2, noise", circuit(header, cells, drivers, "vhold  rstd_cells  vddi  0"),
                      "", *control, ".end", ""])


# ----------------------------------------------------------------------------
# Runs and their results
# ----------------------------------------------------------------------------

def read_table(path, columns):
    """A wrdata file with one scale column and vector names on its first line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if not lines or len(lines[0].split()) != columns + 1:
        raise BenchError(f"{path}: the first line does not name {columns + 1} columns")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    if table.ndim != 2 or table.shape[0] < 3 or table.shape[1] != columns + 1:
        raise BenchError(f"{path}: not a table of {columns + 1} columns")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: a value that is not finite, or a time that does not rise")
    return table


def fall_time(time, level, supply):
    """When level first falls through half the supply."""
    below = np.nonzero((level[:-1] >= supply / 2) & (level[1:] < supply / 2))[0]
    if below.size == 0:
        raise BenchError("delayed reset never fell")
    index = below[0]
    share = (level[index] - supply / 2) / (level[index] - level[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def at(time, values, moment):
    """Every column of values at one moment, interpolated."""
    return np.array([np.interp(moment, time, values[:, column]) for column in range(values.shape[1])])


def balance(time, raised, lowered, step, start):
    """Offsets from two runs whose N2 thresholds differ by 2 step.

    raised and lowered hold the storage-node difference of every cell
    (columns) on one time grid (rows). Each cell is taken at the last point
    after start at which both runs are still within LINEAR_V, and the two
    runs are interpolated to the step that would bring it to zero. A cell
    that decides the same way in both runs lies beyond the step on that side,
    whatever the interpolation gives."""
    offsets = np.zeros(raised.shape[1])
    after = np.nonzero(time >= start)[0]
    if after.size == 0:
        raise BenchError("no time point after the delayed-reset fall")
    for cell in range(raised.shape[1]):
        up, down = raised[after, cell], lowered[after, cell]
        outside = np.nonzero((np.abs(up) >= LINEAR_V) | (np.abs(down) >= LINEAR_V))[0]
        last = after[-1] if outside.size == 0 else after[max(outside[0] - 1, 0)]
        change = raised[last, cell] - lowered[last, cell]
        if not change > 0:
            raise BenchError(f"cell {cell}: raising N2 moved the storage nodes by {change:.3g} V against lowering it")
        offsets[cell] = step * (raised[last, cell] + lowered[last, cell]) / change
    return offsets


def decisions(final, supply):
    """Bits at the end of a run, refusing a cell that has not resolved."""
    open_cells = np.nonzero(np.abs(final) < post.RESOLVED_SHARE * supply)[0]
    if open_cells.size:
        raise BenchError(f"cells {open_cells.tolist()} had not resolved at the end of the run")
    return (final > 0).astype(np.uint8)


def signed(estimate, high, low, step):
    """Offsets whose sign and size agree with the decisions of the raised
    (high) and lowered (low) runs, and the number that had to be moved."""
    offsets = estimate.copy()
    both_one = (high == 1) & (low == 1)
    both_zero = (high == 0) & (low == 0)
    if np.any((high == 0) & (low == 1)):
        raise BenchError("a cell decided 1 with N2 lowered and 0 with it raised")
    offsets[both_one] = np.maximum(estimate[both_one], step)
    offsets[both_zero] = np.minimum(estimate[both_zero], -step)
    between = ~(both_one | both_zero)
    offsets[between] = np.clip(estimate[between], -step, step)
    return offsets, int(np.count_nonzero(offsets != estimate))


def read_bits(levels, supply):
    """Bits read through the latches, -1 where a level is neither a clean high
    nor a clean low."""
    bits = np.full(levels.size, -1, dtype=int)
    bits[levels > post.HIGH_SHARE * supply] = 1
    bits[levels < post.LOW_SHARE * supply] = 0
    return bits


def unstable_pct(offsets, sigma):
    """Share of cells whose offset lies within NOISE_SIGMAS of the noise."""
    if not sigma > 0:
        raise BenchError(f"a noise figure of {sigma} V")
    return 100.0 * np.count_nonzero(np.abs(offsets) < NOISE_SIGMAS * sigma) / offsets.size


def matched(model, transistors):
    model, transistors = np.asarray(model), np.asarray(transistors)
    if model.shape != transistors.shape:
        raise BenchError(f"{model.size} model bits against {transistors.size} transistor bits")
    return int(np.count_nonzero(model == transistors))


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

def run_model(folder, parameters):
    """One wake of the model with the sequencer in Icarus: the key and the
    wake time. parameters are those of the top, numbers or strings."""
    folder.mkdir(parents=True, exist_ok=True)
    overrides = []
    for name, setting in parameters.items():
        text = f'"{setting}"' if isinstance(setting, str) else f"{setting:.9g}"
        overrides.append(f"-Pmodel_wake.{name}={text}")
    compiled = folder / "model_wake.vvp"
    commands = [["iverilog", "-g2012", "-Wall", "-o", str(compiled), *overrides, str(TOP_SV), str(SEQUENCER_SV), str(MODEL_SV)],
                ["vvp", "-n", str(compiled)]]
    with open(folder / "model.log", "w") as log:
        for command in commands:
            log.write(" ".join(command) + "\n")
            log.flush()
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise BenchError(f"{command[0]} failed (exit {result.returncode}), see {folder / 'model.log'}")
    return parse_model((folder / "model.log").read_text())


def parse_model(text):
    """The key and wake time that the model top prints."""
    key = re.findall(r"(?m)^key = ([01]*)$", text)
    first = re.findall(r"(?m)^first_bit_ns = (\S+)$", text)
    fault = re.findall(r"(?m)^fault = (\S+)$", text)
    if len(key) != 1 or len(key[0]) != CELLS or len(first) != 1 or fault != ["0"]:
        raise BenchError("the model run printed no whole key, wake time and clear fault")
    try:
        wake_ns = float(first[0])
    except ValueError:
        raise BenchError(f"the model's wake time {first[0]!r} is not a number") from None
    return np.array([int(char) for char in key[0]], dtype=np.uint8), wake_ns


# ----------------------------------------------------------------------------
# One seed
# ----------------------------------------------------------------------------

def measure(folder, header, cells_path):
    subckts = netlist.read(cells_path)
    if "puf_cell" not in subckts:
        raise BenchError(f"{cells_path} holds no puf_cell")
    fingers = load_fingers(subckts["puf_cell"])

    # transistor bits
    spice.run(folder / "bits", bits_deck(header, cells_path))
    passes = dump.read(folder / "bits" / "bits.dump")
    if len(passes) != 1:
        raise dump.DumpError(f"the bits dump holds {len(passes)} passes, not one")
    record = passes[0]
    supply = record.scalar("vdd")
    chain_ns = record.scalar("chain_ns")
    if not 0 < chain_ns < 100:
        raise BenchError(f"a reset chain delay of {chain_ns} ns")

    # offsets and M2 gain
    spice.run(folder / "evaluate", evaluate_deck(header, cells_path, fingers))
    raised = read_table(folder / "evaluate" / "raised.txt", CELLS + 1)
    lowered = read_table(folder / "evaluate" / "lowered.txt", CELLS + 1)
    time = raised[:, 0]
    lowered_here = np.column_stack([np.interp(time, lowered[:, 0], lowered[:, column]) for column in range(1, CELLS + 2)])
    fall = fall_time(time, raised[:, 1], supply)
    if abs(fall - fall_time(lowered[:, 0], lowered[:, 1], supply)) > 0.1e-9:
        raise BenchError("delayed reset fell at different times in the two evaluate runs")
    gain = (at(time, raised[:, 2:], fall) - at(time, lowered_here[:, 1:], fall)) / (2 * LOAD_STEP_V)
    if not np.all(gain > 0):
        raise BenchError("raising N2 lowered the M2 difference of a cell")
    estimate = balance(time, raised[:, 2:], lowered_here[:, 1:], LOAD_STEP_V, fall)
    offsets, moved = signed(estimate, decisions(raised[-1, 2:], supply), decisions(lowered[-1, 2:], supply), LOAD_STEP_V)

    # noise
    band_hz = 1.0 / (2.0 * chain_ns * 1e-9)
    spice.run(folder / "noise", noise_deck(header, cells_path, band_hz))
    output_v = dump.read(folder / "noise" / "noise.dump")[0].scalar("onoise")

    return {
        "transistors": read_bits(record.field("read", CELLS), supply), "stored": post.response(record),
        "offsets": offsets, "moved": moved, "gain": gain, "sigma_v": output_v / float(np.median(gain)),
        "chain_ns": chain_ns, "band_hz": band_hz, "m2": record.field("m2", CELLS),
    }


def figures(result, model_bits):
    transistors, offsets = result["transistors"], result["offsets"]
    return {
        "bits_matched": matched(model_bits, transistors),
        "noise_unstable_pct": unstable_pct(offsets, result["sigma_v"]),
        "read_errors": int(np.count_nonzero(transistors != result["stored"])),
        "offset_agree": int(np.count_nonzero((offsets > 0) == (transistors == 1))),
        "dv_m2_mv": 1000.0 * float(np.mean(np.abs(result["m2"]))),
        "offset_rms_mv": 1000.0 * float(np.sqrt(np.mean(offsets ** 2))),
        "offset_least_mv": 1000.0 * float(np.min(np.abs(offsets))),
        "offsets_moved": result["moved"],
        "m2_gain": float(np.median(result["gain"])),
        "noise_sigma_mv": 1000.0 * result["sigma_v"],
        "noise_band_mhz": result["band_hz"] / 1e6,
        "chain_ns": result["chain_ns"],
    }


def write_offsets(path, offsets):
    Path(path).write_text("".join(f"{value:.9e}\n" for value in offsets))


def run_seed(folder, header, cells_path, seed, supply):
    """Transistor runs and the model for one seed: the transistor bits, the
    model bits and the figures."""
    result = measure(folder, header, cells_path)
    write_offsets(folder / "offsets.txt", result["offsets"])
    model_bits, _ = run_model(folder / "model", {
        "OFFSET_FILE": str(folder / "offsets.txt"), "NOISE_SIGMA_V": result["sigma_v"],
        "NOISE_SEED": seed, "VDD_V": supply,
    })
    return result["transistors"], model_bits, figures(result, model_bits)


def print_figures(numbers):
    print("note: noise_sigma_mv and noise_unstable_pct are estimates from .noise in M2, not from a transient")
    for name, number in numbers.items():
        print(f"{name} = {number:.6g}")


# ----------------------------------------------------------------------------
# One seed outside signoff
# ----------------------------------------------------------------------------
# signoff sim runs two seeds or none, so the check writes what signoff gives
# a command bench itself: the start-up file, a header with the kit's mismatch
# sections and the seed, and the cells with the extracted puf_cell.

def check_corner(limits, name):
    corners = [corner for corner in limits.get("corner", []) if corner.get("name") == name]
    if len(corners) != 1:
        raise BenchError(f"{LIMITS} has no single corner {name}")
    return corners[0]


def row_minimum(limits, name):
    rows = [row for row in limits.get("spec", []) if row.get("name") == name and "min" in row]
    if len(rows) != 1:
        raise BenchError(f"{LIMITS} has no single row {name} with a minimum")
    return rows[0]["min"]


def header_text(corner, options, seed):
    """The kit's model sections with mismatch, the seed, the temperature and
    the corner's parameters."""
    models = Path(os.environ["PDK_ROOT"]) / KIT_SPICE / "models"
    process = corner["process"]
    sections = {
        "MOSlv": f"mos_{process}_mismatch",
        "MOShv": f"mos_{process}_mismatch",
        "RES":   f"res_{corner.get('res', 'typ')}_mismatch",
        "CAP":   f"cap_{corner.get('cap', 'typ')}_mismatch",
        "HBT":   f"hbt_{corner.get('hbt', 'typ')}_mismatch",
        "DIO":   f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {models}/sg13g2_bondpad.lib", f".option seed={seed} {options}", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}", *(f".param {name}={value}" for name, value in corner.get("params", {}).items())]
    return "\n".join(lines) + "\n"


def start_up(folder):
    """A start-up file with one thread and the kit's compiled models, and
    the environment that makes ngspice read it."""
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / KIT_SPICE / "osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError("the kit has no compiled device models")
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


def cells_text(extracted):
    """The extracted puf_cell and the schematics of the other leaf blocks."""
    parts = [Path(extracted).read_text()]
    parts += [Path(str(SCHEMATIC).format(cell=cell)).read_text() for cell in LEAVES]
    return "\n".join(parts)


def differing(model_bits, transistors):
    """Cells, as row_column, whose model bit is not the transistor bit."""
    return [(f"{index // ROWS}_{index % ROWS}", int(model_bits[index]), int(transistors[index]))
            for index in range(CELLS) if model_bits[index] != transistors[index]]


def check(seed, extracted, folder):
    """The model against the transistors at one seed, judged by the bar of
    the bits row. Returns the exit status."""
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    limits = tomllib.loads(LIMITS.read_text())
    corner = check_corner(limits, CHECK_CORNER)
    least = row_minimum(limits, BITS_ROW)
    options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")

    folder.mkdir(parents=True, exist_ok=True)
    start_up(folder / "spice")
    header = folder / "header.spice"
    header.write_text(header_text(corner, options, seed))
    cells_path = folder / "cells.spice"
    cells_path.write_text(cells_text(extracted))

    transistors, model_bits, numbers = run_seed(folder, header, cells_path, seed, float(corner["vdd"]))
    print_figures(numbers)
    missed = differing(model_bits, transistors)
    for cell, model_bit, transistor_bit in missed:
        print(f"cell {cell}: model {model_bit}, transistors {transistor_bit}")
    matched_bits = numbers["bits_matched"]
    if matched_bits < least:
        print(f"model bits differ from the transistors: {matched_bits} of {CELLS} match at seed {seed}, at least {least} needed")
        return 1
    print(f"model bits match: {matched_bits} of {CELLS} at seed {seed}, at least {least} needed")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pufrise.model", description="Real-number model against the transistors, one seed")
    parser.add_argument("--seed", type=int, help="run this seed at tt outside signoff and judge it by the bits row")
    parser.add_argument("--cell", type=Path, help="with --seed: the extracted puf_cell, as signoff extract writes it")
    parser.add_argument("--out", type=Path, help="with --seed: folder of the runs")
    args = parser.parse_args(argv)
    if args.seed is not None:
        if args.seed < 1 or args.cell is None or args.out is None:
            parser.error("--seed takes a seed of 1 or more, with --cell and --out")
        try:
            return check(args.seed, args.cell, args.out.resolve())
        except (netlist.NetlistError, dump.DumpError, BenchError, spice.SimulationError, OSError, tomllib.TOMLDecodeError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 2

    try:
        header = os.environ["SIGNOFF_HEADER"]
        cells_path = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        seed = int(os.environ["SIGNOFF_SEED"])
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"error: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2

    try:
        _, _, numbers = run_seed(folder, header, cells_path, seed, supply)
    except (netlist.NetlistError, dump.DumpError, BenchError, spice.SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print_figures(numbers)
    return 0


if __name__ == "__main__":
    sys.exit(main())
