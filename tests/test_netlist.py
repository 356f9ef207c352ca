# ============================================================================
# test_netlist.py   Extracted devices sorted into schematic order
# ============================================================================

import os
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

from pufrise import netlist

ROOT = Path(__file__).parent.parent
SCHEMATIC = [ROOT / "ip" / "puf_tile.spice", ROOT / "ip" / "puf_cell.spice"]


@pytest.fixture(scope="module")
def schematic():
    subckts = netlist.read(*SCHEMATIC)
    return subckts, netlist.flatten(subckts, "puf_tile")


def devices(text):
    """(nets, model, w, l, ng) of each device line of a sorted subcircuit."""
    found = []
    for element in netlist.parse(text)["puf_tile"].elements:
        if element.is_mos:
            sizes = tuple(round(netlist.value(element.params.get(key, "1")), 15) for key in ("w", "l", "ng"))
            found.append((tuple(element.nets), element.model) + sizes)
    return found


def extraction_like(flat, ports, anonymous=False, seed=1, capacitor=True):
    """The flattened schematic as an extractor might write it: fingers split,
    drain and source swapped at random, ring cells' nets unnamed, lines shuffled."""
    shuffle = random.Random(seed)
    names = {}
    lines = []
    for element in flat:
        nets = list(element.nets)
        if anonymous:
            nets = [names.setdefault(net, f"net_{len(names)}") if net.startswith("xd") else net for net in nets]
        fingers = int(netlist.value(element.params.get("ng", "1")))
        width = netlist.value(element.params["w"]) / fingers
        for finger in range(fingers):
            drain, gate, source, bulk = nets
            if shuffle.random() < 0.5:
                drain, source = source, drain
            lines.append(f"x{element.name}_{finger} {drain} {gate} {source} {bulk} {element.model} w={width:.6g} l={element.params['l']}")
    if capacitor:
        lines.append("c1 xc0_0_q vss 1.5f")
    shuffle.shuffle(lines)
    return "\n".join([f".subckt puf_tile {' '.join(ports)}", *lines, ".ends"]) + "\n"


def test_known_junctions():
    # single finger: w * z1, and two ends of 0.15 um and 0.34 um
    single = netlist.junctions("sg13_lv_nmos", 0.15e-6, 1)
    assert single["as"] == pytest.approx(0.15e-6 * 0.34e-6)
    assert single["ps"] == pytest.approx(0.98e-6)
    # twelve fingers: drains are the 6 shared diffusions, sources 5 shared and 2 ends
    twelve = netlist.junctions("sg13_lv_pmos", 1.8e-6, 12)
    assert twelve["ad"] == pytest.approx(0.342e-12)
    assert twelve["as"] == pytest.approx(0.387e-12)
    assert twelve["pd"] == pytest.approx(6.36e-6)
    assert twelve["ps"] == pytest.approx(7.26e-6)


def test_shuffled_schematic_comes_back_in_order(schematic):
    subckts, flat = schematic
    ports = subckts["puf_tile"].ports
    expected = devices(netlist.flat_text(netlist.with_areas(flat), ports, "puf_tile"))
    shuffled = netlist.parse(extraction_like(flat, ports))["puf_tile"]
    found = devices(netlist.sort(flat, shuffled, "puf_tile"))
    assert len(found) == len(flat) == 576
    assert found == expected


def test_unnamed_ring_cells_keep_the_order_of_sizes(schematic):
    subckts, flat = schematic
    ports = subckts["puf_tile"].ports
    expected = devices(netlist.flat_text(netlist.with_areas(flat), ports, "puf_tile"))
    anonymous = netlist.parse(extraction_like(flat, ports, anonymous=True, seed=2))["puf_tile"]
    found = devices(netlist.sort(flat, anonymous, "puf_tile"))
    assert [device[1:] for device in found] == [device[1:] for device in expected]
    # active cells are told apart by their word and bit lines, so they keep every net
    active = [index for index, device in enumerate(expected) if any(net.startswith("xc") for net in device[0])]
    assert len(active) == 16 * 16
    assert [found[index] for index in active] == [expected[index] for index in active]


def test_capacitors_follow_the_devices_renamed(schematic):
    subckts, flat = schematic
    text = netlist.sort(flat, netlist.parse(extraction_like(flat, subckts["puf_tile"].ports))["puf_tile"], "puf_tile")
    lines = text.splitlines()
    assert lines[-2] == "c1 xc0_0_q vss 1.5f"
    assert sum(line.startswith("x") for line in lines) == 576


def test_shorted_dummies_follow_the_matched_devices(schematic):
    subckts, flat = schematic
    ports = subckts["puf_tile"].ports
    expected = devices(netlist.flat_text(netlist.with_areas(flat), ports, "puf_tile"))
    lines = extraction_like(flat, ports, capacitor=False).splitlines()
    dummies = ["xdn xc0_0_qn xc0_0_qn xc0_0_qn vss sg13_lv_nmos w=0.15u l=0.13u",
               "xdp xc0_0_qn xc0_0_qn xc0_0_qn vddi sg13_lv_pmos w=0.15u l=0.13u"]
    text = "\n".join([lines[0], dummies[0], *lines[1:3], dummies[1], *lines[3:]]) + "\n"
    found = devices(netlist.sort(flat, netlist.parse(text)["puf_tile"], "puf_tile"))
    assert found[:len(expected)] == expected
    assert [device[0][:3] for device in found[len(expected):]] == [("xc0_0_qn",) * 3] * 2


