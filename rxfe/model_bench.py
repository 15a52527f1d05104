import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from argparse import Namespace
from dataclasses import asdict
from pathlib import Path

import numpy as np

from rxfe import measure, model_fit, noise_source
from rxfe import post as chain_post
from rxfe.deck import DeckError, read_tones, tone_at
from rxfe.raw import RawFileError, find_plot, read_raw
from rxfe.spectrum import Spectrum, SpectrumError, last_window

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "rx_frontend.osdi"
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa")
MODEL_NAME = "rx_frontend_model_fit"

RF_HZ = 2.45e9
HIGH_HZ = 2.47e9
LO_HZ = 2.11e9
IF_HZ = 340e6
NOISE_BAND = (300e6, 380e6)
NOISE_STEP = 20e-12
NOISE_SETTLE = 100e-9
PWL_TOLERANCE_DB = 0.5

# wide bands, so that a 2 us record checks each source's density to about 0.1 dB
CHECK_BANDS = {2.45e9: (1.5e9, 3.5e9), 340e6: (100e6, 1e9)}

# fixed seeds of the noise inputs
SEEDS = {"rf": 101, "lna": 102, "mix": 103, "if": 104}

# the mixer's own noise groups in the chain estimate; source and lna the model makes itself
MIXER_GROUPS = ("gm_stage", "switches", "lo_drive", "bias")
IF_GROUPS = ("if_stage",)

ERROR_LINE = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|"
                        r"no such vector|unknown model type|unable to find definition",
                        re.IGNORECASE)


class BenchError(Exception):
    pass


# runs

def assemble(deck, header, netlist, settings):
    """The deck with $ROOT filled in, the corner's models and cells, and the static pins."""
    text = Path(deck).read_text().replace("$ROOT", str(ROOT))
    lines = text.splitlines()
    control = next((index for index, line in enumerate(lines)
                    if line.strip().lower().startswith(".control")), None)
    if control is None:
        raise BenchError(f"{deck} has no .control section")
    added = [f".include {header}"]
    if netlist is not None:
        added.append(f".include {netlist}")
    added += [f".param {name}={value}" for name, value in settings.items()]
    return "\n".join(lines[:control] + added + lines[control:]) + "\n"


def simulate(folder, deck, header, netlist, settings, extra=None, prepare=None):
    """Run one deck in its own folder with one thread; the raw file's path."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    cells = None
    if netlist is not None:
        cells = folder / "cells.spice"
        shutil.copyfile(netlist, cells)
    for name, text in (extra or {}).items():
        (folder / name).write_text(text)
    if prepare is not None:
        prepare(folder)
    (folder / "run.sp").write_text(assemble(deck, header, cells, settings))

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), ROOT=str(ROOT))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    bad = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or bad:
        raise BenchError(f"{folder.name}: ngspice exit {result.returncode}"
                         + (f", {bad[0].strip()}" if bad else ""))
    raw = folder / f"{Path(deck).stem}.raw"
    if not raw.is_file() or raw.stat().st_size == 0:
        raise BenchError(f"{folder.name}: no raw file {raw.name}")
    return raw


# transistor block benches

def two_tone(time, wave, start, stop, low_hz, high_hz):
    """Tone and IM3 amplitudes of a two-tone record at the given frequencies."""
    spectrum = Spectrum(time, wave, start, stop)
    low_im3 = abs(2 * low_hz - high_hz)
    high_im3 = abs(2 * high_hz - low_hz)
    return tuple(spectrum.amplitude(hertz) for hertz in (low_hz, high_hz, low_im3, high_im3))


def worst_intercept(inputs, outputs):
    """Smaller input intercept amplitude of the two IM3 sides."""
    low_in, high_in = inputs
    low_out, high_out, low_im3, high_im3 = outputs
    sides = (model_fit.intercept_amplitude(math.sqrt(low_in * high_in), low_out, low_im3),
             model_fit.intercept_amplitude(math.sqrt(low_in * high_in), high_out, high_im3))
    return min(sides)


def chain_figures(raw, deck):
    """Conversion gain and IIP3 of a chain record, and the LNA's own at LNAOUT."""
    plot = find_plot(read_raw(raw), "transient")
    tones = read_tones(deck)
    low_emf, high_emf = tone_at(tones, RF_HZ), tone_at(tones, HIGH_HZ)
    time = plot["time"]
    start, stop = last_window(time)
    for hertz, emf in ((RF_HZ, low_emf), (HIGH_HZ, high_emf)):
        measure.check_source(time, plot["v(rf_emf)"], emf, hertz, start, stop)
    output = plot["v(ifp)"] - plot["v(ifn)"]
    figures = {
        "conv_gain_db": measure.conversion_gain_db(low_emf, time, output, IF_HZ, start, stop),
        "iip3_dbm": measure.iip3_dbm(low_emf, high_emf, time, output, RF_HZ, HIGH_HZ, LO_HZ,
                                     start, stop)["worst"],
    }
    if "v(lnaout)" in plot.vectors:
        lnaout = plot["v(lnaout)"] - plot["v(die_vss)"]
        levels = two_tone(time, lnaout, start, stop, RF_HZ, HIGH_HZ)
        figures["lna_gain"] = levels[0] / (low_emf / 2)
        figures["lna_intercept"] = worst_intercept((low_emf / 2, high_emf / 2), levels)
        figures["lnaout_amplitude"] = math.sqrt(levels[0] * levels[1])
        figures["rf_available"] = math.sqrt(low_emf * high_emf) / 2
    return figures


