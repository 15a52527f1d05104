import argparse
import os
import sys
from pathlib import Path

import numpy as np

from rxfe import chain_noise, loop, measure, probes
from rxfe import headroom as saturation
from rxfe import supply as supply_network
from rxfe.deck import DeckError, read_tones, tone_at
from rxfe.raw import RawFileError, find_plot, read_raw
from rxfe.spectrum import GRID_HZ, Spectrum, SpectrumError, last_window

RF_HZ = 2.45e9
LO_HZ = 2.11e9
IF_HZ = 340e6
LOW_TONE_HZ = 2.450e9
HIGH_TONE_HZ = 2.470e9
BAND_HZ = (2.40e9, 2.48e9)
STABILITY_SWEEPS_HZ = ((0.1e9, 10e9), (10e9, 30e9))
DRIVEN = ("chain", "powerup", "twotone", "noise", "mixer_gain", "mixer_terms")
PROBED = ("headroom", "noise")
SUPPLIES = ("lna", "mix", "lo", "if", "bias")
CONDUCTING_A = 50e-6
NOMINAL = {"gain_hi": 1, "bias_hi": 0}


def differential(plot, positive, negative):
    return plot[positive] - plot[negative]


def conversion_gain(plot, options):
    time = plot["time"]
    start, stop = window(plot, options)
    emf = tone_at(options.tones, RF_HZ)
    measure.check_source(time, plot["v(rf_emf)"], emf, RF_HZ, start, stop)
    output = differential(plot, "v(ifp)", "v(ifn)")
    return measure.conversion_gain_db(emf, time, output, IF_HZ, start, stop)


def window(plot, options):
    return last_window(plot["time"], options.periods)


def chain(plots, options):
    plot = find_plot(plots, "transient")
    time = plot["time"]
    start, stop = window(plot, options)
    yield "conv_gain_db", conversion_gain(plot, options)

    gates = differential(plot, "v(xdut.ifmp)", "v(xdut.ifmn)")
    yield "lo_residue_v", Spectrum(time, gates, start, stop).band_peak(1e9)

    common = (plot["v(ifp)"] + plot["v(ifn)"]) / 2
    yield "if_common_v", float(Spectrum(time, common, start, stop).phasor(0).real)

    currents = {side: plot[f"i({side})"] for side in ("follower_p", "follower_n")}
    ratio, _ = measure.class_a_ratio(time, currents, start, stop)
    yield "follower_min_ratio", ratio


def mixer_gain(plots, options):
    """Mixer alone: the budget's gain from LNAOUT to the follower gates."""
    plot = find_plot(plots, "transient")
    time = plot["time"]
    start, stop = window(plot, options)
    emf = tone_at(options.tones, RF_HZ)
    measure.check_source(time, differential(plot, "v(rf_emf)", "v(die_vss)"), emf, RF_HZ,
                         start, stop)
    gates = differential(plot, "v(ifmp)", "v(ifmn)")
    lnaout = Spectrum(time, differential(plot, "v(lnaout)", "v(die_vss)"), start, stop)
    output = Spectrum(time, gates, start, stop).amplitude(IF_HZ)
    yield "conv_gain_db", measure.db20(output / lnaout.amplitude(RF_HZ))
    yield "available_gain_db", measure.conversion_gain_db(emf, time, gates, IF_HZ, start, stop)
    lo = Spectrum(time, differential(plot, "v(lop)", "v(lon)"), start, stop)
    yield "lo_swing_v", lo.amplitude(LO_HZ)


def ramp_from_zero(plot, ramp_end):
    """Raise unless the record starts with the supplies at 0 V and ends the ramp at full supply."""
    time = plot["time"]
    supply = plot["v(vdd_bias)"]
    full = supply[-1]
    if full <= 0 or abs(supply[0]) > 0.01 * full:
        raise measure.MeasureError(
            f"the supply starts at {supply[0]:g} V, not 0 V: the bench does not ramp")
    if np.interp(ramp_end, time, supply) < 0.99 * full:
        raise measure.MeasureError(f"the supply has not reached {full:g} V at {ramp_end:g} s")


