import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from rxfe import measure
from rxfe.deck import DeckError, read_tones, tone_at
from rxfe.raw import RawFileError, find_plot, read_raw
from rxfe.spectrum import Spectrum, SpectrumError, last_window

LO_HZ = 2.11e9
LOW_TONE_HZ = 2.450e9
HIGH_TONE_HZ = 2.470e9
RAW_NAME = "power_sweep.raw"

# the lowest points of a sweep must agree this closely to give the small-signal gain
SMALL_SIGNAL_POINTS = 3
SMALL_SIGNAL_SPREAD_DB = 0.1

# a segment lies in the intercept region when both slopes are within this of 1 and 3
SLOPE_TOLERANCE = 0.15

# the single-tone run must not carry the second tone
SECOND_TONE_LEAK = 1e-3

# powers of the sweep's rounds
START_DBM = -60.0
COARSE_DB = 2.5
FINE_DB = 1.0
FINE_SPAN_DB = 2.0
BEYOND_DB = 10.0
LIMIT_DBM = 10.0

COLUMNS = ("input_dbm", "conv_gain_db", "output_dbm", "lna_gain_db", "lna_output_dbm",
           "fundamental_low_dbm", "fundamental_high_dbm", "im3_low_dbm", "im3_high_dbm",
           "im3_low_dbc", "im3_high_dbc", "im3_dbc", "iip3_point_dbm")


def translated(hertz):
    return abs(hertz - LO_HZ)


def referred_dbm(volts_peak):
    """A peak voltage as dBm into 50 ohm, so that output less input is the gain in dB."""
    return measure.dbm_from_peak(volts_peak)


# figures of one run

def single_tone(plot, emf):
    time = plot["time"]
    start, stop = last_window(time)
    measure.check_source(time, plot["v(rf_emf)"], emf, LOW_TONE_HZ, start, stop)
    source = Spectrum(time, plot["v(rf_emf)"], start, stop)
    if source.amplitude(HIGH_TONE_HZ) > SECOND_TONE_LEAK * emf:
        raise measure.MeasureError("the single-tone run carries the second tone")

    output = plot["v(ifp)"] - plot["v(ifn)"]
    gain = measure.conversion_gain_db(emf, time, output, translated(LOW_TONE_HZ), start, stop)
    lnaout = Spectrum(time, plot["v(lnaout)"], start, stop).amplitude(LOW_TONE_HZ)
    lna_gain = measure.db20(lnaout / (emf / 2))
    input_dbm = measure.available_dbm(emf)
    yield "input_dbm", input_dbm
    yield "conv_gain_db", gain
    yield "output_dbm", input_dbm + gain
    yield "lna_gain_db", lna_gain
    yield "lna_output_dbm", input_dbm + lna_gain


def two_tone(plot, low_emf, high_emf):
    time = plot["time"]
    start, stop = last_window(time)
    for hertz, emf in ((LOW_TONE_HZ, low_emf), (HIGH_TONE_HZ, high_emf)):
        measure.check_source(time, plot["v(rf_emf)"], emf, hertz, start, stop)

    output = Spectrum(time, plot["v(ifp)"] - plot["v(ifn)"], start, stop)
    levels = {}
    for side, tone_hz, im3_hz in (("low", LOW_TONE_HZ, 2 * LOW_TONE_HZ - HIGH_TONE_HZ),
                                  ("high", HIGH_TONE_HZ, 2 * HIGH_TONE_HZ - LOW_TONE_HZ)):
        levels[side] = (output.amplitude(translated(tone_hz)),
                        output.amplitude(translated(im3_hz)))
    for side, (tone, _) in levels.items():
        yield f"fundamental_{side}_dbm", referred_dbm(tone)
    for side, (_, im3) in levels.items():
        yield f"im3_{side}_dbm", referred_dbm(im3)
    relative = {side: measure.db20(im3 / tone) for side, (tone, im3) in levels.items()}
    for side, value in relative.items():
        yield f"im3_{side}_dbc", value
    yield "im3_dbc", max(relative.values())

    intercepts = measure.intercept_sides(low_emf / 2, high_emf / 2, levels["low"][0],
                                         levels["high"][0], levels["low"][1],
                                         levels["high"][1])
    yield "iip3_point_dbm", intercepts["worst"]


