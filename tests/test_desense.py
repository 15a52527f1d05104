import math

import numpy as np
import pytest

from rxfe import desense, noise_source
from rxfe.measure import MeasureError

STEP = 100e-12
TIME = np.arange(0, 20e-6 + STEP / 2, STEP)
WINDOW = (0.0, 20e-6)
IF_HZ = 340e6
BAND = (300e6, 400e6)
AMPLITUDE = 1e-3
DENSITY = 5e-16


def tone(amplitude, frequency):
    return amplitude * np.cos(2 * np.pi * frequency * TIME + 0.3)


def noise(density, seed):
    # white on the sample grid itself, so band_hz stays 0
    return noise_source.samples(density, STEP, TIME.size, seed)


def expected(amplitude, density):
    return 10 * math.log10(amplitude ** 2 / 2 / density)


def measure(output, exclude=(), band=BAND):
    return desense.carrier_to_noise(TIME, output, IF_HZ, band, exclude, *WINDOW)


# carrier to noise

@pytest.mark.parametrize("seed", [21, 22])
def test_tone_in_white_noise(seed):
    # 1 mV peak over 5e-16 V^2/Hz is 90 dB-Hz
    result = measure(tone(AMPLITUDE, IF_HZ) + noise(DENSITY, seed))
    assert expected(AMPLITUDE, DENSITY) == pytest.approx(90.0, abs=1e-9)
    assert result == pytest.approx(90.0, abs=0.3)


def test_twice_the_noise_is_three_db_less():
    once = measure(tone(AMPLITUDE, IF_HZ) + noise(DENSITY, 23))
    twice = measure(tone(AMPLITUDE, IF_HZ) + noise(2 * DENSITY, 23))
    other = measure(tone(AMPLITUDE, IF_HZ) + noise(2 * DENSITY, 24))
    assert once - twice == pytest.approx(10 * math.log10(2), abs=0.05)
    assert other == pytest.approx(expected(AMPLITUDE, 2 * DENSITY), abs=0.3)


def test_larger_tone_gives_more():
    small = measure(tone(AMPLITUDE, IF_HZ) + noise(DENSITY, 25))
    large = measure(tone(2 * AMPLITUDE, IF_HZ) + noise(DENSITY, 25))
    assert large - small == pytest.approx(20 * math.log10(2), abs=0.05)


def test_blocker_and_products_in_the_band_are_left_out():
    # a 2.50 GHz blocker lands at 390 MHz, 2 x 2.45 - 2.50 GHz at 290 MHz
    band = (280e6, 400e6)
    exclude = (390e6, 290e6)
    base = tone(AMPLITUDE, IF_HZ) + noise(DENSITY, 26)
    blocked = base + tone(0.3, 390e6) + tone(3e-3, 290e6)
    clean = measure(base, exclude, band)
    assert measure(blocked, exclude, band) == pytest.approx(clean, abs=1e-6)
    assert clean == pytest.approx(90.0, abs=0.3)
    assert measure(blocked, (390e6,), band) < clean - 10
    with pytest.raises(MeasureError, match="no wanted tone"):
        measure(blocked, (), band)


def test_tone_missing_is_refused():
    with pytest.raises(MeasureError, match="no wanted tone"):
        measure(noise(DENSITY, 27))
    with pytest.raises(MeasureError, match="no wanted tone"):
        measure(tone(AMPLITUDE, 350e6) + noise(DENSITY, 27))


def test_off_grid_tone_is_refused():
    with pytest.raises(MeasureError):
        desense.carrier_to_noise(TIME, tone(AMPLITUDE, IF_HZ), 345e6, BAND, (), *WINDOW)


def test_too_few_noise_bins_are_refused():
    # 50 kHz bins, 7 of them left out around the tone
    with pytest.raises(MeasureError, match="noise bins"):
        measure(tone(AMPLITUDE, IF_HZ) + noise(DENSITY, 28), band=(339.8e6, 340.2e6))


def test_record_shorter_than_the_window_is_refused():
    output = tone(AMPLITUDE, IF_HZ) + noise(DENSITY, 29)
    short = TIME <= 10e-6
    with pytest.raises(MeasureError):
        desense.carrier_to_noise(TIME[short], output[short], IF_HZ, BAND, (), *WINDOW)


