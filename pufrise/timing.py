# ============================================================================
# timing.py   Model wake time against the whole macro, one seed
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

from . import dump, model, spice

ROOT = model.ROOT
HEADER_BENCH = ROOT / "bench" / "header.sp"
MACRO_BENCH = ROOT / "bench" / "macro.sp"

# ramp crossings, as shares of vdda
LOW_SHARE = 0.1
HIGH_SHARE = 0.9
# island triangle for the power-good thresholds
TRIANGLE_S = 20e-6
# header enable of the header bench
MEASURES = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)")


def plain(path, leaves):
    """A bench deck's circuit: no title, no .end and no .control block,
    includes made absolute, and no include of a leaf block, which the
    configured netlist supplies."""
    path = Path(path)
    lines = path.read_text().splitlines()[1:]
    text, inside = [], False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".control":
            inside = True
        if inside:
            inside = head != ".endc"
            continue
        if head == ".end":
            continue
        if head == ".include":
            target = (path.parent / words[1]).resolve()
            if target.stem in leaves:
                continue
            line = f".include {target}"
        text.append(line)
    return "\n".join(text)


def measures(folder):
    """The "name = value" lines of a run's log, as numbers."""
    found = {}
    for name, word in MEASURES.findall((folder / "run.log").read_text(errors="replace")):
        try:
            found[name.lower()] = float(word)
        except ValueError:
            continue
    return found


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise model.BenchError(f"{where} measured no {', '.join(missing)}")
    return [found[name] for name in names]


def header_deck(header, cells, leaves):
    return "\n".join([
        "model timing: header bench",
        f".include {header}",
        f".include {cells}",
        f".include {Path(os.environ['PDK_ROOT']) / model.STDCELLS}",
        plain(HEADER_BENCH, leaves),
        f".meas tran t_low when v(vddi)='{LOW_SHARE}*vdd' rise=1",
        f".meas tran t_high when v(vddi)='{HIGH_SHARE}*vdd' rise=1",
        ".end", "",
    ])


def threshold_deck(header, cells):
    """puf_pgood on a slow island triangle, loaded by a kit input on vddd."""
    return "\n".join([
        "model timing: power-good thresholds",
        f".include {header}",
        f".include {cells}",
        f".include {Path(os.environ['PDK_ROOT']) / model.STDCELLS}",
        "vdda   vdda  0  {vdd}",
        "vddd   vddd  0  {vddd}",
        f"vtri   vsrc  0  pwl(0 0 {TRIANGLE_S / 2:.6g} {{vdd}} {TRIANGLE_S:.6g} 0)",
        "rtri   vsrc  vddi  100",
        "xpg    vdda  0  vddi  pg  puf_pgood",
        "xlpg   pg_l  pg  vddd  0  sg13g2_inv_1",
        "xcwpg  pg    0  cparasitic  c=10f",
        f".tran 5n {TRIANGLE_S:.6g}",
        ".meas tran v_rise find v(vddi) when v(pg)='vdd/2' rise=1",
        ".meas tran v_fall find v(vddi) when v(pg)='vdd/2' fall=1",
        ".end", "",
    ])


def chain_deck(header, cells):
    """puf_rstgen on a full island with the gates and wires of the array
    on rst_cell and rstd, rst from a kit inverter on vddd."""
    return "\n".join([
        "model timing: reset chain",
        f".include {header}",
        f".include {cells}",
        f".include {Path(os.environ['PDK_ROOT']) / model.STDCELLS}",
        "vddi   vddi  0  {vdd}",
        "vddd   vddd  0  {vddd}",
        "vrst   rst_n  0  pwl(0 0 5n 0 5.1n {vddd})",
        "xdrst  rst  rst_n  vddd  0  sg13g2_inv_1",
        "xcwrs  rst  0  cparasitic  c=10f",
        "xrg    vddi  0  rst  rst_cell  rstd  puf_rstgen",
        "* P1 and P2 of 64 cells on rst_cell, N3 and N6 on rstd, and the array's wires",
        "xlp    vddi  rst_cell  vddi  vddi  sg13_lv_pmos  w=0.3u  l=2.4u  m=128",
        "xln    0     rstd      0     0     sg13_lv_nmos  w=1u    l=0.3u  m=128",
        "xcwc   rst_cell  0  cparasitic  c=156f",
        "xcwd   rstd      0  cparasitic  c=156f",
        ".tran 10p 20n",
        ".meas tran t_rst when v(rst)='vddd/2' fall=1",
        ".meas tran t_rstd when v(rstd)='vdd/2' fall=1",
        ".end", "",
    ])


