# ============================================================================
# test_runtime.py   Core-minutes of the benches of a signoff run folder
# ============================================================================

import os

import pytest

from pufrise import runtime


def run_folder(root, bench, run, start, end, command="run.log.cmd"):
    folder = root / bench / run
    folder.mkdir(parents=True)
    (folder / command).write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / command, (start, start))
    os.utime(folder / "run.log", (end, end))
    return folder


def test_minutes_add_up_over_the_runs_of_a_bench(tmp_path):
    run_folder(tmp_path, "array", "tt_sample_1", 1000, 1060)
    run_folder(tmp_path, "array", "tt_sample_2", 1000, 1120)
    run_folder(tmp_path, "tile", "tt_sample_1", 1000, 1030, command="command.log.cmd")
    found = runtime.benches(tmp_path)
    assert found["array"] == (2, pytest.approx(3.0))
    assert found["tile"] == (1, pytest.approx(0.5))


def test_a_run_without_a_command_file_is_an_error(tmp_path):
    folder = tmp_path / "cell" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("done\n")
    with pytest.raises(ValueError, match="no command file"):
        runtime.benches(tmp_path)


def test_an_empty_folder_is_an_error(tmp_path):
    assert runtime.main([str(tmp_path)]) == 1
