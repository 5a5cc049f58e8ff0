#!/usr/bin/env python3
"""Draw the datasheet's plots from the runs that `signoff run signoff/sisbar.toml` leaves.

Reads build/signoff/sisbar/spec/BENCH/CORNER/*.dat and writes PNG files to doc/plots/. Each plot's
title names the bench; the datasheet names the run.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import read_wrdata  # noqa: E402

RUNS = Path("build/signoff/sisbar/spec")
OUT = Path("doc/plots")
CORNERS = ("ss_cold", "ss_low_rc", "tt", "ff_hot", "ff_high_rc")


def run_file(bench, corner, name):
    path = RUNS / bench / corner / name
    if not path.exists():
        raise SystemExit(f"plot_datasheet: missing {path}; run signoff first")
    return read_wrdata(str(path))


def plot_tempco():
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        data = run_file("tempco", corner, "tempco.dat")
        axes.plot(data["temp"], data["vref"] * 1e3, marker=".", label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("Vref (mV)")
    axes.set_title("Vref against temperature, bench tempco", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(OUT / "vref_vs_temperature.png")
    print(f"plot_datasheet: wrote {OUT / 'vref_vs_temperature.png'}")


def plot_psrr():
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        data = run_file("psrr", corner, "psrr.dat")
        difference = np.abs(data["v(vrefp)"] - data["v(vrefn)"])
        axes.semilogx(data["frequency"], -20 * np.log10(difference), label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection (dB)")
    axes.set_title("Differential supply rejection, bench psrr", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(OUT / "psrr.png")
    print(f"plot_datasheet: wrote {OUT / 'psrr.png'}")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    plot_tempco()
    plot_psrr()


if __name__ == "__main__":
    main()
