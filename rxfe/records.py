import argparse
import csv
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rxfe import desense, measure, model_bench, sweep
from rxfe.model_fit import Noise, Parameters
from rxfe.raw import find_plot, read_raw
from rxfe.spectrum import Spectrum, last_window

RF_HZ = 2.45e9
HIGH_HZ = 2.47e9
LO_HZ = 2.11e9
IF_HZ = 340e6
SWEEP_DBM = tuple(range(-60, 1, 2))
BLOCKER_DBM = tuple(range(-60, 1, 3))
BLOCKER_HZ = (2.40e9, 2.50e9, 2.60e9)
WANTED_DBM = -70
NOISE_BAND = (300e6, 380e6)
NOISE_DURATION = 2.1e-6
# each setting's signoff sim --at and the suffix it gives the run folders
SETTINGS = {"nominal": ("", ""), "gain_hi_0": ("gain_hi=0", "_gain_hi_0.0"),
            "bias_hi_1": ("bias_hi=1", "_bias_hi_1.0")}
CORNERS = ("tt", "ss_hot", "ss_hot_lowrc", "ss_cold", "ff_cold")
GENERATOR = "python3 -m rxfe.records"


class RecordError(Exception):
    pass


def fitted(fits):
    """Each fit's run folder by (setting, corner), from the model bench's runs."""
    found = {}
    for setting, (_, suffix) in SETTINGS.items():
        for corner in CORNERS:
            folder = Path(fits) / setting / "spec" / "model" / f"{corner}{suffix}"
            if not folder.is_dir():
                raise RecordError(f"{folder} is missing: the model bench was not run there")
            found[setting, corner] = folder
    return found


FIT_FIGURES = ("conv_gain_db", "transistor_conv_gain_db", "gain_error_db", "iip3_dbm",
               "transistor_iip3_dbm", "iip3_error_db", "nf_db", "transistor_nf_db",
               "nf_error_db")


def fit_figures(fit):
    """The model bench's printed comparison, from its command log."""
    figures = {}
    log = fit / "command.log"
    if not log.is_file():
        return {"failed": f"{log} is missing"}
    for line in log.read_text(errors="replace").splitlines():
        name, _, value = line.partition(" = ")
        if name in FIT_FIGURES:
            figures[name] = float(value)
    if (fit / "params.json").is_file() and len(figures) == len(FIT_FIGURES):
        return figures
    return {"failed": f"the model bench failed, see {log}"}


def model_file(fit):
    parameters = json.loads((fit / "params.json").read_text())["parameters"]
    return Parameters(**parameters).model_line(model_bench.MODEL_NAME) + "\n"


def run_deck(folder, deck, fit, settings, prepare=None):
    return model_bench.simulate(folder, model_bench.ROOT / "benches" / deck,
                                (fit / "header.spice").resolve(), None, settings,
                                extra={"model.spice": model_file(fit)}, prepare=prepare)


def output_dbm(input_dbm, volts_out):
    """Output level in dB above the input, such that output less input is the gain."""
    emf = 2 * math.sqrt(0.1 * 10 ** (input_dbm / 10))
    return input_dbm + measure.db20(volts_out / (emf / 2))


def sweep_point(folder, fit, dbm, tones):
    raw = run_deck(folder, "model_sweep.sp", fit, {"rf_dbm": dbm, "tones": tones})
    plot = find_plot(read_raw(raw), "transient")
    time = plot["time"]
    start, stop = last_window(time)
    spectrum = Spectrum(time, plot["v(ifp)"] - plot["v(ifn)"], start, stop)
    low, high = RF_HZ - LO_HZ, HIGH_HZ - LO_HZ
    if tones == 1:
        return {"single": output_dbm(dbm, spectrum.amplitude(low))}
    levels = [spectrum.amplitude(hertz) for hertz in (low, high, 2 * low - high, 2 * high - low)]
    return {"low": output_dbm(dbm, levels[0]), "high": output_dbm(dbm, levels[1]),
            "low_im3": output_dbm(dbm, levels[2]), "high_im3": output_dbm(dbm, levels[3])}


def power_sweep(folder, fit):
    rows = []
    for dbm in SWEEP_DBM:
        row = {"input_dbm": dbm}
        row.update(sweep_point(Path(folder) / f"single_{dbm}", fit, dbm, 1))
        row.update(sweep_point(Path(folder) / f"two_{dbm}", fit, dbm, 2))
        rows.append(row)
    powers = [row["input_dbm"] for row in rows]
    single = [row["single"] for row in rows]
    summary = {"gain_db": sweep.small_signal_gain(powers, single),
               "p1db_dbm": sweep.compression_point(powers, single)}
    sides = {"low": ([row["low"] for row in rows], [row["low_im3"] for row in rows]),
             "high": ([row["high"] for row in rows], [row["high_im3"] for row in rows])}
    summary["iip3_dbm"] = sweep.intercept(powers, sides)["worst"]
    return rows, summary


