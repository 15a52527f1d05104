import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from rxfe import measure, model_fit
from rxfe.raw import find_plot, read_raw
from rxfe.spectrum import Spectrum, last_window

ROOT = Path(__file__).resolve().parents[1]
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
LO_PIN = 0.6325 / 2

DECK = """compiled model under two tones
.model fitted rx_frontend_model {parameters}
Vrf_low rf_emf rf_mid dc 0 sin(0 {amplitude} 2.450G)
Vrf_high rf_mid 0 dc 0 sin(0 {amplitude} 2.470G)
Rrf rf_emf rfin 50
Vlo lo_emf 0 dc 0 sin(0 0.6325 2.11G)
Rlo lo_emf loin 50
Vnoise_lna noise_lna 0 dc 0
Vnoise_mix noise_mix 0 dc 0
Vnoise_if noise_if 0 dc {offset}
Nmodel rfin loin ifp ifn noise_lna noise_mix noise_if fitted
Rload ifp ifn 1k
.control
pre_osdi {osdi}
tran 5p 300n 0 5p
write model.raw v(ifp) v(ifn)
.endc
.end
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed for the model's own tests")
    path = tmp_path_factory.mktemp("model") / "rx_frontend.osdi"
    run = subprocess.run(["openvaf", str(ROOT / "model" / "rx_frontend.va"), "-o", str(path)],
                         capture_output=True, text=True)
    assert run.returncode == 0 and path.is_file(), run.stdout + run.stderr
    return path


def simulate(folder, osdi, parameters, amplitude, offset=0.0):
    text = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    (folder / "deck.sp").write_text(DECK.format(parameters=text, amplitude=amplitude,
                                                offset=offset, osdi=osdi))
    (folder / ".spiceinit").write_text(SPICEINIT)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                         text=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert run.returncode == 0, run.stdout + run.stderr
    plot = find_plot(read_raw(folder / "model.raw"), "transient")
    time = plot["time"]
    start, stop = last_window(time)
    return time, plot["v(ifp)"] - plot["v(ifn)"], start, stop


PARAMETERS = dict(lna_gain=5.0, lna_f0=2.0e9, lna_q=1.2, lna_vsat=0.4, mix_gain=1.5,
                  mix_vsat=0.3, lo_vk=0.05, if_pole=0.6e9, if_gain=0.8, if_vsat=2.0)


def expected_gain():
    shape = model_fit.bandpass_shape(2.45e9, PARAMETERS["lna_f0"], PARAMETERS["lna_q"])
    steering = model_fit.steering_fundamental(LO_PIN, PARAMETERS["lo_vk"])
    load = model_fit.pole_shape(340e6, PARAMETERS["if_pole"])
    return (PARAMETERS["lna_gain"] * shape * PARAMETERS["mix_gain"] * steering / 2 * load
            * PARAMETERS["if_gain"])


def test_conversion_gain_is_the_product_of_the_blocks(tmp_path, osdi):
    time, output, start, stop = simulate(tmp_path, osdi, PARAMETERS, 1e-4)
    gain = Spectrum(time, output, start, stop).amplitude(340e6) / (1e-4 / 2)
    assert measure.db20(gain) == pytest.approx(measure.db20(expected_gain()), abs=0.05)


@pytest.mark.parametrize("stage", ["lna", "mix", "if"])
def test_intercept_of_each_stage_alone(tmp_path, osdi, stage):
    parameters = dict(PARAMETERS, lna_vsat=100.0, mix_vsat=100.0, if_vsat=100.0)
    parameters[f"{stage}_vsat"] = PARAMETERS[f"{stage}_vsat"]
    shape = model_fit.bandpass_shape(2.45e9, PARAMETERS["lna_f0"], PARAMETERS["lna_q"])
    lna = PARAMETERS["lna_gain"] * shape
    ahead = {"lna": PARAMETERS["lna_gain"], "mix": lna,
             "if": expected_gain() / PARAMETERS["if_gain"]}[stage]
    intercept = 2 * PARAMETERS[f"{stage}_vsat"] / ahead

    # the lna's tanh sits after its band-pass, so its intercept is referred through the shape
    if stage == "lna":
        intercept /= shape

    # each tone a tenth of the intercept keeps IM3 40 dB down, far above the numerical floor
    emf = 0.2 * intercept
    time, output, start, stop = simulate(tmp_path, osdi, parameters, emf)
    sides = measure.iip3_dbm(emf, emf, time, output, 2.45e9, 2.47e9, 2.11e9, start, stop)
    assert sides["worst"] == pytest.approx(measure.dbm_from_peak(intercept), abs=0.3)


def test_noise_input_reaches_the_output_at_unit_gain(tmp_path, osdi):
    time, output, start, stop = simulate(tmp_path, osdi, PARAMETERS, 0.0, offset=0.01)
    assert float(Spectrum(time, output, start, stop).phasor(0).real) == pytest.approx(0.01,
                                                                                      rel=1e-3)
