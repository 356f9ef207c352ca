# ============================================================================
# test_wave.py   Wake waveform tables and edge times
# ============================================================================

import numpy as np
import pytest

from pufrise import wave

NS = 1e-9


def ramp(times, start, width, rising=True, high=1.2):
    """A linear edge from start over width, low before if rising."""
    share = np.clip((times - start) / width, 0.0, 1.0)
    return high * (share if rising else 1.0 - share)


def sequence():
    """A wake sequence with known edges, 1 ns apart points, 1.2 V rails."""
    time = np.arange(0.0, 800.0, 1.0) * NS
    high = 1.2
    table = {"time": time}
    table["wake"] = ramp(time, 100 * NS, 2 * NS)
    table["hdr_en"] = ramp(time, 160 * NS, 2 * NS) - ramp(time, 700 * NS, 2 * NS)
    table["hgate"] = high - table["hdr_en"]
    table["vddi"] = ramp(time, 162 * NS, 40 * NS) - ramp(time, 702 * NS, 20 * NS)
    table["pg"] = ramp(time, 199 * NS, 2 * NS) - ramp(time, 705 * NS, 2 * NS)
    table["rst"] = ramp(time, 300 * NS, 2 * NS, rising=False)
    table["rst_cell"] = table["vddi"] * (time < 301 * NS)
    table["rstd"] = table["vddi"] * (time < 305 * NS)
    table["q"] = table["vddi"]
    table["qb"] = np.zeros_like(time)
    table["key"] = np.zeros_like(time)
    table["key_valid"] = ramp(time, 400 * NS, 2 * NS) - ramp(time, 420 * NS, 2 * NS)
    return table, {"vdd": high, "vddd": high}


def test_crossing_of_known_ramp():
    time = np.linspace(0.0, 10 * NS, 11)
    signal = ramp(time, 0.0, 10 * NS)
    assert wave.crossing(time, signal, 0.6, "rise") == pytest.approx(5 * NS)
    assert wave.crossing(time, signal, 0.3, "rise") == pytest.approx(2.5 * NS)
    with pytest.raises(wave.WaveError):
        wave.crossing(time, signal, 0.6, "fall")


def test_crossing_takes_the_edge_after_its_start():
    time = np.arange(0.0, 40.0) * NS
    pulse = ramp(time, 5 * NS, 2 * NS) - ramp(time, 15 * NS, 2 * NS) + ramp(time, 25 * NS, 2 * NS)
    assert wave.crossing(time, pulse, 0.6, "rise") == pytest.approx(6 * NS)
    assert wave.crossing(time, pulse, 0.6, "fall") == pytest.approx(16 * NS)
    assert wave.crossing(time, pulse, 0.6, "rise", after=10 * NS) == pytest.approx(26 * NS)


def test_events_of_known_sequence():
    table, supplies = sequence()
    found = wave.events(table, supplies)
    after = {name: (when - found["wake"]) / NS for name, when in found.items()}
    # wake crosses half its rail at 101 ns
    assert after["hdr_en"] == pytest.approx(60)
    assert after["vddi_90"] == pytest.approx(97)
    assert after["pg"] == pytest.approx(99)
    assert after["rst"] == pytest.approx(200)
    assert after["rst_cell"] == pytest.approx(199.5)
    assert after["rstd"] == pytest.approx(203.5)
    assert after["key_valid"] == pytest.approx(300)
    assert after["down"] == pytest.approx(600)
    assert after["vddi_10"] == pytest.approx(619)


def test_events_fail_on_a_swapped_edge():
    table, supplies = sequence()
    table["rst"] = 1.2 - table["rst"]
    with pytest.raises(wave.WaveError):
        wave.events(table, supplies)


def test_events_fail_on_a_missing_signal():
    table, supplies = sequence()
    del table["rstd"]
    with pytest.raises(wave.WaveError, match="rstd"):
        wave.events(table, supplies)


def test_compress_keeps_both_sides_of_an_edge():
    time = np.arange(0.0, 100.0) * 0.1 * NS
    step = np.where(time < 5 * NS, 0.0, 1.2)
    values = np.column_stack([time, step])
    kept = wave.compress(values, 1.2)
    assert {49, 50} <= set(kept)
    assert kept[0] == 0 and kept[-1] == 99
    # flat stretches keep a point every 5 ns
    assert len(kept) < 10


def test_table_round_trip(tmp_path):
    names = ["time", "wake", "vddi"]
    values = np.array([[0.0, 0.0, 0.0], [1 * NS, 0.6, 0.1], [2 * NS, 1.2, 0.2]])
    path = tmp_path / "wave.txt"
    wave.write_table(path, names, values, 1.2, 1.08)
    table, supplies = wave.read_table(path)
    assert supplies == {"vdd": 1.2, "vddd": 1.08}
    assert table["time"] == pytest.approx(values[:, 0])
    assert table["wake"] == pytest.approx(values[:, 1])


def test_truncated_and_garbled_tables_fail(tmp_path):
    names = ["time", "wake"]
    values = np.array([[0.0, 0.0], [1 * NS, 0.6], [2 * NS, 1.2]])
    path = tmp_path / "wave.txt"
    wave.write_table(path, names, values, 1.2, 1.2)
    text = path.read_text()
    path.write_text(text.rsplit("end", 1)[0])
    with pytest.raises(wave.WaveError, match="end line"):
        wave.read_table(path)
    path.write_text(text.replace("0.6000", "0.6x00"))
    with pytest.raises(wave.WaveError, match="not a number"):
        wave.read_table(path)
    path.write_text(text.replace("end 3", "end 4"))
    with pytest.raises(wave.WaveError):
        wave.read_table(path)


def test_raw_file_needs_node_voltages(tmp_path):
    path = tmp_path / "wake_wave.raw"
    path.write_text(" time v(wake) v(xdut.xana.vddi)\n 0 0 0\n 1e-9 0.6 0.1\n")
    names, values = wave.read_raw(path)
    assert names == ["time", "wake", "vddi"]
    assert values.shape == (2, 3)
    path.write_text(" time i(vdda) v(wake)\n 0 0 0\n 1e-9 0.6 0.1\n")
    with pytest.raises(wave.WaveError):
        wave.read_raw(path)
    path.write_text(" time v(wake) v(vddi)\n 0 0 0\n 1e-9 0.6\n")
    with pytest.raises(wave.WaveError):
        wave.read_raw(path)
