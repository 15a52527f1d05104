import math

import numpy as np
import pytest

from rxfe import model_fit
from rxfe.measure import BOLTZMANN, REFERENCE_KELVIN, MeasureError


def two_tone_levels(function, amplitude, points=4096):
    """Tone and IM3 amplitudes of function(x) for two equal tones on bins 100 and 110."""
    phase = 2 * np.pi * np.arange(points) / points
    x = amplitude * (np.cos(100 * phase) + np.cos(110 * phase))
    spectrum = 2 * np.abs(np.fft.rfft(function(x))) / points
    return spectrum[100], spectrum[110], spectrum[90], spectrum[120]


def tanh_stage(gain, vsat):
    return lambda x: vsat * np.tanh(gain * x / vsat)


def test_intercept_of_a_tanh_is_two_vsat_over_gain():
    low, high, low_im3, high_im3 = two_tone_levels(tanh_stage(3.0, 0.2), 0.002)
    assert model_fit.intercept_amplitude(0.002, low, low_im3) == pytest.approx(0.4 / 3, rel=1e-3)
    assert model_fit.intercept_amplitude(0.002, high, high_im3) == pytest.approx(0.4 / 3, rel=1e-3)


def test_vsat_for_intercept_gives_back_the_intercept():
    vsat = model_fit.vsat_for_intercept(5.0, 0.08)
    assert vsat == pytest.approx(0.2)
    low, _, low_im3, _ = two_tone_levels(tanh_stage(5.0, vsat), 0.001)
    assert model_fit.intercept_amplitude(0.001, low, low_im3) == pytest.approx(0.08, rel=1e-3)


def test_intercept_refuses_missing_products():
    for arguments in ((0.0, 1.0, 1e-4), (0.01, 1.0, 0.0), (0.01, float("nan"), 1e-4),
                      (0.01, -1.0, 1e-4)):
        with pytest.raises(MeasureError):
            model_fit.intercept_amplitude(*arguments)


def test_small_signal_gain_of_a_driven_tanh():
    amplitude = 0.01
    low, high, _, _ = two_tone_levels(tanh_stage(3.0, 0.2), amplitude)
    assert low / amplitude < 2.96
    corrected = model_fit.small_signal_gain(low / amplitude, amplitude, 0.4 / 3)
    assert corrected == pytest.approx(3.0, rel=3e-3)
    assert model_fit.small_signal_gain(2.0, 1e-9, 1.0) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        model_fit.small_signal_gain(2.0, 0.5, 1.0)
    with pytest.raises(MeasureError):
        model_fit.small_signal_gain(2.0, 0.0, 1.0)


def test_fit_undoes_the_compression_of_the_measured_gains():
    parameters, _ = model_fit.fit(blocks(lna_drive=0.012, mix_drive=0.08))
    shape = model_fit.bandpass_shape(2.45e9, parameters.lna_f0, parameters.lna_q)
    assert parameters.lna_gain * shape == pytest.approx(6.0 / (1 - 3 * 0.1 ** 2), rel=1e-9)
    steering = model_fit.steering_fundamental(0.316, parameters.lo_vk)
    load = model_fit.pole_shape(340e6, parameters.if_pole)
    assert parameters.mix_gain * steering / 2 * load == pytest.approx(0.9 / (1 - 3 * 0.01))


def test_later_intercept_of_a_known_cascade():
    first, gain, second = 1.0, 2.0, 0.5
    total = 1 / math.sqrt(1 / first ** 2 + gain ** 2 / second ** 2)
    assert model_fit.later_intercept(total, first, gain) == pytest.approx(second)


def test_later_intercept_of_a_cascade_of_tanh_stages():
    first = tanh_stage(1.0, 0.3)
    second = tanh_stage(1.0, 0.1)
    pair = lambda x: second(2.0 * first(x))
    amplitude = 0.001
    low, _, low_im3, _ = two_tone_levels(pair, amplitude)
    total = model_fit.intercept_amplitude(amplitude, low / 2.0, low_im3 / 2.0)
    assert model_fit.later_intercept(total, 0.6, 2.0) == pytest.approx(0.2, rel=2e-3)


def test_later_intercept_is_none_when_the_pair_is_no_worse():
    assert model_fit.later_intercept(1.0, 1.0, 2.0) is None
    assert model_fit.later_intercept(1.2, 1.0, 2.0) is None
    assert model_fit.later_intercept(0.5, 1.0, 2.0) is not None


def test_steering_fundamental_limits():
    assert model_fit.steering_fundamental(10.0, 0.01) == pytest.approx(4 / math.pi, rel=1e-3)
    assert model_fit.steering_fundamental(1e-4, 0.05) == pytest.approx(2e-3, rel=1e-4)
    assert model_fit.steering_fundamental(0.316, 0.05) < 4 / math.pi
    with pytest.raises(MeasureError):
        model_fit.steering_fundamental(0.0, 0.05)


def test_pole_from_a_known_load():
    pole = 1.2e9
    ratio = model_fit.pole_shape(4.56e9, pole) / model_fit.pole_shape(340e6, pole)
    assert model_fit.pole_from_ratio(ratio, 340e6, 4.56e9) == pytest.approx(pole, rel=1e-9)
    assert model_fit.pole_shape(4.56e9, pole) == pytest.approx(1 / (1 + (4.56 / 1.2) ** 2))
    single = model_fit.pole_shape(4.56e9, pole, 1) / model_fit.pole_shape(340e6, pole, 1)
    assert model_fit.pole_from_ratio(single, 340e6, 4.56e9, 1) == pytest.approx(pole, rel=1e-9)
    assert model_fit.pole_from_ratio(0.99, 340e6, 4.56e9) is None
    with pytest.raises(MeasureError):
        model_fit.pole_from_ratio(0.001, 340e6, 4.56e9)
    with pytest.raises(MeasureError):
        model_fit.pole_from_ratio(0.4, 4.56e9, 340e6)
    with pytest.raises(MeasureError):
        model_fit.pole_from_ratio(float("nan"), 340e6, 4.56e9)


