# Datasheet plot tests

import pathlib
import shutil
import struct
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import plot_datasheet  # noqa: E402
from plot_datasheet import PlotError  # noqa: E402


def model_run(folder, case="model_vs_temp.dat", corners=plot_datasheet.CORNERS):
    runs = folder / "spec"
    for corner in corners:
        (runs / "model" / corner).mkdir(parents=True)
        shutil.copy(CASES / case, runs / "model" / corner / "model_vs_temp.dat")
    return runs


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return struct.unpack(">II", header[16:24])


def assert_small_png(path):
    width, height = png_size(path)
    print(f"{path.name}: {width} x {height} px, {path.stat().st_size} bytes")
    assert (width, height) == (500, 320)
    assert path.stat().st_size < 60 * 1024


# model against transistors

def test_model_table_reads_and_gives_largest_error(tmp_path):
    runs = model_run(tmp_path)
    data = {corner: plot_datasheet.load_model(runs, corner) for corner in plot_datasheet.CORNERS}
    temp, circuit, model = data["tt"]
    print(f"{len(temp)} rows, {temp[0]} to {temp[-1]} C")
    assert len(temp) == 26 and temp[0] == -40 and temp[-1] == 85
    assert circuit[0] == pytest.approx(0.9956852)
    # the case's model is 0.3 mV high with 2 uV/C of slope about 27 C, so 85 C is worst
    assert plot_datasheet.largest_model_error(data) == pytest.approx(0.416e-3, abs=1e-6)


def test_model_folder_missing_fails(tmp_path):
    runs = model_run(tmp_path, corners=("tt", "ss_cold"))
    with pytest.raises(PlotError, match="model bench has not run at ff_hot"):
        plot_datasheet.plot_model(runs, tmp_path, "test")
    assert not (tmp_path / "vref_vs_temperature_model.png").exists()


def test_model_short_table_fails(tmp_path):
    runs = model_run(tmp_path, case="model_vs_temp_short.dat")
    with pytest.raises(PlotError, match="at least 26"):
        plot_datasheet.load_model(runs, "tt")


def test_model_garbled_table_fails(tmp_path):
    runs = model_run(tmp_path, case="model_vs_temp_garbled.dat")
    with pytest.raises(PlotError, match="not a number"):
        plot_datasheet.load_model(runs, "tt")


def test_model_plot_draws_a_small_png(tmp_path):
    runs = model_run(tmp_path)
    status = plot_datasheet.main(["--runs", str(runs), "--out", str(tmp_path), "--only", "model"])
    path = tmp_path / "vref_vs_temperature_model.png"
    assert status == 0
    assert_small_png(path)


def test_main_fails_when_a_plot_cannot_be_drawn(tmp_path):
    status = plot_datasheet.main(["--runs", str(tmp_path / "spec"), "--out", str(tmp_path),
                                  "--only", "model"])
    assert status == 1


# mismatch samples

def mismatch_run(folder, values, sigma, count=None):
    runs = folder / "spec"
    for number, value in enumerate(values, 1):
        sample = runs / "op" / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(f"note\nvref_v = {value:.6e} from= 1.4e-04 to= 1.5e-04\n")
    count = len(values) if count is None else count
    (runs / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f'vref_sigma,"tt, sigma of {count} samples",{sigma!r},V,schematic\n')
    return runs


def test_mismatch_samples_read_in_order(tmp_path):
    values = [1.0 + 0.001 * number for number in range(11)]
    runs = mismatch_run(tmp_path, values, float(np.std(values, ddof=1)))
    read = plot_datasheet.load_mismatch(runs)
    assert read == pytest.approx(values, abs=1e-9)


def test_mismatch_sigma_disagreeing_fails(tmp_path):
    values = [1.0, 1.002, 0.999, 1.004]
    runs = mismatch_run(tmp_path, values, 2 * float(np.std(values, ddof=1)))
    with pytest.raises(PlotError, match="differs"):
        plot_datasheet.load_mismatch(runs)


def test_mismatch_sample_missing_fails(tmp_path):
    runs = mismatch_run(tmp_path, [1.0, 1.002, 0.999], 0.001, count=4)
    with pytest.raises(PlotError, match="folders hold 3 samples"):
        plot_datasheet.load_mismatch(runs)


# netlist source of a run

def test_source_names_the_extracted_array_and_refuses_a_mix(tmp_path):
    extracted, schematic = tmp_path / "tt", tmp_path / "ss_cold"
    extracted.mkdir()
    schematic.mkdir()
    (extracted / "cells.spice").write_text("* The cells of bench tempco\n"
                                           "* sisbar_array, extracted by the project\n.subckt a\n")
    (schematic / "cells.spice").write_text("* The cells of bench tempco\n.subckt a\n")
    source = plot_datasheet.transistor_source([extracted])
    assert source == "transistors (schematic, array extracted)"
    assert plot_datasheet.transistor_source([schematic]) == "transistors (schematic)"
    with pytest.raises(PlotError, match="different netlists"):
        plot_datasheet.transistor_source([extracted, schematic])
    with pytest.raises(PlotError, match="missing"):
        plot_datasheet.transistor_source([tmp_path / "ff_hot"])


# output noise density

def noise_run(folder, band="noise_band.dat", corners=plot_datasheet.CORNERS):
    runs = folder / "spec"
    for corner in corners:
        run = runs / "noise" / corner
        run.mkdir(parents=True)
        shutil.copy(CASES / "noise_lf.dat", run / "noise_lf.dat")
        shutil.copy(CASES / band, run / "noise_band.dat")
        (run / "cells.spice").write_text("* The cells of bench noise\n"
                                         "* sisbar_array, extracted by the project\n.subckt a\n")
    return runs


