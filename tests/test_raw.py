import struct
import subprocess
import sys

import numpy as np
import pytest

from rxfe.raw import RawFileError, read_raw


def binary_raw(path, time, wave):
    header = (
        "Title: case\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
        f"No. Variables: 2\nNo. Points: {len(time)}\n"
        "Variables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n")
    body = b"".join(struct.pack("<2d", t, v) for t, v in zip(time, wave))
    path.write_bytes(header.encode() + body)


def test_binary_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    binary_raw(tmp_path / "case.raw", time, np.sin(time * 1e9))
    plots = read_raw(tmp_path / "case.raw")
    assert np.allclose(plots[0]["v(out)"], np.sin(time * 1e9))


def test_missing_raw_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, "-m", "rxfe.post", "chain",
                             "--raw", str(tmp_path / "absent.raw")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_garbled_raw_exits_non_zero(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: two\n\x00\x01")
    with pytest.raises(RawFileError):
        read_raw(garbled)
    result = subprocess.run([sys.executable, "-m", "rxfe.post", "chain", "--raw", str(garbled)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_truncated_raw_is_refused(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    binary_raw(tmp_path / "case.raw", time, time)
    data = (tmp_path / "case.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-20])
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "short.raw")
