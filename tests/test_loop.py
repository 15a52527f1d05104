import math

import numpy as np
import pytest

from rxfe import loop, post
from rxfe.measure import MeasureError
from rxfe.raw import Plot

HERTZ = np.logspace(4, 10, 241)
FIRST_POLE_HZ = 1e3
UNITY_HZ = 10e6


def two_pole(hertz, margin_deg, unity_hz=UNITY_HZ, first_hz=FIRST_POLE_HZ):
    """Loop gain with a pole at first_hz and a second pole placed for the margin at unity_hz."""
    second_hz = unity_hz / math.tan(math.radians(90 - margin_deg + math.degrees(
        math.atan(first_hz / unity_hz))))
    scale = math.hypot(1, unity_hz / first_hz) * math.hypot(1, unity_hz / second_hz)
    return scale / ((1 + 1j * hertz / first_hz) * (1 + 1j * hertz / second_hz))


# middlebrook: a source of gain A behind Zs driving ZL has T = A ZL / (Zs + ZL)

def injections(gain, source_ohms, load_ohms):
    ratio = source_ohms / load_ohms
    voltage_ratio = gain + ratio
    current_ratio = (1 + gain) / ratio
    return voltage_ratio, current_ratio


def test_middlebrook_gives_the_loaded_gain():
    voltage_ratio, current_ratio = injections(100.0, 1e3, 3e3)
    assert loop.middlebrook(voltage_ratio, current_ratio) == pytest.approx(75.0, rel=1e-9)


def test_middlebrook_with_the_loading_reversed():
    voltage_ratio, current_ratio = injections(100.0, 3e3, 1e3)
    assert loop.middlebrook(voltage_ratio, current_ratio) == pytest.approx(25.0, rel=1e-9)


def test_middlebrook_refuses_unequal_or_missing_points():
    with pytest.raises(MeasureError):
        loop.middlebrook(np.ones(3), np.ones(4))
    with pytest.raises(MeasureError):
        loop.middlebrook(np.array([1.0, np.nan]), np.ones(2))


# phase margin

@pytest.mark.parametrize("margin", [45.0, 60.0, 80.0])
def test_phase_margin_of_a_two_pole_loop(margin):
    found, unity, start = loop.phase_margin(HERTZ, two_pole(HERTZ, margin))
    assert found == pytest.approx(margin, abs=0.3)
    assert unity / UNITY_HZ == pytest.approx(1, abs=0.01)
    assert start == pytest.approx(abs(two_pole(HERTZ[:1], margin)[0]), rel=1e-9)


def test_doubling_the_gain_moves_unity_and_margin():
    found, unity, _ = loop.phase_margin(HERTZ, 2 * two_pole(HERTZ, 60.0))
    assert unity / UNITY_HZ > 1.3
    assert found < 50


def shaped(crossings):
    """Loop gain that falls through unity at each (hertz, phase in degrees), rising between."""
    logs = np.log10(HERTZ)
    magnitude = np.full(HERTZ.size, 10.0)
    phase = np.zeros(HERTZ.size)
    for hertz, degrees in crossings:
        centre = math.log10(hertz)
        dip = np.exp(-((logs - centre) / 0.3) ** 2)
        magnitude = magnitude / (1 + 40 * dip * (logs > centre - 0.3))
        phase = np.where(np.abs(logs - centre) < 0.5, degrees, phase)
    magnitude[logs > 9.5] = 0.01
    phase[logs > 9.5] = -170
    return magnitude * np.exp(1j * np.radians(phase))


def worst_of(gain):
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    down = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    return min(180 + phase[index] for index in down)


def test_the_worse_of_two_crossings_in_either_order():
    for crossings in (((1e6, -100), (1e8, -150)), ((1e6, -150), (1e8, -100))):
        gain = shaped(crossings)
        found, _, _ = loop.phase_margin(HERTZ, gain)
        assert found == pytest.approx(worst_of(gain), abs=3)
        assert found < 40


def test_a_loop_below_unity_has_no_crossing():
    found, unity, start = loop.phase_margin(HERTZ, 0.5 * two_pole(HERTZ, 60.0) / 1e6)
    assert (found, unity) == (180.0, None)
    assert start < 1


def test_positive_feedback_is_refused():
    with pytest.raises(MeasureError, match="not negative feedback"):
        loop.phase_margin(HERTZ, -two_pole(HERTZ, 60.0))


def test_a_sweep_that_stops_above_unity_is_refused():
    with pytest.raises(MeasureError, match="before unity"):
        loop.phase_margin(HERTZ[:100], two_pole(HERTZ[:100], 60.0))


@pytest.mark.parametrize("frequency", [HERTZ[::-1], np.where(HERTZ > 1e9, np.nan, HERTZ),
                                       HERTZ - 2e4, HERTZ[:-1]])
def test_garbled_sweeps_are_refused(frequency):
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, two_pole(HERTZ, 60.0))


# the bench's post script

SOURCE_OHMS = 2e3
LOAD_OHMS = 6e3


def runs(gain):
    """The voltage and current injection plots of a source of gain `gain` behind Zs into ZL."""
    ratio = SOURCE_OHMS / LOAD_OHMS
    gate = 1 / (1 + gain + ratio)
    drive = gate - 1
    node = 1 / ((1 + gain) / SOURCE_OHMS + 1 / LOAD_OHMS)
    into_load = node / LOAD_OHMS

    def plot(vectors):
        made = Plot("AC Analysis", True, {"frequency": HERTZ.astype(complex)})
        made.vectors.update({name: np.asarray(value, dtype=complex) for name, value in vectors.items()})
        return made

    return [plot({"v(bleed_drive)": drive, "v(bleed_gate)": gate, "i(vloop)": np.zeros(HERTZ.size)}),
            plot({"v(bleed_drive)": node, "v(bleed_gate)": node, "i(vloop)": -into_load})]


def amplifier(margin):
    """Source gain whose loaded loop gain is the two-pole loop of this margin."""
    return two_pole(HERTZ, margin) * (SOURCE_OHMS + LOAD_OHMS) / LOAD_OHMS


def figures(plots):
    return dict(post.cm_loop(plots, post.parse(["cm_loop"])))


def test_post_prints_each_setting_and_the_worse():
    for first, second in ((70.0, 50.0), (50.0, 70.0)):
        result = figures(runs(amplifier(first)) + runs(amplifier(second)))
        assert result["pm_nominal_deg"] == pytest.approx(first, abs=0.3)
        assert result["pm_bias_hi_deg"] == pytest.approx(second, abs=0.3)
        assert result["pm_deg"] == pytest.approx(50.0, abs=0.3)
        assert result["unity_nominal_mhz"] == pytest.approx(10.0, rel=0.01)


def test_post_open_loop_prints_no_unity():
    result = figures(runs(amplifier(60.0) * 1e-6) + runs(amplifier(60.0)))
    assert result["pm_nominal_deg"] == 180.0
    assert "unity_nominal_mhz" not in result
    assert result["pm_deg"] == pytest.approx(60.0, abs=0.3)


def test_post_refuses_runs_out_of_order():
    voltage, current = runs(amplifier(60.0))
    with pytest.raises(MeasureError):
        figures([current, voltage, voltage, current])


def test_post_refuses_a_missing_setting():
    with pytest.raises(Exception):
        figures(runs(amplifier(60.0)))
