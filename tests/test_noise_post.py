import math
from pathlib import Path

import numpy as np
import pytest

from rxfe import measure, post
from rxfe.measure import BOLTZMANN
from rxfe.raw import Plot, RawFileError

SLICE = Path(__file__).parent / "cases" / "mixer_extracted_slice.spice"
LO_HZ = 2.11e9
IF_HZ = 340e6
STEP = 5e-12
TIME = np.arange(0, 200e-9 + STEP / 2, STEP)
PHASE = 2 * np.pi * LO_HZ * TIME
EMF = 20e-3
REFERENCE = 4 * BOLTZMANN * 290.0 * 50

# emf to the common node, and |Z| of the node at the LO's first, third and fifth harmonic
NODE_GAIN = 4.0
NODE_OHMS = {1: 100.0, 3: 50.0, 5: 25.0}

# 20 dB from the available voltage, so 5 from the emf to the IF
IF_AMPLITUDE = 10 * EMF / 2
EMF_GAIN = 5.0

GM = "onoise.m.xdut.xmix.x3.msky130_fd_pr__nfet_01v8"
SWITCH = "onoise.m.xdut.xmix.x0.msky130_fd_pr__nfet_01v8"
DRIVE = "onoise_r.xdut.xmix.x4.rbody"
FOLLOWER = "onoise.m.xdut.xif.xm1.msky130_fd_pr__nfet_01v8"
SOURCE = "onoise_rrf"
LOAD = "onoise_rload"


def own(celsius):
    return 4 * BOLTZMANN * (celsius + 273.15) * 50


def noise_plot(frequency, densities, total_gain=None):
    """A .noise plot whose total is the power sum of its devices."""
    frequency = np.asarray(frequency, dtype=float)
    vectors = {"frequency": frequency}
    for name, values in densities.items():
        vectors[name] = np.broadcast_to(np.asarray(values, dtype=float), frequency.shape).copy()
    vectors["onoise_spectrum"] = np.sqrt(sum(vectors[name] ** 2 for name in densities))
    if total_gain is not None:
        vectors["inoise_spectrum"] = vectors["onoise_spectrum"] / total_gain
    return Plot("Noise Spectral Density Curves", False, vectors)


def records(celsius):
    """Every plot of the noise bench, with a known answer at any temperature.

    The LNA's input noise is that of a noise factor of 2.5 against a 290 K
    source, over the source's own at the simulation temperature. At the
    common node the source (at that temperature) and the Gm device (half the
    290 K source's power) reach the node through a gain of 4. The steering
    0.8 cos x + 0.2 cos 3x has c1 = 0.4 and c3 = 0.1, so the third-harmonic
    bands weigh 1/16, times 4 for the node's half impedance there. At the IF a
    follower, a switch and a gate resistor each bring one 290 K source's worth.
    """
    lna_input = math.sqrt(own(celsius) + 1.5 * REFERENCE)
    lna = Plot("Noise Spectral Density Curves", False, {
        "frequency": np.array([2.40e9, 2.45e9, 2.50e9]),
        "inoise_spectrum": np.array([3 * lna_input, lna_input, 2 * lna_input])})

    common, impedances = [], []
    for harmonic in (1, 3, 5):
        frequency = [harmonic * LO_HZ - IF_HZ, harmonic * LO_HZ + IF_HZ]
        common.append(noise_plot(frequency, {
            SOURCE: NODE_GAIN * math.sqrt(own(celsius)),
            GM: NODE_GAIN * math.sqrt(REFERENCE / 2)}, NODE_GAIN))
        ohms = NODE_OHMS[harmonic]
        impedances.append(Plot("AC Analysis", True, {
            "frequency": np.array(frequency),
            "v(com_impedance)": np.full(2, ohms * (0.6 + 0.8j))}))

    worth = EMF_GAIN * math.sqrt(REFERENCE)
    intermediate = noise_plot([300e6, IF_HZ, 380e6], {
        FOLLOWER: worth, SWITCH: worth, DRIVE: worth, LOAD: 3 * worth,
        SOURCE: worth, GM: worth})

    steering = 0.8 * np.cos(PHASE) + 0.2 * np.cos(3 * PHASE)
    output = IF_AMPLITUDE * np.cos(2 * np.pi * IF_HZ * TIME)
    transient = Plot("Transient Analysis", False, {
        "time": TIME,
        "v(rf_emf)": EMF * np.cos(2 * np.pi * 2.45e9 * TIME),
        "v(ifp)": 0.6 + output / 2, "v(ifn)": 0.6 - output / 2,
        "i(switch_id_p)": 0.5e-3 * (1 + steering), "i(switch_id_n)": 0.5e-3 * (1 - steering),
        "switch_gm_p": 4e-3 * (1 + 0.5 * np.cos(PHASE)),
        "switch_gm_n": 4e-3 * (1 - 0.5 * np.cos(PHASE))})
    balanced = Plot("Operating Point", False, {
        "switch_gm_p": np.array([4e-3]), "switch_gm_n": np.array([4e-3])})
    return [balanced, lna, *common, *impedances, intermediate, transient]