def lna_response(raw):
    plot = find_plot(read_raw(raw), "ac")
    frequency = plot["frequency"].real
    return frequency, np.abs(plot["lna_gain"])


def mixer_figures(raw):
    plot = find_plot(read_raw(raw), "transient")
    time = plot["time"]
    start, stop = last_window(time)
    lnaout = two_tone(time, plot["v(lnaout)"] - plot["v(die_vss)"], start, stop, RF_HZ, HIGH_HZ)
    gates = two_tone(time, plot["v(ifmp)"] - plot["v(ifmn)"], start, stop,
                     RF_HZ - LO_HZ, HIGH_HZ - LO_HZ)
    output = two_tone(time, plot["v(ifp)"] - plot["v(ifn)"], start, stop,
                      RF_HZ - LO_HZ, HIGH_HZ - LO_HZ)
    inputs = lnaout[:2]
    gates_spectrum = Spectrum(time, plot["v(ifmp)"] - plot["v(ifmn)"], start, stop)
    return {
        "drive": math.sqrt(lnaout[0] * lnaout[1]),
        "mix_gain": gates[0] / lnaout[0],
        "sum_ratio": gates_spectrum.amplitude(RF_HZ + LO_HZ) / gates[0],
        "if_gain": output[0] / gates[0],
        "mix_intercept": worst_intercept(inputs, gates),
        "chain_intercept": worst_intercept(inputs, output),
    }


def noise_figures(raw, temperature):
    options = Namespace(tones=read_tones(raw.parent / "run.sp"), periods=1,
                        temperature=temperature,
                        netlist=[raw.parent / "run.sp", raw.parent / "cells.spice"])
    return dict(chain_post.noise(read_raw(raw), options))


# model runs

def model_text(parameters):
    return parameters.model_line(MODEL_NAME) + "\n"


def noise_files(noise, duration):
    """PWL sources of the model's noise inputs and of the RF source's own noise."""
    count = int(round(duration / NOISE_STEP)) + 1
    reference = 4 * measure.BOLTZMANN * measure.REFERENCE_KELVIN * model_fit.SOURCE_OHMS
    inputs = {
        "rf": ("rf_emf", reference, RF_HZ),
        "lna": ("noise_lna", noise.lna, RF_HZ),
        "mix": ("noise_mix", noise.mix, IF_HZ),
        "if": ("noise_if", noise.intermediate, IF_HZ),
    }
    files, checks = {}, {}
    for name, (node, density, band) in inputs.items():
        values = noise_source.samples(density, NOISE_STEP, count, SEEDS[name], band_hz=band)
        path_name = f"noise_{name}.spice"
        files[path_name] = values
        checks[name] = (node, density, band)
    return files, checks, count


