"""Writes small ngspice-style rawfiles for the tests."""

import numpy as np


def write_rawfile(path, names, columns, binary=True, title="test case"):
    columns = [np.asarray(column, dtype=float) for column in columns]
    points = len(columns[0])
    kinds = ["time" if name == "time" else "current" if name.startswith("i(") else "voltage" for name in names]
    header = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    if binary:
        body = np.column_stack(columns).astype("<f8").tobytes()
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)
    else:
        lines = []
        for point in range(points):
            lines.append(f"{point}\t{columns[0][point]:.15e}")
            lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
        path.write_text("\n".join(header) + "\nValues:\n" + "\n".join(lines) + "\n")
    return path
