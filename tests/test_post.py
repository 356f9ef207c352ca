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


def test_grid_flips_inside_the_extremes():
    found = figures("array", "array_grid.dump")
    # bits 3, 10, 20 and 40 at the extremes, bit 50 only at room_low
    assert found["flips_pct"] == pytest.approx(500 / 64)
    assert found["flips_extremes_pct"] == 6.25
    assert found["flips_inner_only_pct"] == pytest.approx(100 / 64)
    assert found["flips_room_low_pct"] == pytest.approx(100 / 64)
    assert found["flips_cold_mid_pct"] == pytest.approx(100 / 64)


def test_plain_array_dump_has_no_grid_figures():
    assert "flips_extremes_pct" not in figures("array", "array_known.dump")


def test_grid_needs_every_extreme():
    text = (CASES / "array_grid.dump").read_text().replace("pass hot_high", "pass hot_other")
    with pytest.raises(dump.DumpError):
        post.array(dump.parse(text))


def test_remanence_of_known_dump():
    found = figures("remanence", "remanence_known.dump")
    assert found["repeat_200n_pct"] == 100
    assert found["repeat_10m_pct"] == pytest.approx(200 / 64)
    assert found["repeat_100m_pct"] == 0
    # q pulled low reads -shift, qb pulled low +shift
    assert found["rem_200n_mv"] == pytest.approx(200)
    assert found["rem_10m_mv"] == pytest.approx(4)
    assert found["rem_100m_mv"] == pytest.approx(0, abs=1e-9)
    assert found["independent_off_ms"] == pytest.approx(100)


def test_remanence_in_either_pass_order():
    passes = dump.read(CASES / "remanence_known.dump")
    found = post.remanence([passes[0], *reversed(passes[1:])])
    assert found["independent_off_ms"] == pytest.approx(100)
    assert found["repeat_10m_pct"] == pytest.approx(200 / 64)


def test_remanence_without_independent_wake():
    passes = [one for one in dump.read(CASES / "remanence_known.dump") if not one.label.endswith("_3")]
    found = post.remanence(passes)
    assert "independent_off_ms" not in found
    assert found["repeat_10m_pct"] == pytest.approx(200 / 64)


def test_remanence_refuses_a_failed_forcing():
    passes = dump.read(CASES / "remanence_known.dump")
    passes[3].fields["first"][7] = 1.08
    with pytest.raises(dump.DumpError):
        post.remanence(passes)


@pytest.mark.parametrize("label", ["fresh", "b_2"])
def test_remanence_needs_fresh_and_both_sides(label):
    passes = [one for one in dump.read(CASES / "remanence_known.dump") if one.label != label]
    with pytest.raises(dump.DumpError):
        post.remanence(passes)


@pytest.mark.parametrize("seconds, name", [(2e-7, "200n"), (1e-5, "10u"), (0.0025, "2p5m"), (0.1, "100m"), (1.0, "1"), (30.0, "30")])
def test_duration_names(seconds, name):
    assert post.duration(seconds) == name


def test_remanence_refuses_unequal_off_times():
    passes = dump.read(CASES / "remanence_known.dump")
    passes[4].fields["off"][0] = 0.02
    with pytest.raises(dump.DumpError):
        post.remanence(passes)


def test_remanence_refuses_an_unknown_pass():
    text = (CASES / "remanence_known.dump").read_text().replace("pass q_3", "pass extra")
    with pytest.raises(dump.DumpError):
        post.remanence(dump.parse(text))
