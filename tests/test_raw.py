import shutil
import subprocess
import sys

import numpy as np
import pytest

from rxfe.raw import RawFileError, find_plot, read_raw

# 1 V into a 1 kohm divider with 1 pF across the lower leg: v(out) = 1 / (2 + j w R C)
DIVIDER = """raw file cases
V1 in 0 dc 1 ac 1 sin(1 0.5 1G)
R1 in out 1k
R2 out 0 1k
C1 out 0 1p
.control
set filetype={kind}
set appendwrite
op
write {name} v(out)
tran 10p 2n 0 10p
write {name} v(in) v(out)
ac lin 3 1G 3G
write {name} v(in) v(out)
.endc
.end
"""


def ngspice_raw(folder, kind):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed to write the raw file cases")
    name = f"{kind}.raw"
    (folder / "case.sp").write_text(DIVIDER.format(kind=kind, name=name))
    subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, check=True, capture_output=True)
    return folder / name


@pytest.fixture(params=["binary", "ascii"])
def divider(request, tmp_path):
    return ngspice_raw(tmp_path, request.param)


def test_every_appended_plot_is_read(divider):
    names = [plot.name for plot in read_raw(divider)]
    assert names == ["Operating Point", "Transient Analysis", "AC Analysis"]


def test_real_columns_of_a_transient(divider):
    plot = find_plot(read_raw(divider), "transient")
    time = plot["time"]
    assert np.allclose(plot["v(in)"], 1 + 0.5 * np.sin(2 * np.pi * 1e9 * time), atol=1e-9)
    assert plot["v(out)"][0] == pytest.approx(0.5)
    assert time[-1] / 2e-9 == pytest.approx(1, abs=1e-9)


def test_complex_columns_keep_both_parts_and_a_real_frequency(divider):
    plot = find_plot(read_raw(divider), "ac")
    frequency = plot["frequency"]
    assert not np.iscomplexobj(frequency)
    assert frequency == pytest.approx([1e9, 2e9, 3e9])
    expected = 1 / (2 + 2j * np.pi * frequency * 1e3 * 1e-12)
    assert np.allclose(plot["v(out)"], expected, rtol=1e-6)
    assert np.allclose(plot["v(in)"], 1.0)


def test_operating_point(divider):
    plot = find_plot(read_raw(divider), "operating")
    assert plot["v(out)"][0] == pytest.approx(0.5)


def test_scale_written_twice_is_refused(tmp_path):
    # ngspice puts the operating point's first vector in front as its scale
    for kind in ("binary", "ascii"):
        deck = DIVIDER.format(kind=kind, name=f"{kind}.raw").replace(
            "write {0}.raw v(out)\ntran".format(kind), "write {0}.raw v(in) v(out)\ntran".format(kind))
        (tmp_path / "case.sp").write_text(deck)
        subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, check=True, capture_output=True)
        with pytest.raises(RawFileError, match="twice"):
            read_raw(tmp_path / f"{kind}.raw")


def test_missing_vector_is_an_error(divider):
    with pytest.raises(RawFileError):
        find_plot(read_raw(divider), "ac")["v(absent)"]


def test_missing_plot_is_an_error(divider):
    with pytest.raises(RawFileError):
        find_plot(read_raw(divider), "ac", 1)


def cut(path, keep, tmp_path):
    data = path.read_bytes()
    short = tmp_path / "short.raw"
    short.write_bytes(keep(data))
    return short


@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("trim", [2, 3, 9, 40, 400])
def test_truncated_raw_is_refused(tmp_path, kind, trim):
    # 2 and 3 bytes cut the last ASCII number to a shorter, still valid number
    path = ngspice_raw(tmp_path, kind)
    with pytest.raises(RawFileError):
        read_raw(cut(path, lambda data: data[:-trim], tmp_path))


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_raw_cut_inside_a_later_header_is_refused(tmp_path, kind):
    path = ngspice_raw(tmp_path, kind)
    with pytest.raises(RawFileError):
        read_raw(cut(path, lambda data: data[:data.rfind(b"Title:") + 70], tmp_path))


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_raw_with_a_garbage_tail_is_refused(tmp_path, kind):
    path = ngspice_raw(tmp_path, kind)
    with pytest.raises(RawFileError):
        read_raw(cut(path, lambda data: data + b"garbage that is no plot at all\n", tmp_path))


