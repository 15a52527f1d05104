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


def test_dbm_of_known_peak_voltages():
    # 1 V peak across 50 ohm is 10 mW; an emf of 2 V peak makes 1 V across a matched load
    assert measure.dbm_from_peak(1.0) == pytest.approx(10.0, abs=1e-9)
    assert measure.dbm_from_peak(0.1) == pytest.approx(-10.0, abs=1e-9)
    assert measure.dbm_from_peak(1.0, 100.0) == pytest.approx(6.9897, abs=1e-4)
    assert measure.available_dbm(2.0) == pytest.approx(10.0, abs=1e-9)


def test_dbm_of_nothing_is_an_error():
    with pytest.raises(measure.MeasureError):
        measure.dbm_from_peak(0.0)


@pytest.mark.parametrize("low, high, expected", [
    (1e9, None, 0.07),
    (2.11e9, None, 0.07),
    (2.12e9, None, 0.02),
    (1e9, 2.11e9, 0.05),
    (1e9, 2.10e9, 0.0),
    (1e9, 4.21e9, 0.05),
    (300e6, 350e6, 0.3),
    (4.22e9, 4.22e9, 0.02),
])
def test_band_peak_of_known_tones(low, high, expected):
    # every tone is a cosine with a whole number of periods in 100 ns, so
    # they all peak together at the start of the window; band edges are inclusive
    wave = tone(0.3, 340e6) + tone(0.05, 2.11e9) + tone(0.02, 4.22e9)
    spectrum = Spectrum(TIME, wave, *WINDOW)
    assert spectrum.band_peak(low, high) == pytest.approx(expected, abs=1e-6)


def test_band_peak_of_a_residue_with_a_harmonic_in_quadrature():
    # cos x + 0.5 sin 2x = cos x (1 + sin x) peaks at 3 sqrt(3) / 4 = 1.299 where sin x = 1/2,
    # below the 1.5 of the amplitudes added and above the fundamental's 1
    wave = 0.04 * (np.cos(2 * np.pi * 2.11e9 * TIME) + 0.5 * np.sin(2 * np.pi * 4.22e9 * TIME))
    spectrum = Spectrum(TIME, 0.6 + wave + tone(0.3, 340e6), *WINDOW)
    peak = spectrum.band_peak(1e9)
    assert peak / (0.04 * 3 * math.sqrt(3) / 4) == pytest.approx(1, abs=2e-3)


@pytest.mark.parametrize("frequency", [-340e6, -2.11e9, float("nan")])
def test_negative_frequency_is_refused(frequency):
    spectrum = Spectrum(TIME, tone(1, 340e6) + tone(0.1, 2.11e9), *WINDOW)
    with pytest.raises(SpectrumError):
        spectrum.amplitude(frequency)
    with pytest.raises(SpectrumError):
        spectrum.phasor(frequency)


@pytest.mark.parametrize("low, high", [(-1e9, None), (-1e9, 2e9), (3e9, 2e9)])
def test_band_peak_of_a_band_that_is_none_is_refused(low, high):
    spectrum = Spectrum(TIME, tone(1, 340e6), *WINDOW)
    with pytest.raises(SpectrumError):
        spectrum.band_peak(low, high)


def test_off_grid_frequency_is_refused():
    spectrum = Spectrum(TIME, tone(1, 340e6), *WINDOW)
    with pytest.raises(SpectrumError):
        spectrum.amplitude(345e6)


def test_window_outside_record_is_refused():
    with pytest.raises(SpectrumError):
        Spectrum(TIME, tone(1, 340e6), 150e-9, 250e-9)


def test_conversion_gain_of_known_tones():
    output = tone(6.3e-3, 340e6)
    gain = measure.conversion_gain_db(2e-3, TIME, output, 340e6, *WINDOW)
    assert gain == pytest.approx(20 * math.log10(6.3e-3 / 1e-3), abs=0.01)


