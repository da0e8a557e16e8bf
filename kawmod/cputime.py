"""Minutes of each bench in a sign-off run, from its run folders.

signoff gives every simulation its own folder under spec/BENCH/RUN, writes
the deck (or the command line) when the run starts and closes its log when
it ends. Each run is one single-threaded process on a core of its own, so
the time between the two is its CPU time to within what the machine's
other load takes.
"""

import sys
from pathlib import Path

STARTS = ("run.log.cmd", "command.log.cmd", "run.sp")
ENDS = ("run.log", "command.log")


class TimingError(ValueError):
    pass


def run_seconds(folder):
    """Seconds between the start file and the log of one run folder."""
    start = next((folder / name for name in STARTS if (folder / name).exists()), None)
    end = next((folder / name for name in ENDS if (folder / name).exists()), None)
    if start is None or end is None:
        raise TimingError(f"{folder}: no start file or no log")
    seconds = end.stat().st_mtime - start.stat().st_mtime
    if seconds < 0:
        raise TimingError(f"{folder}: the log is older than the run's start")
    return seconds


def bench_minutes(spec_folder):
    """{bench: (runs, total minutes, longest run in minutes)} for one spec folder."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise TimingError(f"no folder {spec_folder}")
    table = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not runs:
            raise TimingError(f"{bench}: no run folders")
        table[bench.name] = (len(runs), sum(runs) / 60, max(runs) / 60)
    if not table:
        raise TimingError(f"{spec_folder}: no benches")
    return table


def markdown(table):
    lines = ["| Bench | Runs | Minutes | Longest run (min) |", "|---|---|---|---|"]
    for bench, (runs, total, longest) in sorted(table.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {bench} | {runs} | {total:.1f} | {longest:.1f} |")
    lines.append(f"| all | {sum(row[0] for row in table.values())} | {sum(row[1] for row in table.values()):.1f} | |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m kawmod.cputime SPEC_FOLDER [...]", file=sys.stderr)
        return 2
    try:
        for folder in argv:
            print(f"{folder}\n")
            print(markdown(bench_minutes(folder)))
            print()
    except (OSError, TimingError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
