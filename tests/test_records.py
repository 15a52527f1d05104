import pytest

from rxfe import records
from rxfe.measure import MeasureError


def test_output_level_less_input_is_the_gain():
    # -30 dBm available is 10 mV peak across 50 ohm, an emf of 20 mV
    assert records.output_dbm(-30, 0.1) == pytest.approx(-10.0, abs=1e-9)
    # -40 dBm available is 3.16 mV peak, so 10 mV out is 10 dB of gain
    assert records.output_dbm(-40, 0.01) == pytest.approx(-30.0, abs=1e-9)
    with pytest.raises(MeasureError):
        records.output_dbm(-30, 0.0)


def write_log(folder, lines, params=True):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    if params:
        (folder / "params.json").write_text("{}")


def test_fit_figures_read_the_bench_log(tmp_path):
    lines = [f"{name} = {index + 0.5}" for index, name in enumerate(records.FIT_FIGURES)]
    write_log(tmp_path / "good", ["noise: a note", *lines])
    figures = records.fit_figures(tmp_path / "good")
    assert figures["gain_error_db"] == pytest.approx(
        records.FIT_FIGURES.index("gain_error_db") + 0.5)


def test_fit_figures_of_a_failed_bench(tmp_path):
    lines = [f"{name} = 1.0" for name in records.FIT_FIGURES]
    write_log(tmp_path / "short", lines[:-1])
    assert "failed" in records.fit_figures(tmp_path / "short")
    write_log(tmp_path / "no_params", lines, params=False)
    assert "failed" in records.fit_figures(tmp_path / "no_params")
    assert "failed" in records.fit_figures(tmp_path / "missing")
    with pytest.raises(ValueError):
        write_log(tmp_path / "garbled", [lines[0].replace("1.0", "one")])
        records.fit_figures(tmp_path / "garbled")
