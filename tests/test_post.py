# ============================================================================
# test_post.py   Bench figures from response dumps
# ============================================================================

from pathlib import Path

import pytest

from pufrise import dump, post

CASES = Path(__file__).parent / "cases"


def figures(bench, name):
    return getattr(post, bench)(dump.read(CASES / name))


def test_array_flips_of_known_dump():
    found = figures("array", "array_known.dump")
    # bits 3, 10, 20 and 40 flip somewhere, 4 of 64
    assert found["flips_pct"] == 6.25
    assert found["flips_hot_low_pct"] == pytest.approx(300 / 64)
    assert found["flips_cold_high_pct"] == 0
    assert found["flips_worst_pct"] == pytest.approx(300 / 64)
    assert found["hw_enroll_pct"] == pytest.approx(100 * 35 / 64)
    # cells 5, 17 and 33 end against the sign of their M2 difference
    assert found["m2_agree_pct"] == pytest.approx(100 * 61 / 64)
    # lowest volts in hot_low, deepest droop in cold_high
    assert found["vddi_min_v"] == pytest.approx(0.94 * 1.08)
    assert found["droop_pct"] == pytest.approx(9.0)
    assert found["unresolved_cells"] == 0


def test_chips_of_known_dump():
    found = figures("chips", "chips_known.dump")
    # chip n inverts the first 8n bits: mean |i - j| over 28 pairs is 3, so 24 of 64 bits
    assert found["hd_inter_pct"] == pytest.approx(37.5)
    assert found["hw_pct"] == pytest.approx(100 * 286 / 512)


def test_macro_of_known_dump():
    found = figures("macro", "macro_known.dump")
    # bit 5 wrong, bit 9 not valid, bit 12 at mid-rail
    assert found["read_errors"] == 3
    assert found["first_bit_ns"] == 512.5


def test_macro_hides_wake_time_when_bit_zero_is_wrong():
    passes = dump.read(CASES / "macro_known.dump")
    passes[0].fields["key"][0] = 1.2 - passes[0].fields["key"][0]
    found = post.macro(passes)
    assert "first_bit_ns" not in found
    assert found["read_errors"] == 4


def test_powerup_of_known_dump():
    found = figures("powerup", "powerup_known.dump")
    # 0.3 V and 0.59 V are under half of 1.2 V, 0.61 V is not
    assert found["unresolved_cells"] == 2
    # |m2| steps 4, 8, 12, 16, 20 mV over the 16 cells: 3 rounds and 4 mV
    assert found["dv_m2_mv"] == pytest.approx((3 * 60 + 4) / 16)


def test_array_dump_is_no_powerup_dump():
    with pytest.raises(dump.DumpError):
        figures("powerup", "array_known.dump")


@pytest.mark.parametrize("name", ["array_truncated.dump", "array_garbled.dump", "array_short_row.dump", "array_bad_count.dump"])
def test_broken_dumps_raise(name):
    with pytest.raises(dump.DumpError):
        figures("array", name)


def test_missing_dump_raises():
    with pytest.raises(dump.DumpError):
        dump.read(CASES / "no_such.dump")


def test_array_needs_enrollment():
    text = (CASES / "array_known.dump").read_text().replace("pass enroll", "pass again")
    with pytest.raises(dump.DumpError):
        post.array(dump.parse(text))


def test_chips_dump_is_no_macro_dump():
    with pytest.raises(dump.DumpError):
        figures("macro", "chips_known.dump")


def test_command_line_fails_on_a_broken_dump(capsys):
    assert post.main(["array", str(CASES / "array_truncated.dump")]) == 1
    assert post.main(["array", str(CASES / "array_known.dump")]) == 0
    assert "flips_pct = 6.25" in capsys.readouterr().out
