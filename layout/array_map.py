"""The unit map of the first integrator's capacitor array. It needs no klayout, so the tests read it."""

# Common-centroid array of cap_mim_m3_1 units, upper half of the inner 8 by 6 (top row first). The lower
# half is its point mirror: a unit pair keeps its group (dac units k and 7 - k pair), and the singles swap
# sides (A* with a*, B* with b*, P8 with N8), so each side's Cs1 and Ci1 singles sit together.
# A Cs1 p, a Cs1 n, B Ci1 p, b Ci1 n, Pk and Nk DAC units, x spare dummy.
UPPER = ["N0 A  b  P0 N1 B  a  P1",
         "a  P2 B  A* B* b  N2 A",
         "B  N3 A  P8 x  P3 b  a"]
SINGLE = {"A*": "a*", "B*": "b*", "P8": "N8", "a*": "A*", "b*": "B*", "N8": "P8"}


def cap_map():
    """Unit codes, rows from the bottom, each from the left."""
    upper = [row.split() for row in UPPER]
    rows, columns = 2 * len(upper), len(upper[0])
    grid = [[None] * columns for _ in range(rows)]
    for r, row in enumerate(reversed(upper)):
        for c, code in enumerate(row):
            grid[r + rows // 2][c] = code
            mirror = SINGLE.get(code) or (code[0] + str(7 - int(code[1:])) if code[0] in "PN" else code)
            grid[rows // 2 - 1 - r][columns - 1 - c] = mirror
    return grid


def cap_nets(code):
    """(top plate, bottom plate) of an array unit; None for a dummy."""
    group = code.rstrip("*")
    if group in ("A", "a", "B", "b"):
        side = "p" if group.isupper() else "n"
        return (f"sample_{side}", f"u{side}") if group in "Aa" else (f"summing_{side}", f"x1{side}")
    if group[0] in "PN":
        side = "p" if group[0] == "P" else "n"
        return f"sample_{side}", f"dac_{side}{group[1:]}_outer"
    return None
