"""measure.rawfile: round trips and strictness."""

import numpy as np
import pytest

from measure.rawfile import RawFileError, read_raw, write_raw

# Header as ngspice-45 writes it for `write x.raw time v(a) i(vdd) v(xt.l0)`.
NGSPICE_HEADER = (b"Title: test raw names\nDate: Sun Dec 20 16:51:29  2026\n"
                  b"Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970\n"
                  b"Plotname: Transient Analysis\nFlags: real\nNo. Variables: 4\n"
                  b"No. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                  b"\t2\ti(vdd)\tcurrent\n\t3\tv(xt.l0)\tvoltage\nBinary:\n")


def ngspice_file(tmp_path, body_points=3):
    table = np.arange(12, dtype="<f8").reshape(3, 4)
    path = tmp_path / "x.raw"
    path.write_bytes(NGSPICE_HEADER + table.tobytes()[: body_points * 32])
    return path


def test_ngspice_binary_layout(tmp_path):
    data = read_raw(ngspice_file(tmp_path))
    assert list(data) == ["time", "v(a)", "i(vdd)", "v(xt.l0)"]
    assert np.array_equal(data["time"], [0, 4, 8])
    assert np.array_equal(data["i(vdd)"], [2, 6, 10])


@pytest.mark.parametrize("ascii_format", [False, True])
def test_round_trip(tmp_path, ascii_format):
    t = np.linspace(0, 1e-9, 7)
    vec = {"time": t, "V(IP)": np.sin(t * 1e9), "i(vdd)": -t}
    write_raw(tmp_path / "r.raw", vec, ascii_format=ascii_format)
    data = read_raw(tmp_path / "r.raw")
    assert set(data) == {"time", "v(ip)", "i(vdd)"}       # names come back in lower case
    assert np.allclose(data["v(ip)"], vec["V(IP)"], rtol=1e-14, atol=0)


def test_short_file(tmp_path):
    with pytest.raises(RawFileError, match="short"):
        read_raw(ngspice_file(tmp_path, body_points=2))


def test_trailing_data(tmp_path):
    path = ngspice_file(tmp_path)
    path.write_bytes(path.read_bytes() + b"\0" * 8)
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("old,new", [(b"No. Variables: 4", b"No. Variables: 5"),
                                     (b"Title:", b"Tilte:"),
                                     (b"No. Points: 3", b"No. Points: three"),
                                     (b"\t2\ti(vdd)", b"\t7\ti(vdd)"),
                                     (b"Flags: real", b"Flags: odd")])
def test_garbled_header(tmp_path, old, new):
    path = ngspice_file(tmp_path)
    path.write_bytes(path.read_bytes().replace(old, new, 1))
    with pytest.raises(RawFileError):
        read_raw(path)


def test_not_a_raw_file(tmp_path):
    path = tmp_path / "x.raw"
    path.write_bytes(b"hello\n")
    with pytest.raises(RawFileError):
        read_raw(path)
