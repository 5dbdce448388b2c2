import json
import os

import pytest

from vasmod_measure.bench_times import TimesError, bench_times, main


def log(folder, *seconds):
    """A run folder whose files were written the given seconds after its first one."""
    folder.mkdir(parents=True)
    start = 1_000_000.0
    (folder / "cells.spice").write_text("")
    os.utime(folder / "cells.spice", (start, start))
    for index, value in enumerate(seconds):
        path = folder / f"file{index}.log"
        path.write_text("")
        os.utime(path, (start + value, start + value))


def test_totals_and_longest_in_both_orders(tmp_path):
    log(tmp_path / "spec" / "ota1" / "tt", 2.0)
    log(tmp_path / "spec" / "ota1" / "ss_hot", 0.5, 7.0)
    log(tmp_path / "spec" / "settling" / "tt", 1.0)
    log(tmp_path / "spec" / "settling" / "ss_hot", 3.0)
    times = bench_times(tmp_path)
    assert times["ota1"] == (2, 9.0, 7.0)
    assert times["settling"] == (2, 4.0, 3.0)


def test_run_with_one_file_fails(tmp_path):
    (tmp_path / "spec" / "ota1" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "ota1" / "tt" / "run.log").write_text("")
    with pytest.raises(TimesError):
        bench_times(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(TimesError):
        bench_times(tmp_path / "absent")


def test_main_needs_a_readable_report(tmp_path):
    log(tmp_path / "spec" / "ota1" / "tt", 2.0)
    assert main([str(tmp_path / "report.json")]) == 1
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 12}}}))
    assert main([str(tmp_path / "report.json")]) == 0
