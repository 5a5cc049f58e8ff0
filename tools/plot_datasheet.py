#!/usr/bin/env python3
# SISBAR datasheet plots

import argparse
import csv
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, final_value, printed_figures, read_wrdata  # noqa: E402

RUNS = Path("build/signoff/sisbar/spec")
OUT = Path("doc/plots")
CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

MODEL_COLUMNS = ("temp", "vref_circuit", "vref_model")
MODEL_ROWS = 26
TEMP_RANGE = (-40.0, 85.0)

LOAD_FIRST_EDGE = 120e-6
LOAD_PERIOD = 2e-6
LOAD_DELAY = 1.5e-6
LOAD_EDGES = 4

STARTUP_END = 60e-6
STARTUP_DEADLINE = 50e-6

NOISE_FILES = (("noise_lf.dat", "vn_lf"), ("noise_band.dat", "vn_band"))
NOISE_RANGE = (0.1, 1e5)

TRIM_FIGURES = ("tc_untrimmed_ppm", "tc_trimmed_ppm")
TRIM_ROW = "tc_trimmed_mismatch"
TRIM_LIMIT = 20.0
TRIM_RANGE = (0.1, 1000.0)


class PlotError(Exception):
    pass


def log(message):
    print("plot_datasheet: " + message, flush=True)


# run data

def columns_of(path, names):
    if not Path(path).exists():
        raise PlotError(f"missing {path}")
    try:
        data = read_wrdata(str(path))
    except MeasureError as error:
        raise PlotError(str(error))
    missing = [name for name in names if name not in data]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)} (columns: {', '.join(data)})")
    return [np.real(data[name]) for name in names]


def run_folder(runs, bench, corner):
    folder = Path(runs) / bench / corner
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}: bench {bench} has not run at {corner}")
    return folder


def run_label(runs):
    """Name the run that left the folders, for the footer of each plot."""
    report = Path(runs).parent / "report.json"
    if report.exists():
        try:
            summary = json.loads(report.read_text())
        except (OSError, ValueError):
            raise PlotError(f"{report}: not a readable report")
        return (f"signoff run of {summary.get('name', 'unknown')}, verdict "
                f"{summary.get('verdict', 'unknown')}, folders in {runs}")
    return f"signoff sim, folders in {runs}"


def transistor_source(folders):
    """Name the netlists that the run folders simulated, which must be the same in each."""
    sources = set()
    for folder in folders:
        path = Path(folder) / "cells.spice"
        if not path.exists():
            raise PlotError(f"missing {path}")
        extracted = False
        with open(path) as handle:
            for line in handle:
                if not line.startswith("*"):
                    break
                extracted = extracted or line.startswith("* sisbar_array, extracted")
        sources.add("transistors (schematic, array extracted)" if extracted
                    else "transistors (schematic)")
    if len(sources) != 1:
        raise PlotError("the run folders simulated different netlists: "
                        + ", ".join(sorted(sources)))
    return sources.pop()


def corner_folders(runs, bench):
    return [Path(runs) / bench / corner for corner in CORNERS]


def sample_folders(runs, bench="op"):
    return sorted((Path(runs) / bench).glob("tt_sample_*"),
                  key=lambda folder: int(folder.name.rsplit("_", 1)[1]))


def load_tempco(runs, corner):
    folder = run_folder(runs, "tempco", corner)
    return columns_of(folder / "tempco.dat", ("temp", "vref"))