def macro_deck(header, cells, leaves):
    """The macro bench's circuit, run from reset to the first key_valid."""
    return "\n".join([
        "model timing: whole macro to the first valid bit",
        f".include {header}",
        f".include {cells}",
        f".include {Path(os.environ['PDK_ROOT']) / model.STDCELLS}",
        plain(MACRO_BENCH, leaves),
        ".control",
        "let half = @vddd[dc] / 2",
        "save wake key_valid xdut.pg",
        "stop when time > 200n when v(key_valid) > $&half",
        "tran 50p 1u 0 1n",
        "meas tran t_wake_in when v(wake) = $&half rise=1",
        "meas tran t_valid when v(key_valid) = $&half rise=1",
        "meas tran t_pg when v(xdut.pg) = $&half rise=1",
        "let first_ns = (t_valid - t_wake_in) * 1e9",
        "let pg_ns = (t_pg - t_wake_in) * 1e9",
        'echo "# wake dump" > wake.dump',
        'echo "pass wake" >> wake.dump',
        'echo "first_ns $&first_ns" >> wake.dump',
        'echo "pg_ns $&pg_ns" >> wake.dump',
        'echo "end 1" >> wake.dump',
        "rusage accept rejected totiter trantime",
        ".endc",
        ".end", "",
    ])


def parameters(folder, header, cells, leaves):
    """Timing parameters of the model from the block runs."""
    spice.run(folder / "header", header_deck(header, cells, leaves))
    found = measures(folder / "header")
    t_en, t_low, t_high, t_pg = need(found, ["t_en", "t_low", "t_high", "t_pg"], "the header bench")

    spice.run(folder / "pgood", threshold_deck(header, cells))
    supply = float(os.environ["SIGNOFF_VDD"])
    v_rise, v_fall = need(measures(folder / "pgood"), ["v_rise", "v_fall"], "the power-good run")

    spice.run(folder / "chain", chain_deck(header, cells))
    t_rst, t_rstd = need(measures(folder / "chain"), ["t_rst", "t_rstd"], "the reset chain run")

    return fit(t_en, t_low, t_high, t_pg, v_rise / supply, v_fall / supply, t_rstd - t_rst)


def fit(t_en, t_low, t_high, t_pg, rise_share, fall_share, chain_s):
    """Model parameters from the block figures: a straight ramp through the
    two crossings, and the power-good delay after the ramp passes the rising
    threshold."""
    if not t_en < t_low < t_high:
        raise model.BenchError("the island ramp crossings are out of order")
    if not 0 < fall_share < rise_share < 1:
        raise model.BenchError(f"power-good thresholds of {fall_share:.3f} and {rise_share:.3f} of vdda")
    rise_s = (t_high - t_low) / (HIGH_SHARE - LOW_SHARE)
    delay_s = t_low - t_en - LOW_SHARE * rise_s
    crossing = t_en + delay_s + rise_share * rise_s
    pg_delay_s = t_pg - crossing
    if not (delay_s >= 0 and pg_delay_s >= 0 and chain_s > 0):
        raise model.BenchError("a negative delay from the block runs")
    return {
        "RAMP_DELAY_NS": delay_s * 1e9, "RAMP_RISE_NS": rise_s * 1e9,
        "PG_RISE_PCT": 100.0 * rise_share, "PG_FALL_PCT": 100.0 * fall_share,
        "PG_DELAY_NS": pg_delay_s * 1e9, "CHAIN_DELAY_NS": chain_s * 1e9,
    }


def error_pct(model_ns, transistors_ns):
    if not transistors_ns > 0:
        raise model.BenchError(f"a transistor wake time of {transistors_ns} ns")
    return 100.0 * abs(model_ns - transistors_ns) / transistors_ns


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pufrise.timing", description="Model wake time against the whole macro, one seed")
    parser.add_argument("--leaves", nargs="+", default=["puf_cell", "puf_header", "puf_pgood", "puf_rstgen", "puf_colmux", "puf_latch"],
                        help="blocks that the configured netlist supplies")
    arguments = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        supply = float(os.environ["SIGNOFF_VDD"])
        os.environ["PDK_ROOT"]
    except (KeyError, ValueError) as missing:
        print(f"error: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2

    try:
        settings = parameters(folder, header, cells, set(arguments.leaves))
        _, model_ns = model.run_model(folder / "model", settings | {"VDD_V": supply})
        spice.run(folder / "macro", macro_deck(header, cells, set(arguments.leaves)))
        passes = dump.read(folder / "macro" / "wake.dump")
        transistors_ns = passes[0].scalar("first_ns")
        figures = {"wake_error_pct": error_pct(model_ns, transistors_ns), "model_first_bit_ns": model_ns,
                   "first_bit_ns": transistors_ns, "pg_ns": passes[0].scalar("pg_ns")}
        figures |= {name.lower(): value for name, value in settings.items()}
    except (dump.DumpError, model.BenchError, spice.SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
