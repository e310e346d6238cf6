"""Bench times of a sign-off run"""

from pathlib import Path


class TimesError(ValueError):
    pass


# Files whose times bound a run: a deck's, then a command's
BOUNDS = (("run.sp", "run.log"), ("command.log.cmd", "command.log"))


def run_seconds(folder):
    """Seconds from the run's deck or command line being written to the last write of its log."""
    for start, end in BOUNDS:
        if (folder / start).is_file() and (folder / end).is_file():
            seconds = ((folder / end).stat().st_mtime_ns - (folder / start).stat().st_mtime_ns) / 1e9
            if seconds < 0:
                raise TimesError(f"{folder}: {end} is older than {start}")
            return seconds
    raise TimesError(f"{folder}: neither run.sp and run.log nor command.log.cmd and command.log")


def bench_times(run):
    """{bench: (runs, seconds in all)} of the spec group of a sign-off run."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise TimesError(f"{spec}: no such folder; run the sign-off first")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(folder) for folder in sorted(path for path in bench.iterdir() if path.is_dir())]
        if not runs:
            raise TimesError(f"{bench}: holds no run")
        times[bench.name] = (len(runs), sum(runs))
    if not times:
        raise TimesError(f"{spec}: holds no bench")
    return times


def report(run):
    """Print each bench's runs and time, the longest first."""
    times = bench_times(run)
    for bench, (runs, seconds) in sorted(times.items(), key=lambda item: -item[1][1]):
        print(f"times: {bench}, {runs} run{'s' * (runs != 1)}, {seconds:.1f} s in all, {seconds / runs:.2f} s a run")
    print(f"times: {len(times)} benches of {run}, {sum(seconds for _, seconds in times.values()):.1f} s of runs in all")