def test_conversion_gain_factor_of_two_shows():
    gain = measure.conversion_gain_db(2e-3, TIME, tone(2e-3, 340e6), 340e6, *WINDOW)
    half = measure.conversion_gain_db(2e-3, TIME, tone(1e-3, 340e6), 340e6, *WINDOW)
    doubled_source = measure.conversion_gain_db(4e-3, TIME, tone(2e-3, 340e6), 340e6, *WINDOW)
    assert gain == pytest.approx(6.0206, abs=0.01)
    assert gain - half == pytest.approx(6.0206, abs=0.01)
    assert gain - doubled_source == pytest.approx(6.0206, abs=0.01)


def test_conversion_gain_without_a_source_is_an_error():
    with pytest.raises(measure.MeasureError):
        measure.conversion_gain_db(0.0, TIME, tone(1e-3, 340e6), 340e6, *WINDOW)


def spice_grid(stop=200e-9, step=20e-12, offset=10e-12):
    """Time points as ngspice lays them at a 20 ps ceiling, half a step off the FFT grid."""
    return np.concatenate([[0.0], np.arange(offset, stop, step), [stop]])


def test_output_read_on_a_20_ps_record():
    # linear interpolation half a step off the grid reads cos(w h / 2) of the
    # amplitude: -0.0020 dB at 340 MHz, but -0.10 dB at 2.45 GHz, which is why
    # the emf is taken from the deck and not from the record
    time = spice_grid()
    for hertz, expected_db in ((340e6, -0.0020), (2.45e9, -0.103)):
        wave = 0.25 * np.cos(2 * np.pi * hertz * time + 0.4)
        read = Spectrum(time, wave, *WINDOW).amplitude(hertz)
        assert 20 * math.log10(read / 0.25) == pytest.approx(expected_db, abs=0.002)


def test_source_check_refuses_a_record_that_disagrees_with_the_deck():
    emf = tone(6.325e-3, 2.45e9)
    measure.check_source(TIME, emf, 6.325e-3, 2.45e9, *WINDOW)
    with pytest.raises(measure.MeasureError):
        measure.check_source(TIME, emf, 2 * 6.325e-3, 2.45e9, *WINDOW)
    with pytest.raises(measure.MeasureError):
        measure.check_source(TIME, emf / 2, 6.325e-3, 2.45e9, *WINDOW)


@pytest.mark.parametrize("ratio_db", [3.0, -3.0, 0.6, -0.6])
def test_source_check_refuses_a_source_off_by_more_than_half_a_db(ratio_db):
    emf = tone(6.325e-3 * 10 ** (ratio_db / 20), 2.45e9)
    with pytest.raises(measure.MeasureError):
        measure.check_source(TIME, emf, 6.325e-3, 2.45e9, *WINDOW)


@pytest.mark.parametrize("ratio_db", [0.4, -0.4])
def test_source_check_takes_a_source_within_half_a_db(ratio_db):
    emf = tone(6.325e-3 * 10 ** (ratio_db / 20), 2.45e9)
    measure.check_source(TIME, emf, 6.325e-3, 2.45e9, *WINDOW)


def test_source_check_refuses_a_tone_at_another_frequency_or_no_deck_amplitude():
    with pytest.raises(measure.MeasureError):
        measure.check_source(TIME, tone(6.325e-3, 2.47e9), 6.325e-3, 2.45e9, *WINDOW)
    with pytest.raises(measure.MeasureError):
        measure.check_source(TIME, tone(6.325e-3, 2.45e9), 0.0, 2.45e9, *WINDOW)


def cubic_case(low_amplitude, high_amplitude, a3=-0.2):
    """IF of a cubic a1 x + a3 x^3 behind an ideal mixer, tones at 2.45 and 2.47 GHz."""
    a1 = 1.0
    low, high = low_amplitude, high_amplitude
    output = (tone(a1 * low + 0.75 * a3 * low * (low ** 2 + 2 * high ** 2), 340e6)
              + tone(a1 * high + 0.75 * a3 * high * (high ** 2 + 2 * low ** 2), 360e6)
              + tone(0.75 * a3 * low ** 2 * high, 320e6)
              + tone(0.75 * a3 * high ** 2 * low, 380e6))
    expected = 10 * math.log10(4 / 3 * a1 / abs(a3) / 100 * 1e3)
    return output, expected


