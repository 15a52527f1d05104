import math
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rxfe import measure, sweep
from rxfe.deck import DeckError, source_tones
from rxfe.raw import Plot, RawFileError
from rxfe.spectrum import Spectrum

ROOT = Path(__file__).resolve().parents[1]

# memoryless Vsat * tanh(a1 * x / Vsat), input and output as peak volts into 50 ohm
A1 = 4.8
VSAT = 0.2
SAMPLE = 10e-12
PERIOD = np.arange(0, 100e-9 + SAMPLE / 2, SAMPLE)

# The describing function of tanh, from tanh z = sum 2z / (z^2 + c_k^2) with
# c_k = (k - 1/2) pi, is N(u) = 4 / u^2 * sum (1 - c_k / sqrt(u^2 + c_k^2)).
# It falls to -1 dB at u = 0.71270, so the 1 dB point is 0.71270 Vsat / a1,
# 8.96 dB below the intercept 2 Vsat / a1 (the cubic alone would give 9.64 dB).
ONE_DB_U = 0.71270
SMALL_SIGNAL_DB = 20 * math.log10(A1)
IIP3_DBM = measure.dbm_from_peak(2 * VSAT / A1)
P1DB_DBM = measure.dbm_from_peak(ONE_DB_U * VSAT / A1)


