#!/usr/bin/env python3
# SISBAR trim bench

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
import gen_array  # noqa: E402
import gen_tester  # noqa: E402
import trim_procedure as procedure  # noqa: E402
from measure import MeasureError, box_tc_ppm, temperature_label  # noqa: E402
from model_bench import BenchError, Simulator, environment  # noqa: E402

# Procedure constants, fixed for every part: the model's fit at tt, from model_params.txt of
# `signoff sim signoff/sisbar.toml model --corner tt --samples 0 --schematic` on the schematics.
VG0 = 1.10358825
ETA = 4.9661363
DVBE_TC = 2.43567026e-05
SWITCH_UNITS = 13.1265131 / 1602.15711

SWEEP_TEMPS = [-40.0 + 10.0 * step for step in range(13)] + [85.0]
FINE_STEP = 5.0
RESET = gen_array.TRIM_RESET

# The two-temperature procedure measures its slope per code at reset and this many codes above
SLOPE_STEP = 8

# Settled Vref is averaged over this span after each power-up, and compared with the span before
# it to show that it has settled
SETTLE_FROM = 90e-6
SETTLE_TO = 100e-6
SETTLE_BEFORE = 80e-6
SETTLE_LIMIT = 100e-6

# Vref after the controller's write and Vref with the pins held at the code read back agree this well
WRITE_AGREEMENT = 200e-6

# The one-temperature procedure reads E1 and E2 and writes the code at 27 C at every corner, as a
# production tester does; the corner sets the process, the supplies and the passives, and the
# sweeps cover -40 to 85 C.
TRIM_TEMP = 27.0

# The trim write starts at the tester's first word and ends this long before the average starts
WRITE_WINDOW = 1e-6
SETTLE_AFTER_WRITE = 20e-6

TRIM_PINS = " ".join(f"trim{bit} trimb{bit}" for bit in range(gen_array.TRIM_BITS))

SUPPLIES = """\
* supplies through their source impedance; VDDD settles before the tester releases RST_N
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup VDD 2
Vgnd VSS 0 0
Vlogic vlogic 0 pwl(0 0 10u {vddd})
Rlogic vlogic vddd 50
"""

ANALOG = """
XANA VDD VSS VREFP VREFN tpin sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 trim0 trim1 trim2 trim3 trim4 trim5
+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 pd pdb sisbar_analog

* ADC reservoir and tester load
Cres VREFP VREFN 200p
Ctester tpin VSS 10p

.include spice/sisbar_analog.spice
"""

STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def log(message):
    print(f"trim: {message}", file=sys.stderr, flush=True)


def us(value):
    return f"{value * 1e6:.3f}u"


def trim_pins_check():
    """Control lines that read the trim code back from the pins at the end of a run."""
    lines = ["let code_seen = 0"]
    for bit in range(gen_array.TRIM_BITS):
        lines += [f"meas tran trim_level avg v(trim{bit}) from={us(SETTLE_FROM)} to={us(SETTLE_TO)}",
                  f"meas tran trimb_level avg v(trimb{bit}) from={us(SETTLE_FROM)} to={us(SETTLE_TO)}",
                  "if trim_level > trimb_level",
                  f"  let code_seen = code_seen + {1 << bit}",
                  "end"]
    return lines


def readout_deck():
    """E1 then E2 through the test mux, each read on TPIN at the end of its window."""
    steps = [("E1", gen_tester.WINDOWS["E1"], "E1"), ("E2", gen_tester.WINDOWS["E2"], "E2")]
    stimulus, schedule, stop = gen_tester.tester(steps)
    deck = ["SISBAR trim bench: E1 and E2 read on the test pin", "", SUPPLIES]
    deck += ["* tester, controller in d_cosim, select and trim drivers"]
    deck += [line.replace("$ROOT", str(ROOT)) for line in stimulus]
    deck += ["", ANALOG, ".control", "save tpin VREFP VREFN xana.va xana.e2 " + TRIM_PINS,
             f"tran 0.1u {us(stop)}", "let vref = v(VREFP) - v(VREFN)"]
    for broken, made, end, channel, note in schedule:
        name = channel.lower()
        node = gen_tester.NODES[channel]
        deck += [
            f"meas tran {name}_v avg v(tpin) from={us(end - 1e-6)} to={us(end)}",
            f"meas tran {name}_node_v avg v({node}) from={us(end - 1e-6)} to={us(end)}",
            f"meas tran vref_{name}_v avg vref from={us(end - 1e-6)} to={us(end)}",
        ]
    deck += trim_pins_check()
    deck += ['echo "code_seen = $&code_seen"', ".endc", ".end"]
    return "\n".join(deck) + "\n"