def powerup(plots, options):
    plot = find_plot(plots, "transient")
    ramp_from_zero(plot, options.ramp_end)
    time = plot["time"]
    start, stop = options.window
    if time[-1] < stop - 1e-12:
        raise measure.MeasureError(f"the record ends at {time[-1]:g} s, before {stop:g} s")
    emf = tone_at(options.tones, RF_HZ)
    measure.check_source(time, plot["v(rf_emf)"], emf, RF_HZ, start, stop)
    output = differential(plot, "v(ifp)", "v(ifn)")
    yield "conv_gain_db", measure.conversion_gain_db(emf, time, output, IF_HZ, start, stop)


def static_setting(plot):
    """GAIN_HI and BIAS_HI of a record, read from the board side of the two pins."""
    setting = {}
    for name in NOMINAL:
        volts = float(np.median(plot[f"v({name})"]))
        if abs(volts) < 0.1:
            setting[name] = 0
        elif volts > 1.5:
            setting[name] = 1
        else:
            raise measure.MeasureError(f"{name.upper()} sits at {volts:.3g} V, neither tied "
                                       f"low nor high")
    return setting


def two_tone_figures(plot, options):
    low_emf = tone_at(options.tones, LOW_TONE_HZ)
    high_emf = tone_at(options.tones, HIGH_TONE_HZ)
    time = plot["time"]
    start, stop = window(plot, options)
    for hertz, emf in ((LOW_TONE_HZ, low_emf), (HIGH_TONE_HZ, high_emf)):
        measure.check_source(time, plot["v(rf_emf)"], emf, hertz, start, stop)
    output = differential(plot, "v(ifp)", "v(ifn)")
    sides = measure.iip3_dbm(low_emf, high_emf, time, output, LOW_TONE_HZ, HIGH_TONE_HZ,
                             LO_HZ, start, stop)
    figures = {"iip3_dbm": sides["worst"], "iip3_low_side_dbm": sides["low"],
               "iip3_high_side_dbm": sides["high"]}

    # the stages ahead of the switches, to show which one limits
    for stage, vector in (("lnaout", "v(lnaout)"), ("gm_current", "i(gm_drain)")):
        stage_sides = measure.iip3_dbm(low_emf, high_emf, time, plot[vector], LOW_TONE_HZ,
                                       HIGH_TONE_HZ, 0.0, start, stop)
        figures[f"iip3_{stage}_dbm"] = stage_sides["worst"]

    # the lower tone's conversion gain, 2.450 GHz to 340 MHz, under both tones
    figures["tone_gain_db"] = measure.conversion_gain_db(low_emf, time, output, IF_HZ,
                                                         start, stop)
    return figures


def twotone(plots, options):
    records = [plot for plot in plots if plot.name.lower().startswith("transient")]
    if not records:
        raise RawFileError("no transient plot in the raw file")
    setting = static_setting(records[0])
    nominal = setting == NOMINAL
    if len(records) != (1 if nominal else 2):
        raise measure.MeasureError(
            f"{len(records)} two-tone records for GAIN_HI = {setting['gain_hi']}, BIAS_HI = "
            f"{setting['bias_hi']}: expected the setting under test"
            + ("" if nominal else " and then the nominal setting"))
    figures = two_tone_figures(records[0], options)
    yield from figures.items()
    if nominal:
        return

    if static_setting(records[1]) != NOMINAL:
        raise measure.MeasureError("the second two-tone record is not the nominal setting")
    reference = two_tone_figures(records[1], options)
    yield "iip3_nominal_dbm", reference["iip3_dbm"]
    yield "iip3_rise_db", figures["iip3_dbm"] - reference["iip3_dbm"]


def ac_frequency(plot):
    """The frequency scale of an AC or noise plot, refused unless positive and rising."""
    frequency = np.asarray(plot["frequency"])
    if np.iscomplexobj(frequency):
        frequency = frequency.real
    if frequency.size == 0 or not np.all(np.isfinite(frequency)):
        raise measure.MeasureError(f"plot '{plot.name}' has no valid frequency scale")
    if frequency[0] <= 0:
        raise measure.MeasureError(
            f"plot '{plot.name}' starts at {frequency[0]:g} Hz: frequencies must be positive")
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError(f"the frequency of plot '{plot.name}' does not rise")
    return frequency


