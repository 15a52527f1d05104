"""S11 curve of the datasheet, from the s11_curve runs of the records configuration.

Run as: python3 -m rxfe.s11_plot build/curves/s11_curve/spec/s11_curve doc/s11.png
"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rxfe import measure, post
from rxfe.raw import RawFileError, find_plot, read_raw

CORNERS = ("tt", "ss_cold", "ff_cold")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_cold": "tab:red"}
SETTINGS = (("GAIN_HI = 1", "-"), ("GAIN_HI = 0", "--"))
SWEEP_HZ = (1e9, 4e9)
LIMIT_DB = -8
RUN = ("signoff sim records/records.toml s11_curve, LNA and mixer extracted (C only), "
       "other blocks schematic; drawn by rxfe/s11_plot.py")


def curves(folder, corner):
    """Frequency and S11 in dB of both gain settings at one corner."""
    plots = read_raw(Path(folder) / corner / "s11_curve.raw")
    runs = [find_plot(plots, "ac", index) for index in range(len(SETTINGS))]
    frequency = runs[0]["frequency"].real
    if frequency.size < 100 or frequency[0] > SWEEP_HZ[0] + 1 or frequency[-1] < SWEEP_HZ[1] - 1:
        raise measure.MeasureError(f"{corner}: the sweep does not cover 1 to 4 GHz")
    result = []
    for run in runs:
        if not np.array_equal(run["frequency"].real, frequency):
            raise measure.MeasureError(f"{corner}: the two gain settings have other sweeps")
        s11 = measure.reflection(run["v(rfin)"], run["v(rf_emf)"])
        result.append(20 * np.log10(np.abs(s11)))
    band = dict(post.sparam(plots, None))
    return frequency, result, band


def draw(folder, png, corners):
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    axes.axvspan(2.40, 2.48, color="0.9", lw=0)
    axes.axhline(LIMIT_DB, color="0.5", lw=0.8, ls=":")

    for corner in corners:
        frequency, settings, band = curves(folder, corner)
        print(f"{corner}: largest S11 from 2.40 to 2.48 GHz {band['s11_full_gain_db']:.2f} dB "
              f"with GAIN_HI = 1, {band['s11_low_gain_db']:.2f} dB with GAIN_HI = 0")
        for (label, style), s11_db in zip(SETTINGS, settings):
            axes.plot(frequency / 1e9, s11_db, style, color=COLOURS.get(corner), lw=1.1,
                      label=f"{corner}, {label}")

    axes.set_xlim(SWEEP_HZ[0] / 1e9, SWEEP_HZ[1] / 1e9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure.text(0.01, 0.01, RUN, fontsize=5.5, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png, metadata={"Software": "rxfe/s11_plot.py", "Description": RUN})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rxfe.s11_plot")
    parser.add_argument("runs", help="folder holding one s11_curve run folder per corner")
    parser.add_argument("png")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    options = parser.parse_args(argv)
    try:
        draw(options.runs, options.png, options.corners)
    except (RawFileError, measure.MeasureError) as error:
        print(f"error: s11_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