def peak(dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def saturating(signal):
    return VSAT * np.tanh(A1 * signal / VSAT)


def describing(u, terms=400000):
    centres = (np.arange(1, terms + 1) - 0.5) * np.pi
    radius = np.sqrt(u * u + centres * centres)
    partial = np.sum(u * u / (radius * (radius + centres)))
    # the terms fall as u^2 / (2 c_k^2); add the rest of the sum in closed form
    tail = u * u / (2 * np.pi ** 2) / terms
    return 4 / u ** 2 * (partial + tail)


def tanh_sweep(powers, im3_scale=(1.0, 1.0), floor=0.0):
    """Columns of a sweep of the tanh, read on a coherent 100 ns window."""
    columns = {name: [] for name in ("output", "fundamental_low", "fundamental_high",
                                     "im3_low", "im3_high")}
    for dbm in powers:
        amplitude = peak(dbm)
        single = Spectrum(PERIOD, saturating(amplitude * np.cos(2 * np.pi * 340e6 * PERIOD)),
                          0, 100e-9)
        two = Spectrum(PERIOD, saturating(amplitude * (np.cos(2 * np.pi * 340e6 * PERIOD)
                                                       + np.cos(2 * np.pi * 360e6 * PERIOD))),
                       0, 100e-9)
        columns["output"].append(measure.dbm_from_peak(single.amplitude(340e6)))
        columns["fundamental_low"].append(measure.dbm_from_peak(two.amplitude(340e6)))
        columns["fundamental_high"].append(measure.dbm_from_peak(two.amplitude(360e6)))
        for side, hertz, scale in (("low", 320e6, im3_scale[0]), ("high", 380e6, im3_scale[1])):
            im3 = math.hypot(scale * two.amplitude(hertz), floor)
            columns[f"im3_{side}"].append(measure.dbm_from_peak(im3))
    return {name: np.array(values) for name, values in columns.items()}


def sides_of(columns):
    return {side: (columns[f"fundamental_{side}"], columns[f"im3_{side}"])
            for side in ("low", "high")}


COARSE = np.arange(-60.0, -5.0, 2.5)
FINE = np.arange(-60.0, -5.0, 1.0)


@pytest.fixture(scope="module")
def coarse():
    return tanh_sweep(COARSE)


@pytest.fixture(scope="module")
def fine():
    return tanh_sweep(FINE)


# the tanh's closed forms

def test_one_db_point_of_the_describing_function():
    assert 20 * math.log10(describing(ONE_DB_U)) == pytest.approx(-1.0, abs=2e-4)
    assert describing(1e-3) == pytest.approx(1.0, abs=1e-6)


# small-signal gain, compression and intercept of the tanh

def test_small_signal_gain_of_the_tanh(coarse):
    assert sweep.small_signal_gain(COARSE, coarse["output"]) == pytest.approx(
        SMALL_SIGNAL_DB, abs=0.005)


def test_compression_point_of_the_tanh(fine):
    assert sweep.compression_point(FINE, fine["output"]) == pytest.approx(P1DB_DBM, abs=0.05)


def test_compression_point_interpolates_between_coarse_points(coarse):
    # the points around -20.5 dBm are -22.5 and -20, and a straight line in dB between
    # them puts the crossing 0.1 dB low
    value = sweep.compression_point(COARSE, coarse["output"])
    assert -22.5 < value < -20.0
    assert value == pytest.approx(P1DB_DBM, abs=0.15)


def test_compression_point_of_a_known_straight_line():
    # gain 10 dB, falling 0.5 dB per dB above -30 dBm: 1 dB down at -28 dBm
    powers = np.array([-40.0, -35.0, -32.0, -30.0, -29.0, -27.0, -25.0])
    gains = 10 - 0.5 * np.clip(powers + 30, 0, None)
    assert sweep.compression_point(powers, powers + gains) == pytest.approx(-28.0, abs=1e-9)
    assert sweep.compression_point(powers, powers + gains, drop_db=2.0) == pytest.approx(-26.0)


def test_intercept_of_the_tanh(coarse):
    result = sweep.intercept(COARSE, sides_of(coarse))
    assert result["worst"] == pytest.approx(IIP3_DBM, abs=0.1)
    assert result["low"] == pytest.approx(result["high"], abs=1e-6)
    assert result["worst"] - sweep.compression_point(FINE, tanh_sweep(FINE)["output"]) == \
        pytest.approx(8.96, abs=0.15)


@pytest.mark.parametrize("scale, worse", [((2.0, 1.0), "low"), ((1.0, 2.0), "high")])
def test_intercept_takes_the_worse_side_in_either_order(scale, worse):
    # IM3 twice as large on one side lowers that side's intercept by 3.01 dB
    result = sweep.intercept(COARSE, sides_of(tanh_sweep(COARSE, scale)))
    better = "high" if worse == "low" else "low"
    assert result[worse] == pytest.approx(IIP3_DBM - 10 * math.log10(2), abs=0.1)
    assert result[better] == pytest.approx(IIP3_DBM, abs=0.1)
    assert result["worst"] == result[worse]


def test_intercept_above_an_im3_floor():
    # a floor of -120 dBm (0.32 uV) hides IM3 below -45 dBm input
    columns = tanh_sweep(COARSE, floor=peak(-120.0))
    region = sweep.slope_region(COARSE, columns["fundamental_low"], columns["im3_low"])
    assert COARSE[region[0]] >= -47.5
    assert sweep.intercept(COARSE, sides_of(columns))["worst"] == pytest.approx(IIP3_DBM, abs=0.1)


def test_intercept_with_im3_at_the_floor_everywhere_is_an_error():
    columns = tanh_sweep(COARSE[:10], floor=peak(-60.0))
    with pytest.raises(measure.MeasureError):
        sweep.intercept(COARSE[:10], sides_of(columns))


def test_intercept_of_a_compressed_sweep_is_an_error(coarse):
    high = COARSE >= -15
    with pytest.raises(measure.MeasureError):
        sweep.intercept(COARSE[high], {side: (fundamental[high], im3[high])
                                       for side, (fundamental, im3) in sides_of(coarse).items()})


def test_intercept_needs_both_sides_decided(coarse):
    sides = sides_of(coarse)
    sides["high"] = (sides["high"][0], np.full_like(COARSE, -200.0))
    with pytest.raises(measure.MeasureError):
        sweep.intercept(COARSE, sides)


def test_intercept_of_known_lines():
    # fundamental -5 + P, IM3 -40 + 3P: the lines cross at P = 17.5 dBm
    powers = np.array([-50.0, -45.0, -40.0])
    result = sweep.intercept(powers, {"only": (powers - 5, 3 * powers - 40)})
    assert result == {"only": pytest.approx(17.5), "worst": pytest.approx(17.5)}


# sweeps that decide nothing

def test_compression_not_reached_is_an_error(coarse):
    low = COARSE <= -30
    with pytest.raises(measure.MeasureError, match="does not reach"):
        sweep.compression_point(COARSE[low], coarse["output"][low])


def test_sweep_that_starts_compressed_is_an_error(coarse):
    high = COARSE >= -22.5
    with pytest.raises(measure.MeasureError):
        sweep.small_signal_gain(COARSE[high], coarse["output"][high])
    with pytest.raises(measure.MeasureError):
        sweep.compression_point(COARSE[high], coarse["output"][high])


@pytest.mark.parametrize("change", ["unsorted", "duplicate", "nan", "short", "unequal"])
def test_garbled_tables_are_errors(coarse, change):
    powers = COARSE.copy()
    output = coarse["output"].copy()
    if change == "unsorted":
        powers[[3, 4]] = powers[[4, 3]]
    elif change == "duplicate":
        powers[5] = powers[4]
    elif change == "nan":
        output[2] = np.nan
    elif change == "short":
        powers, output = powers[:1], output[:1]
    else:
        output = output[:-1]
    with pytest.raises(measure.MeasureError):
        sweep.compression_point(powers, output)
    with pytest.raises(measure.MeasureError):
        sweep.intercept(powers, {"low": (output, 3 * powers)})


# the powers of the next round

def test_next_powers_climb_then_close_in_and_pass_compression(fine):
    assert sweep.next_powers([], []) == [-60.0 + 2.5 * step for step in range(9)]

    powers = COARSE[COARSE <= -40]
    climb = sweep.next_powers(powers, tanh_sweep(powers)["output"])
    assert climb[0] == -37.5 and np.allclose(np.diff(climb), 2.5)

    powers = COARSE[COARSE <= -10]
    wanted = sweep.next_powers(powers, tanh_sweep(powers)["output"])
    assert {-23.0, -21.0, -19.0, -18.0} <= set(wanted)
    assert all(np.min(np.abs(powers - value)) >= 0.5 for value in wanted)
    done = np.sort(np.concatenate([powers, wanted]))
    assert done[-1] >= P1DB_DBM + 10
    assert sweep.next_powers(done, tanh_sweep(done)["output"]) == []


def test_next_powers_past_the_limit_without_compression_is_an_error():
    powers = np.arange(-10.0, 12.0, 2.5)
    with pytest.raises(measure.MeasureError):
        sweep.next_powers(powers, powers + 10.0)


# figures of one run

STEP = 10e-12
TIME = np.arange(0, 200e-9 + STEP / 2, STEP)
EMF = 2 * peak(-20.0)
TONES = {2.45e9: EMF, 2.47e9: EMF}


def tone(amplitude, hertz):
    return amplitude * np.cos(2 * np.pi * hertz * TIME)


def transient(**vectors):
    plot = Plot("Transient Analysis", False, {"time": TIME})
    plot.vectors.update(vectors)
    return plot


def runs(gain=4.0, lna_gain=6.0, im3=(0.01, 0.02), second_in_single=0.0):
    # IF tones of gain * EMF / 2 at 340 and 360 MHz, IM3 at 320 and 380 MHz as shares of them
    available = EMF / 2
    output = tone(gain * available, 340e6)
    single = transient(**{
        "v(rf_emf)": tone(EMF, 2.45e9) + tone(second_in_single, 2.47e9),
        "v(ifp)": 0.6 + output / 2, "v(ifn)": 0.6 - output / 2,
        "v(lnaout)": 1.0 + tone(lna_gain * available, 2.45e9)})
    output = (tone(gain * available, 340e6) + tone(gain * available, 360e6)
              + tone(im3[0] * gain * available, 320e6) + tone(im3[1] * gain * available, 380e6))
    two = transient(**{
        "v(rf_emf)": tone(EMF, 2.45e9) + tone(EMF, 2.47e9),
        "v(ifp)": 0.6 + output / 2, "v(ifn)": 0.6 - output / 2,
        "v(lnaout)": 1.0 + tone(lna_gain * available, 2.45e9)})
    return [single, two]


@pytest.mark.parametrize("im3, worse", [((0.01, 0.02), -33.979), ((0.02, 0.01), -33.979)])
def test_run_figures_of_known_waves(im3, worse):
    figures = dict(sweep.figures(runs(im3=im3), TONES))
    assert figures["input_dbm"] == pytest.approx(-20.0, abs=1e-9)
    assert figures["conv_gain_db"] == pytest.approx(20 * math.log10(4.0), abs=1e-3)
    assert figures["output_dbm"] == pytest.approx(-20.0 + 12.041, abs=1e-3)
    assert figures["lna_gain_db"] == pytest.approx(20 * math.log10(6.0), abs=1e-3)
    assert figures["lna_output_dbm"] == pytest.approx(-20.0 + 15.563, abs=1e-3)
    assert figures["fundamental_low_dbm"] == pytest.approx(-7.959, abs=1e-3)
    assert figures["fundamental_high_dbm"] == pytest.approx(-7.959, abs=1e-3)
    assert figures["im3_low_dbc"] == pytest.approx(20 * math.log10(im3[0]), abs=1e-3)
    assert figures["im3_high_dbc"] == pytest.approx(20 * math.log10(im3[1]), abs=1e-3)
    assert figures["im3_low_dbm"] == pytest.approx(-7.959 + 20 * math.log10(im3[0]), abs=1e-3)
    assert figures["im3_dbc"] == pytest.approx(worse, abs=1e-3)
    # IIP3 = input - dBc / 2 on the worse side
    assert figures["iip3_point_dbm"] == pytest.approx(-20.0 - worse / 2, abs=1e-3)


def test_single_tone_run_with_the_second_tone_is_an_error():
    with pytest.raises(measure.MeasureError):
        dict(sweep.figures(runs(second_in_single=0.1 * EMF), TONES))


def test_record_that_disagrees_with_the_deck_is_an_error():
    with pytest.raises(measure.MeasureError):
        dict(sweep.figures(runs(), {2.45e9: 2 * EMF, 2.47e9: 2 * EMF}))


def test_unequal_deck_tones_are_an_error():
    with pytest.raises(measure.MeasureError):
        dict(sweep.figures(runs(), {2.45e9: EMF, 2.47e9: 0.5 * EMF}))


def test_run_missing_its_two_tone_plot_is_an_error():
    with pytest.raises(measure.MeasureError):
        dict(sweep.figures(runs()[:1], TONES))


def test_run_missing_lnaout_is_an_error():
    plots = runs()
    del plots[0].vectors["v(lnaout)"]
    with pytest.raises(RawFileError):
        dict(sweep.figures(plots, TONES))


# the deck's tones

DECK = (ROOT / "benches" / "power_sweep.sp").read_text()


def test_deck_tones_follow_rf_dbm():
    assert source_tones(DECK) == {2.45e9: pytest.approx(2 * peak(-40.0)),
                                  2.47e9: pytest.approx(2 * peak(-40.0))}
    # signoff appends its own .param after the deck, and the last one counts
    later = DECK.replace(".end\n", ".param rf_dbm=-17.5\n.end\n")
    assert source_tones(later)[2.45e9] == pytest.approx(2 * peak(-17.5))
    assert source_tones(later)[2.45e9] == pytest.approx(0.6325 * 10 ** (-17.5 / 20), rel=1e-4)


@pytest.mark.parametrize("deck", [
    "x\nVrf a 0 sin(0 {emf} 2.45G)\n",
    "x\n.param emf={2*emf}\nVrf a 0 sin(0 {emf} 2.45G)\n",
    "x\n.param emf={agauss(1,0.1,3)}\nVrf a 0 sin(0 {emf} 2.45G)\n",
    "x\n.param emf={__import__('os')}\nVrf a 0 sin(0 {emf} 2.45G)\n",
    "x\n.param emf={sqrt(-1)}\nVrf a 0 sin(0 {emf} 2.45G)\n",
])
def test_deck_expressions_that_cannot_be_followed_are_errors(deck):
    with pytest.raises(DeckError):
        source_tones(deck)


def test_deck_expressions_with_suffixes_and_powers():
    deck = "x\n.param a=2m b={a*1k^2}\nVrf x 0 sin(0 {b/4} 1G)\n"
    assert source_tones(deck) == {1e9: pytest.approx(500.0)}


# run folders and the table

def write_run(folder, dbm, corner="tt", printed=None):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {corner}, 1.8 V, 27 C\n.param rf_dbm={dbm}\n"
                                   f"{DECK}\n.param rf_dbm={dbm}\n")
    (folder / "cells.spice").write_text("* The cells of bench power_sweep\n"
                                        "* lna, extracted by Magic\n* if_buffer\n")
    if printed is None:
        printed = {name: dbm if name == "input_dbm" else 1.0 for name in sweep.COLUMNS}
    (folder / "post.log").write_text("".join(f"{name} = {value}\n"
                                             for name, value in printed.items()))


