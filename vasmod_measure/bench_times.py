"""Simulation time of each bench in a signoff run, from the ngspice logs of its run folders."""

import json
import re
import sys
from pathlib import Path

ELAPSED = re.compile(r"Total elapsed time \(seconds\) = +([0-9.]+)")


class TimesError(Exception):
    pass


def run_seconds(run_folder):
    """Seconds of every ngspice run in one corner or sample folder."""
    times = [float(match) for log in sorted(run_folder.glob("*.log")) for match in ELAPSED.findall(log.read_text(errors="replace"))]
    if not times:
        raise TimesError(f"{run_folder} has no ngspice log with an elapsed time")
    return sum(times)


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
