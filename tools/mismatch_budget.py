#!/usr/bin/env python3
"""Mismatch budget of Vref and VCM by block, from the op bench's samples."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, printed_figures  # noqa: E402

NEEDED = ("vref_v", "vcm_v", "va_minus_vb_mv", "icore_ua", "ib_ua", "iout_ua", "icm_ua",
          "bufp_offset_mv", "bufn_offset_mv")


class BudgetError(Exception):
    pass


def read_sample(path):
    """The op bench's figures from one sample's run.log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror}")
    try:
        return printed_figures(text, NEEDED, path)
    except MeasureError as error:
        raise BudgetError(str(error))


def sample_logs(folder):
    logs = sorted(Path(folder).glob("*_sample_*/run.log"))
    if not logs:
        raise BudgetError(f"no sample folders with a run.log under {folder}")
    return logs


def shares(target, regressors):
    """Multiple least-squares fit of target on the regressors.

    Returns, for each regressor, its coefficient and its share (|coefficient| times its sigma),
    and the sigma of what the regressors leave.
    """
    names = list(regressors)
    columns = np.column_stack([regressors[name] for name in names])
    count = len(target)
    if count < len(names) + 3:
        raise BudgetError(f"{count} samples for {len(names)} quantities: at least "
                          f"{len(names) + 3} needed")
    design = np.column_stack([np.ones(count), columns - columns.mean(axis=0)])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise BudgetError("the quantities are not independent across the samples")
    coefficients, *_ = np.linalg.lstsq(design, target, rcond=None)
    residual = target - design @ coefficients
    result = {}
    for index, name in enumerate(names):
        slope = coefficients[index + 1]
        sigma = np.std(columns[:, index], ddof=1)
        result[name] = (slope, sigma, abs(slope) * sigma)
    rest = float(np.std(residual, ddof=len(names) + 1))
    return result, rest


def budget(samples):
    """Shares of the sigma of Vref and of VCM, both in mV."""
    table = {name: np.array([sample[name] for sample in samples]) for name in NEEDED}
    offset = table["va_minus_vb_mv"]
    iout_ia = 100 * (table["iout_ua"] / table["icore_ua"] / np.mean(table["iout_ua"] /
                                                                   table["icore_ua"]) - 1)
    ia_ib = 100 * (table["icore_ua"] / table["ib_ua"] / np.mean(table["icore_ua"] /
                                                               table["ib_ua"]) - 1)
    icm_ia = 100 * (table["icm_ua"] / table["icore_ua"] / np.mean(table["icm_ua"] /
                                                                 table["icore_ua"]) - 1)
    # Vref = (RP - RN) + bufp offset - bufn offset, so each buffer's share is its own sigma
    bufp = table["bufp_offset_mv"]
    bufn = table["bufn_offset_mv"]
    buffers_vref = {
        "VREFP buffer offset (mV)": (1.0, np.std(bufp, ddof=1), np.std(bufp, ddof=1)),
        "VREFN buffer offset (mV)": (-1.0, np.std(bufn, ddof=1), np.std(bufn, ddof=1)),
    }
    core_vref, rest_vref = shares(table["vref_v"] * 1e3 - bufp + bufn, {
        "core op-amp offset VA - VB (mV)": offset,
        "mirror ratio IOUT/IA (%)": iout_ia,
        "mirror ratio IA/IB (%)": ia_ib,
    })

    # VCM = RM + the mean of the buffer offsets
    mean_offset = (bufp + bufn) / 2
    buffers_vcm = {
        "mean of the buffer offsets (mV)": (1.0, np.std(mean_offset, ddof=1),
                                            np.std(mean_offset, ddof=1)),
    }
    core_vcm, rest_vcm = shares(table["vcm_v"] * 1e3 - mean_offset, {
        "core op-amp offset VA - VB (mV)": offset,
        "mirror ratio ICM/IA (%)": icm_ia,
        "mirror ratio IA/IB (%)": ia_ib,
    })
    return {
        "vref": (({**core_vref, **buffers_vref}, rest_vref), np.std(table["vref_v"] * 1e3, ddof=1)),
        "vcm": (({**core_vcm, **buffers_vcm}, rest_vcm), np.std(table["vcm_v"] * 1e3, ddof=1)),
    }


def print_table(title, fitted, sigma, rest_name):
    parts, rest = fitted
    print(f"\n{title}\n")
    print("| Source | Its sigma | Share |")
    print("|---|---|---|")
    for name, (_, spread, share) in parts.items():
        unit = "%" if name.endswith("(%)") else "mV"
        label = name.rsplit(" (", 1)[0]
        print(f"| {label} | {spread:.3g} {unit} | {share:.2f} mV |")
    print(f"| {rest_name} | | {rest:.2f} mV |")
    print(f"| All, sigma over the samples | | {sigma:.2f} mV |")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the op bench's folder of a signoff run, holding *_sample_*/")
    args = parser.parse_args(argv)
    try:
        logs = sample_logs(args.folder)
        print(f"mismatch_budget: reading {len(logs)} samples under {args.folder}", file=sys.stderr)
        samples = [read_sample(path) for path in logs]
        result = budget(samples)
    except BudgetError as error:
        print(f"mismatch_budget: {error}", file=sys.stderr)
        return 1
    print(f"samples = {len(samples)}")
    print_table("Sigma of Vref", result["vref"][0], result["vref"][1],
                "rest: R1, R2/R3 units, pnp and what the fit leaves")
    print_table("Sigma of VCM", result["vcm"][0], result["vcm"][1],
                "rest: Rcm, CM amplifier, R1, R3, pnp and what the fit leaves")
    return 0


if __name__ == "__main__":
    sys.exit(main())
