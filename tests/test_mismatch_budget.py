"""Tests of the mismatch budget."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import mismatch_budget  # noqa: E402

CASES = ROOT / "tests" / "cases" / "budget"


def synthetic_samples(count=40, offset_gain=8.0, ratio_gain=10.0):
    """Samples whose Vref follows known gains: 8 mV per mV of op-amp offset, 10 mV per % of IOUT/IA."""
    generator = np.random.default_rng(7)
    samples = []
    for _ in range(count):
        offset = generator.normal(0, 0.5)
        iout_ratio = generator.normal(0, 0.3)
        ia_ib = generator.normal(0, 0.2)
        ia = 6.1 * (1 + generator.normal(0, 0.01))
        ib = ia / (1 + ia_ib / 100)
        iout = 0.5 * ia * (1 + iout_ratio / 100)
        icm = 0.5 * ia * (1 + generator.normal(0, 0.3) / 100)
        bufp = generator.normal(0, 0.3)
        bufn = generator.normal(0, 0.3)
        vref_mv = 1000 + offset_gain * offset + ratio_gain * iout_ratio + bufp - bufn
        vcm_mv = 1650 + 3 * offset + (bufp + bufn) / 2
        samples.append({"vref_v": vref_mv / 1e3, "vcm_v": vcm_mv / 1e3, "va_minus_vb_mv": offset,
                        "icore_ua": ia, "ib_ua": ib, "iout_ua": iout, "icm_ua": icm,
                        "bufp_offset_mv": bufp, "bufn_offset_mv": bufn})
    return samples


def test_known_gains_and_shares():
    samples = synthetic_samples()
    (parts, rest), total = mismatch_budget.budget(samples)["vref"]
    slope, sigma, share = parts["core op-amp offset VA - VB (mV)"]
    assert slope == pytest.approx(8.0, rel=1e-3)
    assert share == pytest.approx(8.0 * sigma, rel=1e-3)
    slope, _, _ = parts["mirror ratio IOUT/IA (%)"]
    assert slope == pytest.approx(10.0, rel=1e-2)
    slope, _, _ = parts["VREFN buffer offset (mV)"]
    assert slope == pytest.approx(-1.0, rel=1e-3)
    assert rest < 0.01
    assert total > share


def test_a_negative_gain_gives_a_positive_share():
    samples = synthetic_samples(offset_gain=-8.0)
    (parts, _), _ = mismatch_budget.budget(samples)["vref"]
    slope, sigma, share = parts["core op-amp offset VA - VB (mV)"]
    assert slope == pytest.approx(-8.0, rel=1e-3)
    assert share == pytest.approx(8.0 * sigma, rel=1e-3)


def test_too_few_samples_fail():
    with pytest.raises(mismatch_budget.BudgetError, match="samples for"):
        mismatch_budget.budget(synthetic_samples(count=5))


def test_garbled_value_fails():
    with pytest.raises(mismatch_budget.BudgetError, match="not a number"):
        mismatch_budget.read_sample(CASES / "garbled_run.log")


def test_missing_value_fails():
    with pytest.raises(mismatch_budget.BudgetError, match="bufn_offset_mv"):
        mismatch_budget.read_sample(CASES / "missing_run.log")


def test_empty_folder_fails(tmp_path):
    assert mismatch_budget.main([str(tmp_path)]) == 1
