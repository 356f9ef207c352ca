# ============================================================================
# test_benches.py   Shared bench sources stay in their includes
# ============================================================================

import re
from pathlib import Path

import pytest

BENCH = Path(__file__).parent.parent / "bench"

# Device lines that belong to one include only. The duplicates tool reads no
# SPICE, so the decks are checked here.
SHARED = {
    "bias_source.spice": [r"^iref\s", r"^xmbr\s", r"^xmbo\s"],
    "host_logic.spice": [r"^vclk\s", r"^vwake\s", r"^xlkey\s", r"^xlval\s", r"^xlbusy\s", r"^xlflt\s"],
}


def device_lines(path):
    return [line for line in path.read_text().splitlines() if line and not line.startswith("*")]


@pytest.mark.parametrize("include", sorted(SHARED))
def test_shared_devices_only_in_their_include(include):
    patterns = [re.compile(pattern) for pattern in SHARED[include]]
    for deck in sorted(BENCH.glob("*.s*")):
        if deck.name == include:
            continue
        copied = [line for line in device_lines(deck) if any(pattern.match(line) for pattern in patterns)]
        assert not copied, f"{deck.name} repeats {include}: {copied}"


@pytest.mark.parametrize("include", sorted(SHARED))
def test_include_holds_its_devices(include):
    lines = device_lines(BENCH / include)
    for pattern in SHARED[include]:
        assert any(re.match(pattern, line) for line in lines), f"{include} lacks {pattern}"


def test_decks_use_the_bias_include():
    for name in ["macro.sp", "sleep.sp", "array.sp", "chips.sp", "header.sp", "remanence.sp"]:
        text = (BENCH / name).read_text()
        assert ".include bias_source.spice" in text, name
        assert re.search(r"^xbias\s+ibias\s+vbias\s+vbref\s+bias_source\s*$", text, re.M), name
