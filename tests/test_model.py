# ============================================================================
# test_model.py   Offsets, noise share and decks of the model benches
# ============================================================================

import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from pufrise import model, netlist, timing

CASES = Path(__file__).parent / "cases"
OFFSETS = np.loadtxt(CASES / "model_offsets.txt")
STEP = 1e-3


def releases(raised="model_raised.txt", lowered="model_lowered.txt"):
    return model.read_table(CASES / raised, 65), model.read_table(CASES / lowered, 65)


# ----------------------------------------------------------------------------
# Offsets from the two evaluate runs
# ----------------------------------------------------------------------------

def test_balance_recovers_known_offsets():
    raised, lowered = releases()
    fall = model.fall_time(raised[:, 0], raised[:, 1], 1.2)
    assert fall == pytest.approx(5e-9, abs=0.06e-9)
    estimate = model.balance(raised[:, 0], raised[:, 2:], lowered[:, 2:], STEP, fall)
    assert estimate == pytest.approx(OFFSETS, rel=0.01, abs=2e-6)


def test_balance_follows_the_step_size():
    # the same runs read as a step of half the size give half the offsets
    raised, lowered = releases()
    estimate = model.balance(raised[:, 0], raised[:, 2:], lowered[:, 2:], STEP / 2, 5e-9)
    assert estimate == pytest.approx(OFFSETS / 2, rel=0.01, abs=1e-6)


def test_balance_refuses_swapped_runs():
    raised, lowered = releases()
    with pytest.raises(model.BenchError, match="raising N2"):
        model.balance(raised[:, 0], lowered[:, 2:], raised[:, 2:], STEP, 5e-9)


def test_m2_gain_at_the_fall():
    raised, lowered = releases()
    gain = (model.at(raised[:, 0], raised[:, 2:], 4.9e-9) - model.at(lowered[:, 0], lowered[:, 2:], 4.9e-9)) / (2 * STEP)
    assert gain == pytest.approx(np.full(64, 1.8), rel=1e-3)


def test_signed_keeps_decisions():
    estimate = np.array([2e-3, 0.5e-3, -0.2e-3, -3e-3, -0.4e-3, 1.5e-3])
    high = np.array([1, 1, 1, 0, 1, 0])
    low = np.array([1, 0, 0, 0, 1, 0])
    offsets, moved = model.signed(estimate, high, low, STEP)
    # cells 4 and 5 decide against their estimate, so they go to the step on their side
    assert offsets == pytest.approx([2e-3, 0.5e-3, -0.2e-3, -3e-3, 1e-3, -1e-3])
    assert moved == 2


def test_signed_refuses_an_inverted_cell():
    with pytest.raises(model.BenchError, match="lowered"):
        model.signed(np.array([0.0]), np.array([0]), np.array([1]), STEP)


def test_decisions_refuse_an_open_cell():
    assert model.decisions(np.array([1.2, -1.1]), 1.2).tolist() == [1, 0]
    with pytest.raises(model.BenchError, match="not resolved"):
        model.decisions(np.array([1.2, 0.3]), 1.2)


# ----------------------------------------------------------------------------
# Tables, reads and figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["model_truncated.txt", "model_garbled.txt"])
def test_damaged_tables_fail(name):
    with pytest.raises(model.BenchError):
        model.read_table(CASES / name, 65)


def test_missing_table_fails(tmp_path):
    with pytest.raises(model.BenchError, match="cannot read"):
        model.read_table(tmp_path / "none.txt", 65)


def test_table_with_other_columns_fails():
    with pytest.raises(model.BenchError, match="name"):
        model.read_table(CASES / "model_raised.txt", 64)


def test_read_bits_refuse_a_mid_level():
    levels = np.array([1.2, 0.0, 0.6, 0.9, 0.5])
    assert model.read_bits(levels, 1.2).tolist() == [1, 0, -1, 1, -1]


def test_unstable_share():
    offsets = np.array([0.1e-3, -0.5e-3, 1.0e-3, -2.0e-3])
    # three sigma of 0.2 mV is 0.6 mV: two of four
    assert model.unstable_pct(offsets, 0.2e-3) == 50.0
    # twice the noise takes the third as well
    assert model.unstable_pct(offsets, 0.4e-3) == 75.0
    with pytest.raises(model.BenchError):
        model.unstable_pct(offsets, 0.0)


def test_matched_counts_in_both_orders():
    model_bits = np.array([1, 0, 1, 1])
    transistors = np.array([1, 1, 1, -1])
    assert model.matched(model_bits, transistors) == 2
    assert model.matched(transistors, model_bits) == 2
    with pytest.raises(model.BenchError):
        model.matched(model_bits, transistors[:3])


def test_parse_model():
    text = "key = " + "01" * 32 + "\ncells = x\nfirst_bit_ns = 285.000\nfault = 0\n"
    bits, wake_ns = model.parse_model(text)
    assert bits[:4].tolist() == [0, 1, 0, 1] and wake_ns == 285.0
    for broken in (text.replace("01" * 32, "01" * 31), text.replace("fault = 0", "fault = 1"), text.replace("285.000", "x")):
        with pytest.raises(model.BenchError):
            model.parse_model(broken)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

CELL = """
.subckt puf_cell vddi vss rst rstd wl wlb bl
X0 q qb vss vss sg13_lv_nmos w=0.15u l=0.3u
X1 nl q q vss sg13_lv_nmos w=0.15u l=0.3u
X2 q q nl vss sg13_lv_nmos w=0.15u l=0.3u
X3 qn q vss vss sg13_lv_nmos w=0.15u l=0.13u
X4 qb qb nlb vss sg13_lv_nmos w=0.15u l=0.3u
X5 pq qb q vddi sg13_lv_pmos w=2.4u l=0.5u
.ends puf_cell
"""