@pytest.mark.parametrize("garbage", [
    b"",
    b"Title: x\nNo. Variables: two\n\x00\x01",
    b"\x00\x01\x02" * 40,
    b"Title: x\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 1\n"
    b"Variables:\n\t0\tfrequency\tfrequency\n\t1\tv(a)\tvoltage\nValues:\n 0\t1e9,0\n\tnot,a number\n\n",
])
def test_garbled_raw_is_refused(tmp_path, garbage):
    path = tmp_path / "garbled.raw"
    path.write_bytes(garbage)
    with pytest.raises(RawFileError):
        read_raw(path)


def run_post(*arguments):
    return subprocess.run([sys.executable, "-m", "rxfe.post", *arguments],
                          capture_output=True, text=True)


def test_missing_raw_exits_non_zero(tmp_path):
    result = run_post("chain", "--raw", str(tmp_path / "absent.raw"))
    assert result.returncode != 0
    assert "error" in result.stderr


def test_garbled_raw_exits_non_zero(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: two\n\x00\x01")
    result = run_post("chain", "--raw", str(garbled))
    assert result.returncode != 0
    assert "error" in result.stderr


def test_truncated_raw_exits_non_zero(tmp_path):
    path = ngspice_raw(tmp_path, "binary")
    short = cut(path, lambda data: data[:-9], tmp_path)
    result = run_post("sparam", "--raw", str(short))
    assert result.returncode != 0
    assert "error" in result.stderr
    assert "=" not in result.stdout


def test_binary_plot_with_a_short_variable_list_fails(tmp_path):
    header = ("Title: t\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
              "No. Variables: 3\nNo. Points: 2\nVariables:\n"
              "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n")
    path = tmp_path / "short.raw"
    path.write_bytes(header.encode() + np.zeros(6).tobytes())
    with pytest.raises(RawFileError, match="names 2 of its 3"):
        read_raw(path)


def test_binary_plot_of_many_vectors_keeps_each_column(tmp_path):
    names = ["time"] + [f"v(n{index})" for index in range(3000)]
    lines = "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
    header = (f"Title: t\nDate: x\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: 2\nVariables:\n{lines}Binary:\n")
    values = np.arange(2 * len(names), dtype=float).reshape(2, len(names))
    path = tmp_path / "wide.raw"
    path.write_bytes(header.encode() + values.tobytes())
    plot = read_raw(path)[0]
    assert plot.name == "Noise Spectral Density Curves"
    assert plot["v(n2999)"].tolist() == [3000.0, 6001.0]
    assert plot["time"].tolist() == [0.0, 3001.0]


def binary_raw(path, flags, names, values):
    lines = "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
    header = (f"Title: t\nDate: x\nPlotname: AC Analysis\nFlags: {flags}\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(values)}\nVariables:\n{lines}Binary:\n")
    path.write_bytes(header.encode() + np.asarray(values).tobytes())
    return path


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_binary_real_plot_with_a_value_that_is_not_finite_is_refused(tmp_path, bad):
    values = np.array([[1e9, 0.5], [2e9, bad], [3e9, 0.25]])
    with pytest.raises(RawFileError, match="not finite"):
        read_raw(binary_raw(tmp_path / "nan.raw", "real", ["frequency", "v(out)"], values))
    values[1, 1] = 0.4
    plot = read_raw(binary_raw(tmp_path / "clean.raw", "real", ["frequency", "v(out)"], values))[0]
    assert plot["v(out)"].tolist() == [0.5, 0.4, 0.25]


@pytest.mark.parametrize("bad", [complex(np.nan, 0), complex(0, np.nan), complex(1, np.inf)])
def test_binary_complex_plot_with_a_value_that_is_not_finite_is_refused(tmp_path, bad):
    values = np.array([[1e9, 0.5 + 0.1j], [2e9, bad], [3e9, 0.25j]], dtype=complex)
    with pytest.raises(RawFileError, match="not finite"):
        read_raw(binary_raw(tmp_path / "nan.raw", "complex", ["frequency", "v(out)"], values))


def test_binary_scale_that_is_not_finite_is_refused(tmp_path):
    values = np.array([[1e9, 0.5], [np.nan, 0.4], [3e9, 0.25]])
    with pytest.raises(RawFileError, match="not finite"):
        read_raw(binary_raw(tmp_path / "nan.raw", "real", ["frequency", "v(out)"], values))


def test_ascii_plot_with_nan_is_refused(tmp_path):
    path = tmp_path / "nan.raw"
    path.write_text("Title: t\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
                    "No. Variables: 2\nNo. Points: 2\nVariables:\n"
                    "\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nValues:\n"
                    " 0\t0.0\n\t0.5\n 1\t1e-9\n\tnan\n")
    with pytest.raises(RawFileError):
        read_raw(path)
