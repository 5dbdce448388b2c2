from collections import Counter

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
