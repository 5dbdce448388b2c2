"""Reader for ngspice rawfiles, binary and ASCII."""

from pathlib import Path

import numpy as np


class RawfileError(Exception):
    pass


class Rawfile:
    def __init__(self, title, plotname, names, values):
        self.title = title
        self.plotname = plotname
        self.names = names
        self._values = values
        self._index = {}
        for position, name in enumerate(names):
            self._index[name.lower()] = position
            bare = name.lower()
            if bare.startswith(("v(", "i(")) and bare.endswith(")"):
                self._index.setdefault(bare[2:-1], position)

    def __contains__(self, name):
        return name.lower() in self._index

    def __getitem__(self, name):
        try:
            return self._values[:, self._index[name.lower()]]
        except KeyError:
            raise RawfileError(f"the rawfile has no vector {name!r}") from None

    @property
    def time(self):
        return self["time"].real

    @property
    def frequency(self):
        return self["frequency"].real

    def real(self, name):
        return self[name].real


def read_rawfile(path):
    """The first plot of an ngspice rawfile."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawfileError(f"can't read {path}: {error.strerror}") from None
    if not data:
        raise RawfileError(f"{path} is empty")

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawfileError(f"{path}: the header ends before its data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _integer(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawfileError(f"{path}: the variable list is cut short")
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise RawfileError(f"{path}: a garbled variable line {words}")
                names.append(words[1])
            continue
        if key in ("binary", "values"):
            break
        if not key:
            continue
        header[key] = value.strip()

    count = _integer(header, "no. variables", path)
    points = _integer(header, "no. points", path)
    flags = header.get("flags", "real").lower()
    complex_values = "complex" in flags
    if len(names) != count:
        raise RawfileError(f"{path}: {len(names)} variables listed, {count} announced")
    if points == 0:
        raise RawfileError(f"{path} holds no points")

    if key == "binary":
        values = _binary(data[position:], count, points, complex_values, path)
    else:
        values = _ascii(data[position:].decode("latin-1"), count, points, complex_values, path)
    if not np.all(np.isfinite(values)):
        raise RawfileError(f"{path} holds values that are not finite")
    return Rawfile(header.get("title", ""), header.get("plotname", ""), names, values)


def _integer(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawfileError(f"{path}: the header has no usable '{key}'") from None


def _binary(body, count, points, complex_values, path):
    width = 16 if complex_values else 8
    expected = count * points * width
    if len(body) not in (expected, expected + 1):
        raise RawfileError(f"{path}: {len(body)} bytes of data, {expected} announced")
    flat = np.frombuffer(body[:expected], dtype="<f8")
    if complex_values:
        flat = flat[0::2] + 1j * flat[1::2]
    return flat.reshape(points, count)


def _ascii(body, count, points, complex_values, path):
    words = body.split()
    values = np.zeros((points, count), dtype=complex if complex_values else float)
    index = 0
    try:
        for point in range(points):
            if int(words[index]) != point:
                raise ValueError
            index += 1
            for variable in range(count):
                word = words[index]
                index += 1
                if complex_values:
                    real, imaginary = word.split(",")
                    values[point, variable] = complex(float(real), float(imaginary))
                else:
                    values[point, variable] = float(word)
    except (IndexError, ValueError):
        raise RawfileError(f"{path}: the ASCII data are garbled near point {point}") from None
    return values