def test_garbled_output_is_refused():
    output = tone(AMPLITUDE, IF_HZ) + noise(DENSITY, 30)
    output[1000] = math.nan
    with pytest.raises(MeasureError):
        measure(output)
    with pytest.raises(MeasureError):
        measure(tone(AMPLITUDE, IF_HZ) + noise(DENSITY, 30), band=(400e6, 300e6))
    with pytest.raises(MeasureError):
        measure(tone(AMPLITUDE, IF_HZ) + noise(DENSITY, 30), band=(300e6, 6e9))


def test_noiseless_output_is_refused():
    with pytest.raises(MeasureError):
        measure(tone(AMPLITUDE, IF_HZ))


# desense points

POWERS = [-40.0, -30.0, -20.0, -10.0]


def test_crossings_of_a_rising_loss():
    one, three = desense.desense_points(POWERS, [0.2, 0.6, 2.0, 5.0])
    assert one.reached and three.reached
    assert one.level_db == 1.0 and three.level_db == 3.0
    assert one.blocker_dbm == pytest.approx(-30 + 10 * 0.4 / 1.4, abs=1e-12)
    assert three.blocker_dbm == pytest.approx(-20 + 10 / 3, abs=1e-12)


def test_levels_come_back_in_the_order_asked():
    three, one = desense.desense_points(POWERS, [0.2, 0.6, 2.0, 5.0], levels=(3.0, 1.0))
    assert three.level_db == 3.0 and one.level_db == 1.0
    assert three.blocker_dbm == pytest.approx(-20 + 10 / 3, abs=1e-12)
    assert one.blocker_dbm == pytest.approx(-30 + 10 * 0.4 / 1.4, abs=1e-12)


@pytest.mark.parametrize("loss, first", [
    # steep first crossing, shallow second
    ([0.0, 2.0, 0.5, 1.5], -40 + 10 * 1 / 2),
    # shallow first crossing, steep second
    ([0.8, 1.6, 0.0, 2.0], -40 + 10 * 0.2 / 0.8),
])
def test_first_crossing_of_a_loss_that_dips(loss, first):
    (one,) = desense.desense_points(POWERS, loss, levels=(1.0,))
    assert one.blocker_dbm == pytest.approx(first, abs=1e-12)


def test_a_level_met_on_a_point_is_that_point():
    one, three = desense.desense_points(POWERS, [0.0, 1.0, 3.0, 4.0])
    assert one.blocker_dbm == -30.0
    assert three.blocker_dbm == -20.0


def test_loss_that_never_reaches_three_db_says_so():
    one, three = desense.desense_points(POWERS, [0.1, 0.4, 1.5, 2.9])
    assert one.reached
    assert one.blocker_dbm == pytest.approx(-30 + 10 * 0.6 / 1.1, abs=1e-12)
    assert not three.reached
    assert three.status == desense.NOT_REACHED
    assert three.blocker_dbm is None


def test_loss_already_past_a_level_at_the_first_point_says_so():
    one, three = desense.desense_points(POWERS, [1.2, 2.0, 3.5, 6.0])
    assert one.status == desense.BELOW_SWEEP
    assert one.blocker_dbm is None and not one.reached
    assert three.blocker_dbm == pytest.approx(-30 + 10 * 1.0 / 1.5, abs=1e-12)


@pytest.mark.parametrize("powers, loss", [
    ([-40.0, -20.0, -30.0, -10.0], [0.2, 0.6, 2.0, 5.0]),
    ([-40.0, -30.0, -30.0, -10.0], [0.2, 0.6, 2.0, 5.0]),
    ([-10.0, -20.0, -30.0, -40.0], [0.2, 0.6, 2.0, 5.0]),
    ([-40.0, -30.0, math.nan, -10.0], [0.2, 0.6, 2.0, 5.0]),
    ([-40.0, -30.0, -20.0, -10.0], [0.2, math.nan, 2.0, 5.0]),
    ([-40.0, -30.0, -20.0], [0.2, 0.6, 2.0, 5.0]),
    ([-40.0], [0.2]),
    ([], []),
])
def test_bad_sweeps_are_refused(powers, loss):
    with pytest.raises(MeasureError):
        desense.desense_points(powers, loss)


def test_bad_levels_are_refused():
    with pytest.raises(MeasureError):
        desense.desense_points(POWERS, [0.2, 0.6, 2.0, 5.0], levels=())
    with pytest.raises(MeasureError):
        desense.desense_points(POWERS, [0.2, 0.6, 2.0, 5.0], levels=(math.nan,))
