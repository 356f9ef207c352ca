# ============================================================================
# test_sensitivity.py   Mismatch weights and predicted flips of puf_cell
# ============================================================================

import math

import numpy as np
import pytest

from pufrise import dump, sensitivity

KIT = {f"sg13g2_lv_{kind}_{name}_mm": value for kind in ("nmos", "pmos")
       for name, value in (("delvto", 0.004), ("factuo", 0.005), ("dw", 4e-9), ("dl", 2e-9))}
CELL = {device: ("pmos" if device.startswith("xmp") else "nmos", 1e-6, 1e-6, 1) for device in sensitivity.PAIR_NAMES}
CONDITIONS = ("enroll", "cold_low", "cold_high", "hot_low", "hot_high")
SAMPLES = 12
STEPS = {"delvto": 0.5e-3, "factuo": 0.25e-2, "w": 1e-9, "l": 0.5e-9}


def write_dump(slopes):
    """A dump in which the storage-node difference grows linearly in each term's step."""
    ramp = np.linspace(0.1, 1.0, SAMPLES)
    lines = ["# sensitivity dump"]
    for condition in CONDITIONS:
        lines += [f"pass {condition}__nominal__none__z", "vdd 1.2", "temp 27", "t_rstd 4.5e-09", "vddi 1.2",
                  "t_cell 1e-09", "vmin 1.104",
                  "vd " + " ".join(["0"] * SAMPLES)]
        for device in sensitivity.PAIR_NAMES:
            for param in sensitivity.PARAMS:
                slope = slopes.get((condition, device, param), 0.0)
                for sign, tag in ((1, "p"), (-1, "m")):
                    values = sign * STEPS[param] * slope * ramp
                    lines += [f"pass {condition}__{device}__{param}__{tag}", f"step {STEPS[param]}",
                              "vd " + " ".join(f"{value:.9g}" for value in values)]
    lines.append(f"end {len(CONDITIONS) * (1 + len(sensitivity.PAIR_NAMES) * len(sensitivity.PARAMS) * 2)}")
    return dump.parse("\n".join(lines))


def rotated(angle):
    """Enrollment decided by the load threshold alone, the extremes turned by angle towards N1."""
    slopes = {}
    for condition in CONDITIONS:
        turn = 0.0 if condition == "enroll" else angle
        slopes[(condition, "xmn2", "delvto")] = math.cos(turn)
        slopes[(condition, "xmn1", "delvto")] = math.sin(turn)
    return slopes


def test_weights_follow_the_slopes_and_sigmas():
    slopes = {(condition, "xmn2", "delvto"): 2.0 for condition in CONDITIONS}
    slopes |= {(condition, "xmp1", "w"): 1e6 for condition in CONDITIONS}
    terms, result = sensitivity.weights(write_dump(slopes), CELL, KIT)
    weights = result["enroll"]["decision"]
    load = weights[terms.index(("xmn2", "delvto"))]
    width = weights[terms.index(("xmp1", "w"))]
    # 2 V/V times the 4 mV threshold sigma, and 1 V/m times 4 nm, each times sqrt(2) for a pair
    assert load == pytest.approx(2.0 * 0.004 * math.sqrt(2) * 1.0)
    assert width == pytest.approx(1e6 * 4e-9 * math.sqrt(2) * 1.0)
    assert result["enroll"]["m2_gain"] == pytest.approx(2.0 * np.linspace(0.1, 1.0, SAMPLES)[sensitivity.M2_SAMPLE])


def test_flips_are_the_angle_over_pi():
    found = sensitivity.figures(*sensitivity.weights(write_dump(rotated(0.1)), CELL, KIT))
    for condition in CONDITIONS[1:]:
        assert found[f"angle_{condition}_pct"] == pytest.approx(100 * 0.1 / math.pi, rel=1e-6)
        assert found[f"flips_{condition}_pct"] == pytest.approx(100 * 0.1 / math.pi, abs=0.2)
    # every extreme turns the same way, so the union is no larger than one of them
    assert found["flips_pct"] == pytest.approx(100 * 0.1 / math.pi, abs=0.2)


def test_fingers_are_drawn_apart():
    slopes = {(condition, "xmn2", param): 1e6 for condition in CONDITIONS for param in ("w", "l")}
    slopes |= {(condition, "xmn2", "delvto"): 2.0 for condition in CONDITIONS}
    one = sensitivity.weights(write_dump(slopes), CELL, KIT)
    four = sensitivity.weights(write_dump(slopes), CELL | {"xmn2": ("nmos", 1e-6, 1e-6, 4)}, KIT)
    terms = one[0]
    for param, ratio in (("w", 2.0), ("l", 0.5), ("delvto", 1.0)):
        index = terms.index(("xmn2", param))
        assert four[1]["enroll"]["decision"][index] == pytest.approx(ratio * one[1]["enroll"]["decision"][index])


def test_m2_length_and_droop():
    found = sensitivity.figures(*sensitivity.weights(write_dump(rotated(0.1)), CELL, KIT))
    assert found["m2_ns_enroll"] == pytest.approx(3.5)
    assert found["droop_enroll_pct"] == pytest.approx(8.0)


def test_shares_add_up_and_name_the_pair():
    found = sensitivity.figures(*sensitivity.weights(write_dump(rotated(math.pi / 6)), CELL, KIT))
    assert found["share_n2_n5_enroll_pct"] == pytest.approx(100)
    assert found["share_n2_n5_cold_low_pct"] == pytest.approx(75)
    assert found["share_n1_n4_cold_low_pct"] == pytest.approx(25)


def test_missing_run_raises():
    passes = [one for one in write_dump(rotated(0.1)) if one.label != "hot_low__xmn3__l__m"]
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.weights(passes, CELL, KIT)


def test_leaving_the_linear_range_raises():
    slopes = rotated(0.1) | {("enroll", "xmn2", "delvto"): 1000.0}
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.weights(write_dump(slopes), CELL, KIT)


def test_truncated_dump_raises(tmp_path):
    text = "# sensitivity dump\npass enroll__nominal__none__z\nvd 0 0 0\n"
    path = tmp_path / "sensitivity.dump"
    path.write_text(text)
    with pytest.raises(dump.DumpError):
        dump.read(path)


def test_netlist_sizes(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt x a b\nxmn2   q  q  nl  vss  sg13_lv_nmos  w=0.6u  l=0.3u  ng=4\n.ends x\n")
    assert sensitivity.devices(path) == {"xmn2": ("nmos", pytest.approx(0.6e-6), pytest.approx(0.3e-6), 4)}
    path.write_text(".subckt puf_rstgen a b\nxmp1 n1 a b b sg13_lv_pmos w=1u l=0.13u\n.ends puf_rstgen\n"
                    ".subckt puf_cell a b\nxmp1 pq rst vddi vddi sg13_lv_pmos w=0.3u l=2.4u\n.ends puf_cell\n")
    assert sensitivity.devices(path) == {"xmp1": ("pmos", pytest.approx(0.3e-6), pytest.approx(2.4e-6), 1)}
    path.write_text(".subckt x a b\nxmn2   q  q  nl  vss  sg13_lv_nmos  l=0.3u\n.ends x\n")
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.devices(path)
