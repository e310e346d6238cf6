"""startup bench worst-ratio pick"""

import re

import pytest

from conftest import run_deck

NAMES = [f"{case}_{figure}" for case in ("ramp1", "ramp2", "offp", "offn", "offb") for figure in ("i", "r0", "rp")]


def worst_block(root):
    deck = (root / "benches/startup.sp").read_text()
    block = re.search(r"(?ms)^\* worst ratio.*?(?=^\.endc)", deck)
    assert block, "startup.sp has no worst-ratio block"
    return block[0]


def deck_with(root, ratios):
    lines = ["* worst pick", "V1 a 0 1", "R1 a 0 1k", ".control", "op"]
    lines += [f"let {name} = {value}" for name, value in ratios.items()]
    lines.append("set ramps = ( " + " ".join(f"$&{name}" for name in NAMES[:6] if name in ratios) + " )")
    lines += [worst_block(root), ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("low, high, expected", [(0.97, 1.04, 1.04), (0.96, 1.03, 0.96)])
def test_farthest_ratio_is_picked_in_either_order(root, tmp_path, low, high, expected):
    for first, second in ((low, high), (high, low)):
        ratios = dict.fromkeys(NAMES, 1.0)
        ratios["ramp2_rp"], ratios["offb_i"] = first, second
        figures = run_deck(tmp_path, deck_with(root, ratios))
        print(f"ratios {first} and {second}: iout_ratio {figures['iout_ratio']}")
        assert figures["iout_ratio"] == [pytest.approx(expected)]


def test_stuck_loop_reads_far_from_one(root, tmp_path):
    ratios = dict.fromkeys(NAMES, 1.0)
    ratios["offp_rp"] = 1e-4
    assert run_deck(tmp_path, deck_with(root, ratios))["iout_ratio"] == [pytest.approx(1e-4)]


def test_missing_ratio_fails(root, tmp_path):
    ratios = dict.fromkeys(NAMES, 1.0)
    del ratios["offn_r0"]
    with pytest.raises(AssertionError, match="offn_r0"):
        run_deck(tmp_path, deck_with(root, ratios))
