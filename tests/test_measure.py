import math

import numpy as np
import pytest

from rxfe import measure
from rxfe.spectrum import Spectrum, SpectrumError

STEP = 10e-12
TIME = np.arange(0, 200e-9 + STEP / 2, STEP)
WINDOW = (100e-9, 200e-9)


def tone(amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * TIME + phase)


def test_amplitude_of_known_tones():
    wave = tone(0.3, 340e6) + tone(0.02, 2.11e9, 1.0)
    spectrum = Spectrum(TIME, wave, *WINDOW)
    assert spectrum.amplitude(340e6) == pytest.approx(0.3, rel=1e-3)
    assert spectrum.amplitude(2.11e9) == pytest.approx(0.02, rel=1e-2)


def test_off_grid_frequency_is_refused():
    spectrum = Spectrum(TIME, tone(1, 340e6), *WINDOW)
    with pytest.raises(SpectrumError):
        spectrum.amplitude(345e6)


def test_window_outside_record_is_refused():
    with pytest.raises(SpectrumError):
        Spectrum(TIME, tone(1, 340e6), 150e-9, 250e-9)


def test_conversion_gain_of_known_tones():
    emf = tone(2e-3, 2.45e9)
    output = tone(6.3e-3, 340e6)
    gain = measure.conversion_gain_db(TIME, emf, output, 2.45e9, 340e6, *WINDOW)
    assert gain == pytest.approx(20 * math.log10(6.3e-3 / 1e-3), abs=0.05)


def test_conversion_gain_factor_of_two_shows():
    emf = tone(2e-3, 2.45e9)
    gain = measure.conversion_gain_db(TIME, emf, tone(2e-3, 340e6), 2.45e9, 340e6, *WINDOW)
    half = measure.conversion_gain_db(TIME, emf, tone(1e-3, 340e6), 2.45e9, 340e6, *WINDOW)
    assert gain - half == pytest.approx(6.02, abs=0.05)


def cubic_case(low_amplitude, high_amplitude, a3=-0.2):
    """IF of a cubic a1 x + a3 x^3 behind an ideal mixer, tones at 2.45 and 2.47 GHz."""
    emf = tone(2 * low_amplitude, 2.45e9) + tone(2 * high_amplitude, 2.47e9)
    a1 = 1.0
    low, high = low_amplitude, high_amplitude
    output = (tone(a1 * low + 0.75 * a3 * low * (low ** 2 + 2 * high ** 2), 340e6)
              + tone(a1 * high + 0.75 * a3 * high * (high ** 2 + 2 * low ** 2), 360e6)
              + tone(0.75 * a3 * low ** 2 * high, 320e6)
              + tone(0.75 * a3 * high ** 2 * low, 380e6))
    expected = 10 * math.log10(4 / 3 * a1 / abs(a3) / 100 * 1e3)
    return emf, output, expected


@pytest.mark.parametrize("low, high", [(0.02, 0.01), (0.01, 0.02)])
def test_iip3_known_cubic_both_orders(low, high):
    emf, output, expected = cubic_case(low, high)
    sides = measure.iip3_dbm(TIME, emf, output, 2.45e9, 2.47e9, 2.11e9, *WINDOW)
    assert sides["worst"] == pytest.approx(expected, abs=0.1)
    assert sides["worst"] == min(sides["low"], sides["high"])


def test_iip3_factor_of_two_in_im3_shows():
    emf, output, expected = cubic_case(0.01, 0.01)
    doubled = output + tone(0.75 * 0.2 * 0.01 ** 3, 320e6) * -1
    sides = measure.iip3_dbm(TIME, emf, doubled, 2.45e9, 2.47e9, 2.11e9, *WINDOW)
    assert sides["low"] == pytest.approx(expected - 3.01, abs=0.1)
    assert sides["worst"] == sides["low"]


def test_iip3_takes_the_worse_side():
    sides = measure.intercept_sides(0.01, 0.01, 0.01, 0.01, 1e-6, 4e-6)
    assert sides["high"] == pytest.approx(sides["low"] - 6.02, abs=0.01)
    assert sides["worst"] == sides["high"]


def test_noise_figure_of_source_alone_is_zero():
    kelvin = 290.0
    density = math.sqrt(4 * measure.BOLTZMANN * kelvin * 50)
    assert measure.noise_figure_db(density, kelvin - 273.15) == pytest.approx(0, abs=1e-9)


