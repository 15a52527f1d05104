import argparse
import os
import sys
from pathlib import Path

import numpy as np

from rxfe import headroom as saturation
from rxfe import measure
from rxfe.raw import RawFileError, find_plot, read_raw
from rxfe.spectrum import GRID_HZ, Spectrum, SpectrumError, last_window

RF_HZ = 2.45e9
LO_HZ = 2.11e9
IF_HZ = 340e6
IMAGE_HZ = 1.77e9
LOW_TONE_HZ = 2.450e9
HIGH_TONE_HZ = 2.470e9
BAND_HZ = (2.40e9, 2.48e9)
SUPPLIES = ("lna", "mix", "lo", "if", "bias")
CONDUCTING_A = 50e-6


def differential(plot, positive, negative):
    return plot[positive] - plot[negative]


def chain(plots, options):
    plot = find_plot(plots, "transient")
    time = plot["time"]
    start, stop = last_window(time, options.periods)
    output = differential(plot, "v(ifp)", "v(ifn)")
    gain = measure.conversion_gain_db(time, plot["v(rf_emf)"], output, RF_HZ, IF_HZ, start, stop)
    yield "conv_gain_db", gain

    gates = differential(plot, "v(xdut.ifmp)", "v(xdut.ifmn)")
    yield "lo_residue_v", Spectrum(time, gates, start, stop).band_peak(1e9)

    ratios = []
    for side in ("follower_p", "follower_n"):
        current = plot[f"i({side})"]
        inside = (time >= start) & (time <= stop)
        mean = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        if mean <= 0:
            raise measure.MeasureError(f"{side} carries no current")
        ratios.append(current[inside].min() / mean)
    yield "follower_min_ratio", min(ratios)

    low = find_plot(plots, "transient", 1)
    time = low["time"]
    start, stop = last_window(time, options.periods)
    output = differential(low, "v(ifp)", "v(ifn)")
    yield "conv_gain_low_gain_db", measure.conversion_gain_db(
        time, low["v(rf_emf)"], output, RF_HZ, IF_HZ, start, stop)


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
    output = differential(plot, "v(ifp)", "v(ifn)")
    yield "conv_gain_db", measure.conversion_gain_db(
        time, plot["v(rf_emf)"], output, RF_HZ, IF_HZ, start, stop)


def stage_iip3_dbm(time, emf, wave, start, stop, resistance=50.0):
    """Worse-side IIP3 in available dBm of a wave that carries the two tones at RF.

    Kept apart from the chain's measurement so that the stage figures do not move
    with it: one FFT of the window resampled on a uniform grid, with each IM3
    product taken against its nearer tone.
    """
    time = np.asarray(time, dtype=float)
    count = 2 * int(round((stop - start) * 100e9))
    grid = start + np.arange(count) * (stop - start) / count

    def amplitudes(signal, frequencies):
        values = np.fft.rfft(np.interp(grid, time, np.asarray(signal, dtype=float))) / count
        return [2 * abs(values[int(round(f * (stop - start)))]) for f in frequencies]

    low_in, high_in = (a / 2 for a in amplitudes(emf, (LOW_TONE_HZ, HIGH_TONE_HZ)))
    im3_low_hz = 2 * LOW_TONE_HZ - HIGH_TONE_HZ
    im3_high_hz = 2 * HIGH_TONE_HZ - LOW_TONE_HZ
    low, high, im3_low, im3_high = amplitudes(
        wave, (LOW_TONE_HZ, HIGH_TONE_HZ, im3_low_hz, im3_high_hz))
    if min(low_in, high_in, im3_low, im3_high) <= 0:
        raise measure.MeasureError("a tone or an IM3 product is missing")
    sides = [tone / im3 * low_in * high_in for tone, im3 in ((low, im3_low), (high, im3_high))]
    return 10 * np.log10(min(sides) / (2 * resistance) * 1e3)


def twotone(plots, options):
    for index, label in enumerate(("", "_bias_hi")):
        plot = find_plot(plots, "transient", index)
        time = plot["time"]
        start, stop = last_window(time, options.periods)
        output = differential(plot, "v(ifp)", "v(ifn)")
        sides = measure.iip3_dbm(time, plot["v(rf_emf)"], output, LOW_TONE_HZ, HIGH_TONE_HZ,
                                 LO_HZ, start, stop)
        yield f"iip3{label}_dbm", sides["worst"]
        yield f"iip3{label}_low_side_dbm", sides["low"]
        yield f"iip3{label}_high_side_dbm", sides["high"]

        # the stages ahead of the switches, to show which one limits
        for stage, vector in (("lnaout", "v(lnaout)"), ("gm_current", "i(gm_drain)")):
            yield f"iip3{label}_{stage}_dbm", stage_iip3_dbm(
                time, plot["v(rf_emf)"], plot[vector], start, stop)