def write_noise(folder, files, checks):
    for path_name, values in files.items():
        name = path_name[len("noise_"):-len(".spice")]
        node, _, _ = checks[name]
        noise_source.write_table_source(Path(folder) / path_name, f"noise_{name}", node, "0",
                                        NOISE_STEP, values)


def pwl_errors(files, checks):
    """Density of each PWL, as written, against its request, in dB."""
    errors = {}
    for path_name, values in files.items():
        name = path_name[len("noise_"):-len(".spice")]
        _, density, band = checks[name]
        if density == 0:
            errors[name] = 0.0
            continue
        time = np.arange(len(values)) * NOISE_STEP
        realised = noise_source.density(time, values, *CHECK_BANDS[band])
        errors[name] = 10 * math.log10(realised / density)
    return errors


def model_noise_figure(raw, conv_gain_db):
    """NF of the model from its IF noise, against a 290 K source's noise at the signal."""
    plot = find_plot(read_raw(raw), "transient")
    time = plot["time"]
    kept = time >= NOISE_SETTLE
    output = (plot["v(ifp)"] - plot["v(ifn)"])[kept]
    density = noise_source.density(time[kept], output, *NOISE_BAND)
    emf_gain = 10 ** (conv_gain_db / 20) / 2
    reference = 4 * measure.BOLTZMANN * measure.REFERENCE_KELVIN * model_fit.SOURCE_OHMS
    return 10 * math.log10(density / (reference * emf_gain ** 2))


# bench

def settings_from_environment():
    settings = {"gain_hi": 1, "bias_hi": 0}
    for name in settings:
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value is not None:
            settings[name] = int(round(float(value)))
    return settings


def transistor_benches(folder, header, netlist, temperature, settings):
    """The chain for reference, and the LNA, mixer and noise benches for the fit."""
    benches = ROOT / "benches"
    chain_raw = simulate(folder / "chain", benches / "model_chain.sp", header, netlist, settings)
    lna_raw = simulate(folder / "lna", benches / "model_lna.sp", header, netlist, settings)
    chain = chain_figures(chain_raw, chain_raw.parent / "run.sp")
    mixer_settings = dict(settings, tone=f"{chain['lnaout_amplitude']:.6g}")
    mixer_raw = simulate(folder / "mixer", benches / "model_mixer.sp", header, netlist,
                         mixer_settings)
    noise_raw = simulate(folder / "noise", benches / "noise.sp", header, netlist, settings)
    return chain_raw, lna_raw, mixer_raw, noise_raw