@pytest.mark.parametrize("low, high", [(0.02, 0.01), (0.01, 0.02)])
def test_iip3_known_cubic_both_orders(low, high):
    output, expected = cubic_case(low, high)
    sides = measure.iip3_dbm(2 * low, 2 * high, TIME, output, 2.45e9, 2.47e9, 2.11e9, *WINDOW)
    assert sides["worst"] == pytest.approx(expected, abs=0.02)
    assert sides["worst"] == min(sides["low"], sides["high"])


def test_iip3_factor_of_two_in_im3_shows():
    output, expected = cubic_case(0.01, 0.01)
    doubled = output + tone(0.75 * 0.2 * 0.01 ** 3, 320e6) * -1
    sides = measure.iip3_dbm(0.02, 0.02, TIME, doubled, 2.45e9, 2.47e9, 2.11e9, *WINDOW)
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
    assert measure.reflection(0.5, 1.0) == pytest.approx(0.0, abs=1e-15)
    assert measure.reflection(1.0, 1.0) == pytest.approx(1.0, rel=1e-12)
    assert measure.reflection(0.0, 1.0) == pytest.approx(-1.0, rel=1e-12)
    assert measure.reflection(0.25, 1.0) == pytest.approx(-0.5, rel=1e-12)


def unilateral_runs(emf=2.0):
    """Port 1 is 100 ohm to ground, and 0.1 S of v1 drives port 2, which is 50 ohm to ground.

    Driven at port 1: v1 = 2/3 emf, and 0.1 S times v1 into 50 || 50 ohm gives
    v2 = -5/3 emf, so S11 = 1/3 and S21 = 2 v2 / emf = -10/3. Driven at port 2:
    v1 = 0 and v2 = emf / 2, so S12 = 0 and S22 = 0.
    """
    forward = (2 / 3 * emf, -5 / 3 * emf, emf)
    reverse = (0.0, emf / 2, emf)
    return forward, reverse


def test_two_port_of_a_known_unilateral_amplifier():
    s11, s12, s21, s22 = measure.two_port(*unilateral_runs())
    assert s11[0] == pytest.approx(1 / 3)
    assert s21[0] == pytest.approx(-10 / 3)
    assert abs(s12[0]) < 1e-12
    assert abs(s22[0]) < 1e-12


def test_two_port_of_a_shunt_resistor():
    # 50 ohm from the through line to ground: the driven node sits at emf / 3,
    # so S11 = S22 = -1/3 and S21 = S12 = 2/3
    emf = 1.0
    run = (emf / 3, emf / 3, emf)
    s11, s12, s21, s22 = measure.two_port(run, run[:2] + (emf,))
    assert s11[0] == pytest.approx(-1 / 3) and s22[0] == pytest.approx(-1 / 3)
    assert s21[0] == pytest.approx(2 / 3) and s12[0] == pytest.approx(2 / 3)


def test_two_port_with_an_undriven_second_run_is_an_error():
    forward, _ = unilateral_runs()
    with pytest.raises(measure.MeasureError):
        measure.two_port(forward, (0.0, 0.0, 0.0))


def test_mu_of_matched_unilateral_two_port_is_infinite_margin():
    with np.errstate(divide="ignore"):
        mu = measure.mu_factor(np.array([0.0]), np.array([0.0]), np.array([3.0]),
                               np.array([0.0]))
    assert np.isinf(mu[0]) or mu[0] > 1e6


def test_mu_of_a_unilateral_two_port_is_one_over_s22():
    # with S12 = 0, mu = (1 - |S11|^2) / |S22 (1 - |S11|^2)|; the conjugate matters for a complex S11
    assert measure.mu_factor(0.5j, 0.0, 2.0, 0.5) == pytest.approx(2.0)