def standard_cells(deck_text, run_dir):
    """Copy the kit's subcircuits of the logic cells a deck uses into the run folder."""
    names = sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", deck_text)))
    if not names:
        return None
    library = Path(environment("PDK_ROOT")) / STANDARD_CELLS
    text = library.read_text()
    cells = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise BenchError(f"{library} has no subcircuit {name}")
        cells.append(match.group(0))
    path = run_dir / "standard_cells.spice"
    path.write_text("* logic cells from the kit\n" + "\n\n".join(cells) + "\n")
    return path


def with_cells(deck_text, run_dir):
    """Include the logic cells a deck uses ahead of its .control block."""
    path = standard_cells(deck_text, run_dir)
    if path is None:
        return deck_text
    return deck_text.replace("\n.control\n", f"\n.include {path}\n.control\n", 1)


def held_stimulus(code):
    """The tester's stimulus with the controller replaced by its outputs held at a trim code.

    Every deck of a sample must hold the same devices in the same order, because each device's
    mismatch is drawn in turn from the sample's seed; this keeps the pads and drivers and holds
    only the digital outputs, which draw nothing.
    """
    stimulus, _, _ = gen_tester.tester([])
    lines = []
    for line in stimulus:
        if line.startswith(".model ctrl "):
            continue
        if not line.startswith("Actrl "):
            lines.append(line)
            continue
        outputs = re.match(r"Actrl \[[^]]*\] \[([^]]*)\] ctrl$", line)
        if not outputs:
            raise BenchError(f"unparsed controller line: {line}")
        names = outputs.group(1).split()
        sources = []
        for name in names:
            pin = name[len("d_"):]
            if re.fullmatch(r"sel\d|tdo|pd", pin):
                level = 0
            elif re.fullmatch(r"selb\d|pdb", pin):
                level = 1
            elif re.fullmatch(r"trimb\d", pin):
                level = 1 - ((code >> int(pin[len("trimb"):])) & 1)
            elif re.fullmatch(r"trim\d", pin):
                level = (code >> int(pin[len("trim"):])) & 1
            else:
                raise BenchError(f"no held level for the controller's output {pin}")
            sources.append(f"Vhold_{pin} hold_{pin} 0 {'{vddd}' if level else '0'}")
        lines += [f"* controller outputs held at trim code {code}, test mode and power-down off"] + sources
        lines.append("Ahold [" + " ".join(f"hold_{name[2:]}" for name in names) + "] ["
                     + " ".join(names) + "] pin_bridge")
    if not any(line.startswith("Ahold ") for line in lines):
        raise BenchError("the tester's stimulus has no controller line to hold")
    return lines


def sweep_deck(code):
    """Vref at each temperature of $temps with the controller's outputs held at a code."""
    deck = ["SISBAR trim bench: Vref over temperature at a held trim code", "", SUPPLIES]
    deck += [line.replace("$ROOT", str(ROOT)) for line in held_stimulus(code)]
    deck += ["", ANALOG, ".control", "save VREFP VREFN",
             "let n = 0", "foreach t $temps", "  let n = n + 1", "end",
             "let temp_all = vector(n)", "let vref_all = vector(n)", "let k = 0",
             "foreach t $temps", "  option temp = $t", "  let temp_all[k] = $t",
             f"  tran 0.5u {us(SETTLE_TO)}",
             "  let vref_t = v(VREFP) - v(VREFN)",
             f"  meas tran vref_settled avg vref_t from={us(SETTLE_FROM)} to={us(SETTLE_TO)}",
             "  let vref_all[k] = vref_settled", "  let k = k + 1", "end",
             "setplot new", "let temp = temp_all", "let vref = vref_all", "setscale temp",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             "wrdata sweep.dat vref", ".endc", ".end"]
    return "\n".join(deck) + "\n"


def written_deck(code):
    """One power-up, the code written through the controller after reset, and Vref settled."""
    stimulus, schedule, stop = gen_tester.tester([("trim", WRITE_WINDOW, "trim write", code)])
    loaded = schedule[0][1]
    if stop > SETTLE_FROM - SETTLE_AFTER_WRITE:
        raise BenchError(f"the trim write ends at {stop * 1e6:.1f} us, too late to settle")
    deck = ["SISBAR trim bench: Vref at the code written through the controller", "", SUPPLIES]
    deck += ["* tester, controller in d_cosim, select and trim drivers",
             f"* trim code {code} loaded at {loaded * 1e6:.3f} us"]
    deck += [line.replace("$ROOT", str(ROOT)) for line in stimulus]
    deck += ["", ANALOG, ".control", "save VREFP VREFN " + TRIM_PINS,
             f"tran 0.5u {us(SETTLE_TO)}",
             "let vref_t = v(VREFP) - v(VREFN)",
             f"meas tran vref_v avg vref_t from={us(SETTLE_FROM)} to={us(SETTLE_TO)}",
             f"meas tran vref_before avg vref_t from={us(SETTLE_BEFORE)} to={us(SETTLE_FROM)}",
             "let drift = vref_v - vref_before",
             'echo "drift_v = $&drift"']
    deck += trim_pins_check()
    deck += ['echo "code_seen = $&code_seen"', ".endc", ".end"]
    return "\n".join(deck) + "\n"