def figures(plots, tones):
    low_emf = tone_at(tones, LOW_TONE_HZ)
    high_emf = tone_at(tones, HIGH_TONE_HZ)
    if abs(measure.db20(high_emf / low_emf)) > 0.01:
        raise measure.MeasureError("the deck's two tones differ in amplitude")
    transients = [plot for plot in plots if plot.name.lower().startswith("transient")]
    if len(transients) != 2:
        raise measure.MeasureError(f"expected a single-tone and a two-tone run, "
                                   f"found {len(transients)} transients")
    yield from single_tone(find_plot(plots, "transient", 0), low_emf)
    yield from two_tone(find_plot(plots, "transient", 1), low_emf, high_emf)


# a sweep's table of points

def table(input_dbm, *columns, least=2):
    """The columns as float arrays, checked for a sweep that a figure can be read from."""
    powers = np.asarray(input_dbm, dtype=float)
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if powers.ndim != 1 or any(array.shape != powers.shape for array in arrays):
        raise measure.MeasureError("the sweep's columns are not one-dimensional and of one length")
    if powers.size < least:
        raise measure.MeasureError(f"the sweep has {powers.size} points, fewer than {least}")
    if not all(np.all(np.isfinite(array)) for array in (powers, *arrays)):
        raise measure.MeasureError("the sweep holds a value that is not finite")
    if np.any(np.diff(powers) <= 0):
        raise measure.MeasureError("the input powers are not strictly rising")
    return powers, arrays


def small_signal_gain(input_dbm, output_dbm, points=SMALL_SIGNAL_POINTS,
                      spread_db=SMALL_SIGNAL_SPREAD_DB):
    """Mean gain of the lowest-power points, which must agree within spread_db."""
    powers, (output,) = table(input_dbm, output_dbm, least=points)
    gains = (output - powers)[:points]
    if np.ptp(gains) > spread_db:
        raise measure.MeasureError(
            f"the gains of the {points} lowest points differ by {np.ptp(gains):.3g} dB, so the "
            f"sweep does not start in the small-signal region")
    return float(gains.mean())


def compression_point(input_dbm, output_dbm, drop_db=1.0, points=SMALL_SIGNAL_POINTS):
    """Input power at which the gain has fallen drop_db below its small-signal value.

    The crossing is interpolated linearly in dB between the last point above
    it and the first at or below it.
    """
    powers, (output,) = table(input_dbm, output_dbm, least=points + 1)
    reference = small_signal_gain(powers, output, points)
    deficit = reference - (output - powers)
    past = np.nonzero(deficit >= drop_db)[0]
    if past.size == 0:
        raise measure.MeasureError(
            f"the gain falls by at most {deficit.max():.3g} dB up to {powers[-1]:g} dBm, "
            f"so the sweep does not reach {drop_db:g} dB compression")
    index = int(past[0])
    if index < points:
        raise measure.MeasureError("the gain is compressed among the small-signal points")
    share = (drop_db - deficit[index - 1]) / (deficit[index] - deficit[index - 1])
    return float(powers[index - 1] + share * (powers[index] - powers[index - 1]))


def slope_region(powers, fundamental, im3, tolerance=SLOPE_TOLERANCE):
    """Indices of the longest run of points where the fundamental rises 1 dB/dB and IM3 3 dB/dB.

    Of runs of equal length the lowest in power is taken.
    """
    step = np.diff(powers)
    inside = ((np.abs(np.diff(fundamental) / step - 1) <= tolerance)
              & (np.abs(np.diff(im3) / step - 3) <= tolerance))
    best = (0, 0)
    first = None
    for index, flag in enumerate([*inside, False]):
        if flag and first is None:
            first = index
        elif not flag and first is not None:
            if index - first > best[1] - best[0]:
                best = (first, index)
            first = None
    if best[1] == best[0]:
        return np.arange(0)
    return np.arange(best[0], best[1] + 1)


def intercept(input_dbm, sides, tolerance=SLOPE_TOLERANCE):
    """IIP3 of each IM3 side and the worse, from its slope-1 and slope-3 region.

    sides maps a side's name to its (fundamental, IM3) output levels in dB
    against input_dbm. In the region each point gives
    input + (fundamental - IM3) / 2, and the mean of these is the crossing of
    the lines of slope 1 and 3 fitted there.
    """
    if not sides:
        raise measure.MeasureError("no IM3 side given")
    result = {}
    for name, (fundamental, im3) in sides.items():
        powers, (fundamental, im3) = table(input_dbm, fundamental, im3)
        region = slope_region(powers, fundamental, im3, tolerance)
        if region.size == 0:
            raise measure.MeasureError(
                f"no two neighbouring points of the {name} side have slopes within "
                f"{tolerance:g} of 1 and 3, so IM3 is at the floor or already compressed")
        result[name] = float(np.mean(powers[region] + (fundamental[region] - im3[region]) / 2))
    result["worst"] = min(result.values())
    return result