def sparam(plots, options):
    worst = None
    for index, label in enumerate(("full_gain", "low_gain")):
        plot = find_plot(plots, "ac", index)
        frequency = ac_frequency(plot)
        band = (frequency >= BAND_HZ[0] - 1) & (frequency <= BAND_HZ[1] + 1)
        if band.sum() < 3:
            raise measure.MeasureError("the AC sweep has too few points in 2.40 to 2.48 GHz")
        s11 = measure.reflection(plot["v(rfin)"], plot["v(rf_emf)"])[band]
        value = 20 * np.log10(np.abs(s11).max())
        yield f"s11_{label}_db", value
        worst = value if worst is None else max(worst, value)
    yield "s11_max_db", worst


def stability_mu(plots, setting):
    """Frequency and mu of one gain setting in its two sweeps, joined at 10 GHz.

    The plots of a setting are, in order, port 1 driven below and above 10 GHz,
    then port 2 driven below and above it.
    """
    frequencies, values = [], []
    for band, (low, high) in enumerate(STABILITY_SWEEPS_HZ):
        forward = find_plot(plots, "ac", 4 * setting + band)
        reverse = find_plot(plots, "ac", 4 * setting + 2 + band)
        frequency = ac_frequency(forward)
        if not np.array_equal(frequency, ac_frequency(reverse)):
            raise measure.MeasureError("the two port runs have different sweeps")
        if (abs(frequency[0] / low - 1) > 1e-6 or abs(frequency[-1] / high - 1) > 1e-6
                or frequency.size < 100):
            raise measure.MeasureError(
                f"a stability sweep runs from {frequency[0] / 1e9:g} to "
                f"{frequency[-1] / 1e9:g} GHz in {frequency.size} points, not from "
                f"{low / 1e9:g} to {high / 1e9:g} GHz")
        matrix = measure.two_port(
            (forward["v(rfin)"], forward["v(port2)"], forward["v(rf_emf)"]),
            (reverse["v(rfin)"], reverse["v(port2)"], reverse["v(port2_emf)"]))
        frequencies.append(frequency)
        values.append(measure.mu_factor(*matrix))
    return np.concatenate(frequencies), np.concatenate(values)


def stability(plots, options):
    ranges = (("", STABILITY_SWEEPS_HZ[0][1]), ("_to_30ghz", STABILITY_SWEEPS_HZ[1][1]))
    worst = {}
    for setting, label in enumerate(("full_gain", "low_gain")):
        frequency, mu = stability_mu(plots, setting)
        for suffix, top in ranges:
            inside = np.nonzero(frequency <= top * (1 + 1e-9))[0]
            index = inside[np.argmin(mu[inside])]
            value, hertz = float(mu[index]), float(frequency[index])
            yield f"mu_{label}{suffix}", value
            yield f"mu_{label}{suffix}_at_ghz", hertz / 1e9
            if suffix not in worst or value < worst[suffix][0]:
                worst[suffix] = (value, hertz, label)

    value, hertz, label = worst["_to_30ghz"]
    print(f"stability: mu_min, mu_full_gain and mu_low_gain are taken from 0.1 to 10 GHz; "
          f"from 0.1 to 30 GHz the smallest is {value:.4f} at {hertz / 1e9:.3f} GHz ({label})")
    yield "mu_min", worst[""][0]


def spot_index(plot, hertz):
    frequency = ac_frequency(plot)
    match = np.nonzero(np.abs(frequency - hertz) < 1e3)[0]
    if match.size != 1:
        raise measure.MeasureError(f"no point at {hertz / 1e9:g} GHz in '{plot.name}'")
    return int(match[0])


def spot_density(plot, name, hertz):
    return float(plot[name][spot_index(plot, hertz)])