def test_noise_figure_of_doubled_noise_power():
    celsius = 27.0
    own = 4 * measure.BOLTZMANN * (celsius + 273.15) * 50
    reference = 4 * measure.BOLTZMANN * 290.0 * 50
    density = math.sqrt(own + reference)
    assert measure.noise_figure_db(density, celsius) == pytest.approx(3.0103, abs=1e-3)


def test_friis_textbook_cascade_both_orders():
    first = (10.0, 2.0, None)
    second = (20.0, 10.0, None)
    _, nf_forward, _ = measure.friis([first, second])
    _, nf_reverse, _ = measure.friis([second, first])
    assert nf_forward == pytest.approx(10 * math.log10(1.5849 + 9 / 10), abs=1e-3)
    assert nf_reverse == pytest.approx(10 * math.log10(10 + 0.5849 / 100), abs=1e-3)


def test_reflection_of_matched_and_open_port():
    assert measure.reflection(0.5, 1.0) == pytest.approx(0.0)
    assert measure.reflection(1.0, 1.0) == pytest.approx(1.0)
    assert measure.reflection(0.0, 1.0) == pytest.approx(-1.0)


def test_mu_of_matched_unilateral_two_port_is_infinite_margin():
    mu = measure.mu_factor(np.array([0.0]), np.array([0.0]), np.array([3.0]), np.array([0.0]))
    assert np.isinf(mu[0]) or mu[0] > 1e6


def test_mu_of_known_two_port():
    s11, s12, s21, s22 = 0.5, 0.1, 2.0, 0.3
    delta = s11 * s22 - s12 * s21
    expected = (1 - 0.25) / (abs(s22 - delta * s11) + abs(s12 * s21))
    assert measure.mu_factor(s11, s12, s21, s22) == pytest.approx(expected)
    swapped = measure.mu_factor(s11, s12, -s21, s22)
    assert swapped != pytest.approx(expected)


def test_settle_time_of_known_exponential():
    time = np.linspace(0, 5e-6, 50001)
    wave = 1 - np.exp(-np.clip(time - 1e-6, 0, None) / 100e-9)
    wave[time < 1e-6] = 0
    seconds, late = measure.settle_time(time, {"i": wave}, {"i": 1.0}, 1e-6)
    assert late == []
    assert seconds == pytest.approx(100e-9 * math.log(100), rel=1e-2)


def test_settle_time_of_a_current_that_never_reaches_its_final_value():
    # a bias core left in its zero-current state: leakage is constant, so it
    # is "settled" against itself, but not against the conducting point
    time = np.linspace(0, 5e-6, 1001)
    seconds, late = measure.settle_time(
        time, {"i": np.zeros_like(time) + 1e-9, "j": np.ones_like(time)},
        {"i": 1e-4, "j": 1.0}, 1e-6)
    assert late == ["i"]
    assert seconds == pytest.approx(4e-6)


def test_settle_time_of_a_zero_final_value_is_an_error():
    time = np.linspace(0, 5e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, {"i": np.zeros_like(time)}, {"i": 0.0}, 1e-6)


def test_average_power_sign():
    time = np.linspace(0, 1e-6, 101)
    watts = measure.average_power(time, [(np.full(101, 1.8), np.full(101, -0.01))], 0, 1e-6)
    assert watts == pytest.approx(0.018)


def source_density(celsius=16.85, ohms=50.0):
    return math.sqrt(4 * measure.BOLTZMANN * (celsius + 273.15) * ohms)


def test_chain_noise_of_source_alone_is_zero():
    nf = measure.chain_noise_figure_db(source_density(), 0.0, 10.0, 0.0, 20.0, 16.85)
    assert nf == pytest.approx(0, abs=1e-9)


def test_chain_noise_of_an_image_as_loud_as_the_source():
    # the image density at the output equals the source's through the signal gain
    nf = measure.chain_noise_figure_db(source_density(), 10 * source_density(), 10.0,
                                       0.0, 20.0, 16.85)
    assert nf == pytest.approx(3.0103, abs=1e-3)


def test_chain_noise_of_the_if_side_is_referred_to_the_emf():
    # 20 dB from the available voltage is 5 from the emf
    nf = measure.chain_noise_figure_db(source_density(), 0.0, 10.0, 5 * source_density(),
                                       20.0, 16.85)
    assert nf == pytest.approx(3.0103, abs=1e-3)


def test_chain_noise_needs_gain_ahead_of_the_switches():
    with pytest.raises(measure.MeasureError):
        measure.chain_noise_figure_db(source_density(), 0.0, 0.0, 0.0, 20.0, 27.0)