def steps(low, high, step):
    count = int(math.floor((high - low) / step + 1e-9)) + 1
    return [float(round(low + index * step, 3)) for index in range(max(count, 0))]


def next_powers(input_dbm, output_dbm):
    """Powers still to simulate, or [] once the sweep reaches BEYOND_DB past compression.

    The sweep climbs from START_DBM in coarse steps until the gain has fallen
    1 dB. Then points every FINE_DB within FINE_SPAN_DB of compression are
    added, and coarse steps on to at least BEYOND_DB past it.
    """
    if len(input_dbm) == 0:
        return steps(START_DBM, START_DBM + 8 * COARSE_DB, COARSE_DB)
    powers, (output,) = table(input_dbm, output_dbm, least=SMALL_SIGNAL_POINTS + 1)
    try:
        point = compression_point(powers, output)
    except measure.MeasureError as error:
        if powers[-1] + COARSE_DB > LIMIT_DBM:
            raise measure.MeasureError(f"{error}, and the sweep has reached its limit of "
                                       f"{LIMIT_DBM:g} dBm") from None
        return steps(powers[-1] + COARSE_DB, min(powers[-1] + 6 * COARSE_DB, LIMIT_DBM),
                     COARSE_DB)

    low, high = math.floor(point - FINE_SPAN_DB), math.ceil(point + FINE_SPAN_DB)
    fine = steps(low, high, FINE_DB)
    reach = math.ceil((point + BEYOND_DB - high) / COARSE_DB)
    coarse = [round(high + index * COARSE_DB, 3) for index in range(1, max(reach, 0) + 1)]

    def absent(value, spacing):
        return np.all(np.abs(powers - value) >= spacing / 2)

    wanted = [value for value in fine if absent(value, FINE_DB)]
    if powers[-1] < point + BEYOND_DB:
        wanted += [value for value in coarse if absent(value, COARSE_DB)]
        if max([*wanted, powers[-1]]) < point + BEYOND_DB:
            wanted.append(round(point + BEYOND_DB, 3))
    return sorted(set(wanted))


# a signoff run folder