def noise(plots, options):
    spectra = [plot for plot in plots if plot.name.lower().startswith("noise spectral")]
    if len(spectra) != 5:
        raise measure.MeasureError(f"expected 5 noise runs, found {len(spectra)}")
    lna, *common, intermediate = spectra
    yield "lna_nf_db", measure.noise_figure_db(
        spot_density(lna, "inoise_spectrum", RF_HZ), options.temperature)

    impedances = [find_plot(plots, "ac", index) for index in range(3)]
    bands = []
    for harmonic, plot, impedance in zip(chain_noise.HARMONICS, common, impedances):
        for hertz in (harmonic * LO_HZ - IF_HZ, harmonic * LO_HZ + IF_HZ):
            index = spot_index(plot, hertz)
            magnitude = abs(impedance["v(com_impedance)"][spot_index(impedance, hertz)])
            bands.append(chain_noise.Band(harmonic, hertz,
                                          chain_noise.device_totals(plot.vectors, index=index),
                                          magnitude))
    signal_gain = (spot_density(common[0], "onoise_spectrum", RF_HZ)
                   / spot_density(common[0], "inoise_spectrum", RF_HZ))
    if_devices = chain_noise.device_totals(intermediate.vectors,
                                           index=spot_index(intermediate, IF_HZ))

    transient = find_plot(plots, "transient")
    gain = conversion_gain(transient, options)
    time = transient["time"]
    start, stop = window(transient, options)
    steering = chain_noise.steering_coefficients(
        time, transient["i(switch_id_p)"], transient["i(switch_id_n)"], LO_HZ, start, stop)
    balanced = find_plot(plots, "operating point")
    scales = chain_noise.conductance_scales(
        time, transient["switch_gm_p"], transient["switch_gm_n"],
        float(balanced["switch_gm_p"][0]), float(balanced["switch_gm_n"][0]), start, stop)

    if options.netlist is None:
        raise measure.MeasureError("the noise estimate needs the netlist to group the mixer")
    try:
        mixer = probes.mixer_groups(probes.read(options.netlist)[0])
    except (OSError, probes.ProbeError) as error:
        raise measure.MeasureError(f"netlist: {error}") from error
    result = chain_noise.estimate(bands, RF_HZ, signal_gain, if_devices, 10 ** (gain / 20) / 2,
                                  steering, scales, options.temperature, mixer)
    print("noise: chain_nf_db is an estimate from .noise at balance and the switching of a "
          "transient, since ngspice has no periodic noise analysis; largest devices, as shares "
          "of the source noise:", file=sys.stderr)
    for name, share in sorted(result.devices.items(), key=lambda item: -item[1])[:10]:
        print(f"  {chain_noise.element_path(name)}  {share:.3f}", file=sys.stderr)

    yield "chain_nf_db", result.nf_db
    for group, share in result.contributions.items():
        yield f"chain_noise_{group}", share
    for harmonic, value in steering.items():
        yield f"steering_c{harmonic}", value
    yield "switch_noise_scale", scales[0]
    yield "drive_noise_scale", scales[1]
    yield "noise_conv_gain_db", gain


def loleak(plots, options):
    plot = find_plot(plots, "transient")
    time = plot["time"]
    start, stop = last_window(time, options.periods)
    across = differential(plot, "v(rfin)", "v(rf_emf)")
    volts = Spectrum(time, across, start, stop).amplitude(LO_HZ)
    yield "lo_at_rf_dbm", measure.dbm_from_peak(volts)


def power(plots, options):
    plot = find_plot(plots, "transient")
    time = plot["time"]
    start, stop = last_window(time, options.periods)
    pairs = [(plot[f"v(vdd_{name})"], plot[f"i(vdd_{name})"]) for name in SUPPLIES]
    yield "supply_mw", 1e3 * measure.average_power(time, pairs, start, stop)
    for name, pair in zip(SUPPLIES, pairs):
        yield f"supply_{name}_mw", 1e3 * measure.average_power(time, [pair], start, stop)


def startup(plots, options):
    operating = find_plot(plots, "operating point")
    plot = find_plot(plots, "transient")
    ramp_from_zero(plot, options.ramp_end)
    finals = {name: float(operating[f"i(vdd_{name})"][0]) for name in SUPPLIES}

    # a failed operating point falls back to the zero-current state
    for name, final in finals.items():
        if abs(final) < CONDUCTING_A:
            raise measure.MeasureError(
                f"the operating point draws {abs(final):g} A from vdd_{name}: "
                f"the bias core is not conducting there, so it gives no final value")
    waves = {name: plot[f"i(vdd_{name})"] for name in SUPPLIES}
    settle, late = measure.settle_time(plot["time"], waves, finals, options.ramp_end)
    if late:
        print(f"startup: {', '.join(late)} not within 1% of the conducting point at the end "
              f"of the record; settle_us is the record's length after the ramp, a lower bound",
              file=sys.stderr)
    yield "settle_us", settle * 1e6
    yield "settled", int(not late)


