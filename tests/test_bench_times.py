"""Bench times of a sign-off run"""

import os

import pytest

from cumbias import bench_times
from cumbias.cli import main


def make_run(folder, name, bench, seconds, files=("run.sp", "run.log")):
    """A run folder whose log was written the given seconds after its deck."""
    run = folder / "spec" / bench / name
    run.mkdir(parents=True)
    start, end = (run / file for file in files)
    start.write_text("deck\n")
    end.write_text("log\n")
    base = 1_800_000_000 * 10 ** 9
    os.utime(start, ns=(base, base))
    os.utime(end, ns=(base + int(seconds * 1e9), base + int(seconds * 1e9)))
    return run


def test_runs_add_up_per_bench(tmp_path):
    make_run(tmp_path, "tt_temp_0", "loop", 4.5)
    make_run(tmp_path, "tt_temp_27", "loop", 5.5)
    make_run(tmp_path, "tt_temp_0", "refloop", 3.25, files=("command.log.cmd", "command.log"))
    times = bench_times.bench_times(tmp_path)
    print(f"times: {times}")
    assert times == {"loop": (2, pytest.approx(10.0)), "refloop": (1, pytest.approx(3.25))}


@pytest.mark.parametrize("first, second", [(2.0, 7.0), (7.0, 2.0)])
def test_longest_bench_is_printed_first_in_either_order(tmp_path, capsys, first, second):
    make_run(tmp_path, "tt", "alpha", first)
    make_run(tmp_path, "tt", "beta", second)
    bench_times.report(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    longest = "alpha" if first > second else "beta"
    assert lines[0].startswith(f"times: {longest}, 1 run, 7.0 s in all")
    assert lines[-1] == f"times: 2 benches of {tmp_path}, 9.0 s of runs in all"


def test_missing_or_garbled_runs_fail(tmp_path, capsys):
    # No run at all
    assert main(["times", "--run", str(tmp_path)]) == 2
    assert "no such folder; run the sign-off first" in capsys.readouterr().err

    # A bench without runs
    (tmp_path / "spec" / "step").mkdir(parents=True)
    with pytest.raises(bench_times.TimesError, match="holds no run"):
        bench_times.bench_times(tmp_path)

    # A run without its log
    run = make_run(tmp_path, "tt", "step", 1.0)
    (run / "run.log").unlink()
    with pytest.raises(bench_times.TimesError, match="neither run.sp and run.log"):
        bench_times.bench_times(tmp_path)


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path, "tt", "drift", -1.0)
    with pytest.raises(bench_times.TimesError, match="run.log is older than run.sp"):
        bench_times.bench_times(tmp_path)
