"""Minutes of each bench in a signoff output folder."""

import sys
from pathlib import Path


class RunTimeError(ValueError):
    """A run folder holds a command with no finished log."""


def run_minutes(folder):
    """Minutes from each command file to its log, summed over one run folder.

    Every ngspice run and post-processing step is single-threaded, so the time
    between the command file and its finished log is one core's time.
    """
    folder = Path(folder)
    total = 0.0
    commands = sorted(folder.glob("*.log.cmd"))
    if not commands:
        raise RunTimeError(f"{folder} holds no command file")
    for command in commands:
        log = command.with_suffix("")
        if not log.is_file():
            raise RunTimeError(f"{command} has no log beside it")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise RunTimeError(f"{log} is older than its command file")
        total += seconds / 60.0
    return total


def bench_minutes(spec_folder):
    """Runs and minutes of each bench, as {bench: (runs, minutes)}."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise RunTimeError(f"{spec_folder} is not a folder")
    benches = {}
    for bench in sorted(p for p in spec_folder.iterdir() if p.is_dir()):
        runs = sorted(p for p in bench.iterdir() if p.is_dir())
        if not runs:
            raise RunTimeError(f"{bench} holds no run folder")
        benches[bench.name] = (len(runs), sum(run_minutes(run) for run in runs))
    if not benches:
        raise RunTimeError(f"{spec_folder} holds no bench folder")
    return benches


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m lbmeas.runtimes SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        benches = bench_minutes(argv[1])
    except (RunTimeError, OSError) as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<14}{'runs':>6}{'minutes':>10}")
    for name, (runs, minutes) in benches.items():
        print(f"{name:<14}{runs:>6}{minutes:>10.1f}")
    total = sum(minutes for _, minutes in benches.values())
    print(f"{'total':<14}{sum(runs for runs, _ in benches.values()):>6}{total:>10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