def headroom(plots, options):
    operating = saturation.margins(find_plot(plots, "operating point"))
    plot = find_plot(plots, "transient")
    start, _ = last_window(plot["time"], options.periods)
    driven = saturation.margins(plot, start)
    if set(operating) != set(driven):
        raise measure.MeasureError("the operating point and the transient list other devices")
    labels = expected_saturated(options)
    if labels is not None and set(operating) != set(labels):
        missing = sorted(set(labels) - set(operating))[:3]
        raise measure.MeasureError(f"the run holds {len(operating)} of the {len(labels)} "
                                   f"saturated fingers of the netlist (missing {missing})")

    worst = None
    for label, table in (("op", operating), ("tran", driven)):
        device, value = saturation.smallest(table)
        if labels is not None:
            device = f"{labels[device]} ({device})"
        print(f"headroom: smallest at {label} is {device}, {value * 1e3:.1f} mV")
        yield f"headroom_{label}_mv", value * 1e3
        worst = value if worst is None else min(worst, value)
    yield "headroom_mv", worst * 1e3


def supply(plots, options):
    spots = {"if": IF_HZ, "lo": LO_HZ, "rf": RF_HZ}
    worst_peak = None
    for index, name in enumerate(SUPPLIES):
        plot = find_plot(plots, "ac", index)
        peak, peak_hz, at = supply_network.impedance_figures(
            ac_frequency(plot), plot[f"v(die_vdd_{name})"], spots.values())
        yield f"z_{name}_peak_ohm", peak
        yield f"z_{name}_peak_ghz", peak_hz / 1e9
        for label, hertz in spots.items():
            yield f"z_{name}_at_{label}_ohm", at[hertz]
        worst_peak = peak if worst_peak is None else max(worst_peak, peak)
    yield "z_peak_ohm", worst_peak


def mixer_terms(plots, options):
    """The mixer's gain from LNAOUT to the follower gates as the budget's product of terms.

    The Gm device's RF current over LNAOUT's RF voltage, the share of it that
    enters the switch pair, the pair's differential IF current over that RF
    current, the load's IF voltage over the differential IF current, and the
    residue filter's ratio at the follower gates multiply to the gain exactly.
    """
    operating = find_plot(plots, "operating point")
    drop = float(operating["load_drop"][0])
    current = float(operating["load_current"][0])
    if current <= 0 or drop <= 0:
        raise measure.MeasureError(f"the load carries {current:g} A over {drop:g} V")
    plot = find_plot(plots, "transient")
    time = plot["time"]
    start, stop = window(plot, options)

    def phasor(signal, hertz):
        return Spectrum(time, signal, start, stop).phasor(hertz)

    emf = tone_at(options.tones, RF_HZ)
    measure.check_source(time, plot["v(rf_emf)"], emf, RF_HZ, start, stop)
    lnaout = abs(phasor(plot["v(lnaout)"], RF_HZ))
    gm_current = abs(phasor(plot["i(gm_drain)"], RF_HZ))
    pair_rf = abs(phasor(plot["i(switch_p)"] + plot["i(switch_n)"], RF_HZ))
    pair_if = abs(phasor(plot["i(switch_p)"] - plot["i(switch_n)"], IF_HZ))
    loads = abs(phasor(differential(plot, "v(xdut.xmix.outp)", "v(xdut.xmix.outn)"), IF_HZ))
    gates = abs(phasor(differential(plot, "v(xdut.ifmp)", "v(xdut.ifmn)"), IF_HZ))
    for name, value in (("LNAOUT", lnaout), ("Gm current", gm_current), ("pair current", pair_rf),
                        ("IF current", pair_if), ("load voltage", loads)):
        if not value > 0:
            raise measure.MeasureError(f"no {name} at its frequency")
    yield "gm_ms", 1e3 * gm_current / lnaout
    yield "switch_share", pair_rf / gm_current
    yield "switching", pair_if / pair_rf
    yield "load_dc_ohm", drop / current
    yield "load_if_ohm", loads / pair_if
    yield "gate_ratio", gates / loads
    yield "mixer_gain_db", measure.db20(gates / lnaout)


# amplitude of the loop bench's current injection, as its deck sets it
LOOP_INJECTION_A = 1.0