def options(celsius, netlist=(SLICE,)):
    parsed = post.parse(["noise", "--temperature", str(celsius)])
    parsed.tones = {2.45e9: EMF}
    parsed.netlist = list(netlist) if netlist is not None else None
    return parsed


# source 1 + 4/16 x 2 bands, Gm 1 + 4/16 x 2 x 1/2, follower 1, switch 0.875 and
# gate drive 0.7734375 from the gm swing of a half
SHARES = {"source": 1.5, "gm_stage": 1.25, "if_stage": 1.0, "switches": 0.875,
          "lo_drive": 0.7734375, "lna": 0.0, "bias": 0.0}


@pytest.mark.parametrize("celsius", [-40.0, 105.0])
def test_noise_figures_of_a_known_record(celsius):
    figures = dict(post.noise(records(celsius), options(celsius)))
    assert figures["lna_nf_db"] == pytest.approx(10 * math.log10(2.5), abs=1e-6)
    for group, share in SHARES.items():
        assert figures[f"chain_noise_{group}"] == pytest.approx(share, abs=1e-4), group
    assert figures["chain_nf_db"] == pytest.approx(10 * math.log10(1 + sum(SHARES.values())),
                                                   abs=1e-4)
    assert figures["steering_c1"] == pytest.approx(0.4, abs=1e-4)
    assert figures["steering_c3"] == pytest.approx(0.1, abs=1e-4)
    assert figures["steering_c5"] == pytest.approx(0.0, abs=1e-4)
    assert figures["switch_noise_scale"] == pytest.approx(0.875, abs=1e-4)
    assert figures["drive_noise_scale"] == pytest.approx(0.7734375, abs=1e-4)
    assert figures["noise_conv_gain_db"] == pytest.approx(20.0, abs=1e-3)


def test_noise_figure_reads_the_temperature_of_its_record():
    # the record at -40 C read as if it were at 105 C: the source's own noise is
    # overestimated by (378.15 - 233.15) / 290 of the reference
    figures = dict(post.noise(records(-40.0), options(105.0)))
    expected = 10 * math.log10(2.5 - (378.15 - 233.15) / 290.0)
    assert figures["lna_nf_db"] == pytest.approx(expected, abs=1e-6)


def test_noise_with_the_outputs_in_phase_has_no_gain():
    plots = records(27.0)
    transient = plots[-1]
    transient.vectors["v(ifn)"] = transient["v(ifp)"]
    with pytest.raises(measure.MeasureError):
        dict(post.noise(plots, options(27.0)))


def test_noise_without_the_netlist_is_an_error():
    with pytest.raises(measure.MeasureError, match="netlist"):
        dict(post.noise(records(27.0), options(27.0, netlist=None)))
    with pytest.raises(measure.MeasureError, match="netlist"):
        dict(post.noise(records(27.0), options(27.0, netlist=[SLICE.parent / "absent.spice"])))


def test_noise_with_a_run_missing_is_an_error():
    plots = [plot for plot in records(27.0) if plot.name != "Noise Spectral Density Curves"]
    plots += [plot for plot in records(27.0) if plot.name == "Noise Spectral Density Curves"][:4]
    with pytest.raises(measure.MeasureError, match="5 noise runs"):
        dict(post.noise(plots, options(27.0)))


def test_noise_without_the_signal_point_is_an_error():
    plots = records(27.0)
    lna = plots[1]
    lna.vectors["frequency"] = np.array([2.40e9, 2.46e9, 2.50e9])
    with pytest.raises(measure.MeasureError, match="2.45 GHz"):
        dict(post.noise(plots, options(27.0)))


def test_noise_without_the_node_impedance_is_an_error():
    plots = records(27.0)
    del plots[6].vectors["v(com_impedance)"]
    with pytest.raises(RawFileError):
        dict(post.noise(plots, options(27.0)))


def test_noise_below_the_source_resistor_is_an_error():
    plots = records(105.0)
    plots[1].vectors["inoise_spectrum"] = plots[1]["inoise_spectrum"] * 0.5
    with pytest.raises(measure.MeasureError, match="source resistor"):
        dict(post.noise(plots, options(105.0)))


def test_noise_at_a_negative_frequency_is_an_error():
    plots = records(27.0)
    plots[1].vectors["frequency"] = -plots[1]["frequency"]
    with pytest.raises(measure.MeasureError):
        dict(post.noise(plots, options(27.0)))
