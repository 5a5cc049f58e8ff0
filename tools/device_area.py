#!/usr/bin/env python3
# Device area of the undrawn blocks

import argparse
import sys
from pathlib import Path

BLOCKS = ("sisbar_outstage", "sisbar_bufp", "sisbar_bufn", "sisbar_startup", "sisbar_tmux",
          "sisbar_trim", "sisbar_pd")

# leaf cells that other blocks instantiate, counted inside each block that uses them
SHARED = ("sisbar_shifter",)

MOS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
RESISTORS = ("sky130_fd_pr__res_high_po",)
CAPACITORS = ("sky130_fd_pr__cap_mim_m3_1",)

# drawn cell of each fixed pnp, width and height in um
PNP_CELLS = {"sky130_fd_pr__pnp_05v5_W3p40L3p40": (6.7, 6.7)}

PORT_COUNTS = dict([(model, 4) for model in MOS] + [(model, 3) for model in RESISTORS]
                   + [(model, 2) for model in CAPACITORS] + [(model, 3) for model in PNP_CELLS])

KINDS = ("MOS gate", "res_high_po", "cap_mim_m3_1", "pnp")


class AreaError(Exception):
    pass


def log(message):
    print("device_area: " + message, file=sys.stderr, flush=True)


# netlist reading

def logical_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AreaError(f"cannot read {path}: {error.strerror}")

    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise AreaError(f"{path}:{number}: continuation with no line before it")
            lines[-1][1] += " " + stripped[1:].strip()
            continue
        lines.append([number, stripped])
    return [(number, line) for number, line in lines]


def read_subcircuits(path):
    """Return {name: (ports, [(line number, instance line)])} for every .subckt in path."""
    subcircuits = {}
    current = None
    for number, line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise AreaError(f"{path}:{number}: .subckt inside {current}")
            if len(words) < 2:
                raise AreaError(f"{path}:{number}: .subckt with no name")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise AreaError(f"{path}:{number}: .ends with no .subckt open")
            current = None
        elif keyword.startswith("."):
            raise AreaError(f"{path}:{number}: unexpected control line '{line}'")
        elif current is None:
            raise AreaError(f"{path}:{number}: device outside any .subckt: '{line}'")
        else:
            subcircuits[current][1].append((number, line))
    if current is not None:
        raise AreaError(f"{path}: .subckt {current} has no .ends")
    if not subcircuits:
        raise AreaError(f"{path}: no .subckt found")
    return subcircuits


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise AreaError(f"{where}: '{text}' is not a plain number in um")
    if not value > 0:
        raise AreaError(f"{where}: '{text}' must be positive")
    return value


def split_instance(line, where):
    words = line.split()
    positional = []
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise AreaError(f"{where}: cannot read parameter '{word}'")
            parameters[key.lower()] = value
        elif parameters:
            raise AreaError(f"{where}: '{word}' after the parameters")
        else:
            positional.append(word)
    if len(positional) < 2:
        raise AreaError(f"{where}: no nodes or no model in '{line}'")
    return positional[:-1], positional[-1], parameters


def multiplier(parameters, where):
    # The kit's mult only scales the mismatch draw, and m= repeats the device, so a device
    # that gives mult without the same m is ambiguous.
    count = number(parameters.get("m", "1"), where)
    if "mult" in parameters and number(parameters["mult"], where) != count:
        raise AreaError(f"{where}: mult={parameters['mult']} differs from m={count:g}")
    if count != int(count):
        raise AreaError(f"{where}: multiplier {count:g} is not a whole number")
    return int(count)


def device_area(model, parameters, where):
    """Return (kind, area in um2) of one kit device."""
    count = multiplier(parameters, where)
    if model in PNP_CELLS:
        width, height = PNP_CELLS[model]
        return "pnp", width * height * count

    for key in ("w", "l"):
        if key not in parameters:
            raise AreaError(f"{where}: {model} has no {key}=")
    width = number(parameters["w"], where)
    length = number(parameters["l"], where)

    # w is the total width of every finger in the kit's models, so nf changes no area
    if model in MOS:
        fingers = number(parameters.get("nf", "1"), where)
        if fingers != int(fingers):
            raise AreaError(f"{where}: nf={parameters['nf']} is not a whole number")
        return "MOS gate", width * length * count
    if model in RESISTORS:
        return "res_high_po", width * length * count
    return "cap_mim_m3_1", width * length * count


