import math

import numpy as np
import pytest

from rxfe import supply
from rxfe.measure import MeasureError


def parallel_resonance(ohms, henries, farads, frequency):
    omega = 2j * np.pi * frequency
    return 1 / (1 / ohms + 1 / (omega * henries) + omega * farads)


FREQUENCY = np.logspace(8, 10, 2001)


def test_peak_of_a_parallel_resonance():
    impedance = parallel_resonance(20.0, 1e-9, 10e-12, FREQUENCY)
    peak, peak_hz, _ = supply.impedance_figures(FREQUENCY, impedance, [])
    assert peak == pytest.approx(20.0, rel=1e-3)
    assert peak_hz == pytest.approx(1 / (2 * math.pi * math.sqrt(1e-9 * 10e-12)), rel=3e-3)


def test_spot_value_below_resonance_is_the_coil():
    impedance = parallel_resonance(20.0, 1e-9, 10e-12, FREQUENCY)
    _, _, at = supply.impedance_figures(FREQUENCY, impedance, [340e6])
    expected = abs(parallel_resonance(20.0, 1e-9, 10e-12, np.array([340e6]))[0])
    assert at[340e6] == pytest.approx(expected, rel=2e-3)
    assert at[340e6] == pytest.approx(2 * math.pi * 340e6 * 1e-9, rel=0.15)


def test_spot_outside_the_sweep_fails():
    impedance = parallel_resonance(20.0, 1e-9, 10e-12, FREQUENCY)
    with pytest.raises(MeasureError):
        supply.impedance_figures(FREQUENCY, impedance, [20e9])


def test_falling_frequency_fails():
    impedance = parallel_resonance(20.0, 1e-9, 10e-12, FREQUENCY)
    with pytest.raises(MeasureError):
        supply.impedance_figures(FREQUENCY[::-1], impedance[::-1], [])