def sparam(plots, options):
    worst = None
    for index, label in enumerate(("full_gain", "low_gain")):
        plot = find_plot(plots, "ac", index)
        frequency = plot["frequency"]
        band = (frequency >= BAND_HZ[0] - 1) & (frequency <= BAND_HZ[1] + 1)
        if band.sum() < 3:
            raise measure.MeasureError("the AC sweep has too few points in 2.40 to 2.48 GHz")
        s11 = measure.reflection(plot["v(rfin)"], plot["v(rf_emf)"])[band]
        value = 20 * np.log10(np.abs(s11).max())
        yield f"s11_{label}_db", value
        worst = value if worst is None else max(worst, value)
    yield "s11_max_db", worst


def stability(plots, options):
    worst = None
    for setting, label in enumerate(("full_gain", "low_gain")):
        forward = find_plot(plots, "ac", 2 * setting)
        reverse = find_plot(plots, "ac", 2 * setting + 1)
        frequency = forward["frequency"]
        if not np.array_equal(frequency, reverse["frequency"]):
            raise measure.MeasureError("the two port runs have different sweeps")
        matrix = measure.two_port(
            (forward["v(rfin)"], forward["v(port2)"], forward["v(rf_emf)"]),
            (reverse["v(rfin)"], reverse["v(port2)"], reverse["v(port2_emf)"]))
        mu = measure.mu_factor(*matrix)
        value = float(mu.min())
        yield f"mu_{label}", value
        yield f"mu_{label}_at_ghz", float(frequency[mu.argmin()] / 1e9)
        worst = value if worst is None else min(worst, value)
    yield "mu_min", worst


def spot_density(plot, name, hertz):
    frequency = plot["frequency"]
    match = np.nonzero(np.abs(frequency - hertz) < 1e3)[0]
    if match.size != 1:
        raise measure.MeasureError(f"no noise point at {hertz / 1e9:g} GHz in '{plot.name}'")
    return float(plot[name][match[0]])


def noise(plots, options):
    spectra = [plot for plot in plots if plot.name.lower().startswith("noise spectral")]
    if len(spectra) != 3:
        raise measure.MeasureError(f"expected 3 noise runs, found {len(spectra)}")
    lna, ahead, intermediate = spectra
    yield "lna_nf_db", measure.noise_figure_db(
        spot_density(lna, "inoise_spectrum", RF_HZ), options.temperature)

    signal_input = spot_density(ahead, "inoise_spectrum", RF_HZ)
    signal_gain = spot_density(ahead, "onoise_spectrum", RF_HZ) / signal_input
    image_output = spot_density(ahead, "onoise_spectrum", IMAGE_HZ)
    if_output = spot_density(intermediate, "onoise_spectrum", IF_HZ)

    plot = find_plot(plots, "transient")
    time = plot["time"]
    start, stop = last_window(time, options.periods)
    gain = measure.conversion_gain_db(time, plot["v(rf_emf)"], differential(plot, "v(ifp)", "v(ifn)"),
                                      RF_HZ, IF_HZ, start, stop)
    yield "chain_nf_db", measure.chain_noise_figure_db(
        signal_input, image_output, signal_gain, if_output, gain, options.temperature)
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

    worst = None
    for label, table in (("op", operating), ("tran", driven)):
        device, value = saturation.smallest(table)
        print(f"headroom: smallest at {label} is {device}, {value * 1e3:.1f} mV")
        yield f"headroom_{label}_mv", value * 1e3
        worst = value if worst is None else min(worst, value)
    yield "headroom_mv", worst * 1e3


BENCHES = {
    "chain": chain, "powerup": powerup, "twotone": twotone, "sparam": sparam,
    "stability": stability, "noise": noise, "loleak": loleak, "power": power,
    "startup": startup, "headroom": headroom,
}


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rxfe.post",
                                     description="figures from a bench's raw file")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--raw", help="raw file (default: BENCH.raw in $SIGNOFF_DIR)")
    parser.add_argument("--periods", type=int, default=1,
                        help="whole 100 ns grid periods at the end of the record")
    parser.add_argument("--window", type=float, nargs=2, default=(3.0e-6, 3.1e-6))
    parser.add_argument("--ramp-end", type=float, default=1e-6)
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

    try:
        plots = read_raw(path)
        figures = list(BENCHES[options.bench](plots, options))
    except (RawFileError, SpectrumError, measure.MeasureError) as error:
        print(f"error: {options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not np.isfinite(value):
            print(f"error: {options.bench}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