def test_noise_bands_join_once_at_10_hz(tmp_path):
    runs = noise_run(tmp_path)
    frequency, density = plot_datasheet.load_noise(runs, "tt")
    print(f"{len(frequency)} points, {frequency[0]} to {frequency[-1]} Hz")
    assert frequency == pytest.approx([0.1, 1.0, 10.0, 1e3, 1e5])
    assert density[3] == pytest.approx(1.1e-6)
    assert density[2] == pytest.approx(1e-5)


def test_noise_bands_with_a_gap_fail(tmp_path):
    runs = noise_run(tmp_path, band="noise_band_gap.dat")
    with pytest.raises(PlotError, match="starts at 12 Hz"):
        plot_datasheet.load_noise(runs, "tt")


def test_noise_garbled_band_fails(tmp_path):
    runs = noise_run(tmp_path, band="noise_band_garbled.dat")
    with pytest.raises(PlotError, match="not a number"):
        plot_datasheet.load_noise(runs, "tt")


def test_noise_corner_missing_fails(tmp_path):
    runs = noise_run(tmp_path, corners=("tt", "ff_hot"))
    with pytest.raises(PlotError, match="has not run at ss_cold"):
        plot_datasheet.plot_noise(runs, tmp_path, "test")
    assert not (tmp_path / "noise_density.png").exists()


def test_noise_plot_draws_a_small_png(tmp_path):
    runs = noise_run(tmp_path)
    status = plot_datasheet.main(["--runs", str(runs), "--out", str(tmp_path), "--only", "noise"])
    path = tmp_path / "noise_density.png"
    assert status == 0
    assert_small_png(path)


# trim samples

def trim_run(folder, pairs, listed=None, case="command.log"):
    """Trim bench samples, each a command log with its (untrimmed, trimmed) TC, and values.csv."""
    runs = folder / "spec"
    text = (CASES / "trim" / case).read_text()
    for number, (untrimmed, trimmed) in enumerate(pairs, 1):
        sample = runs / "trim" / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        log = text.replace("tc_untrimmed_ppm = 17.6635", f"tc_untrimmed_ppm = {untrimmed!r}")
        log = log.replace("tc_trimmed_ppm = 17.4226", f"tc_trimmed_ppm = {trimmed!r}")
        (sample / "command.log").write_text(log)
        (sample / "cells.spice").write_text("* The cells of bench trim\n"
                                            "* sisbar_array, extracted by the project\n.subckt a\n")
    listed = [trimmed for _, trimmed in pairs] if listed is None else listed
    (runs / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        + "".join(f"tc_trimmed_mismatch,tt sample {number},{value!r},ppm/C,schematic\n"
                  for number, value in enumerate(listed, 1)))
    return runs


def test_trim_case_reads_its_figures(tmp_path):
    runs = trim_run(tmp_path, [(17.6635, 17.4226)])
    untrimmed, trimmed = plot_datasheet.load_trim(runs)
    assert untrimmed == pytest.approx([17.6635], abs=1e-9)
    assert trimmed == pytest.approx([17.4226], abs=1e-9)


def test_trim_samples_read_in_numeric_order(tmp_path):
    # sample 10 must follow sample 9, and untrimmed and trimmed must not swap
    pairs = [(20.0 + number, 40.0 - number) for number in range(11)]
    runs = trim_run(tmp_path, pairs)
    untrimmed, trimmed = plot_datasheet.load_trim(runs)
    print(f"untrimmed {untrimmed}, trimmed {trimmed}")
    assert untrimmed == pytest.approx([pair[0] for pair in pairs], abs=1e-9)
    assert trimmed == pytest.approx([pair[1] for pair in pairs], abs=1e-9)


def test_trim_garbled_log_fails(tmp_path):
    runs = trim_run(tmp_path, [(17.6635, 17.4226)], case="command_garbled.log")
    with pytest.raises(PlotError, match="not a number"):
        plot_datasheet.load_trim(runs)


def test_trim_log_without_a_figure_fails(tmp_path):
    runs = trim_run(tmp_path, [(17.6635, 17.4226)], case="command_no_untrimmed.log")
    with pytest.raises(PlotError, match="0 values of tc_untrimmed_ppm"):
        plot_datasheet.load_trim(runs)


def test_trim_tc_as_a_fraction_fails(tmp_path):
    runs = trim_run(tmp_path, [(17.6635e-6, 17.4226)])
    with pytest.raises(PlotError, match="not a box TC in ppm/C"):
        plot_datasheet.load_trim(runs)


def test_trim_sample_missing_fails(tmp_path):
    runs = trim_run(tmp_path, [(25.0, 18.0), (22.0, 16.0), (30.0, 21.0)],
                    listed=[18.0, 16.0, 21.0, 19.0])
    with pytest.raises(PlotError, match="folders hold 3 samples"):
        plot_datasheet.load_trim(runs)


def test_trim_values_disagreeing_fail(tmp_path):
    runs = trim_run(tmp_path, [(25.0, 18.0), (22.0, 16.0)], listed=[25.0, 22.0])
    with pytest.raises(PlotError, match="differ from the samples"):
        plot_datasheet.load_trim(runs)


def test_trim_without_samples_fails(tmp_path):
    status = plot_datasheet.main(["--runs", str(tmp_path / "spec"), "--out", str(tmp_path),
                                  "--only", "trim"])
    assert status == 1
    assert not (tmp_path / "trim_tc_histogram.png").exists()


def test_trim_plot_draws_a_small_png(tmp_path):
    runs = trim_run(tmp_path, [(25.2, 34.7), (22.7, 17.0), (17.8, 16.6)])
    status = plot_datasheet.main(["--runs", str(runs), "--out", str(tmp_path), "--only", "trim"])
    path = tmp_path / "trim_tc_histogram.png"
    assert status == 0
    assert_small_png(path)