def run(folder, header, netlist, temperature, settings, rerun=True):
    folder = Path(folder)
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing: run make model")
    benches = ROOT / "benches"

    # transistors
    if rerun:
        transistor_benches(folder, header, netlist, temperature, settings)
    chain_raw = folder / "chain" / "model_chain.raw"
    chain = chain_figures(chain_raw, chain_raw.parent / "run.sp")
    frequency, response = lna_response(folder / "lna" / "model_lna.raw")
    mixer = mixer_figures(folder / "mixer" / "model_mixer.raw")
    noise = noise_figures(folder / "noise" / "noise.raw", temperature)

    lo_emf = tone_at(read_tones(benches / "model_twotone.sp", prefix="vlo"), LO_HZ)
    blocks = model_fit.Blocks(
        signal_hz=RF_HZ, lna_drive=chain["rf_available"], mix_drive=mixer["drive"],
        lna_gain=chain["lna_gain"], lna_frequency=list(frequency),
        lna_response=list(response), lna_intercept=chain["lna_intercept"],
        mix_gain=mixer["mix_gain"], sum_ratio=mixer["sum_ratio"], sum_hz=RF_HZ + LO_HZ,
        if_hz=IF_HZ, mix_intercept=mixer["mix_intercept"],
        if_gain=mixer["if_gain"], chain_intercept=mixer["chain_intercept"],
        lo_amplitude=lo_emf / 2, lna_nf_db=noise["lna_nf_db"],
        mix_share=sum(noise[f"chain_noise_{group}"] for group in MIXER_GROUPS),
        if_share=sum(noise[f"chain_noise_{group}"] for group in IF_GROUPS))
    parameters, densities = model_fit.fit(blocks)

    # model
    model = {"model.spice": model_text(parameters)}
    twotone = chain_figures(
        simulate(folder / "model_twotone", benches / "model_twotone.sp", header, None, {},
                 extra=model), benches / "model_twotone.sp")
    duration = 2.1e-6
    files, checks, _ = noise_files(densities, duration)
    errors = pwl_errors(files, checks)
    noise_folder = folder / "model_noise"
    noise_raw = simulate(noise_folder, benches / "model_noise.sp", header, None, {},
                         extra=model, prepare=lambda where: write_noise(where, files, checks))
    nf = model_noise_figure(noise_raw, twotone["conv_gain_db"])

    (folder / "params.json").write_text(json.dumps({
        "settings": settings, "blocks": asdict(blocks), "parameters": asdict(parameters),
        "noise": asdict(densities), "transistors": {"chain": chain, "mixer": mixer,
                                                    "noise": noise}}, indent=1))

    figures = {
        "conv_gain_db": twotone["conv_gain_db"],
        "transistor_conv_gain_db": chain["conv_gain_db"],
        "gain_error_db": abs(twotone["conv_gain_db"] - chain["conv_gain_db"]),
        "iip3_dbm": twotone["iip3_dbm"],
        "transistor_iip3_dbm": chain["iip3_dbm"],
        "iip3_error_db": abs(twotone["iip3_dbm"] - chain["iip3_dbm"]),
        "nf_db": nf,
        "transistor_nf_db": noise["chain_nf_db"],
        "nf_error_db": abs(nf - noise["chain_nf_db"]),
        "lna_gain_db": 20 * math.log10(chain["lna_gain"]),
        "lna_f0_ghz": parameters.lna_f0 / 1e9,
        "lna_q": parameters.lna_q,
        "if_pole_ghz": parameters.if_pole / 1e9,
        "lna_iip3_dbm": measure.dbm_from_peak(chain["lna_intercept"]),
        "lna_nf_db": noise["lna_nf_db"],
        "mixer_gain_db": 20 * math.log10(mixer["mix_gain"]),
        "if_gain_db": 20 * math.log10(mixer["if_gain"]),
        "mixer_intercept_v": mixer["mix_intercept"],
        "mixer_if_intercept_v": mixer["chain_intercept"],
        "noise_share_mixer": blocks.mix_share,
        "noise_share_if": blocks.if_share,
    }
    for name, error in errors.items():
        figures[f"pwl_{name}_error_db"] = error
    worst = max(errors, key=lambda name: abs(errors[name]))
    if abs(errors[worst]) > PWL_TOLERANCE_DB:
        raise BenchError(f"the {worst} noise PWL has {errors[worst]:+.2f} dB against its "
                         f"request, beyond {PWL_TOLERANCE_DB} dB")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rxfe.model_bench",
                                     description="fit the model from the block benches at "
                                                 "the corner under test and compare it")
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"error: {missing.args[0]} is not set; run under signoff", file=sys.stderr)
        return 2
    for path in (header, netlist):
        if not path.is_file():
            print(f"error: {path} is missing", file=sys.stderr)
            return 2
    try:
        figures = run(folder, header, netlist, temperature, settings_from_environment())
    except (BenchError, RawFileError, SpectrumError, measure.MeasureError, DeckError,
            ValueError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    return measure.print_figures("model", figures.items())


if __name__ == "__main__":
    sys.exit(main())