def blocker_sweep(folder, fit):
    noise = Noise(**json.loads((fit / "params.json").read_text())["noise"])
    files, checks, _ = model_bench.noise_files(noise, NOISE_DURATION)

    def prepare(where):
        model_bench.write_noise(where, files, checks)

    def carrier_to_noise(blocker_hz, blocker_dbm, name):
        settings = {"wanted_dbm": WANTED_DBM, "blocker_dbm": blocker_dbm,
                    "blocker_hz": blocker_hz}
        if blocker_dbm is None:
            settings["blocker_dbm"] = -300
        raw = run_deck(Path(folder) / name, "model_blocker.sp", fit, settings, prepare)
        plot = find_plot(read_raw(raw), "transient")
        time = plot["time"]
        start, stop = time[-1] - 2e-6, time[-1]
        exclude = [abs(blocker_hz - LO_HZ), abs(2 * blocker_hz - RF_HZ - LO_HZ),
                   abs(2 * RF_HZ - blocker_hz - LO_HZ)]
        return desense.carrier_to_noise(time, plot["v(ifp)"] - plot["v(ifn)"], IF_HZ,
                                        NOISE_BAND, exclude, start, stop)

    reference = carrier_to_noise(BLOCKER_HZ[0], None, "reference")
    rows, summary = [], {"reference_cn0_dbhz": reference}
    for blocker_hz in BLOCKER_HZ:
        losses = []
        for blocker_dbm in BLOCKER_DBM:
            value = carrier_to_noise(blocker_hz, blocker_dbm,
                                     f"blocker_{blocker_hz / 1e9:.2f}_{blocker_dbm}")
            losses.append(reference - value)
            rows.append({"blocker_ghz": blocker_hz / 1e9, "blocker_dbm": blocker_dbm,
                         "cn0_dbhz": value, "loss_db": reference - value})
        for crossing in desense.desense_points(BLOCKER_DBM, losses):
            key = f"desense_{crossing.level_db:g}db_{blocker_hz / 1e9:.2f}ghz"
            summary[key] = crossing.blocker_dbm if crossing.reached else crossing.status
    return rows, summary


def characterise(work, key, fit):
    """Both records of one fit; a fit or a record that failed is kept as its error."""
    setting, corner = key
    folder = Path(work) / setting / corner
    if not (fit / "params.json").is_file():
        return key, [], [], {"failed": f"the model bench failed, see {fit / 'command.log'}"}
    try:
        sweep_rows, sweep_summary = power_sweep(folder / "sweep", fit)
        blocker_rows, blocker_summary = blocker_sweep(folder / "blocker", fit)
    except (model_bench.BenchError, measure.MeasureError) as error:
        return key, [], [], {"failed": str(error)}
    return key, sweep_rows, blocker_rows, {**sweep_summary, **blocker_summary}


def write_csv(path, note, fields, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{value:.4f}" if isinstance(value, float) else value)
                             for name, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="input-power and blocker records on the model")
    parser.add_argument("fits", help="folder with one signoff sim of the model bench per setting")
    parser.add_argument("out", help="folder for the tables")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    options = parser.parse_args(argv)

    try:
        fits = fitted(options.fits)
        work = Path("build") / "records" / "model"
        work.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(options.jobs) as pool:
            results = list(pool.map(lambda item: characterise(work, *item), fits.items()))
    except (RecordError, model_bench.BenchError, measure.MeasureError) as error:
        print(f"error: records: {error}", file=sys.stderr)
        return 1

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    note = (f"written by {GENERATOR} from the model bench of signoff/rx_frontend.toml "
            "(LNA and mixer extracted) at each corner and setting; model figures")
    comparison = [{"setting": setting, "corner": corner, **fit_figures(fit)}
                  for (setting, corner), fit in fits.items()]
    fields = list(dict.fromkeys(name for row in comparison for name in row))
    write_csv(out / "model_fit.csv", note.replace("; model figures",
                                                  "; model beside transistor figures"),
              fields, comparison)

    sweep_rows, blocker_rows, summaries = [], [], []
    for (setting, corner), rows, blockers, summary in results:
        sweep_rows += [{"setting": setting, "corner": corner, **row} for row in rows]
        blocker_rows += [{"setting": setting, "corner": corner, **row} for row in blockers]
        summaries.append({"setting": setting, "corner": corner, **summary})
    if not sweep_rows or not blocker_rows:
        print("error: records: every fit failed", file=sys.stderr)
        return 1
    write_csv(out / "model_power_sweep.csv", note, list(sweep_rows[0]), sweep_rows)
    write_csv(out / "model_blocker.csv", note, list(blocker_rows[0]), blocker_rows)
    fields = list(dict.fromkeys(name for row in summaries for name in row))
    write_csv(out / "model_summary.csv", note, fields, summaries)
    for row in summaries:
        print(" ".join(f"{name}={value:.2f}" if isinstance(value, float) else f"{name}={value}"
                       for name, value in row.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