def test_mu_of_known_bilateral_two_port():
    # S11 = 0.5j, S12 = 0.1, S21 = 2, S22 = 0.5: delta = -0.2 + 0.25j,
    # delta conj(S11) = 0.125 + 0.1j, |S22 - that| = |0.375 - 0.1j| = 0.388104,
    # mu = 0.75 / (0.388104 + 0.2) = 1.275284
    assert measure.mu_factor(0.5j, 0.1, 2.0, 0.5) == pytest.approx(1.275284, abs=1e-6)
    assert measure.mu_factor(0.5j, 2.0, 0.1, 0.5) == pytest.approx(1.275284, abs=1e-6)


def test_settle_time_of_known_exponential():
    time = np.linspace(0, 5e-6, 50001)
    wave = 1 - np.exp(-np.clip(time - 1e-6, 0, None) / 100e-9)
    wave[time < 1e-6] = 0
    seconds, late = measure.settle_time(time, {"i": wave}, {"i": 1.0}, 1e-6)
    assert late == []
    assert seconds / (100e-9 * math.log(100)) == pytest.approx(1, abs=1e-2)


def settling_wave(time, after, seconds):
    """1 % overshoot held until `seconds` after `after`, then exactly final."""
    wave = np.ones_like(time)
    wave[(time > after) & (time < after + seconds)] = 1.05
    return wave


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a"), ("b", "c", "a")])
def test_settle_time_is_that_of_the_latest_wave(order):
    time = np.linspace(0, 5e-6, 5001)
    settle = {"a": 0.2e-6, "b": 0.9e-6, "c": 0.5e-6}
    waves = {name: settling_wave(time, 1e-6, settle[name]) for name in order}
    finals = {name: 1.0 for name in order}
    seconds, late = measure.settle_time(time, waves, finals, 1e-6)
    assert late == []
    assert seconds / 0.9e-6 == pytest.approx(1, abs=2e-3)


def test_settle_time_of_a_current_that_never_reaches_its_final_value():
    # a bias core left in its zero-current state: leakage is constant, so it
    # is "settled" against itself, but not against the conducting point
    time = np.linspace(0, 5e-6, 1001)
    seconds, late = measure.settle_time(
        time, {"i": np.zeros_like(time) + 1e-9, "j": np.ones_like(time)},
        {"i": 1e-4, "j": 1.0}, 1e-6)
    assert late == ["i"]
    assert seconds / 4e-6 == pytest.approx(1, abs=1e-9)


def test_settle_time_of_a_zero_final_value_is_an_error():
    time = np.linspace(0, 5e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, {"i": np.zeros_like(time)}, {"i": 0.0}, 1e-6)


@pytest.mark.parametrize("low_side", ["follower_p", "follower_n"])
def test_class_a_ratio_is_the_worse_side(low_side):
    # 1 mA mean; one side swings 0.3 mA down, the other 0.6 mA down
    other = "follower_n" if low_side == "follower_p" else "follower_p"
    wave = np.cos(2 * np.pi * 2.11e9 * TIME)
    currents = {low_side: 1e-3 + 0.6e-3 * wave, other: 1e-3 + 0.3e-3 * wave}
    for ordered in (currents, dict(reversed(list(currents.items())))):
        ratio, name = measure.class_a_ratio(TIME, ordered, *WINDOW)
        assert ratio == pytest.approx(0.4, abs=2e-3)
        assert name == low_side


def test_class_a_ratio_of_a_dead_follower_is_an_error():
    with pytest.raises(measure.MeasureError):
        measure.class_a_ratio(TIME, {"follower_p": np.zeros_like(TIME)}, *WINDOW)


def test_average_power_sign():
    time = np.linspace(0, 1e-6, 101)
    watts = measure.average_power(time, [(np.full(101, 1.8), np.full(101, -0.01))], 0, 1e-6)
    assert watts / 0.018 == pytest.approx(1, abs=1e-9)


def test_print_figures_refuses_a_value_that_is_not_finite(capsys):
    assert measure.print_figures("bench", [("gain_db", 12.5), ("iip3_dbm", float("nan"))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iip3_dbm is not finite" in captured.err
    assert measure.print_figures("bench", [("gain_db", 12.5), ("iip3_dbm", -8.875)]) == 0
    assert capsys.readouterr().out == "gain_db = 12.5\niip3_dbm = -8.875\n"
