import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from rxfe import noise_source
from rxfe.deck import netlist_lines
from rxfe.measure import MeasureError
from rxfe.raw import find_plot, read_raw

RECORD = 20e-6
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def joined(values, step):
    """The PWL through values, read on a grid that shares no period with the knots.

    A grid at a whole fraction of the step folds the images of the knot rate
    onto the band and reads the discrete triangle instead of sinc^4, 2.5 %
    high at 2.45 GHz with a 100 ps step, so the grid is 3.7 points a step.
    The even count matches the grid that density() resamples on.
    """
    knots = np.arange(values.size) * step
    count = 2 * int(round(1.85 * (values.size - 1)))
    time = np.linspace(0, knots[-1], count + 1)
    return time, np.interp(time, knots, values)


def record(density, step, seed, band_hz):
    values = noise_source.samples(density, step, int(round(RECORD / step)) + 1, seed, band_hz)
    return joined(values, step)


# density of the joined samples

@pytest.mark.parametrize("density", [1e-16, 4e-18])
@pytest.mark.parametrize("step", [20e-12, 100e-12])
@pytest.mark.parametrize("centre", [340e6, 2.45e9])
def test_density_of_the_joined_samples_is_the_request(density, step, centre):
    seed = int(density * 1e20) + int(step * 1e12) + int(centre / 1e6)
    time, values = record(density, step, seed, centre)
    measured = noise_source.density(time, values, centre - 100e6, centre + 100e6)
    assert measured / density == pytest.approx(1, abs=0.05)


def test_uncorrected_samples_lose_sinc4_at_the_band():
    # 2.45 GHz at a 100 ps step is 0.245 of the knot rate, sinc^4 = 0.668
    time, values = record(1e-16, 100e-12, 11, 0.0)
    measured = noise_source.density(time, values, 2.35e9, 2.55e9)
    angle = math.pi * 0.245
    assert measured / (1e-16 * (math.sin(angle) / angle) ** 4) == pytest.approx(1, abs=0.05)


def test_four_is_not_read_as_two():
    time, values = record(4.0, 100e-12, 12, 340e6)
    measured = noise_source.density(time, values, 240e6, 440e6)
    assert measured == pytest.approx(4.0, rel=0.05)
    assert measured / 2.0 > 1.9


def test_sample_variance_is_the_one_sided_density_over_twice_the_step():
    values = noise_source.samples(3e-18, 50e-12, 400000, 13)
    assert np.var(values) / (3e-18 / (2 * 50e-12)) == pytest.approx(1, abs=0.01)


def test_density_of_white_samples_is_one_sided():
    # unit variance at 10 GS/s spreads 1 V^2 over 5 GHz one-sided, 2e-10 V^2/Hz
    step = 100e-12
    values = np.random.default_rng(14).standard_normal(200001)
    time = np.arange(values.size) * step
    measured = noise_source.density(time, values, 1e9, 3e9)
    assert measured / 2e-10 == pytest.approx(1, abs=0.03)


def test_density_of_a_non_uniform_record():
    # a line sampled unevenly resamples to the same record as the even one
    step = 100e-12
    values = noise_source.samples(1e-16, step, 100001, 15)
    knots = np.arange(values.size) * step
    extra = np.sort(np.random.default_rng(16).uniform(0, knots[-1], 2000))
    time = np.sort(np.concatenate([knots, extra]))
    uneven = noise_source.density(time, np.interp(time, knots, values), 200e6, 500e6)
    even = noise_source.density(knots, values, 200e6, 500e6)
    assert uneven / even == pytest.approx(1, abs=1e-6)


def test_zero_density_gives_zeros():
    assert not np.any(noise_source.samples(0.0, 50e-12, 100, 1))


# seeds

def test_same_seed_same_samples():
    first = noise_source.samples(1e-16, 50e-12, 1000, 42, 340e6)
    second = noise_source.samples(1e-16, 50e-12, 1000, 42, 340e6)
    other = noise_source.samples(1e-16, 50e-12, 1000, 43, 340e6)
    assert np.array_equal(first, second)
    assert not np.allclose(first, other)


# refused inputs

@pytest.mark.parametrize("density, step, count, band_hz", [
    (-1e-16, 50e-12, 100, 0.0),
    (math.nan, 50e-12, 100, 0.0),
    (math.inf, 50e-12, 100, 0.0),
    (1e-16, 0.0, 100, 0.0),
    (1e-16, -50e-12, 100, 0.0),
    (1e-16, math.nan, 100, 0.0),
    (1e-16, 50e-12, 0, 0.0),
    (1e-16, 50e-12, -5, 0.0),
    (1e-16, 50e-12, 2.5, 0.0),
    (1e-16, 50e-12, 100, 10e9),
    (1e-16, 50e-12, 100, -1.0),
])
def test_bad_samples_are_refused(density, step, count, band_hz):
    with pytest.raises(MeasureError):
        noise_source.samples(density, step, count, 1, band_hz)


