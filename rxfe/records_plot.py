import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_hot_lowrc", "ss_cold", "ff_cold")
SETTING_LABELS = {"nominal": "GAIN_HI 1, BIAS_HI 0", "gain_hi_0": "GAIN_HI 0",
                  "bias_hi_1": "BIAS_HI 1"}
BLOCKERS = ("2.40", "2.50", "2.60")


def rows(path):
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def column(table, name, **match):
    kept = [row for row in table if all(row[key] == value for key, value in match.items())]
    return [float(row[name]) for row in kept]


def power_sweep(folder, transistor):
    table = rows(folder / "model_power_sweep.csv")
    figure, (levels, gains) = plt.subplots(1, 2, figsize=(9, 3.6))
    match = {"setting": "nominal", "corner": "tt"}
    power = column(table, "input_dbm", **match)
    levels.plot(power, column(table, "single", **match), label="model, one tone")
    levels.plot(power, column(table, "low", **match), label="model, each of two tones")
    levels.plot(power, column(table, "low_im3", **match), label="model, IM3 (2.430 GHz)")
    levels.plot(transistor["input_dbm"], transistor["output_dbm"], "o", markersize=3,
                label="transistors, one tone")
    levels.plot(transistor["input_dbm"], transistor["im3_low_dbm"], "s", markersize=3,
                label="transistors, IM3")
    levels.set_xlabel("available input power per tone (dBm)")
    levels.set_ylabel("IF output (dBm into 50 ohm)")
    levels.set_title("tt, GAIN_HI 1, BIAS_HI 0", fontsize=9)
    levels.grid(True, alpha=0.3)
    levels.legend(fontsize=7)

    for corner in CORNERS:
        match = {"setting": "nominal", "corner": corner}
        power = column(table, "input_dbm", **match)
        gain = [out - pin for out, pin in zip(column(table, "single", **match), power)]
        gains.plot(power, gain, label=corner)
    gains.set_xlabel("available input power (dBm)")
    gains.set_ylabel("conversion gain (dB)")
    gains.set_title("one tone, every corner", fontsize=9)
    gains.grid(True, alpha=0.3)
    gains.legend(fontsize=7)
    figure.suptitle("model (make model-sweeps), LNA and mixer extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / "model_power_sweep.png", dpi=90)


def desensitisation(folder):
    table = rows(folder / "model_blocker.csv")
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.4), sharey=True)
    for axis, blocker in zip(axes, BLOCKERS):
        for corner in CORNERS:
            match = {"setting": "nominal", "corner": corner, "blocker_ghz": f"{float(blocker):.4f}"}
            axis.plot(column(table, "blocker_dbm", **match), column(table, "loss_db", **match),
                      label=corner)
        axis.axhline(1, color="grey", linewidth=0.6)
        axis.axhline(3, color="grey", linewidth=0.6)
        axis.set_title(f"blocker at {blocker} GHz", fontsize=9)
        axis.set_xlabel("blocker power (dBm)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("loss of the wanted C/N0 (dB)")
    axes[0].legend(fontsize=7)
    figure.suptitle("model, -70 dBm wanted at 2.45 GHz, GAIN_HI 1, BIAS_HI 0", fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / "model_desense.png", dpi=90)


def transistor_table(folder):
    table = rows(folder / "transistor_sweep_tt.csv")
    return {name: [float(row[name]) for row in table] for name in table[0]}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m rxfe.records_plot FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    for name in ("model_power_sweep.csv", "model_blocker.csv", "transistor_sweep_tt.csv"):
        if not (folder / name).is_file():
            print(f"error: {folder / name} is missing", file=sys.stderr)
            return 1
    power_sweep(folder, transistor_table(folder))
    desensitisation(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