def test_dummy_with_one_open_terminal_still_raises(schematic):
    subckts, flat = schematic
    lines = extraction_like(flat, subckts["puf_tile"].ports, capacitor=False).splitlines()
    stray = "xdn xc0_0_qn vss xc0_0_qn vss sg13_lv_nmos w=0.15u l=0.13u"
    with pytest.raises(netlist.NetlistError):
        netlist.sort(flat, netlist.parse("\n".join([lines[0], stray, *lines[1:]]) + "\n")["puf_tile"], "puf_tile")


def broken(flat, ports, change):
    lines = extraction_like(flat, ports).splitlines()
    return change(lines)


@pytest.mark.parametrize("change", [
    pytest.param(lambda lines: lines[:-1], id="truncated"),
    pytest.param(lambda lines: [lines[0]] + lines[2:], id="device missing"),
    pytest.param(lambda lines: [lines[0], lines[1].replace("w=", "w=x")] + lines[2:], id="garbled width"),
    pytest.param(lambda lines: [lines[0], lines[1].replace("l=", "l=2*")] + lines[2:], id="garbled length"),
    pytest.param(lambda lines: ["+ w=1u"] + lines, id="stray continuation"),
    pytest.param(lambda lines: [lines[0], lines[1] + " junk"] + lines[2:], id="word after parameters"),
])
def test_broken_netlists_raise(schematic, change):
    subckts, flat = schematic
    text = "\n".join(broken(flat, subckts["puf_tile"].ports, change))
    with pytest.raises(netlist.NetlistError):
        netlist.sort(flat, netlist.parse(text)["puf_tile"], "puf_tile")


def test_wrong_size_raises(schematic):
    subckts, flat = schematic
    lines = extraction_like(flat, subckts["puf_tile"].ports).splitlines()
    index = next(number for number, line in enumerate(lines) if "xxc1_2_xmp3_0" in line)
    lines[index] = re.sub(r"\bw=(\S+)", lambda match: f"w={float(match[1]) * 1.03:.6g}", lines[index], count=1)
    with pytest.raises(netlist.NetlistError):
        netlist.sort(flat, netlist.parse("\n".join(lines))["puf_tile"], "puf_tile")


def test_numbers():
    assert netlist.value("0.15u") == pytest.approx(0.15e-6)
    assert netlist.value("55.5f") == pytest.approx(55.5e-15)
    assert netlist.value("1.2e-6") == pytest.approx(1.2e-6)
    assert netlist.value("2meg") == pytest.approx(2e6)
    with pytest.raises(netlist.NetlistError):
        netlist.value("u0.15")


# ----------------------------------------------------------------------------
# Tile bench on its own schematic
# ----------------------------------------------------------------------------

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OPTIONS = "method=gear reltol=1e-4 rshunt=1e12"


def run_tile(folder, extracted_text, deck=ROOT / "bench" / "powerup.sp"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in sorted((MODELS / "osdi").glob("*.osdi"))))
    libraries = [("cornerMOSlv.lib", "mos_tt_mismatch"), ("cornerMOShv.lib", "mos_tt_mismatch"), ("cornerRES.lib", "res_typ_mismatch"),
                 ("cornerCAP.lib", "cap_typ_mismatch"), ("cornerHBT.lib", "hbt_typ_mismatch"), ("cornerDIO.lib", "dio_tt")]
    header = [f".lib {MODELS / 'models' / name} {section}" for name, section in libraries]
    (folder / "header.spice").write_text("\n".join(header + [".option seed=3", ".temp 27", ".param vdd=1.2", ""]))
    (folder / "cells.spice").write_text(extracted_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder))
    command = [sys.executable, "-m", "pufrise.tile", str(deck), *map(str, SCHEMATIC), "--options", OPTIONS]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = dict((name, float(number)) for name, number in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    return result.returncode, figures


def test_schematic_against_itself_differs_nowhere(schematic, tmp_path):
    subckts, flat = schematic
    code, figures = run_tile(tmp_path, extraction_like(flat, subckts["puf_tile"].ports, capacitor=False))
    assert code == 0
    assert figures["diff_pct"] == 0
    assert figures["m2_shift_mv"] == 0
    assert figures["dv_m2_mv"] > 1
    assert figures["unresolved_cells"] == 0


@pytest.mark.parametrize("old, new", [
    pytest.param("puf_rstgen\n", "puf_rstgen_missing\n", id="unknown subcircuit"),
    pytest.param("fall=1", "fall=5", id="failed measure"),
])
def test_failed_simulation_fails_the_bench(schematic, tmp_path, old, new):
    subckts, flat = schematic
    deck = tmp_path / "broken.sp"
    deck.write_text((ROOT / "bench" / "powerup.sp").read_text().replace(old, new, 1))
    code, figures = run_tile(tmp_path / "run", extraction_like(flat, subckts["puf_tile"].ports), deck)
    assert code != 0
    assert "diff_pct" not in figures