def test_runs_are_collected_by_power(tmp_path):
    for index, dbm in enumerate((-40.0, -60.0, -50.0)):
        write_run(tmp_path / "round1" / "spec" / "power_sweep" / f"point{index}", dbm)
    corner, netlists, points = sweep.collect([tmp_path / "round1"])
    assert corner == "tt"
    assert sweep.describe(netlists) == "lna extracted (capacitance), if_buffer from schematic"
    assert [point["input_dbm"] for point in points] == [-60.0, -50.0, -40.0]

    table = tmp_path / "table.csv"
    sweep.write_table(table, points, corner, netlists, "records/records.toml", "power_sweep")
    columns, title = sweep.read_table(table)
    assert title.startswith("# written by python3 -m rxfe.sweep table")
    assert "corner tt" in title and "lna extracted" in title
    assert list(columns["input_dbm"]) == [-60.0, -50.0, -40.0]


@pytest.mark.parametrize("problem", ["missing", "garbled", "power", "corner"])
def test_broken_runs_are_errors(tmp_path, problem):
    write_run(tmp_path / "out" / "spec" / "power_sweep" / "a", -60.0)
    printed = {name: -50.0 if name == "input_dbm" else 1.0 for name in sweep.COLUMNS}
    if problem == "missing":
        del printed["im3_dbc"]
    elif problem == "garbled":
        printed["im3_dbc"] = "nan-ish"
    elif problem == "power":
        printed["input_dbm"] = -45.0
    write_run(tmp_path / "out" / "spec" / "power_sweep" / "b", -50.0,
              "ss_hot" if problem == "corner" else "tt", printed)
    with pytest.raises(measure.MeasureError):
        sweep.collect([tmp_path / "out"])


