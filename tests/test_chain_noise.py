import math

import numpy as np
import pytest

from rxfe import chain_noise, probes
from rxfe.measure import BOLTZMANN, MeasureError

LO_HZ = 2.11e9
STEP = 0.5e-12
TIME = np.arange(0, 200e-9 + STEP / 2, STEP)
WINDOW = (100e-9, 200e-9)
PHASE = 2 * np.pi * LO_HZ * TIME
SOURCE = math.sqrt(4 * BOLTZMANN * 290.0 * 50)
GM = "onoise.m.xdut.xmix.xm1.msky130_fd_pr__nfet_01v8"
SWITCH = "onoise.m.xdut.xmix.xm8.msky130_fd_pr__nfet_01v8"
BUFFER = "onoise.m.xdut.xlo.xm1.msky130_fd_pr__nfet_01v8"
LOAD = "onoise_r.xdut.xmix.xr8a.rbody"

# the mixer's groups from its schematic netlist, written by make netlist
MIXER = probes.mixer_groups(probes.read(["build/netlist/mixer.spice"])[0])


def square_currents():
    on = np.cos(PHASE) >= 0
    return np.where(on, 1e-3, 0.0), np.where(on, 0.0, 1e-3)


def sine_currents():
    return 0.5e-3 * (1 + np.cos(PHASE)), 0.5e-3 * (1 - np.cos(PHASE))


def test_square_steering_has_the_textbook_coefficients():
    steering = chain_noise.steering_coefficients(TIME, *square_currents(), LO_HZ, *WINDOW)
    for harmonic in (1, 3, 5):
        assert steering[harmonic] == pytest.approx(2 / (math.pi * harmonic), rel=2e-3)


def test_sine_steering_has_only_a_first_harmonic():
    steering = chain_noise.steering_coefficients(TIME, *sine_currents(), LO_HZ, *WINDOW)
    assert steering[1] == pytest.approx(0.5, rel=1e-4)
    assert steering[3] < 1e-4 and steering[5] < 1e-4


def test_steering_is_the_same_for_either_switch_first():
    p, n = square_currents()
    forward = chain_noise.steering_coefficients(TIME, p, n, LO_HZ, *WINDOW)
    backward = chain_noise.steering_coefficients(TIME, n, p, LO_HZ, *WINDOW)
    assert forward == pytest.approx(backward)


def test_steering_without_current_is_an_error():
    p, n = square_currents()
    with pytest.raises(MeasureError):
        chain_noise.steering_coefficients(TIME, p * 0, n * 0, LO_HZ, *WINDOW)


def test_conductance_scales_of_a_sine_swing():
    # gm = g0 (1 +- a cos): G = g0 (1 - a^2 cos^2) / 2 against g0 / 2 at balance,
    # so <G>/G0 = 1 - a^2/2 = 0.875 and <G^2>/G0^2 = 1 - a^2 + 3 a^4 / 8 = 0.7734375 for a = 0.5
    g0 = 5e-3
    gm_p = g0 * (1 + 0.5 * np.cos(PHASE))
    gm_n = g0 * (1 - 0.5 * np.cos(PHASE))
    switch, drive = chain_noise.conductance_scales(TIME, gm_p, gm_n, g0, g0, *WINDOW)
    assert switch == pytest.approx(0.875, rel=1e-4)
    assert drive == pytest.approx(0.7734375, rel=1e-4)
    switch, drive = chain_noise.conductance_scales(TIME, gm_n, gm_p, 2 * g0, 2 * g0, *WINDOW)
    assert switch == pytest.approx(0.4375, rel=1e-4)
    assert drive == pytest.approx(0.7734375 / 4, rel=1e-4)


def white_bands(density, impedance=100.0, harmonic_impedance=None):
    bands = []
    for harmonic in (1, 3, 5):
        ohms = impedance if harmonic == 1 or harmonic_impedance is None else harmonic_impedance
        for hertz in (harmonic * LO_HZ - 340e6, harmonic * LO_HZ + 340e6):
            bands.append(chain_noise.Band(harmonic, hertz, dict(density), ohms))
    return bands


def ideal_square():
    return {n: 2 / (math.pi * n) for n in (1, 3, 5)}


def test_white_noise_ahead_through_square_steering():
    # a device whose density at the common node equals the source's at every band,
    # with a gain of 4 from the emf to the node: signal, image and the 3 LO and 5 LO
    # sidebands give 2 (1 + 1/9 + 1/25) = 2.3022 times the source
    result = chain_noise.estimate(white_bands({GM: 4 * SOURCE}), 2.45e9, 4.0, {}, 10.0,
                                  ideal_square(), (1.0, 1.0), 16.85, mixer=MIXER)
    assert result.contributions["gm_stage"] == pytest.approx(2 * (1 + 1 / 9 + 1 / 25), rel=1e-9)
    assert result.nf_db == pytest.approx(10 * math.log10(1 + 2 * (1 + 1 / 9 + 1 / 25)), abs=1e-9)


def test_white_noise_ahead_through_sine_steering():
    result = chain_noise.estimate(white_bands({GM: 4 * SOURCE}), 2.45e9, 4.0, {}, 10.0,
                                  {1: 0.5, 3: 0.0, 5: 0.0}, (1.0, 1.0), 16.85, mixer=MIXER)
    assert result.contributions["gm_stage"] == pytest.approx(2.0, rel=1e-9)
    assert result.nf_db == pytest.approx(10 * math.log10(3.0), abs=1e-9)