class Bench:
    def __init__(self, sim, vdd, vddd, t0):
        self.sim = sim
        self.vdd = vdd
        self.vddd = vddd
        self.t0 = t0

    def read(self):
        """Power up at T0 and read E1 and E2 on TPIN."""
        deck = with_cells(readout_deck(), self.sim.run_dir)
        output = self.sim.run_text(deck, "readout", {"vdd": self.vdd, "vddd": self.vddd},
                                   temp=self.t0, where="readout deck")
        values = self.sim.figures(output, ["e1_v", "e2_v", "e1_node_v", "e2_node_v", "code_seen"],
                                  "readout deck")
        if round(values["code_seen"]) != RESET:
            raise BenchError(f"the trim pins read code {values['code_seen']:g} during the readout, "
                             f"not the reset code {RESET}")
        for name in ("e1", "e2"):
            error = abs(values[f"{name}_v"] - values[f"{name}_node_v"])
            log(f"{name.upper()} {values[f'{name}_v']:.6f} V on TPIN, {error * 1e3:.3f} mV from its node")
        return values["e1_v"], values["e2_v"]

    def fixed_sweep(self, code, temps, name):
        """Vref at each temperature with the controller's outputs held at a code."""
        deck = with_cells(sweep_deck(code), self.sim.run_dir)
        self.sim.run_text(deck, name, {"vdd": self.vdd, "vddd": self.vddd}, temps=temps,
                          where=f"{name}.sp")
        (self.sim.run_dir / "sweep.dat").rename(self.sim.run_dir / f"{name}.dat")
        return self.table(f"{name}.dat", temps)

    def box_sweep(self, code, name):
        """Vref over the box in 10 C steps, then 5 C either side of its highest and lowest point.

        The box TC takes only the extremes, so the added points give the 5 C grid's figure from
        16 or 17 temperatures instead of 26.
        """
        coarse = self.fixed_sweep(code, SWEEP_TEMPS, name)
        fine = set()
        for index in (int(np.argmax(coarse["vref"])), int(np.argmin(coarse["vref"]))):
            for step in (-FINE_STEP, FINE_STEP):
                temp = float(coarse["temp"][index]) + step
                if SWEEP_TEMPS[0] <= temp <= SWEEP_TEMPS[-1] and temp not in SWEEP_TEMPS:
                    fine.add(temp)
        if not fine:
            return coarse
        added = self.fixed_sweep(code, sorted(fine), f"{name}_fine")
        temps = np.concatenate([coarse["temp"], added["temp"]])
        order = np.argsort(temps)
        return {"temp": temps[order],
                "vref": np.concatenate([coarse["vref"], added["vref"]])[order]}

    def written(self, code):
        """Power up at the trim temperature, write the code through the controller, read Vref."""
        deck = with_cells(written_deck(code), self.sim.run_dir)
        params = {"vdd": self.vdd, "vddd": self.vddd}
        output = self.sim.run_text(deck, "written", params, temp=self.t0, where="written deck")
        values = self.sim.figures(output, ["vref_v", "drift_v", "code_seen"], "written deck")
        if round(values["code_seen"]) != code:
            raise BenchError(f"the trim pins read code {values['code_seen']:g} after the write, "
                             f"not the written code {code}")
        if abs(values["drift_v"]) > SETTLE_LIMIT:
            raise BenchError(f"Vref still moves {values['drift_v'] * 1e3:.3f} mV at the end of the "
                             "written deck")
        if values["vref_v"] < 0.5:
            raise BenchError(f"Vref of {values['vref_v']:.3f} V after the write, the core did not start")
        return values["vref_v"]

    def table(self, name, temps):
        table = self.sim.table(name)
        if not np.allclose(table["temp"], temps):
            raise BenchError(f"{name} does not hold its temperatures")
        return self.check_table(table, name)

    @staticmethod
    def check_table(table, name):
        if np.any(table["vref"] < 0.5):
            raise BenchError(f"{name}: Vref of {table['vref'].min():.3f} V, the core did not start")
        return table