def load_model(runs, corner):
    folder = Path(runs) / "model" / corner
    if not folder.is_dir():
        raise PlotError(f"no model run folder {folder}: the model bench has not run at {corner}")
    path = folder / "model_vs_temp.dat"
    temp, circuit, model = columns_of(path, MODEL_COLUMNS)

    # hold the table to the full temperature range
    if len(temp) < MODEL_ROWS:
        raise PlotError(f"{path}: {len(temp)} rows, at least {MODEL_ROWS} are needed")
    if not np.all(np.diff(temp) > 0):
        raise PlotError(f"{path}: temperature must rise from row to row")
    if temp[0] > TEMP_RANGE[0] or temp[-1] < TEMP_RANGE[1]:
        raise PlotError(f"{path}: temperature runs {temp[0]:g} to {temp[-1]:g} C, "
                        f"not {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    for name, values in (("vref_circuit", circuit), ("vref_model", model)):
        if not np.all((values > 0.5) & (values < 1.5)):
            raise PlotError(f"{path}: {name} is not in volts near 1 V")
    return temp, circuit, model


def largest_model_error(data):
    """Largest |model - transistors| in volts over every corner of {corner: load_model(...)}."""
    return max(float(np.max(np.abs(model - circuit))) for temp, circuit, model in data.values())


def load_psrr(runs, corner):
    folder = run_folder(runs, "psrr", corner)
    path = folder / "psrr.dat"
    if not path.exists():
        raise PlotError(f"missing {path}")
    try:
        data = read_wrdata(str(path))
    except MeasureError as error:
        raise PlotError(str(error))
    for name in ("frequency", "v(vrefp)", "v(vrefn)"):
        if name not in data:
            raise PlotError(f"{path}: no column {name}")
    difference = np.abs(data["v(vrefp)"] - data["v(vrefn)"])
    if np.any(difference <= 0):
        raise PlotError(f"{path}: zero differential response")
    return np.real(data["frequency"]), -20 * np.log10(difference)


def load_loadstep(runs, corner):
    folder = run_folder(runs, "loadstep", corner)
    time, vref = columns_of(folder / "loadstep.dat", ("time", "vref"))
    end = LOAD_FIRST_EDGE + LOAD_EDGES * LOAD_PERIOD
    if time[0] > LOAD_FIRST_EDGE - 1e-6 or time[-1] < end:
        raise PlotError(f"{folder / 'loadstep.dat'}: does not cover {LOAD_FIRST_EDGE * 1e6:g} "
                        f"to {end * 1e6:g} us")
    try:
        settled = final_value(time, vref, LOAD_FIRST_EDGE)
    except MeasureError as error:
        raise PlotError(f"{folder / 'loadstep.dat'}: {error}")
    return time, vref, settled


def load_startup(runs, corner):
    folder = run_folder(runs, "startup", corner)
    path = folder / "startup.dat"
    if not path.exists():
        raise PlotError(f"missing {path}: the startup bench of this run wrote no waveform")
    time, vref, supply = columns_of(path, ("time", "vref", "v(vdd)"))
    if time[-1] < STARTUP_END:
        raise PlotError(f"{path}: ends at {time[-1] * 1e6:g} us, before {STARTUP_END * 1e6:g} us")
    return time, vref, supply


def load_noise(runs, corner):
    """Output noise density in V/rtHz against frequency, the two bands of bench noise joined."""
    folder = run_folder(runs, "noise", corner)
    frequency, density = [], []
    for name, column in NOISE_FILES:
        path = folder / name
        band_frequency, band_density = columns_of(path, ("frequency", column))
        if not np.all(np.diff(band_frequency) > 0):
            raise PlotError(f"{path}: frequency must rise from row to row")
        if not np.all((band_density > 0) & (band_density < 1e-3)):
            raise PlotError(f"{path}: {column} is not a noise density in V/rtHz")

        # keep the frequency where the bands meet once
        if frequency:
            if abs(band_frequency[0] - frequency[-1][-1]) > 1e-6 * band_frequency[0]:
                raise PlotError(f"{path}: starts at {band_frequency[0]:g} Hz, the band "
                                f"before it ends at {frequency[-1][-1]:g} Hz")
            band_frequency, band_density = band_frequency[1:], band_density[1:]
        frequency.append(band_frequency)
        density.append(band_density)
    frequency, density = np.concatenate(frequency), np.concatenate(density)
    if frequency[0] > NOISE_RANGE[0] * (1 + 1e-6) or frequency[-1] < NOISE_RANGE[1] * (1 - 1e-6):
        raise PlotError(f"{folder}: noise runs {frequency[0]:g} to {frequency[-1]:g} Hz, not "
                        f"{NOISE_RANGE[0]:g} to {NOISE_RANGE[1]:g} Hz")
    return frequency, density


def load_mismatch(runs):
    """Return Vref of each mismatch sample of the op bench at tt, checked against values.csv."""
    folders = sample_folders(runs)
    if not folders:
        raise PlotError(f"no mismatch samples in {Path(runs) / 'op'}")

    # read one vref_v from each sample's log
    values = []
    for folder in folders:
        log_path = folder / "run.log"
        if not log_path.exists():
            raise PlotError(f"missing {log_path}")
        try:
            values.append(printed_figures(log_path.read_text(), ["vref_v"], log_path)["vref_v"])
        except MeasureError as error:
            raise PlotError(str(error))
    values = np.array(values)

    # check against the run's own sigma row
    table = Path(runs) / "values.csv"
    if not table.exists():
        raise PlotError(f"missing {table}")
    with open(table, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") == "vref_sigma"]
    if len(rows) != 1:
        raise PlotError(f"{table}: {len(rows)} vref_sigma rows, exactly one is needed")
    count = re.search(r"sigma of (\d+) samples", rows[0]["where"])
    if not count or int(count.group(1)) != len(values):
        raise PlotError(f"{table}: vref_sigma is over '{rows[0]['where']}', "
                        f"the run folders hold {len(values)} samples")
    sigma = float(rows[0]["value"])
    if abs(np.std(values, ddof=1) - sigma) > 1e-6 * sigma:
        raise PlotError(f"{table}: sigma {sigma:g} V differs from the samples' "
                        f"{np.std(values, ddof=1):g} V")
    return values


def load_trim(runs):
    """Untrimmed and trimmed box TC of each trim bench sample at tt, checked against values.csv."""
    folders = sample_folders(runs, "trim")
    if not folders:
        raise PlotError(f"no mismatch samples in {Path(runs) / 'trim'}")

    # read both figures from each sample's command log
    untrimmed, trimmed = [], []
    for folder in folders:
        log_path = folder / "command.log"
        if not log_path.exists():
            raise PlotError(f"missing {log_path}")
        try:
            figures = printed_figures(log_path.read_text(), TRIM_FIGURES, log_path)
        except MeasureError as error:
            raise PlotError(str(error))
        for name, value in figures.items():
            if not TRIM_RANGE[0] < value < TRIM_RANGE[1]:
                raise PlotError(f"{log_path}: {name} = {value:g} is not a box TC in ppm/C")
        untrimmed.append(figures["tc_untrimmed_ppm"])
        trimmed.append(figures["tc_trimmed_ppm"])
    untrimmed, trimmed = np.array(untrimmed), np.array(trimmed)

    # The row holds every sample, so values.csv keeps one line a sample.
    table = Path(runs) / "values.csv"
    if not table.exists():
        raise PlotError(f"missing {table}")
    with open(table, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") == TRIM_ROW]
    if len(rows) != len(trimmed):
        raise PlotError(f"{table}: {len(rows)} {TRIM_ROW} rows, the run folders hold "
                        f"{len(trimmed)} samples")
    try:
        listed = sorted(float(row["value"]) for row in rows)
    except (KeyError, TypeError, ValueError):
        raise PlotError(f"{table}: a {TRIM_ROW} value is not a number")
    if not np.allclose(listed, np.sort(trimmed), rtol=1e-4, atol=0.0):
        raise PlotError(f"{table}: the {TRIM_ROW} values differ from the samples' tc_trimmed_ppm")
    return untrimmed, trimmed


# plots

def new_figure(title, source, label):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.set_title(f"{title}\n{source}", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.tick_params(labelsize=8)
    figure.text(0.01, 0.01, label, fontsize=6, color="0.4")
    return figure, axes


def save(figure, out, name):
    import matplotlib.pyplot as plt
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = Path(out) / name
    figure.savefig(path)
    plt.close(figure)
    log(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    return path


def plot_tempco(runs, out, label):
    data = {corner: load_tempco(runs, corner) for corner in CORNERS}
    figure, axes = new_figure("Vref against temperature, bench tempco",
                              transistor_source(corner_folders(runs, "tempco")), label)
    for corner, (temp, vref) in data.items():
        axes.plot(temp, vref * 1e3, marker=".", color=COLORS[corner], label=corner)
    axes.set_xlabel("temperature (C)", fontsize=8)
    axes.set_ylabel("Vref (mV)", fontsize=8)
    axes.ticklabel_format(axis="y", useOffset=False)
    axes.legend(fontsize=8)
    return save(figure, out, "vref_vs_temperature.png")


def plot_model(runs, out, label):
    data = {corner: load_model(runs, corner) for corner in CORNERS}
    worst = largest_model_error(data)
    figure, axes = new_figure("Vref against temperature, bench model",
                              "real-number model (dashed), transistors (solid)", label)
    for corner, (temp, circuit, model) in data.items():
        axes.plot(temp, circuit * 1e3, color=COLORS[corner], label=corner)
        axes.plot(temp, model * 1e3, color=COLORS[corner], linestyle="--")
    axes.text(0.02, 0.95, f"{worst * 1e3:.2f} mV apart at most", fontsize=7,
              transform=axes.transAxes, verticalalignment="top")
    axes.set_xlabel("temperature (C)", fontsize=8)
    axes.set_ylabel("Vref (mV)", fontsize=8)
    axes.ticklabel_format(axis="y", useOffset=False)
    axes.legend(fontsize=8, ncol=3, loc="lower center")
    return save(figure, out, "vref_vs_temperature_model.png")


def plot_psrr(runs, out, label):
    data = {corner: load_psrr(runs, corner) for corner in CORNERS}
    figure, axes = new_figure("Differential supply rejection, bench psrr",
                              transistor_source(corner_folders(runs, "psrr")), label)
    for corner, (frequency, rejection) in data.items():
        axes.semilogx(frequency, rejection, color=COLORS[corner], label=corner)
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("rejection of VDD in Vref (dB)", fontsize=8)
    axes.legend(fontsize=8)
    return save(figure, out, "psrr.png")


def plot_loadstep(runs, out, label):
    data = {corner: load_loadstep(runs, corner) for corner in CORNERS}
    figure, axes = new_figure("Load-step response, bench loadstep",
                              transistor_source(corner_folders(runs, "loadstep")), label)
    start = LOAD_FIRST_EDGE - 0.5e-6
    end = LOAD_FIRST_EDGE + LOAD_EDGES * LOAD_PERIOD
    for corner, (time, vref, settled) in data.items():
        shown = (time >= start) & (time <= end)
        axes.plot((time[shown] - LOAD_FIRST_EDGE) * 1e6, (vref[shown] - settled) * 1e3,
                  color=COLORS[corner], label=corner)

    # mark the edges and the 1 mV window 1.5 us after each
    for edge in range(LOAD_EDGES):
        axes.axvline(edge * LOAD_PERIOD * 1e6, color="0.6", linewidth=0.6, linestyle=":")
        check = (edge * LOAD_PERIOD + LOAD_DELAY) * 1e6
        axes.plot([check, check], [-1, 1], color="black", linewidth=1.2,
                  label="1 mV window, 1.5 us after each edge" if edge == 0 else None)
    axes.set_ylim(top=1.6)
    axes.set_xlabel("time after the first bench-clock edge (us)", fontsize=8)
    axes.set_ylabel("Vref - settled Vref (mV)", fontsize=8)
    axes.legend(fontsize=7, ncol=4, loc="upper center", columnspacing=1.0)
    return save(figure, out, "loadstep.png")


def plot_startup(runs, out, label):
    data = {corner: load_startup(runs, corner) for corner in CORNERS}
    source = transistor_source(corner_folders(runs, "startup"))
    figure, axes = new_figure("Start-up from a 10 us VDD ramp, bench startup",
                              f"{source}, VDDD ramping with VDD", label)
    for corner, (time, vref, supply) in data.items():
        shown = time <= STARTUP_END
        axes.plot(time[shown] * 1e6, vref[shown], color=COLORS[corner], label=f"{corner} Vref")
        axes.plot(time[shown] * 1e6, supply[shown], color=COLORS[corner], linestyle="--",
                  linewidth=0.8, label=f"{corner} VDD")
    axes.axvline(STARTUP_DEADLINE * 1e6, color="black", linewidth=0.8, linestyle=":")
    axes.text(STARTUP_DEADLINE * 1e6, 0.1, " within 1 %\n from here", fontsize=7)
    axes.set_xlabel("time from the start of the ramp (us)", fontsize=8)
    axes.set_ylabel("voltage (V)", fontsize=8)
    axes.set_xlim(0, STARTUP_END * 1e6)
    axes.legend(fontsize=6, ncol=3, loc="center right")
    return save(figure, out, "startup.png")


def plot_mismatch(runs, out, label):
    values = load_mismatch(runs)
    figure, axes = new_figure(f"Vref mismatch at tt and 27 C, bench op, {len(values)} samples",
                              transistor_source(sample_folders(runs)), label)
    axes.hist(values * 1e3, bins=12, color="tab:blue", edgecolor="white")
    mean = np.mean(values)
    sigma = np.std(values, ddof=1)
    axes.axvline(mean * 1e3, color="black", linewidth=0.8)
    axes.text(0.02, 0.95, f"mean {mean * 1e3:.1f} mV\nsigma {sigma * 1e3:.2f} mV",
              fontsize=7, transform=axes.transAxes, verticalalignment="top")
    axes.set_xlabel("Vref (mV)", fontsize=8)
    axes.set_ylabel("samples", fontsize=8)
    axes.ticklabel_format(axis="x", useOffset=False)
    return save(figure, out, "vref_mismatch.png")


def plot_noise(runs, out, label):
    data = {corner: load_noise(runs, corner) for corner in CORNERS}
    source = transistor_source(corner_folders(runs, "noise"))
    figure, axes = new_figure("Output noise density, 200 pF across the outputs, bench noise",
                              f"{source}, .noise small-signal estimate", label)
    for corner, (frequency, density) in data.items():
        axes.loglog(frequency, density * 1e9, color=COLORS[corner], label=corner)
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("Vref noise (nV/rtHz)", fontsize=8)
    axes.legend(fontsize=8)
    return save(figure, out, "noise_density.png")


def plot_trim(runs, out, label):
    untrimmed, trimmed = load_trim(runs)
    count = len(trimmed)
    over = int(np.sum(trimmed > TRIM_LIMIT))
    source = transistor_source(sample_folders(runs, "trim"))
    figure, axes = new_figure(f"Box TC at tt, untrimmed and trimmed, bench trim, {count} samples",
                              source, label)
    samples = np.arange(1, count + 1)
    axes.bar(samples - 0.2, untrimmed, width=0.4, color="0.65", label="code 32")
    axes.bar(samples + 0.2, trimmed, width=0.4, color="tab:blue", label="one-temperature code")
    axes.axhline(TRIM_LIMIT, color="tab:red", linewidth=1.0, linestyle="--",
                 label=f"{TRIM_LIMIT:g} ppm/C")
    axes.text(0.98, 0.95, f"{over} of {count} trimmed above {TRIM_LIMIT:g} ppm/C", fontsize=7,
              transform=axes.transAxes, horizontalalignment="right", verticalalignment="top")
    axes.set_xticks(samples)
    axes.set_xlabel("mismatch sample", fontsize=8)
    axes.set_ylabel("box TC, -40 to 85 C (ppm/C)", fontsize=8)
    axes.set_ylim(0, max(untrimmed.max(), trimmed.max(), TRIM_LIMIT) * 1.3)
    axes.legend(fontsize=7, loc="upper left")
    return save(figure, out, "trim_tc_histogram.png")


PLOTS = {"tempco": plot_tempco, "model": plot_model, "psrr": plot_psrr,
         "loadstep": plot_loadstep, "startup": plot_startup, "mismatch": plot_mismatch,
         "noise": plot_noise, "trim": plot_trim}


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Draw the SISBAR datasheet plots")
    parser.add_argument("--runs", default=str(RUNS), help="spec folder of a signoff run")
    parser.add_argument("--out", default=str(OUT), help="folder of the PNG files")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="plots to draw")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_arguments(argv)
    try:
        import matplotlib
    except ImportError:
        log("error: matplotlib is not installed for this python")
        return 1
    matplotlib.use("Agg")
    Path(args.out).mkdir(parents=True, exist_ok=True)

    # draw every plot that its data allows, then fail on the rest
    failures = []
    try:
        label = run_label(args.runs)
    except PlotError as error:
        log(f"error: {error}")
        return 1
    for name in args.only or PLOTS:
        log(f"drawing {name} from {args.runs}")
        try:
            PLOTS[name](args.runs, args.out, label)
        except PlotError as error:
            failures.append(f"{name}: {error}")
    for failure in failures:
        log(f"error, not drawn: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
