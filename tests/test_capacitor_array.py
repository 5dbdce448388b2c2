import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

from layout.array_map import cap_map, cap_nets


def positions():
    found = {}
    for row, codes in enumerate(cap_map()):
        for column, code in enumerate(codes):
            found.setdefault(code.rstrip("*"), []).append((row, column))
    return found


def offset(places):
    grid = cap_map()
    middle = ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)
    return tuple(sum(place[n] for place in places) / len(places) - middle[n] for n in range(2))


def test_every_unit_once():
    counts = Counter({code: len(places) for code, places in positions().items()})
    assert {code: counts[code] for code in "AaBb"} == {"A": 7, "a": 7, "B": 7, "b": 7}
    assert all(counts[f"{side}{k}"] == 1 for side in "PN" for k in range(9))
    assert counts["x"] == 2
    assert sum(counts.values()) == 48


def test_groups_share_the_centre():
    found = positions()
    for group in "AaBb":
        rows, columns = offset(found[group])
        assert abs(rows) < 0.25 and abs(columns) < 0.25, group
    for pair in ("Aa", "Bb"):
        assert offset(found[pair[0]] + found[pair[1]]) == (0, 0)
    for side in "PN":
        for k in range(4):
            assert offset(found[f"{side}{k}"] + found[f"{side}{7 - k}"]) == (0, 0)
    assert offset(found["P8"] + found["N8"]) == (0, 0)


def test_unit_plates():
    assert cap_nets("A") == ("sample_p", "up")
    assert cap_nets("a*") == ("sample_n", "un")
    assert cap_nets("B*") == ("summing_p", "x1p")
    assert cap_nets("b") == ("summing_n", "x1n")
    assert cap_nets("P8") == ("sample_p", "dac_p8_outer")
    assert cap_nets("N3") == ("sample_n", "dac_n3_outer")
    assert cap_nets("x") is None


def test_units_match_the_schematic():
    text = (Path(__file__).resolve().parent.parent / "cells" / "integrator1.spice").read_text()
    counts = Counter(code.rstrip("*")[0] for row in cap_map() for code in row if code != "x")
    assert counts["A"] == len(re.findall(r"(?m)^xcs_p\d+ sample_p up ", text))
    assert counts["a"] == len(re.findall(r"(?m)^xcs_n\d+ sample_n un ", text))
    assert counts["B"] == len(re.findall(r"(?m)^xci_p\d+ summing_p x1p ", text))
    assert counts["b"] == len(re.findall(r"(?m)^xci_n\d+ summing_n x1n ", text))
    assert counts["P"] == len(re.findall(r"(?m)^xdac_p\d+ sample_p ", text))
    assert counts["N"] == len(re.findall(r"(?m)^xdac_n\d+ sample_n ", text))


def test_layout_fault_applies(tmp_path):
    root = Path(__file__).resolve().parent.parent
    patch = root / "tests" / "faults" / "dac_unit_via_missing.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    (tmp_path / "layout").mkdir()
    shutil.copy(root / "layout" / "integrator1.py", tmp_path / "layout")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