def block_area(subcircuits, name, path, stack=()):
    """Sum the device areas of one subcircuit, each instance of a local subcircuit counted."""
    if name in stack:
        raise AreaError(f"{path}: {name} instantiates itself")
    ports, instances = subcircuits[name]
    areas = dict.fromkeys(KINDS, 0.0)
    devices = 0
    wire_loads = 0

    for line_number, line in instances:
        where = f"{path}:{line_number}"
        letter = line[0].upper()

        # skip wire load estimates
        if letter == "C" and line.split()[0].lower().startswith("cw_"):
            fields = line.split()
            if len(fields) < 4:
                raise AreaError(f"{where}: cannot read wire load '{line}'")
            wire_loads += 1
            continue
        if letter != "X":
            raise AreaError(f"{where}: element '{line.split()[0]}' is not a kit device "
                            "or a wire load (Cw_...)")

        nodes, model, parameters = split_instance(line, where)

        # descend into local subcircuits
        if model in subcircuits:
            if len(nodes) != len(subcircuits[model][0]):
                raise AreaError(f"{where}: {len(nodes)} nodes, {model} has "
                                f"{len(subcircuits[model][0])} ports")
            if parameters:
                raise AreaError(f"{where}: parameters on a subcircuit instance of {model}")
            child, child_devices, child_wires = block_area(subcircuits, model, path,
                                                           stack + (name,))
            for kind in KINDS:
                areas[kind] += child[kind]
            devices += child_devices
            wire_loads += child_wires
            continue

        if model not in PORT_COUNTS:
            raise AreaError(f"{where}: unknown device model '{model}'")
        if len(nodes) != PORT_COUNTS[model]:
            raise AreaError(f"{where}: {model} takes {PORT_COUNTS[model]} nodes, "
                            f"the line has {len(nodes)}")
        kind, area = device_area(model, parameters, where)
        areas[kind] += area
        devices += 1

    return areas, devices, wire_loads


def cell_area(cell, folder="spice", shared_cells=SHARED):
    path = Path(folder) / f"{cell}.spice"
    if not path.exists():
        raise AreaError(f"missing netlist {path}")
    subcircuits = read_subcircuits(path)
    if cell not in subcircuits:
        raise AreaError(f"{path}: no .subckt {cell}")

    # add the shared leaf cells that the netlist names
    text = path.read_text().lower()
    for shared in shared_cells:
        shared_path = Path(folder) / f"{shared}.spice"
        if shared != cell and shared not in subcircuits and shared in text:
            subcircuits.update(read_subcircuits(shared_path))
    areas, devices, wire_loads = block_area(subcircuits, cell, path)
    if devices == 0:
        raise AreaError(f"{path}: {cell} holds no device")
    return areas, devices


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Device area estimate of SISBAR blocks")
    parser.add_argument("cells", nargs="*", default=list(BLOCKS),
                        help="cells to sum (default: every block that is not drawn)")
    parser.add_argument("--folder", default="spice", help="folder of the {cell}.spice netlists")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_arguments(argv)
    total = 0.0
    print("Device area estimate from the schematics: the sum of MOS gate (W x L), resistor and "
          "MIM (w x l) and pnp cell areas. Wiring, spacing, wells and guard rings are left out.")
    print(f"{'block':<18}{'devices':>8}{'MOS gate':>11}{'res_high_po':>13}{'cap_mim':>10}"
          f"{'pnp':>8}{'total um2':>12}")
    try:
        for cell in args.cells:
            log(f"reading {Path(args.folder) / (cell + '.spice')}")
            areas, devices = cell_area(cell, args.folder)
            block_total = sum(areas.values())
            total += block_total
            print(f"{cell:<18}{devices:>8}{areas['MOS gate']:>11.0f}{areas['res_high_po']:>13.0f}"
                  f"{areas['cap_mim_m3_1']:>10.0f}{areas['pnp']:>8.0f}{block_total:>12.0f}")
    except AreaError as error:
        log(f"error: {error}")
        return 1
    print(f"{'total':<18}{'':>8}{'':>11}{'':>13}{'':>10}{'':>8}{total:>12.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
