import numpy as np
import pytest

from rawfiles import write_rawfile
from vasmod_measure.rawfile import RawfileError, read_rawfile


@pytest.mark.parametrize("binary", [True, False])
def test_reads_back_what_was_written(tmp_path, binary):
    time = np.linspace(0, 1e-9, 11)
    ramp = 2 * time / 1e-9
    path = write_rawfile(tmp_path / "case.raw", ["time", "v(a)", "i(vsupply)"], [time, ramp, -ramp], binary)
    raw = read_rawfile(path)
    assert raw.names == ["time", "v(a)", "i(vsupply)"]
    assert np.allclose(raw.time, time)
    assert np.allclose(raw["a"], ramp)
    assert np.allclose(raw["v(a)"], ramp)
    assert raw["i(vsupply)"][-1] == pytest.approx(-2.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawfileError):
        read_rawfile(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawfileError):
        read_rawfile(tmp_path / "empty.raw")


def test_cut_binary_data_fails(tmp_path):
    path = write_rawfile(tmp_path / "case.raw", ["time", "v(a)"], [np.arange(10.0), np.arange(10.0)])
    path.write_bytes(path.read_bytes()[:-20])
    with pytest.raises(RawfileError):
        read_rawfile(path)


def test_garbled_ascii_fails(tmp_path):
    path = write_rawfile(tmp_path / "case.raw", ["time", "v(a)"], [np.arange(4.0), np.arange(4.0)], binary=False)
    path.write_text(path.read_text().replace("2.000000000000000e+00", "2.0x0"))
    with pytest.raises(RawfileError):
        read_rawfile(path)


def test_header_without_point_count_fails(tmp_path):
    path = write_rawfile(tmp_path / "case.raw", ["time", "v(a)"], [np.arange(4.0), np.arange(4.0)])
    path.write_bytes(path.read_bytes().replace(b"No. Points: 4\n", b""))
    with pytest.raises(RawfileError):
        read_rawfile(path)


def test_unknown_vector_fails(tmp_path):
    raw = read_rawfile(write_rawfile(tmp_path / "case.raw", ["time", "v(a)"], [np.arange(4.0), np.arange(4.0)]))
    with pytest.raises(RawfileError):
        raw["v(b)"]


def test_more_data_than_announced_fails(tmp_path):
    path = write_rawfile(tmp_path / "case.raw", ["time", "v(a)"], [np.arange(10.0), np.arange(10.0)])
    path.write_bytes(path.read_bytes().replace(b"No. Points: 10", b"No. Points: 8"))
    with pytest.raises(RawfileError):
        read_rawfile(path)