def figure_lines(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise measure.MeasureError(f"'{line}' holds no number") from None
    return found


def read_run(folder):
    """Corner, swept power, netlists and printed figures of one run folder."""
    folder = Path(folder)
    try:
        deck = (folder / "run.sp").read_text(errors="replace")
        printed = (folder / "post.log").read_text(errors="replace")
        cells = (folder / "cells.spice").read_text(errors="replace")
    except OSError as error:
        raise measure.MeasureError(f"run {folder}: {error}") from None
    corner = re.match(r"\* run at (\w+),", deck)
    powers = re.findall(r"(?im)^\.param\s+rf_dbm\s*=\s*(\S+)\s*$", deck)
    if not corner or not powers:
        raise measure.MeasureError(f"run {folder}: run.sp names no corner or no rf_dbm")
    found = figure_lines(printed)
    missing = [name for name in COLUMNS if name not in found]
    if missing:
        raise measure.MeasureError(f"run {folder}: the post printed no {', '.join(missing)}")
    if abs(found["input_dbm"] - float(powers[-1])) > 0.01:
        raise measure.MeasureError(f"run {folder}: the post read {found['input_dbm']:g} dBm, "
                                   f"but the deck sets rf_dbm={powers[-1]}")
    netlists = tuple(re.findall(r"(?m)^\* (\w+)(, extracted by Magic)?\s*$", cells))
    if not netlists:
        raise measure.MeasureError(f"run {folder}: cells.spice names no cells")
    return corner.group(1), netlists, found


def run_folders(outs, bench="power_sweep"):
    folders = sorted(folder for out in outs for folder in (Path(out) / "spec" / bench).glob("*")
                     if folder.is_dir())
    if not folders:
        raise measure.MeasureError(f"no runs of {bench} under {', '.join(map(str, outs))}")
    return folders


def collect(outs):
    """Points of every run under the out folders, sorted by input power."""
    corners, netlists, points = set(), set(), []
    for folder in run_folders(outs):
        corner, cells, found = read_run(folder)
        corners.add(corner)
        netlists.add(cells)
        points.append(found)
    if len(corners) != 1 or len(netlists) != 1:
        raise measure.MeasureError("the runs differ in corner or netlists")
    points.sort(key=lambda point: point["input_dbm"])
    return corners.pop(), netlists.pop(), points


def describe(netlists):
    extracted = [name for name, flag in netlists if flag]
    schematic = [name for name, flag in netlists if not flag]
    words = []
    if extracted:
        words.append(f"{' and '.join(extracted)} extracted (capacitance)")
    if schematic:
        words.append(f"{', '.join(schematic)} from schematic")
    return ", ".join(words)


def summary(points):
    column = {name: np.array([point[name] for point in points]) for name in COLUMNS}
    powers = column["input_dbm"]
    sides = {side: (column[f"fundamental_{side}_dbm"], column[f"im3_{side}_dbm"])
             for side in ("low", "high")}
    intercepts = intercept(powers, sides)
    yield "small_signal_gain_db", small_signal_gain(powers, column["output_dbm"])
    yield "input_p1db_dbm", compression_point(powers, column["output_dbm"])
    yield "iip3_dbm", intercepts["worst"]
    yield "iip3_low_side_dbm", intercepts["low"]
    yield "iip3_high_side_dbm", intercepts["high"]
    yield "lna_small_signal_gain_db", small_signal_gain(powers, column["lna_output_dbm"])
    try:
        yield "lna_input_p1db_dbm", compression_point(powers, column["lna_output_dbm"])
    except measure.MeasureError as error:
        print(f"note: the LNA alone: {error}", file=sys.stderr)


def write_table(path, points, corner, netlists, configuration, bench, found=()):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by python3 -m rxfe.sweep table from signoff sim {configuration} "
                     f"{bench} --corner {corner}: configuration {configuration}, bench {bench}, "
                     f"corner {corner}, {describe(netlists)}; output levels are the "
                     f"differential IF (or LNAOUT) voltage as dBm into 50 ohm, so that output "
                     f"less input is the gain\n")
        if found:
            stream.write("# " + ", ".join(f"{name} = {value:.2f}" for name, value in found)
                         + f" (IM3 slopes within {SLOPE_TOLERANCE:g} of 3)\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for point in points:
            writer.writerow([f"{point[name]:.4f}" for name in COLUMNS])


def read_table(path):
    """Columns of a table written by write_table, by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"table {path}: {error}") from None
    rows = list(csv.reader(line for line in lines if not line.startswith("#")))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise measure.MeasureError(f"table {path} has not the sweep's columns")
    try:
        values = np.array([[float(cell) for cell in row] for row in rows[1:]], dtype=float)
    except ValueError:
        raise measure.MeasureError(f"table {path} holds a cell that is no number") from None
    if values.ndim != 2 or values.shape[1] != len(COLUMNS):
        raise measure.MeasureError(f"table {path} has rows of the wrong length")
    return {name: values[:, index] for index, name in enumerate(COLUMNS)}, lines[0]


# commands

def post(raw, deck):
    tones = read_tones(deck or raw.parent / "run.sp")
    return list(figures(read_raw(raw), tones))


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rxfe.sweep",
                                     description="figures of the input-power sweep")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("post", help="figures of one run, in its signoff run folder")
    one.add_argument("--raw", help=f"raw file (default: {RAW_NAME} in $SIGNOFF_DIR)")
    one.add_argument("--deck", help="deck that sets the tones (default: run.sp beside the raw file)")
    following = commands.add_parser("next", help="powers still to simulate, with commas")
    following.add_argument("outs", nargs="*", help="signoff sim out folders")
    collected = commands.add_parser("table", help="one CSV of the runs and the sweep's figures")
    collected.add_argument("outs", nargs="+", help="signoff sim out folders")
    collected.add_argument("--output", required=True, help="CSV to write")
    collected.add_argument("--configuration", default="records/records.toml")
    collected.add_argument("--bench", default="power_sweep")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    if options.command == "post" and not options.raw and not os.environ.get("SIGNOFF_DIR"):
        print("error: post: no --raw and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        if options.command == "post":
            found = post(Path(options.raw or Path(os.environ["SIGNOFF_DIR"]) / RAW_NAME),
                         options.deck)
        elif options.command == "next":
            points = collect(options.outs)[2] if options.outs else []
            powers = next_powers([point["input_dbm"] for point in points],
                                 [point["output_dbm"] for point in points])
            print(",".join(f"{value:g}" for value in powers))
            return 0
        else:
            corner, netlists, points = collect(options.outs)
            found = list(summary(points))
            write_table(options.output, points, corner, netlists, options.configuration,
                        options.bench, found)
    except (RawFileError, SpectrumError, measure.MeasureError, DeckError) as error:
        print(f"error: {options.command}: {error}", file=sys.stderr)
        return 1
    return measure.print_figures(options.command, found)


if __name__ == "__main__":
    sys.exit(main())
