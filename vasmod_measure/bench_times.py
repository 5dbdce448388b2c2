"""Wall time of each bench in a signoff run, from the file times of its run folders.

Decks with a .control block print no elapsed time, so a run's time is taken from the
first file that signoff writes into its folder to the last file that the run writes.
"""

import json
import sys
from pathlib import Path


class TimesError(Exception):
    pass


def run_seconds(run_folder):
    """Seconds from the first to the last file written in one corner or sample folder."""
    times = [path.stat().st_mtime for path in run_folder.iterdir() if path.is_file()]
    if len(times) < 2:
        raise TimesError(f"{run_folder} holds fewer than two files, so its run time is unknown")
    return max(times) - min(times)


def bench_times(out_folder):
    """{bench: (runs, total seconds, longest run seconds)} for every bench that signoff ran."""
    spec = Path(out_folder) / "spec"
    if not spec.is_dir():
        raise TimesError(f"{spec} does not exist")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        seconds = [run_seconds(run) for run in sorted(path for path in bench.iterdir() if path.is_dir())]
        if seconds:
            found[bench.name] = (len(seconds), sum(seconds), max(seconds))
    if not found:
        raise TimesError(f"{spec} holds no bench runs")
    return found


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m vasmod_measure.bench_times build/signoff/NAME/report.json", file=sys.stderr)
        return 2
    report = Path(arguments[0])
    try:
        checks = json.loads(report.read_text())["checks"]
        times = bench_times(report.parent)
    except (OSError, ValueError, KeyError, TimesError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<12} {'runs':>5} {'total s':>9} {'longest s':>10}")
    for bench, (runs, total, longest) in times.items():
        print(f"{bench:<12} {runs:>5} {total:>9.0f} {longest:>10.0f}")
    print("check seconds: " + ", ".join(f"{name} {check.get('seconds', 0):.0f}" for name, check in checks.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