def test_common_node_impedance_refers_the_harmonic_bands():
    # half the impedance at the harmonics doubles the current there: the 3 LO and
    # 5 LO sidebands weigh 4 (2/9 + 2/25) instead of 2/9 + 2/25
    result = chain_noise.estimate(white_bands({GM: 4 * SOURCE}, 100.0, 50.0), 2.45e9, 4.0, {},
                                  10.0, ideal_square(), (1.0, 1.0), 16.85, mixer=MIXER)
    assert result.contributions["gm_stage"] == pytest.approx(2 + 4 * (2 / 9 + 2 / 25), rel=1e-9)


def test_source_counts_outside_the_signal_band_at_290_kelvin():
    # the source at 27 C is referred to 290 K, and its signal band is the reference itself
    result = chain_noise.estimate(white_bands({"onoise_rrf": 4 * SOURCE}), 2.45e9, 4.0, {},
                                  10.0, ideal_square(), (1.0, 1.0), 26.85, mixer=MIXER)
    expected = (1 + 2 / 9 + 2 / 25) * 290.0 / 300.0
    assert result.contributions["source"] == pytest.approx(expected, rel=1e-9)


def test_if_stage_counts_in_full_and_switches_and_drive_by_their_scales():
    # 10 from the emf to the IF: a density of 10 times the source's is one source's worth
    intermediate = {LOAD: 10 * SOURCE, SWITCH: 10 * SOURCE, BUFFER: 10 * SOURCE,
                    GM: 10 * SOURCE, "onoise_rload": 10 * SOURCE}
    result = chain_noise.estimate(white_bands({}), 2.45e9, 4.0, intermediate, 10.0,
                                  ideal_square(), (0.25, 0.125), 16.85, mixer=MIXER)
    assert result.contributions["if_stage"] == pytest.approx(1.0, rel=1e-9)
    assert result.contributions["switches"] == pytest.approx(0.25, rel=1e-9)
    assert result.contributions["lo_drive"] == pytest.approx(0.125, rel=1e-9)
    assert result.contributions["gm_stage"] == 0.0
    assert result.factor == pytest.approx(2.375, rel=1e-9)


def test_stages_after_the_switches_are_not_counted_at_the_common_node():
    bands = white_bands({LOAD: 4 * SOURCE, SWITCH: 4 * SOURCE, BUFFER: 4 * SOURCE})
    result = chain_noise.estimate(bands, 2.45e9, 4.0, {}, 10.0, ideal_square(), (1, 1), 16.85, mixer=MIXER)
    assert result.factor == 1.0


def test_estimate_without_a_signal_band_is_an_error():
    bands = [band for band in white_bands({GM: SOURCE}) if band.hertz != 2.45e9]
    with pytest.raises(MeasureError):
        chain_noise.estimate(bands, 2.45e9, 4.0, {}, 10.0, ideal_square(), (1, 1), 27.0, mixer=MIXER)


def test_device_totals_leave_out_the_parts():
    vectors = {
        "frequency": np.array([2.45e9]),
        "inoise_spectrum": np.array([1.0]),
        GM: np.array([3.0]), GM + ".id": np.array([2.9]), GM + ".1overf": np.array([0.1]),
        "onoise_rrf": np.array([4.0]), "onoise_rrf_thermal": np.array([4.0]),
        "onoise_spectrum": np.array([5.0]),
    }
    totals = chain_noise.device_totals(vectors, index=0)
    assert totals == {GM: 3.0, "onoise_rrf": 4.0}


def test_device_totals_that_do_not_add_up_are_an_error():
    vectors = {GM: np.array([3.0]), "onoise_rrf": np.array([4.0]),
               "onoise_spectrum": np.array([7.0])}
    with pytest.raises(MeasureError):
        chain_noise.device_totals(vectors, index=0)


def test_noise_run_without_devices_is_an_error():
    with pytest.raises(MeasureError):
        chain_noise.device_totals({"onoise_spectrum": np.array([1.0])}, index=0)


@pytest.mark.parametrize("name, group", [
    (GM, "gm_stage"),
    ("onoise_r.xdut.xmix.xr12.rbody", "gm_stage"),
    ("onoise_r.xdut.xmix.xr1.rhead", "gm_stage"),
    ("onoise.m.xdut.xmix.xm5a.msky130_fd_pr__pfet_01v8", "gm_stage"),
    (SWITCH, "switches"),
    ("onoise.m.xdut.xmix.xm9.msky130_fd_pr__nfet_01v8.id", "switches"),
    (BUFFER, "lo_drive"),
    ("onoise_r.xdut.xmix.xr6.rbody", "lo_drive"),
    (LOAD, "if_stage"),
    ("onoise_r.xdut.xmix.xr10.rbody", "if_stage"),
    ("onoise.m.xdut.xif.xm1.msky130_fd_pr__nfet_01v8", "if_stage"),
    ("onoise_r.xdut.xlg.r1", "lna"),
    ("onoise.m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8", "lna"),
    ("onoise.m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8", "bias"),
    ("onoise_rrf", "source"),
    ("onoise_rload", "load"),
    ("onoise_rlo", "lo_drive"),
])
def test_device_groups(name, group):
    assert chain_noise.group_of(name, MIXER) == group