def test_load_fingers_are_the_q_diode_load():
    cell = netlist.parse(CELL)["puf_cell"]
    assert model.load_fingers(cell) == ["x1", "x2"]
    assert model.instance(9, "x1") == "@n.xana.xarr.xc1_1.x1.nsg13_lv_nmos[delvto]"


def devices(text):
    return [line.split()[0] for line in text.splitlines() if line[:1].lower() == "x"]


def test_every_deck_holds_the_same_devices(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    decks = [model.bits_deck("h", "c"), model.evaluate_deck("h", "c", ["x1"]), model.noise_deck("h", "c", 1e8)]
    assert devices(decks[0]) == devices(decks[1]) == devices(decks[2])
    assert len(devices(decks[0])) == 1 + 12 + 1 + 9
    # only the tie of the array's delayed reset differs, a source
    ties = [[line for line in deck.splitlines() if "rstd_cells" in line and line.startswith("v")] for deck in decks]
    assert ties[0] == ties[1] == ["vtie   rstd_cells  rstd  0"]
    assert ties[2] == ["vhold  rstd_cells  vddi  0"]


def test_driver_inverts_and_has_edges():
    text = model.driver([(0.0, 0), (20e-9, 1), (40e-9, 0)])
    assert text == "pwl(0 {vddd} 20.0000n {vddd} 20.1000n 0 40.0000n 0 40.1000n {vddd})"
    assert model.driver([(0.0, 1)]) == "dc 0"


def test_bits_deck_reads_every_row_once(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = model.bits_deck("h", "c")
    assert len(re.findall(r"let level = v\(dout\d\)\[place\]", text)) == 64
    assert text.count("let place") == 8


# ----------------------------------------------------------------------------
# One-seed check
# ----------------------------------------------------------------------------

def test_check_header_draws_mismatch_at_tt(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    limits = tomllib.loads(model.LIMITS.read_text())
    text = model.header_text(model.check_corner(limits, "tt"), "method=gear reltol=1e-4", 3)
    lines = text.splitlines()
    assert ".lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch" in lines
    assert ".lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch" in lines
    assert ".option seed=3 method=gear reltol=1e-4" in lines
    assert lines[-3:] == [".temp 27", ".param vdd=1.2", ".param vddd=1.2"]


def test_check_takes_the_bar_of_the_bits_row():
    limits = tomllib.loads(model.LIMITS.read_text())
    assert model.row_minimum(limits, "model_bits") == 62
    with pytest.raises(model.BenchError):
        model.row_minimum(limits, "no_such_row")
    with pytest.raises(model.BenchError):
        model.check_corner(limits, "no_such_corner")


def test_check_cells_hold_every_leaf(tmp_path):
    extracted = tmp_path / "puf_cell.spice"
    extracted.write_text(CELL)
    cells = tmp_path / "cells.spice"
    cells.write_text(model.cells_text(extracted))
    assert set(netlist.read(cells)) >= {"puf_cell", *model.LEAVES}


def test_differing_names_row_and_column():
    transistors = np.zeros(64, dtype=int)
    model_bits = transistors.copy()
    model_bits[[3, 17]] = 1
    assert model.differing(model_bits, transistors) == [("0_3", 1, 0), ("2_1", 1, 0)]
    assert model.differing(transistors, transistors) == []


# ----------------------------------------------------------------------------
# Timing bench
# ----------------------------------------------------------------------------

def test_fit_of_a_straight_ramp():
    # ramp from 10 ns after the enable over 20 ns, pg 5 ns after 95%
    t_en = 100e-9
    settings = timing.fit(t_en, t_en + 12e-9, t_en + 28e-9, t_en + 10e-9 + 19e-9 + 5e-9, 0.95, 0.3, 3e-9)
    assert settings["RAMP_DELAY_NS"] == pytest.approx(10.0)
    assert settings["RAMP_RISE_NS"] == pytest.approx(20.0)
    assert settings["PG_DELAY_NS"] == pytest.approx(5.0)
    assert settings["PG_RISE_PCT"] == pytest.approx(95.0)
    assert settings["CHAIN_DELAY_NS"] == pytest.approx(3.0)


def test_fit_refuses_swapped_thresholds_and_crossings():
    with pytest.raises(model.BenchError):
        timing.fit(0.0, 12e-9, 28e-9, 34e-9, 0.3, 0.95, 3e-9)
    with pytest.raises(model.BenchError):
        timing.fit(0.0, 28e-9, 12e-9, 34e-9, 0.95, 0.3, 3e-9)


def test_wake_error_in_both_orders():
    assert timing.error_pct(300.0, 250.0) == pytest.approx(20.0)
    assert timing.error_pct(250.0, 300.0) == pytest.approx(100 * 50 / 300)
    with pytest.raises(model.BenchError):
        timing.error_pct(250.0, 0.0)


def test_plain_deck_drops_control_and_leaf_includes(tmp_path):
    bench = tmp_path / "bench"
    bench.mkdir()
    (bench / "deck.sp").write_text("title\n.include ../ip/puf_header.spice\n.include other.spice\nv1 a 0 1\n"
                                   ".control\ntran 1n 2n\n.endc\n.end\n")
    text = timing.plain(bench / "deck.sp", {"puf_header"})
    assert text.splitlines() == [f".include {(bench / 'other.spice').resolve()}", "v1 a 0 1"]
