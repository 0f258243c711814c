import numpy as np
import pytest

from onelna import rawfile
from onelna.rawfile import RawFileError
from support import CASES, plot_bytes, write


def test_ngspice_binary_and_ascii_agree():
    binary = rawfile.read(CASES / "rc_tran_binary.ngraw")
    ascii_ = rawfile.read(CASES / "rc_tran_ascii.ngraw")
    assert len(binary) == len(ascii_) == 1
    assert binary[0].names == ascii_[0].names == ["time", "v(a)", "v(b)"]
    for name in binary[0].names:
        assert binary[0][name].dtype == float
        np.testing.assert_allclose(ascii_[0][name], binary[0][name], rtol=1e-14, atol=1e-300)

    # v(a) is sin(2 pi 1 GHz t) exactly
    time = binary[0]["time"]
    np.testing.assert_allclose(binary[0]["v(a)"], np.sin(2 * np.pi * 1e9 * time), atol=1e-12)


def test_ngspice_complex_plot():
    for name in ("tee_sp_binary.ngraw", "tee_sp_ascii.ngraw"):
        (plot,) = rawfile.read(CASES / name)
        assert plot.is_complex
        frequency = plot["frequency"]
        assert frequency.dtype == complex
        np.testing.assert_allclose(frequency.real, np.linspace(0.5e9, 5e9, 10))
        assert plot["S_2_1"].shape == (10,)


def test_names_ignore_case_and_v():
    (plot,) = rawfile.read(CASES / "rc_tran_binary.ngraw")
    assert plot["B"] is plot["v(b)"]
    assert plot["V(A)"] is plot["a"]
    assert "v(c)" not in plot
    with pytest.raises(RawFileError, match="no vector 'c'"):
        plot["c"]


@pytest.mark.parametrize("binary", [True, False])
def test_every_plot_is_read(tmp_path, binary):
    time = np.linspace(0, 1e-9, 5)
    frequency = np.array([1e9, 2e9, 3e9])
    gain = np.array([1 + 2j, -3 - 4j, 0.5j])
    path = write(tmp_path / "two.raw", [
        ("Transient Analysis", [("time", "time", time), ("v(out)", "voltage", -2 * time)]),
        ("AC Analysis", [("frequency", "frequency", frequency.astype(complex)),
                         ("v(out)", "voltage", gain)]),
    ], binary=binary)

    first, second = rawfile.read(path)
    assert first.name == "Transient Analysis" and not first.is_complex
    np.testing.assert_allclose(first["out"], -2 * time, rtol=1e-15)
    assert second.is_complex
    np.testing.assert_allclose(second["out"], gain, rtol=1e-15)

    picked = rawfile.vectors(path, ["frequency", "out"])
    np.testing.assert_allclose(picked["out"], gain, rtol=1e-15)
    with pytest.raises(RawFileError, match="2 plots hold"):
        rawfile.vectors(path, ["v(out)"])
    np.testing.assert_allclose(rawfile.vectors(path, ["v(out)"], plot=0)["v(out)"], -2 * time, rtol=1e-15)
    with pytest.raises(RawFileError, match="no vector nothing"):
        rawfile.vectors(path, ["time", "nothing"])


def _tran(binary=True):
    time = np.linspace(0, 1e-9, 4)
    return plot_bytes("Transient Analysis", [("time", "time", time), ("v(x)", "voltage", time * 3)], binary)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        rawfile.read(path)


def test_zero_points(tmp_path):
    path = tmp_path / "zero.raw"
    path.write_bytes(_tran().replace(b"No. Points: 4", b"No. Points: 0"))
    with pytest.raises(RawFileError, match="empty"):
        rawfile.read(path)


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_file(tmp_path, binary):
    path = tmp_path / "cut.raw"
    data = _tran(binary)
    path.write_bytes(data[:-12])
    with pytest.raises(RawFileError, match="truncated|garbled"):
        rawfile.read(path)


def test_trailing_garbage(tmp_path):
    path = tmp_path / "tail.raw"
    path.write_bytes(_tran() + b"\x00\x01junk")
    with pytest.raises(RawFileError, match="garbled"):
        rawfile.read(path)


def test_garbled_ascii_value(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(_tran(binary=False).replace(b"3.000000000000000e-09", b"3.0000x0000000000e-09", 1))
    with pytest.raises(RawFileError, match="garbled value"):
        rawfile.read(path)


def test_garbled_header(tmp_path):
    path = tmp_path / "header.raw"
    path.write_bytes(_tran().replace(b"\t1\tv(x)\tvoltage", b"\t7\tv(x)\tvoltage"))
    with pytest.raises(RawFileError, match="garbled variable"):
        rawfile.read(path)


def test_not_a_raw_file(tmp_path):
    path = tmp_path / "log.raw"
    path.write_text("Circuit: something\nDoing analysis at TEMP = 27\n")
    with pytest.raises(RawFileError, match="garbled"):
        rawfile.read(path)
