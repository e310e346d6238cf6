"""gm/ID tables kept and committed"""

import hashlib
import shutil
from pathlib import Path

import pytest

from conftest import project
from cumbias import cli, design, lut, ngspice

ROOT = Path(__file__).resolve().parents[1]
TABLES = "tests/cases/lut"
ROW = "27,1.65,0,1,0.5,1,20,50,1,0.6,0.1"
POSITIVE = ["ft_ghz", "gm_gds", "gm_id_per_v", "id_w_ua_um", "l_um", "vdsat_v"]



def committed(work):
    """The project's committed inputs, with its tables."""
    return project(work, "design", "spec", "signoff/cumbias.limits.toml", TABLES)


def listing(folder):
    return {str(path.relative_to(folder)): hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else "folder"
            for path in Path(folder).rglob("*")}


def replace(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def no_run(*arguments, **options):
    raise AssertionError("a run started before the refusal")


def runs_reached(*arguments, **options):
    raise ngspice.SimulationError("runs reached")


def run(capsys, arguments):
    """Run cumbias in this process, and return its exit status and its stderr."""
    code = cli.main(arguments)
    err = capsys.readouterr().err.strip()
    print(f"cumbias {' '.join(arguments)}: exit {code}, stderr {err!r}")
    return code, err


@pytest.fixture
def work(tmp_path, monkeypatch):
    monkeypatch.chdir(committed(tmp_path))
    yield tmp_path

    # Remove this process's run folder while the copy is still the working folder
    ngspice.release()


# Where the tables go

def test_sweep_without_commit_writes_build_lut(capsys, monkeypatch, work):
    before = listing(work / TABLES)
    real, folders = ngspice.run_all, []

    # Record each run's folder on its way to ngspice
    def recorded(jobs, *arguments, **options):
        folders.extend(folder for _, folder, _, _, _ in jobs)
        return real(jobs, *arguments, **options)

    monkeypatch.setattr(ngspice, "run_all", recorded)
    expected = ngspice.own_folder("lut")
    assert cli.main(["lut", "--dev", "sg13_hv_nmos", "--l", "1"]) == 0
    out = capsys.readouterr().out.strip().splitlines()
    print("\n".join(out[-4:]))
    print(f"runs in {sorted({str(Path(folder).parent) for folder in folders})}, this process's {expected}")
    assert out[-1] == ("lut: the tables of sg13_hv_nmos are in build/lut; without --commit the ones in "
                       "tests/cases/lut stay as they were")
    assert len(folders) == len(lut.CORNERS) * len(lut.TEMPERATURES)
    assert all(Path(folder).parent == expected for folder in folders)

    # Check the new tables, and the committed ones untouched
    for corner in lut.CORNERS:
        lengths = lut.load("sg13_hv_nmos", corner, work / "build/lut").lengths(27, 1.65)
        print(f"build/lut/sg13_hv_nmos_{corner}.csv: L {lengths}")
        assert lengths == [1.0]
    assert listing(work / TABLES) == before
    assert not (work / "build/lut/runs").exists()


# Lengths that a design or specification uses

@pytest.mark.parametrize("device, lengths, message", [
    ("sg13_hv_nmos", "0.45,1,2", "--l 0.45,1,2 drops L = 4 um of sg13_hv_nmos, which design/bias.toml uses"),
    ("sg13_hv_nmos", "1,2,4", "--l 1,2,4 drops L = 0.45 um of sg13_hv_nmos, which spec/opamp_hv33.toml uses"),
    ("sg13_hv_nmos", "0.45,1,2,4", "--l 0.45,1,2,4 drops L = 8 um of sg13_hv_nmos, which design/dist.toml uses"),
    ("sg13_hv_nmos", "0.45,1,4,8", "--l 0.45,1,4,8 drops L = 2 um of sg13_hv_nmos, which design/bias.toml uses"),
    ("sg13_hv_pmos", "1,2", "--l 1,2 drops L = 0.4 um of sg13_hv_pmos, which design/opamp.toml uses"),
    ("sg13_hv_pmos", "0.4,1", "--l 0.4,1 drops L = 2 um of sg13_hv_pmos, which design/bias.toml uses"),
])
def test_commit_that_drops_a_used_length_is_refused(capsys, monkeypatch, work, device, lengths, message):
    monkeypatch.setattr(ngspice, "run_all", no_run)
    monkeypatch.setattr(ngspice, "run", no_run)
    before = listing(work)
    code, err = run(capsys, ["lut", "--dev", device, "--l", lengths, "--commit"])
    assert code == 2
    assert err == f"cumbias: {message}"
    assert listing(work) == before


@pytest.mark.parametrize("device, lengths", [
    ("sg13_hv_nmos", "1,2,4,8"),
    ("sg13_hv_nmos", "0.45,1,2,4,8,10"),
    ("sg13_hv_pmos", "0.4,1,2"),
])
def test_commit_that_drops_only_unused_lengths_reaches_the_runs(capsys, monkeypatch, work, device, lengths):
    # Take 0.45 um out of the amplifier's spec, the only file that uses that length
    replace(work / "spec/opamp_hv33.toml", "unit = {lengths = [0.45, 1.0, 2.0, 4.0]", "unit = {lengths = [1.0, 2.0, 4.0]")
    monkeypatch.setattr(ngspice, "run_all", runs_reached)
    before = listing(work / TABLES)
    code, err = run(capsys, ["lut", "--dev", device, "--l", lengths, "--commit"])
    assert (code, err) == (2, "cumbias: runs reached")
    assert listing(work / TABLES) == before


# Move the main's length off 8 um in one of the two files, so that the other alone uses it
@pytest.mark.parametrize("path, old, new, user", [
    ("design/dist.toml", ", l = 8.00, ng = 1}\ncascode", ", l = 4.00, ng = 1}\ncascode", "spec/dist_hv33.toml"),
    ("spec/dist_hv33.toml", "main = {l = 8.0, gm_id = 6}", "main = {l = 4.0, gm_id = 6}", "design/dist.toml"),
])
def test_a_length_that_only_one_dist_file_uses_is_kept(capsys, monkeypatch, work, path, old, new, user):
    replace(work / path, old, new)
    monkeypatch.setattr(ngspice, "run_all", no_run)
    code, err = run(capsys, ["lut", "--dev", "sg13_hv_nmos", "--l", "0.45,1,2,4", "--commit"])
    assert code == 2
    assert err == f"cumbias: --l 0.45,1,2,4 drops L = 8 um of sg13_hv_nmos, which {user} uses"


def test_commit_of_a_device_without_a_committed_table_reaches_the_runs(capsys, monkeypatch, work):
    for corner in lut.CORNERS:
        (work / TABLES / f"sg13_hv_pmos_{corner}.csv").unlink()
    monkeypatch.setattr(ngspice, "run_all", runs_reached)
    assert run(capsys, ["lut", "--dev", "sg13_hv_pmos", "--l", "1", "--commit"]) == (2, "cumbias: runs reached")


@pytest.mark.parametrize("users, found", [
    ({"a": {"nmos": {4.0}, "pmos": set()}}, (4.0, "a")),
    ({"a": {"nmos": {2.0}, "pmos": set()}}, (2.0, "a")),
    ({"a": {"nmos": {2.0, 4.0}, "pmos": set()}}, (2.0, "a")),
    ({"a": {"nmos": {4.0}, "pmos": set()}, "b": {"nmos": {2.0}, "pmos": set()}}, (2.0, "b")),
    ({"a": {"nmos": {2.0}, "pmos": set()}, "b": {"nmos": {4.0}, "pmos": set()}}, (2.0, "a")),
    ({"a": {"nmos": {2.0}, "pmos": set()}, "b": {"nmos": {2.0}, "pmos": set()}}, (2.0, "a")),
    ({"b": {"nmos": {2.0}, "pmos": set()}, "a": {"nmos": {2.0}, "pmos": set()}}, (2.0, "b")),
    ({"a": {"nmos": {1.0, 8.0}, "pmos": {2.0, 4.0}}}, None),
    ({"a": {"nmos": set(), "pmos": set()}}, None),
])
def test_the_first_dropped_length_in_use_is_named(users, found):
    result = lut.first_dropped("sg13_hv_nmos", [4.0, 1.0, 2.0], [1.0], users)
    print(f"kept 1, 2, 4 um, new 1 um, users {users}: {result}")
    assert result == found


# Files that --commit reads

@pytest.mark.parametrize("path, change, message", [
    ("design/bias.toml", None, "design/bias.toml: no such design file"),
    ("design/opamp.toml", None, "design/opamp.toml: no such design file"),
    ("design/dist.toml", None, "design/dist.toml: no such design file"),
    ("spec/opamp_hv33.toml", None, "spec/opamp_hv33.toml: no such spec file"),
    ("spec/dist_hv33.toml", None, "spec/dist_hv33.toml: no such spec file"),
    ("signoff/cumbias.limits.toml", None, "signoff/cumbias.limits.toml: no such limits file"),
    ("design/dist.toml", ("l = 8.00", "l = 8.x"), "design/dist.toml: not valid TOML"),
    ("design/bias.toml", ("nmos = {w = 4.00, l = 4.00, ng = 1}", "nmos = {w = 4.00, l = 12.00, ng = 1}"),
     "unit.nmos.l = 12.0 um is above the longest 10.0 um of sg13_hv_nmos"),
    ("spec/opamp_hv33.toml", ("pair = {lengths = [1.0,", "pair = {lengths = [-1.0,"),
     "spec/opamp_hv33.toml: roles.pair.lengths"),
    ("design/opamp.toml", ('spec = "spec/opamp_hv33.toml"\n', ""),
     "design/opamp.toml: prediction.spec names no sizing specification"),
    ("design/dist.toml", ('spec = "spec/dist_hv33.toml"', 'spec = "spec/none.toml"'), "spec/none.toml: no such spec file"),
    (f"{TABLES}/sg13_hv_nmos_tt.csv", ("\n27,1.65,0,4,0,", "\n27,1.65,0,x,0,"),
     "'x' in column l_um is not a number"),
])
def test_missing_or_garbled_input_of_commit_is_refused(capsys, monkeypatch, work, path, change, message):
    if change is None:
        (work / path).unlink()
    else:
        replace(work / path, *change)
    monkeypatch.setattr(ngspice, "run_all", no_run)
    monkeypatch.setattr(ngspice, "run", no_run)
    before = listing(work)

    # Refuse even a list that drops no length
    code, err = run(capsys, ["lut", "--dev", "sg13_hv_nmos", "--l", "0.45,1,2,4,8", "--commit"])
    assert code == 2
    assert err.startswith("cumbias: ") and message in err
    if not path.startswith(TABLES):
        assert err.endswith("; --commit reads it to keep the lengths in use")
    assert listing(work) == before


def test_wrong_kit_is_refused_before_the_files_are_read(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    code, err = run(capsys, ["lut", "--dev", "sg13_hv_nmos", "--l", "1", "--commit", "--kit", "nokit"])
    assert code == 2
    assert err == "cumbias: kit 'nokit' is not installed here; cumbias runs on ihp-sg13g2 only"
    assert not any(tmp_path.iterdir())


# Longest length

@pytest.mark.parametrize("device", lut.DEVICES)
def test_longest_length_is_accepted(device):
    lengths = lut.check_lengths(device, [10.0, 1.0])
    print(f"{device}: {lengths}")
    assert lengths == [1.0, 10.0]


@pytest.mark.parametrize("device, length, message", [
    ("sg13_hv_nmos", 10.01, "L = 10.01 um is above the longest 10 um of sg13_hv_nmos"),
    ("sg13_hv_pmos", 10.01, "L = 10.01 um is above the longest 10 um of sg13_hv_pmos"),
    ("sg13_hv_nmos", 1e6, "L = 1e+06 um is above the longest 10 um of sg13_hv_nmos"),
])
def test_length_above_the_longest_is_refused(device, length, message):
    with pytest.raises(lut.LutError) as error:
        lut.check_lengths(device, [1.0, length])
    print(error.value)
    assert str(error.value) == message


def test_length_above_the_longest_is_refused_on_the_command_line(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(ngspice, "run_all", no_run)
    code, err = run(capsys, ["lut", "--dev", "sg13_hv_nmos", "--l", "1e6"])
    assert (code, err) == (2, "cumbias: L = 1e+06 um is above the longest 10 um of sg13_hv_nmos")
    assert not any(tmp_path.iterdir())


NMOS = "injector = {w = 0.30, l = 4.00, ng = 1}"
PMOS = "pmos = {w = 1.00, l = 2.00, ng = 1}"


def load_with(tmp_path, old, new):
    """Load the known reference design with one line changed."""
    path = tmp_path / "bias.toml"
    path.write_text((ROOT / "tests/cases/bias_known/bias.toml").read_text())
    replace(path, old, new)
    return design.load_bias(path)


@pytest.mark.parametrize("old, new, group, name", [
    (NMOS, "injector = {w = 0.30, l = 10.00, ng = 1}", "startup", "injector"),
    (PMOS, "pmos = {w = 1.00, l = 10.00, ng = 1}", "cascode_bias", "pmos"),
])
def test_design_device_of_the_longest_length_is_accepted(tmp_path, old, new, group, name):
    device = load_with(tmp_path, old, new)[group][name]
    print(f"{group}.{name}: {device}")
    assert device["l"] == 10.0


@pytest.mark.parametrize("old, new, message", [
    (NMOS, "injector = {w = 0.30, l = 10.01, ng = 1}",
     "startup.injector.l = 10.01 um is above the longest 10.0 um of sg13_hv_nmos"),
    (PMOS, "pmos = {w = 1.00, l = 10.01, ng = 1}",
     "cascode_bias.pmos.l = 10.01 um is above the longest 10.0 um of sg13_hv_pmos"),
])
def test_design_device_above_the_longest_length_is_refused(tmp_path, old, new, message):
    with pytest.raises(design.DesignError) as error:
        load_with(tmp_path, old, new)
    print(error.value)
    assert str(error.value).endswith(message)


# Positive columns

def table_with(tmp_path, column, field):
    """The two-peak table with one field of its line 5 changed."""
    path = tmp_path / "changed.csv"
    shutil.copy(ROOT / "tests/cases/check_lut/two_peaks_rising.csv", path)
    fields = ROW.split(",")
    fields[lut.COLUMNS.index(column)] = field
    replace(path, ROW, ",".join(fields))
    return path


@pytest.mark.parametrize("column", POSITIVE)
@pytest.mark.parametrize("field", ["0", "-0", "-1"])
def test_zero_or_negative_value_is_refused(tmp_path, column, field):
    with pytest.raises(lut.LutError) as error:
        lut.Table.load(table_with(tmp_path, column, field))
    print(error.value)
    assert str(error.value) == f"{tmp_path / 'changed.csv'} line 5: '{field}' in column {column} is not positive"


@pytest.mark.parametrize("column", POSITIVE)
def test_least_positive_value_is_accepted(tmp_path, column):
    table = lut.Table.load(table_with(tmp_path, column, "5e-324"))
    values = [row[column] for curve in table.curves.values() for row in curve]
    print(f"{column}: least {min(values):g}")
    assert min(values) == 5e-324


@pytest.mark.parametrize("column, field", [("temp_c", "0"), ("temp_c", "-40"), ("vgs_v", "0"), ("vth_v", "-0.1")])
def test_zero_or_negative_value_of_another_column_is_accepted(tmp_path, column, field):
    table = lut.Table.load(table_with(tmp_path, column, field))
    values = [row[column] for curve in table.curves.values() for row in curve]
    print(f"{column}: least {min(values):g}")
    assert min(values) == float(field)


def test_committed_tables_hold_only_positive_values():
    for path in sorted((ROOT / TABLES).glob("*.csv")):
        table = lut.Table.load(path)
        least = {column: min(row[column] for curve in table.curves.values() for row in curve)
                 for column in POSITIVE}
        print(f"{path.name}: " + ", ".join(f"{column} {value:.3g}" for column, value in least.items()))
        assert all(value > 0 for value in least.values())
