# ============================================================================
# test_dump.py   Response dump reader
# ============================================================================

import pytest

from pufrise import dump

GOOD = "pass one\nvdd 1.2\nfinal 0.5 -0.5\npass two\nvdd 1.08\nfinal -0.4 0.4\nend 2\n"


def test_good_dump_reads_in_order():
    passes = dump.parse(GOOD)
    assert [one.label for one in passes] == ["one", "two"]
    assert passes[1].field("final", 2).tolist() == [-0.4, 0.4]
    assert passes[0].scalar("vdd") == 1.2


def test_comments_are_skipped():
    assert len(dump.parse("# made by hand\n" + GOOD)) == 2


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("end 2\n", ""),
    GOOD.replace("end 2", "end 3"),
    GOOD.replace("end 2", "end"),
    GOOD.replace("0.5 -0.5", "0.5 nan"),
    GOOD.replace("0.5 -0.5", "0.5 -0.5e"),
    GOOD.replace("vdd 1.08", "vdd 1.08\nvdd 1.2"),
    GOOD.replace("pass two", "pass one"),
    "vdd 1.2\n" + GOOD.replace("end 2", "end 2"),
    GOOD.replace("pass two", "end 1\npass two"),
    GOOD.replace("vdd 1.08", "Vdd! 1.08"),
    GOOD.replace("vdd 1.08", "vdd"),
])
def test_broken_dumps_raise(text):
    with pytest.raises(dump.DumpError):
        dump.parse(text)


def test_field_of_wrong_size_raises():
    with pytest.raises(dump.DumpError):
        dump.parse(GOOD)[0].field("final", 64)


def test_missing_field_raises():
    with pytest.raises(dump.DumpError):
        dump.parse(GOOD)[0].field("m2")
