# Noise budget tests

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise"
sys.path.insert(0, str(ROOT / "tools"))

import noise_budget  # noqa: E402
from noise_budget import BudgetError  # noqa: E402


def shares_of(case):
    total, contributions = noise_budget.read_totals(CASES / case)
    shares, included, excluded = noise_budget.budget(total, contributions)
    print(f"{case}: " + ", ".join(f"{block} {share:.2f}" for block, share in shares.items()))
    return shares, included, excluded


# known answer

def test_devices_give_known_shares_without_their_generators():
    shares, included, excluded = shares_of("band_known.txt")
    assert shares["opamp"] == pytest.approx(40.0)
    assert shares["array_pnp"] == pytest.approx(30.0)
    assert shares["mirror"] == pytest.approx(15.0)
    assert shares["array_res"] == pytest.approx(10.0)
    assert shares["outstage"] == pytest.approx(5.0)
    assert shares["bench"] == pytest.approx(0.0, abs=1e-12)
    assert len(included) == 6


def test_extracted_devices_keep_their_blocks():
    # Magic numbers the devices of a drawn block (x1, x12), so x1 must not swallow x12.
    known, _, _ = shares_of("band_known.txt")
    extracted, included, _ = shares_of("band_extracted.txt")
    assert extracted == pytest.approx(known)
    assert len(included) == 7


def test_test_mux_nmos_switches_are_left_out_even_when_negative_or_nan():
    shares, included, excluded = shares_of("band_known.txt")
    assert sorted(name.split(".")[-2] for name in excluded) == ["xmhold", "xmselb"]
    assert shares["tmux"] == 0.0


def test_trim_switches_are_left_out_and_their_listing_bounded():
    shares, included, excluded = shares_of("band_trim_switch.txt")
    assert [name.split(".")[3] for name in excluded if "xtrim" in name] == ["xma0"]
    assert shares["trim"] == 0.0
    assert shares["opamp"] == pytest.approx(40.0)


def test_blocks_follow_the_instance_path():
    assert noise_budget.block_of("m.xana.xbufp.xm1.msky130_fd_pr__nfet_g5v0d10v5") == "bufp"
    assert noise_budget.block_of("m.xana.xmirror.x12.msky130_fd_pr__pfet_g5v0d10v5") == "mirror"
    assert noise_budget.block_of("m.xana.xopamp.x3.msky130_fd_pr__nfet_g5v0d10v5") == "opamp"
    assert noise_budget.block_of("r.xana.xarray.x12.x0.rbody") == "array_res"
    assert noise_budget.block_of("q.xana.xarray.x405.qsky130_fd_pr__pnp_05v5_w3p40l3p40") == "array_pnp"
    assert noise_budget.block_of("rsup") == "bench"


def test_ranking_follows_the_values_in_both_orders():
    known, _, _ = shares_of("band_known.txt")
    swapped, _, _ = shares_of("band_swapped.txt")
    assert [block for block, share in noise_budget.ranked(known)][:3] == \
        ["opamp", "array_pnp", "mirror"]
    assert [block for block, share in noise_budget.ranked(swapped)][:3] == \
        ["mirror", "array_pnp", "opamp"]


def test_command_prints_every_block_in_percent(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_budget.py"),
                             "--file", str(CASES / "band_known.txt"), "--prefix", "lf_share",
                             "--log", str(CASES / "run_dc_op.log")],
                            capture_output=True, text=True, cwd=tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "lf_share_opamp_pct = 40.000" in lines
    assert "lf_share_array_res_pct = 10.000" in lines
    assert len(lines) == len(noise_budget.BLOCKS)


# refused inputs

@pytest.mark.parametrize("case, message", [
    ("band_garbled.txt", "not a number"),
    ("band_nan.txt", "a power of at least 0"),
    ("band_silent_resistors.txt", "resistors contribute no noise"),
    ("band_total_only.txt", "no device contributions"),
    ("band_short.txt", "add up to"),
    ("band_trim_switch_large.txt", "NMOS switches left out list -2.06 % of the total"),
    ("band_missing.txt", "cannot read"),
])
def test_bad_device_list_fails(case, message):
    with pytest.raises(BudgetError, match=message):
        shares_of(case)


def test_transient_operating_point_is_refused():
    noise_budget.check_operating_point(CASES / "run_dc_op.log")
    with pytest.raises(BudgetError, match="transient op"):
        noise_budget.check_operating_point(CASES / "run_transient_op.log")


def test_command_fails_on_a_transient_operating_point(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_budget.py"),
                             "--file", str(CASES / "band_known.txt"),
                             "--log", str(CASES / "run_transient_op.log")],
                            capture_output=True, text=True, cwd=tmp_path)
    print(result.stderr)
    assert result.returncode == 1
    assert result.stdout == ""