def test_no_runs_is_an_error(tmp_path):
    with pytest.raises(measure.MeasureError):
        sweep.collect([tmp_path])


# the command

def binary_plot(names, vectors):
    header = ("Title: case\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {TIME.size}\nVariables:\n"
              + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
              + "Binary:\n")
    table = np.column_stack([vectors[name] for name in names])
    return header.encode() + struct.pack(f"<{table.size}d", *table.ravel())


def test_post_in_a_run_folder(tmp_path):
    names = ["time", "v(rf_emf)", "v(ifp)", "v(ifn)", "v(lnaout)"]
    raw = b"".join(binary_plot(names, plot.vectors) for plot in runs())
    (tmp_path / "power_sweep.raw").write_bytes(raw)
    (tmp_path / "run.sp").write_text(DECK + "\n.param rf_dbm=-20\n")
    command = [sys.executable, "-m", "rxfe.sweep", "post"]
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin",
                   "PYTHONPATH": str(ROOT)}

    result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    printed = sweep.figure_lines(result.stdout)
    assert list(printed) == list(sweep.COLUMNS)
    assert printed["conv_gain_db"] == pytest.approx(12.0412, abs=1e-3)

    (tmp_path / "power_sweep.raw").write_bytes(raw[: len(raw) // 2])
    cut = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT)
    assert cut.returncode == 1 and "error" in cut.stderr

    (tmp_path / "power_sweep.raw").write_bytes(raw)
    (tmp_path / "run.sp").write_text(DECK.replace("rf_dbm=-40", "rf_dbm=-30"))
    wrong = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT)
    assert wrong.returncode == 1 and "error" in wrong.stderr


def test_post_without_a_folder_is_an_error():
    result = subprocess.run([sys.executable, "-m", "rxfe.sweep", "post"], capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT)},
                            cwd=ROOT)
    assert result.returncode == 2
