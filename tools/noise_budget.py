#!/usr/bin/env python3
# SISBAR noise contributors by block

import argparse
import math
import sys

from measure import MeasureError, check_dc_operating_point, run_folder_path

TOTAL = "onoise_total"

# every block's share is printed, even at zero, so that a figure never goes missing
BLOCKS = ("opamp", "mirror", "array_pnp", "array_res", "outstage", "bufp", "bufn",
          "startup", "tmux", "trim", "pd", "bench")

# The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, and NaN at ss_cold
# with no drain-source voltage, so the NMOS of the test mux, of the trim switches and of the
# power-down leaf's shifter and drivers are left out of the shares. Their listed noise stays in
# ngspice's total, so it is bounded.
EXCLUDED_BLOCKS = ("tmux", "trim", "pd")
EXCLUDED_MODEL = "nfet"
EXCLUDED_LIMIT = 0.01

# device contributions must add up to the analysis total within this fraction
SUM_TOLERANCE = 0.01


class BudgetError(Exception):
    pass


def log(message):
    print("noise_budget: " + message, file=sys.stderr, flush=True)


# read the device list

def read_totals(path):
    """Integrated output noise power (V^2) of the total and of each name, from `print all`."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror}")

    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split("=")
        if len(fields) != 2 or not fields[0].strip() or not fields[1].strip():
            raise BudgetError(f"{path}:{number}: not 'name = value': '{line.strip()}'")
        name = fields[0].strip().lower()
        if not name.startswith(TOTAL):
            continue
        try:
            value = float(fields[1].split()[0])
        except ValueError:
            raise BudgetError(f"{path}:{number}: '{fields[1].strip()}' is not a number")
        if name in values:
            raise BudgetError(f"{path}:{number}: {name} appears twice")
        values[name] = value

    if TOTAL not in values:
        raise BudgetError(f"{path}: no {TOTAL}")
    total = values.pop(TOTAL)
    if not math.isfinite(total) or total <= 0:
        raise BudgetError(f"{path}: {TOTAL} is {total}, a positive power is needed")
    if not values:
        raise BudgetError(f"{path}: no device contributions (the deck must give .noise "
                          "a points-per-summary count)")

    # drop the separator after the total's name
    devices = {}
    for name, value in values.items():
        rest = name[len(TOTAL):]
        if rest[:1] not in "._" or len(rest) < 2:
            raise BudgetError(f"{path}: {name} is not {TOTAL} and a device name")
        devices[rest[1:]] = value
    return total, devices


def device_names(names):
    """Names that are devices, not one noise generator of a device listed as well."""
    names = set(names)
    generators = set()
    for name in names:
        for cut, character in enumerate(name):
            if character in "._" and name[:cut] in names:
                generators.add(name)
                break
    return sorted(names - generators)


def check_operating_point(path):
    """Refuse a log whose operating point came from ngspice's transient op."""
    try:
        check_dc_operating_point(path, expected="noise", what="noise analysis")
    except MeasureError as error:
        raise BudgetError(str(error))


# group by block

def block_of(device):
    """Block of a device named as ngspice lists it, for example m.xana.xopamp.xm4.msky130..."""
    parts = device.split(".")
    if len(parts) < 3:
        return "bench"
    kind, block = parts[0], parts[2]
    if block == "xarray":
        return {"q": "array_pnp", "r": "array_res"}.get(kind, "array_other")
    return block[1:] if block.startswith("x") else block


def is_excluded(device):
    return block_of(device) in EXCLUDED_BLOCKS and EXCLUDED_MODEL in device.split(".")[-1]


def excluded_power(total, contributions, excluded):
    """Signed sum of the excluded devices' finite listed noise, refused above the limit."""
    listed = sum(contributions[name] for name in excluded if math.isfinite(contributions[name]))
    if abs(listed) > EXCLUDED_LIMIT * total:
        raise BudgetError(f"the NMOS switches left out list {100.0 * listed / total:.3g} % of the "
                          f"total, more than the {100.0 * EXCLUDED_LIMIT:g} % the total can carry")
    return listed


def budget(total, contributions):
    """Shares of the output noise power by block, in percent, and the included devices."""
    devices = device_names(contributions)
    included = {name: contributions[name] for name in devices if not is_excluded(name)}
    excluded = [name for name in devices if is_excluded(name)]
    excluded_power(total, contributions, excluded)

    # refuse a contribution that cannot be a power
    for name, value in included.items():
        if not math.isfinite(value) or value < 0:
            raise BudgetError(f"{name} contributes {value}, a power of at least 0 is needed")

    # hold the devices to the analysis total
    summed = sum(included.values())
    if abs(summed - total) > SUM_TOLERANCE * total:
        raise BudgetError(f"the devices add up to {summed:.4g} V^2, the total is {total:.4g} V^2")

    # demand noise from the array's poly resistors
    if not any(value > 0 for name, value in included.items() if block_of(name) == "array_res"):
        raise BudgetError("the array's resistors contribute no noise")

    shares = {block: 0.0 for block in BLOCKS}
    for name, value in included.items():
        block = block_of(name)
        shares[block] = shares.get(block, 0.0) + 100.0 * value / summed
    return shares, included, excluded


def ranked(values):
    """Names and values, largest first; ties keep their names' order."""
    return sorted(values.items(), key=lambda item: (-item[1], item[0]))


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Shares of a .noise band's output noise by block, from `print all` of "
                    "its integrated-noise plot under set sqrnoise")
    parser.add_argument("--file", required=True, help="relative names are taken in $SIGNOFF_DIR")
    parser.add_argument("--prefix", default="share", help="figures are PREFIX_BLOCK_pct")
    parser.add_argument("--band", default="the band", help="words for the log")
    parser.add_argument("--top", type=int, default=5, help="devices named in the log")
    parser.add_argument("--log", help="simulator log whose operating point is checked")
    args = parser.parse_args(argv)

    try:
        if args.log:
            check_operating_point(run_folder_path(args.log))
        total, contributions = read_totals(run_folder_path(args.file))
        shares, included, excluded = budget(total, contributions)
    except BudgetError as error:
        print(f"noise_budget.py: error: {error}", file=sys.stderr)
        return 1

    # name the largest blocks and devices
    listed = excluded_power(total, contributions, excluded)
    log(f"{args.band}: {math.sqrt(total) * 1e6:.2f} uV rms from {len(included)} devices; "
        f"{len(excluded)} NMOS of the test mux, the trim and the power-down leaf left out of the "
        f"shares, listing "
        f"{100.0 * listed / total:+.4f} % of the total together")
    for name in excluded:
        if block_of(name) == "trim" and abs(contributions[name]) > 1e-7 * total:
            log(f"{args.band} left out {name}: {100.0 * contributions[name] / total:+.5f} %")
    log(f"{args.band} by block: " + ", ".join(f"{block} {share:.1f} %"
                                               for block, share in ranked(shares) if share > 0))
    for name, value in ranked(included)[:args.top]:
        log(f"{args.band} device {name}: {100.0 * value / total:.1f} %")

    for block, share in shares.items():
        print(f"{args.prefix}_{block}_pct = {share:.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