def test_bandpass_fit_finds_a_known_response():
    frequency = np.linspace(1.7e9, 2.7e9, 21)
    gain = 5.0 * model_fit.bandpass_shape(frequency, 2.0e9, 1.5)
    f0, q, peak, error = model_fit.fit_bandpass(frequency, gain)
    assert f0 == pytest.approx(2.0e9, rel=5e-3)
    assert q == pytest.approx(1.5, rel=3e-2)
    assert peak == pytest.approx(5.0, rel=1e-2)
    assert error < 0.05


def test_bandpass_fit_refuses_bad_input():
    frequency = np.linspace(1.7e9, 2.7e9, 21)
    gain = model_fit.bandpass_shape(frequency, 2.0e9, 1.5)
    with pytest.raises(MeasureError):
        model_fit.fit_bandpass(frequency[::-1], gain)
    with pytest.raises(MeasureError):
        model_fit.fit_bandpass(frequency[:3], gain[:3])
    broken = gain.copy()
    broken[4] = np.nan
    with pytest.raises(MeasureError):
        model_fit.fit_bandpass(frequency, broken)
    with pytest.raises(MeasureError):
        model_fit.fit_bandpass(frequency, gain[:-1])


def test_lna_noise_density_of_a_3_db_noise_figure():
    density = model_fit.lna_noise_density(10 * math.log10(2))
    assert density / (BOLTZMANN * REFERENCE_KELVIN * 50) == pytest.approx(1, abs=1e-9)
    assert model_fit.lna_noise_density(0.0) == 0.0
    with pytest.raises(MeasureError):
        model_fit.lna_noise_density(-0.5)


def test_output_noise_density():
    density = model_fit.output_noise_density(1.0, 2.0)
    assert density / (16 * BOLTZMANN * REFERENCE_KELVIN * 50) == pytest.approx(1, abs=1e-9)
    assert model_fit.output_noise_density(0.5, 2.0) / density == pytest.approx(0.5, abs=1e-9)
    with pytest.raises(MeasureError):
        model_fit.output_noise_density(-1.0, 2.0)
    with pytest.raises(MeasureError):
        model_fit.output_noise_density(1.0, 0.0)


def blocks(**changes):
    frequency = np.linspace(1.7e9, 2.7e9, 21)
    values = dict(signal_hz=2.45e9, lna_drive=1e-5, mix_drive=1e-5, lna_gain=6.0, lna_frequency=list(frequency),
                  lna_response=list(7.0 * model_fit.bandpass_shape(frequency, 1.8e9, 1.0)),
                  lna_intercept=0.12, mix_gain=0.9, sum_ratio=0.4, sum_hz=4.56e9,
                  if_hz=340e6, mix_intercept=0.8, if_gain=0.75,
                  chain_intercept=0.7, lo_amplitude=0.316, lna_nf_db=2.5, mix_share=4.0,
                  if_share=3.0)
    values.update(changes)
    return model_fit.Blocks(**values)


def test_fit_keeps_each_block_gain_and_intercept():
    measured = blocks()
    parameters, noise = model_fit.fit(measured)
    shape = model_fit.bandpass_shape(2.45e9, parameters.lna_f0, parameters.lna_q)
    assert parameters.lna_gain * shape == pytest.approx(6.0, rel=1e-6)
    assert 2 * parameters.lna_vsat / (parameters.lna_gain * shape) == pytest.approx(0.12)
    steering = model_fit.steering_fundamental(0.316, parameters.lo_vk)
    load = model_fit.pole_shape(340e6, parameters.if_pole)
    assert model_fit.pole_shape(4.56e9, parameters.if_pole) / load == pytest.approx(0.4)
    assert parameters.mix_gain * steering / 2 * load == pytest.approx(0.9, rel=1e-6)
    assert 2 * parameters.mix_vsat == pytest.approx(0.8)
    if_intercept = 0.9 / math.sqrt(1 / 0.7 ** 2 - 1 / 0.8 ** 2)
    assert 2 * parameters.if_vsat == pytest.approx(if_intercept)
    assert parameters.if_gain == pytest.approx(0.75)

    reference = 4 * BOLTZMANN * REFERENCE_KELVIN * 50
    assert noise.lna / ((10 ** 0.25 - 1) * reference / 4) == pytest.approx(1, abs=1e-6)
    assert noise.mix / (4.0 * reference * (6.0 * 0.9 / 2) ** 2) == pytest.approx(1, abs=1e-6)
    assert noise.intermediate / (3.0 * reference * (6.0 * 0.9 * 0.75 / 2) ** 2) == pytest.approx(
        1, abs=1e-6)


def test_fit_takes_a_linear_if_buffer_as_linear():
    parameters, _ = model_fit.fit(blocks(chain_intercept=0.8))
    assert parameters.if_vsat == model_fit.LINEAR_VSAT


def test_model_line():
    parameters, _ = model_fit.fit(blocks())
    line = parameters.model_line("fitted")
    assert line.startswith(".model fitted rx_frontend_model lna_gain=")
    assert f"if_gain={0.75:.9g}" in line
