# ============================================================================
# test_paired.py   Paired array responses of two netlists
# ============================================================================

from pathlib import Path

import pytest

from pufrise import dump, paired

CASES = Path(__file__).parent / "cases"
KNOWN = (CASES / "array_known.dump").read_text()


def with_cell_turned(text, label, cell):
    """The dump with one cell's final value negated in one pass."""
    lines = text.splitlines()
    start = lines.index(f"pass {label}")
    final = next(index for index in range(start, len(lines)) if lines[index].startswith("final "))
    words = lines[final].split()
    words[1 + cell] = str(-float(words[1 + cell]))
    lines[final] = " ".join(words)
    return "\n".join(lines) + "\n"


def test_same_dump_differs_nowhere():
    figures = paired.compare(dump.parse(KNOWN), dump.parse(KNOWN))
    assert figures["enroll_diff_pct"] == 0
    assert figures["any_diff_pct"] == 0
    assert figures["m2_shift_mv"] == 0
    assert figures["flips_first_pct"] == figures["flips_second_pct"] == 6.25


@pytest.mark.parametrize("order", [0, 1])
def test_one_cell_turned_at_enrollment(order):
    # cell 7 is a 1 in every pass, so turning it at enrollment alone also makes it flip
    pair = [dump.parse(KNOWN), dump.parse(with_cell_turned(KNOWN, "enroll", 7))]
    if order:
        pair.reverse()
    figures = paired.compare(*pair)
    assert figures["enroll_diff_pct"] == pytest.approx(100 / 64)
    assert figures["any_diff_pct"] == pytest.approx(100 / 64)
    flips = sorted([figures["flips_first_pct"], figures["flips_second_pct"]])
    assert flips == [6.25, pytest.approx(100 * 5 / 64)]


def test_turn_at_an_extreme_counts_only_there():
    figures = paired.compare(dump.parse(KNOWN), dump.parse(with_cell_turned(KNOWN, "hot_high", 0)))
    assert figures["enroll_diff_pct"] == 0
    assert figures["any_diff_pct"] == pytest.approx(100 / 64)


def test_missing_pass_and_folder_raise(tmp_path):
    short = KNOWN.replace("pass hot_high", "pass other_pass")
    with pytest.raises(dump.DumpError):
        paired.compare(dump.parse(KNOWN), dump.parse(short))
    with pytest.raises(dump.DumpError):
        paired.runs(tmp_path)
    assert paired.main([str(tmp_path), str(tmp_path)]) == 1