def tc_ppm(table):
    try:
        return box_tc_ppm(table["temp"], table["vref"], min_points=len(SWEEP_TEMPS))
    except MeasureError as error:
        raise BenchError(str(error))


def at_temp(table, temp):
    """Vref at a temperature of the sweep, or between two of its points."""
    temps = table["temp"]
    if not temps.min() <= temp <= temps.max():
        raise BenchError(f"{temp:g} C lies outside the sweep")
    return float(np.interp(temp, temps, table["vref"]))


def run(bench):
    figures = {}

    # one-temperature procedure: E1 and E2 at T0, the code from the pnp's equations
    e1, e2 = bench.read()
    result, ratio = procedure.one_temperature_code(e1, e1 - e2, bench.t0, VG0, ETA, DVBE_TC,
                                                   switch_units=SWITCH_UNITS)
    if result.clamped:
        log(f"one-temperature code clamped to {result.code} (ideal {result.ideal:.2f})")
    log(f"R3/R1 {ratio:.5f}, code {result.code} (ideal {result.ideal:.2f})")
    figures.update(vbe1_v=e1, dvbe_mv=(e1 - e2) * 1e3, trim_code=result.code,
                   trim_code_ideal=result.ideal, trim_clamped=int(result.clamped))

    # untrimmed sweep at the reset code
    untrimmed = bench.box_sweep(RESET, "untrimmed")
    figures.update(tc_untrimmed_ppm=tc_ppm(untrimmed), vref_untrimmed_v=at_temp(untrimmed, 27.0))

    # The code is written through the controller once, at the trim temperature, and read back from
    # the analog top's six trim pins. The register holds it at every temperature, so the sweep holds
    # the pins at that code; Vref after the write must equal the sweep's Vref at that temperature.
    written_vref = bench.written(result.code)
    trimmed = bench.box_sweep(result.code, "trimmed")
    agree = written_vref - at_temp(trimmed, bench.t0)
    log(f"Vref {written_vref:.6f} V after the controller's write, {agree * 1e6:.1f} uV from the "
        f"sweep at {bench.t0:g} C")
    if abs(agree) > WRITE_AGREEMENT:
        raise BenchError(f"Vref after the controller's write is {agree * 1e6:.1f} uV from the sweep "
                         "with the pins held at the same code")
    figures.update(tc_trimmed_ppm=tc_ppm(trimmed), vref_trimmed_v=at_temp(trimmed, 27.0),
                   vref_trimmed_min_v=float(trimmed["vref"].min()),
                   vref_trimmed_max_v=float(trimmed["vref"].max()),
                   vref_written_v=written_vref)

    # two-temperature procedure: both ends at reset, the slope per code from SLOPE_STEP codes above
    ends = [procedure.BOX_LOW, procedure.BOX_HIGH]
    stepped = bench.fixed_sweep(RESET + SLOPE_STEP, ends, "slope_step")
    span = procedure.BOX_HIGH - procedure.BOX_LOW
    slope_reset = (at_temp(untrimmed, ends[1]) - at_temp(untrimmed, ends[0])) / span
    slope_step = (at_temp(stepped, ends[1]) - at_temp(stepped, ends[0])) / span
    per_code = (slope_step - slope_reset) / SLOPE_STEP
    two_temp = procedure.two_temperature_code(at_temp(untrimmed, ends[0]), at_temp(untrimmed, ends[1]),
                                              per_code, RESET)
    if two_temp.clamped:
        log(f"two-temperature code clamped to {two_temp.code} (ideal {two_temp.ideal:.2f})")
    log(f"two-temperature code {two_temp.code} (ideal {two_temp.ideal:.2f}), "
        f"{per_code * 1e6:.3f} uV/C a code")
    figures.update(trim_code_two_temp=two_temp.code, slope_per_code_uv=per_code * 1e6)

    # two-temperature code's sweep, unless another sweep already ran at it
    if two_temp.code == result.code:
        two_temp_sweep = trimmed
    elif two_temp.code == RESET:
        two_temp_sweep = untrimmed
    else:
        two_temp_sweep = bench.box_sweep(two_temp.code, "two_temp")
    figures.update(tc_two_temp_ppm=tc_ppm(two_temp_sweep),
                   vref_two_temp_v=at_temp(two_temp_sweep, 27.0))
    return figures


def main():
    try:
        run_dir = Path(environment("SIGNOFF_DIR"))
        sim = Simulator(run_dir, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                        label="trim")
        bench = Bench(sim, float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_VDDD")),
                      TRIM_TEMP)
        figures = run(bench)
    except (BenchError, procedure.ProcedureError, MeasureError, OSError, KeyError, ValueError,
            subprocess.TimeoutExpired) as error:
        print(f"trim: failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"trim: failed: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
