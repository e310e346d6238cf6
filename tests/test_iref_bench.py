"""iref bench against a hand calculation"""

import re


def test_box_coefficient_of_known_current(root, tmp_path):
    # I(T) = 10 uA (1 + 2e-3 d - 3e-5 d^2), d = T - 27. On the 5 C grid the greatest
    # value is at 60 C (1.03333) and the least at 0 C (0.92413), so the box coefficient
    # is (1.03333 - 0.92413) / 120 * 1e6 = 910.0 ppm/C.
    greatest = 1 + 2e-3 * 33 - 3e-5 * 33 ** 2
    least = 1 + 2e-3 * -27 - 3e-5 * 27 ** 2
    expected = (greatest - least) / 120 * 1e6
    assert abs(expected - 910.0) < 0.1

    deck = (root / "benches/iref.sp").read_text()
    deck = deck.replace(".include ../cells/cumbias_ref.spice", f".include {root}/tests/cases/iref_known/cumbias_ref.spice")
    deck = deck.replace(".include cumbias_ref_state.spice", f".include {root}/benches/cumbias_ref_state.spice")
    assert "iref_known" in deck

    from conftest import run_deck
    figures = run_deck(tmp_path, deck)
    print(f"iref bench on the known current: {figures}")
    assert abs(figures["tc_ppm"][0] - expected) < 0.01 * expected

    # sourced current is positive, at the run's 27 C, at 1.0 V and at 2.3 V
    assert [round(value, 3) for value in figures["iref_ua"]] == [10.0, 10.0]


def test_box_coefficient_uses_magnitude_of_nominal(root):
    deck = (root / "benches/iref.sp").read_text()
    assert re.search(r"abs\(i\(vdist\)\) \* 120", deck)