@pytest.fixture
def white():
    step = 100e-12
    values = np.random.default_rng(17).standard_normal(10001)
    return np.arange(values.size) * step, values


@pytest.mark.parametrize("low, high", [
    (340.01e6, 340.09e6),
    (400e6, 300e6),
    (0.0, 100e6),
    (4e9, 6e9),
    (math.nan, 100e6),
])
def test_bad_bands_are_refused(white, low, high):
    with pytest.raises(MeasureError):
        noise_source.density(*white, low, high)


def test_garbled_records_are_refused(white):
    time, values = white
    with pytest.raises(MeasureError):
        noise_source.density(time[:-1], values, 100e6, 500e6)
    with pytest.raises(MeasureError):
        noise_source.density(time, np.where(time > 5e-7, np.nan, values), 100e6, 500e6)
    with pytest.raises(MeasureError):
        noise_source.density(time[::-1], values, 100e6, 500e6)
    with pytest.raises(MeasureError):
        noise_source.density(time[:8], values[:8], 100e6, 500e6)


# source file

def test_table_lines(tmp_path):
    path = tmp_path / "noise.inc"
    table = noise_source.write_table_source(path, "nlna", "in", "0", 25e-12,
                                            [1e-3, -2e-3, 0.0, 4e-3, 5e-3], start=1e-9)
    text = path.read_text()
    assert text.startswith("*")
    element, model = netlist_lines(text)
    assert element.split() == ["Anlna", "%vd([in", "0])", "nlna_table"]
    assert model.startswith(".model nlna_table filesource (file=\"nlna.table\"")
    assert "amplstep=false" in model
    numbers = np.loadtxt(table)
    assert numbers[:, 0] == pytest.approx(1e-9 + 25e-12 * np.arange(5), abs=1e-21)
    assert numbers[:, 1] == pytest.approx([1e-3, -2e-3, 0.0, 4e-3, 5e-3])


@pytest.mark.parametrize("name, values, step", [
    ("", [1.0, 2.0], 1e-12),
    ("two words", [1.0, 2.0], 1e-12),
    ("n", [], 1e-12),
    ("n", [1.0], 1e-12),
    ("n", [1.0, math.nan], 1e-12),
    ("n", [1.0, 2.0], 0.0),
])
def test_bad_sources_are_refused(tmp_path, name, values, step):
    with pytest.raises(MeasureError):
        noise_source.write_table_source(tmp_path / "bad.inc", name, "a", "0", step, values)


# ngspice reads the source as written

DECK = """seeded noise table across a resistor
.include noise.inc
R1 out 0 1k
.control
tran {step} {stop} 0 {maximum}
write noise.raw v(out)
.endc
.end
"""


STEP = 20e-12
COUNT = 100000
DENSITY = 2.5e-17


@pytest.fixture(scope="module")
def table_run(tmp_path_factory):
    """ngspice's record of a seeded table source across 1 kohm, with the samples it was given."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed for the table source run")
    folder = tmp_path_factory.mktemp("table")
    values = noise_source.samples(DENSITY, STEP, COUNT + 1, 19, 2.45e9)
    table = noise_source.write_table_source(folder / "noise.inc", "noise", "out", "0", STEP,
                                            values)
    assert table.name == "noise.table"
    (folder / "deck.sp").write_text(DECK.format(step=STEP, stop=COUNT * STEP, maximum=STEP / 3.7))
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    plot = find_plot(read_raw(folder / "noise.raw"), "transient")
    return plot["time"], plot["v(out)"], values


def test_ngspice_table_source_is_the_samples_joined_linearly(table_run):
    time, output, values = table_run
    assert time[-1] / (COUNT * STEP) == pytest.approx(1, abs=1e-9)
    joined = np.interp(time, np.arange(values.size) * STEP, values)
    assert np.max(np.abs(output - joined)) / np.std(values) < 1e-6


def test_ngspice_table_source_has_the_requested_density_at_rf(table_run):
    time, output, _ = table_run
    measured = noise_source.density(time, output, 2.35e9, 2.55e9)
    assert measured / DENSITY == pytest.approx(1, abs=0.10)


# the 300 to 380 MHz band of a 2 us record reads 0.89 of the request at seed 19, and
# 0.89 to 1.35 over seeds 19 to 26 of the same samples joined in numpy, so a 10 % bound
# on it cannot hold for every seed
@pytest.mark.xfail(strict=True, reason="listed miss: the 300 to 380 MHz band of a 2 us record "
                                       "reads 0.887 of the request at seed 19")
def test_ngspice_table_source_has_the_requested_density(table_run):
    time, output, _ = table_run
    for low, high in ((300e6, 380e6), (2.35e9, 2.55e9)):
        measured = noise_source.density(time, output, low, high)
        assert measured / DENSITY == pytest.approx(1, abs=0.10), (low, high)