def cm_loop(plots, options):
    """Phase margin of the IF common-mode loop in each BIAS_HI setting, the worse as pm_deg."""
    worst = None
    for setting, label in enumerate(("nominal", "bias_hi")):
        voltage = find_plot(plots, "ac", 2 * setting)
        current = find_plot(plots, "ac", 2 * setting + 1)
        frequency = voltage["frequency"].real
        if not np.array_equal(frequency, current["frequency"].real):
            raise measure.MeasureError("the two injections have different sweeps")
        drive, gate = voltage["v(bleed_drive)"], voltage["v(bleed_gate)"]
        if not np.allclose(gate - drive, 1.0, rtol=0, atol=1e-6):
            raise measure.MeasureError("the first run of a setting is not the 1 V injection")
        if not np.allclose(current["v(bleed_gate)"] - current["v(bleed_drive)"], 0.0,
                           rtol=0, atol=1e-9):
            raise measure.MeasureError("the second run of a setting still injects a voltage")
        into_load = -current["i(vloop)"]
        gain = loop.middlebrook(-drive / gate, (LOOP_INJECTION_A - into_load) / into_load)
        margin, unity, start = loop.phase_margin(frequency, gain)
        if unity is None:
            print(f"cm_loop: {label}: the loop gain stays below unity ({20 * np.log10(start):.1f} dB "
                  f"at {frequency[0]:g} Hz), so the bleed is off and the loop open",
                  file=sys.stderr)
        yield f"pm_{label}_deg", margin
        if unity is not None:
            yield f"unity_{label}_mhz", unity / 1e6
        yield f"loop_gain_{label}_db", 20 * np.log10(start)
        worst = margin if worst is None else min(worst, margin)
    yield "pm_deg", worst


def expected_saturated(options):
    """The netlist's saturated fingers with their devices, or None with no netlist given."""
    if options.netlist is None:
        return None
    try:
        cells, _ = probes.read(options.netlist)
        return probes.saturated(cells)
    except (OSError, probes.ProbeError) as error:
        raise measure.MeasureError(f"netlist: {error}") from error


BENCHES = {
    "chain": chain, "powerup": powerup, "twotone": twotone, "sparam": sparam, "lna_s11": sparam,
    "s11_curve": sparam, "stability": stability, "noise": noise, "loleak": loleak, "power": power,
    "startup": startup, "headroom": headroom, "supply": supply, "mixer_gain": mixer_gain,
    "cm_loop": cm_loop, "mixer_terms": mixer_terms,
}


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rxfe.post",
                                     description="figures from a bench's raw file")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--raw", help="raw file (default: BENCH.raw in $SIGNOFF_DIR)")
    parser.add_argument("--deck", help="deck whose RF source line sets the emf "
                                       "(default: run.sp beside the raw file)")
    parser.add_argument("--periods", type=int, default=1,
                        help="whole 100 ns grid periods at the end of the record")
    parser.add_argument("--window", type=float, nargs=2, default=(3.0e-6, 3.1e-6))
    parser.add_argument("--ramp-end", type=float, default=1e-6)
    parser.add_argument("--netlist", nargs="+",
                        help="netlists that name the probed devices "
                             "(default: run.sp and cells.spice beside the raw file)")
    parser.add_argument("--temperature", type=float,
                        help="simulation temperature in C (default: $SIGNOFF_TEMP)")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    if options.raw:
        path = Path(options.raw)
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("error: no --raw and no SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = Path(folder) / f"{options.bench}.raw"
    if options.temperature is None and options.bench == "noise":
        if "SIGNOFF_TEMP" not in os.environ:
            print("error: the noise figure needs --temperature or SIGNOFF_TEMP", file=sys.stderr)
            return 2
        options.temperature = float(os.environ["SIGNOFF_TEMP"])
    if (options.window[1] - options.window[0]) * GRID_HZ < 0.999:
        print("error: the window must hold at least one 100 ns period", file=sys.stderr)
        return 2

    if options.netlist is None and options.bench in PROBED:
        options.netlist = [path.parent / "run.sp", path.parent / "cells.spice"]

    try:
        if options.bench in DRIVEN:
            options.tones = read_tones(options.deck or path.parent / "run.sp")
        plots = read_raw(path)
        figures = list(BENCHES[options.bench](plots, options))
    except (RawFileError, SpectrumError, measure.MeasureError, DeckError) as error:
        print(f"error: {options.bench}: {error}", file=sys.stderr)
        return 1
    return measure.print_figures(options.bench, figures)


if __name__ == "__main__":
    sys.exit(main())
