"""Design file checks"""

import pytest

from cumbias import design

NMOS = "injector = {w = 0.30, l = 4.00, ng = 1}"
PMOS = "pmos = {w = 1.00, l = 2.00, ng = 1}"
WIDE = "wide = {w = 20.00, l = 2.00, ng = 2}"


def load_with(root, tmp_path, old, new):
    """Load the known design with one line changed."""
    text = (root / "tests/cases/bias_known/bias.toml").read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "bias.toml"
    path.write_text(text.replace(old, new))
    return design.load_bias(path)


# Least drawn length

@pytest.mark.parametrize("old, new, group, name, length", [
    (NMOS, "injector = {w = 0.30, l = 0.45, ng = 1}", "startup", "injector", 0.45),
    (PMOS, "pmos = {w = 1.00, l = 0.40, ng = 1}", "cascode_bias", "pmos", 0.40),
])
def test_least_length_is_accepted(root, tmp_path, old, new, group, name, length):
    device = load_with(root, tmp_path, old, new)[group][name]
    print(f"{group}.{name}: {device}")
    assert device["l"] == length


@pytest.mark.parametrize("old, new, message", [
    (NMOS, "injector = {w = 0.30, l = 0.44, ng = 1}", "0.44 um is below the least 0.45 um of sg13_hv_nmos"),
    (PMOS, "pmos = {w = 1.00, l = 0.39, ng = 1}", "0.39 um is below the least 0.4 um of sg13_hv_pmos"),
])
def test_length_below_the_least_is_refused(root, tmp_path, old, new, message):
    with pytest.raises(design.DesignError, match=message) as error:
        load_with(root, tmp_path, old, new)
    print(error.value)


# Finger width

@pytest.mark.parametrize("new, finger", [
    ("wide = {w = 10.00, l = 2.00, ng = 1}", 10.0),
    ("wide = {w = 30.00, l = 2.00, ng = 3}", 10.0),
    ("wide = {w = 0.30, l = 2.00, ng = 1}", 0.30),
    ("wide = {w = 2.70, l = 2.00, ng = 9}", 0.30),
])
def test_finger_at_its_bounds_is_accepted(root, tmp_path, new, finger):
    device = load_with(root, tmp_path, WIDE, new)["ntc"]["wide"]
    print(f"ntc.wide {device}: finger {device['w'] / device['ng']!r} um")
    assert device["w"] / device["ng"] == pytest.approx(finger)


@pytest.mark.parametrize("new, message", [
    ("wide = {w = 10.01, l = 2.00, ng = 1}", "a finger of 10.01 um lies outside 0.3 to 10.0 um"),
    ("wide = {w = 30.03, l = 2.00, ng = 3}", "a finger of 10.01 um lies outside"),
    ("wide = {w = 0.29, l = 2.00, ng = 1}", "a finger of 0.29 um lies outside"),
    ("wide = {w = 0.87, l = 2.00, ng = 3}", "a finger of 0.29 um lies outside"),
])
def test_finger_past_its_bounds_is_refused(root, tmp_path, new, message):
    with pytest.raises(design.DesignError, match=message) as error:
        load_with(root, tmp_path, WIDE, new)
    print(error.value)


@pytest.mark.parametrize("old, new", [
    (WIDE, "wide = {w = nan, l = 2.00, ng = 2}"),
    (WIDE, "wide = {w = 20.00, l = -inf, ng = 2}"),
    (WIDE, "wide = {w = 20.00, l = 2.00, ng = true}"),
    (NMOS, "injector = {w = 0.30, l = inf, ng = 1}"),
    ("r0 = {w = 1.00, l = 13.50, segments = 20}", "r0 = {w = 1.00, l = inf, segments = 20}"),
])
def test_garbled_or_infinite_size_is_refused(root, tmp_path, old, new):
    with pytest.raises(design.DesignError) as error:
        load_with(root, tmp_path, old, new)
    print(error.value)


# Running voltages

@pytest.mark.parametrize("value, expected", [("0", 0.0), ("0.0", 0.0), ("3.6", 3.6), ("3.60", 3.6)])
def test_node_voltage_at_its_bounds_is_accepted(root, tmp_path, value, expected):
    point = load_with(root, tmp_path, "pg1 = 2.3110\n", f"pg1 = {value}\n")["operating_point"]
    print(f"pg1 = {value}: {point['pg1']!r} V")
    assert point["pg1"] == expected


@pytest.mark.parametrize("value", ["-0.01", "3.61", "nan", "inf", '"2.3"'])
def test_node_voltage_past_its_bounds_is_refused(root, tmp_path, value):
    with pytest.raises(design.DesignError, match="operating_point.pg1 must be a voltage from 0 to 3.6 V") as error:
        load_with(root, tmp_path, "pg1 = 2.3110\n", f"pg1 = {value}\n")
    print(error.value)


# Unknown keys

@pytest.mark.parametrize("old, new, message", [
    (WIDE, "wide = {w = 20.00, l = 2.00, ng = 2, m = 2}", "ntc.wide has unknown keys m"),
    ("r0 = {w = 1.00, l = 13.50, segments = 20}", "r0 = {w = 1.00, l = 13.50, segments = 20, ng = 1}",
     "ntc.r0 has unknown keys ng"),
    ("compensation = {w = 15.00, l = 15.00}", "compensation = {w = 15.00, l = 15.00, ng = 1}",
     "ntc.compensation has unknown keys ng"),
    ("[unit]\n", "[unit]\nhvnmos = {w = 4.00, l = 4.00, ng = 1}\n", r"\[unit\] has unknown keys hvnmos"),
    ("[units]\n", "[units]\nspare = 2\n", r"\[units\] has unknown keys spare"),
    ("pg1 = 2.3110\n", "pg1 = 2.3110\nvdd = 3.3\n", r"\[operating_point\] has unknown keys vdd"),
    ("[output]\n", "[spare]\nx = 1\n\n[output]\n", "unknown sections spare"),
])
def test_unknown_key_is_refused(root, tmp_path, old, new, message):
    with pytest.raises(design.DesignError, match=message) as error:
        load_with(root, tmp_path, old, new)
    print(error.value)
