import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from rxfe import measure, sweep  # noqa: E402


def draw(table_path, image_path):
    column, title = sweep.read_table(table_path)
    powers = column["input_dbm"]
    gain = sweep.small_signal_gain(powers, column["output_dbm"])
    compression = sweep.compression_point(powers, column["output_dbm"])
    sides = {side: (column[f"fundamental_{side}_dbm"], column[f"im3_{side}_dbm"])
             for side in ("low", "high")}
    intercepts = sweep.intercept(powers, sides)
    worse = "low" if intercepts["low"] <= intercepts["high"] else "high"
    fundamental, im3 = sides[worse]
    region = sweep.slope_region(powers, fundamental, im3)
    first_order = np.mean(fundamental[region] - powers[region])
    third_order = np.mean(im3[region] - 3 * powers[region])

    figure, (levels, gains) = plt.subplots(2, 1, figsize=(5.2, 5.6), sharex=True,
                                           gridspec_kw={"height_ratios": [2, 1]})
    line = np.array([powers[0], max(powers[-1], intercepts["worst"] + 2)])
    levels.plot(powers, fundamental, "o-", markersize=3, label=f"fundamental ({worse} tone)")
    levels.plot(powers, im3, "s-", markersize=3, label=f"IM3 ({worse} side)")
    levels.plot(line, first_order + line, "--", color="C0", linewidth=0.8, label="slope 1")
    levels.plot(line, third_order + 3 * line, "--", color="C1", linewidth=0.8, label="slope 3")
    levels.plot(powers[region], im3[region], "s", markersize=5, markerfacecolor="none",
                color="black", label="fitted points")
    levels.axvline(intercepts["worst"], color="grey", linewidth=0.6)
    levels.set_ylim(max(min(im3.min(), fundamental.min()) - 5, -160),
                    first_order + line[-1] + 5)
    levels.set_ylabel("IF output (dBm into 50 ohm)")
    levels.set_title(f"IIP3 {intercepts['worst']:.1f} dBm, input P1dB {compression:.1f} dBm",
                     fontsize=9)
    levels.legend(fontsize=7, loc="upper left")
    levels.grid(linewidth=0.3)

    gains.plot(powers, column["conv_gain_db"], "o-", markersize=3, label="conversion gain")
    gains.plot(powers, column["lna_gain_db"], "^-", markersize=3, label="to LNAOUT")
    gains.axhline(gain - 1, color="grey", linewidth=0.6, linestyle=":")
    gains.axvline(compression, color="grey", linewidth=0.6)
    gains.set_xlabel("available input power per tone (dBm)")
    gains.set_ylabel("gain (dB)")
    gains.legend(fontsize=7, loc="lower left")
    gains.grid(linewidth=0.3)

    run = title.split(": ", 1)[-1].split(";")[0]
    figure.text(0.01, 0.005, textwrap.fill(run, 100), fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(image_path, dpi=110)
    plt.close(figure)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 2:
        print("usage: python3 -m rxfe.sweep_plot TABLE.csv IMAGE.png", file=sys.stderr)
        return 2
    try:
        draw(*arguments)
    except measure.MeasureError as error:
        print(f"error: sweep_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
