#!/usr/bin/env python3
"""SISBAR model bench."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
from measure import MeasureError, printed_figures, read_wrdata  # noqa: E402
import fit  # noqa: E402

T_NOMINAL = 27.0
FIT_TEMPS = [-40.0, -15.0, 10.0, 27.0, 60.0, 85.0]
SWEEP_TEMPS = [-40.0 + 5.0 * step for step in range(26)]
CHECK_TEMPS = [-40.0, -15.0, 10.0, 35.0, 60.0, 85.0]
CHECK_SUPPLIES = [3.0, 3.6]

# The design's unit counts of the array and its trim segments, as the model counts them. They are
# written here and not read from tools/gen_array.py, so that a netlist or layout that strays from
# the design parts from the model; a unit test holds them equal to the generator's.
N_R1 = 13.0           # R1: two strings of 26 units in parallel
N_R3_BASE = 120       # R3a and R3b above their trim segments
N_R2 = 203            # R2a 101 + R2b 102
TRIM_WEIGHTS = [0.125, 0.25, 0.5, 1.0, 2.0, 4.0]  # units of R3 that trim bits 0..5 leave in
TRIM_RESET = 32       # power-up code: R3 = 124 units

# the model is also compared with the transistors one code step of a unit away from reset
CHECK_CODE = TRIM_RESET + 8

# average current of the load step: 0.5 pF charged to Vref at each 500 kHz edge
LOAD_STEP_CURRENT = 0.5e-12 * 1.0 * 500e3

# buffer load that sets the output resistance in benches/model/buffers.sp
BUFFER_TEST_LOAD = 1e-6


class BenchError(Exception):
    pass


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def absolute_includes(text):
    """Make the deck's project-relative .include lines absolute."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and not fields[1].startswith("/"):
            line = f".include {ROOT / fields[1]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


class Simulator:
    def __init__(self, run_dir, header, netlist, label="model"):
        self.run_dir = run_dir
        self.header = header
        self.netlist = netlist
        self.label = label

    def run(self, deck, name, params, temps=None, temp=None):
        """Run benches/model/DECK with .param overrides at one temperature or a list; return its log."""
        source = (ROOT / "benches" / "model" / deck).read_text()
        return self.run_text(source, name, params, temps, temp, f"benches/model/{deck}")

    def run_text(self, source, name, params, temps=None, temp=None, where="deck"):
        """Run a deck's text in the run folder, as run() does."""
        title, _, body = source.partition("\n")
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        lines += [".control", "set num_threads=1"]
        if temp is not None:
            lines += [f"option temp = {temp:g}"]
        if temps is not None:
            values = " ".join(f"{temp:g}" for temp in temps)
            lines += [f"set temps = ( {values} )"]
        lines += [".endc"]
        # Overrides go after the body, because a deck's own .param (an include's trim_code) would
        # otherwise win over them.
        body = absolute_includes(body).rstrip()
        if not body.lower().endswith("\n.end"):
            raise BenchError(f"{where} does not end in .end")
        body = body[:-len(".end")]
        overrides = [f".param {key}={value:.9g}" for key, value in params.items()]
        text = "\n".join(lines + [body] + overrides + [".end"]) + "\n"
        path = self.run_dir / f"{name}.sp"
        path.write_text(text)
        print(f"{self.label}: ngspice {path.name}", file=sys.stderr, flush=True)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.run_dir,
                                capture_output=True, text=True, timeout=900)
        output = result.stdout + result.stderr
        (self.run_dir / f"{name}.log").write_text(output)
        if result.returncode != 0:
            raise BenchError(f"ngspice {path.name} exited {result.returncode}")
        problems = [line for line in output.splitlines()
                    if line.startswith("Error") or "Timestep too small" in line
                    or "aborted" in line.lower() or "failed to load" in line
                    or "Cannot open shared library" in line]
        if problems:
            raise BenchError(f"ngspice {path.name}: {problems[0].strip()}")
        return output

    def figures(self, output, names, deck):
        try:
            return printed_figures(output, list(names), deck)
        except MeasureError as error:
            raise BenchError(str(error))

    def table(self, name):
        try:
            return read_wrdata(str(self.run_dir / name))
        except MeasureError as error:
            raise BenchError(str(error))


def characterise(sim, vdd, vddd):
    """Block simulations and the fit of every model parameter."""
    params = {"T_NOM": T_NOMINAL, "VDD_NOM": vdd, "N_R1": N_R1, "N_R3_BASE": N_R3_BASE,
              "N_R2": N_R2}
    params.update({f"TRIM_W{bit}": weight for bit, weight in enumerate(TRIM_WEIGHTS)})

    # unit resistor from the array's R2
    sim.run("array.sp", "array", {"vdd": vdd, "vddd": vddd})
    array = sim.table("array.dat")
    sweep = array["temp-sweep"]
    r_unit, tc1, tc2 = fit.relative_quadratic(sweep, array["r2"] / N_R2, T_NOMINAL, "unit resistor")
    params.update(R_UNIT=r_unit, R_TC1=tc1, R_TC2=tc2)

    # closed trim switch, from R3 with every switch closed against R3 with none
    r3_unit = array["r3_open"] / (N_R3_BASE + sum(TRIM_WEIGHTS))
    switch = (array["r3_short"] - N_R3_BASE * r3_unit) / len(TRIM_WEIGHTS)
    if np.any(switch <= 0) or np.any(switch > 0.1 * r3_unit):
        raise BenchError(f"trim switch of {switch.min():.4g} to {switch.max():.4g} Ohm, "
                         "the trim block did not switch")
    r_switch, r_switch_tc1, _ = fit.relative_quadratic(sweep, switch, T_NOMINAL, "trim switch")
    params.update(R_SWITCH=r_switch, R_SWITCH_TC1=r_switch_tc1)
    log(f"trim switch {r_switch:.2f} Ohm at {T_NOMINAL:g} C")

    # core across temperature at the corner's supply, at the reset code
    sim.run("core.sp", "core", {"vdd": vdd, "vddd": vddd, "trim_code": TRIM_RESET}, FIT_TEMPS)
    (sim.run_dir / "core.dat").rename(sim.run_dir / "core_temps.dat")
    core = sim.table("core_temps.dat")
    temps = core["temp"]
    if not np.allclose(temps, FIT_TEMPS):
        raise BenchError("core.dat does not hold the fit temperatures")
    for name in ("ib", "iout", "icm", "ibp", "ibn", "icma"):
        if np.any(np.abs(core[name]) < 1e-7):
            raise BenchError(f"core block: {name} below 0.1 uA, the core did not start")
    vg0, vbe_nominal, eta = fit.base_emitter(temps, core["va"], T_NOMINAL)
    n_dvbe, n_dvbe_tc = fit.delta_vbe_ideality(temps, core["va"] - core["ve2"], T_NOMINAL)
    vos, vos_tc1, vos_tc2 = fit.absolute_quadratic(temps, core["va"] - core["vb"], T_NOMINAL,
                                                   "op-amp offset")
    k, k_tc1, k_tc2 = fit.relative_quadratic(temps, core["iout"] / core["ib"], T_NOMINAL, "mirror k")
    k_cm, _, _ = fit.relative_quadratic(temps, core["icm"] / core["ib"], T_NOMINAL, "mirror k_cm")
    params.update(VG0=vg0, VBE_NOM=vbe_nominal, ETA=eta, N_DVBE=n_dvbe, N_DVBE_TC=n_dvbe_tc,
                  VOS=vos, VOS_TC1=vos_tc1, VOS_TC2=vos_tc2, K=k, K_TC1=k_tc1, K_TC2=k_tc2,
                  K_CM=k_cm)

    # core at both ends of the supply range, nominal temperature
    supplies = sorted(set(CHECK_SUPPLIES + [vdd]))
    supply_rows = {}
    for supply in supplies:
        name = f"core_{supply:.2f}V"
        sim.run("core.sp", name, {"vdd": supply, "vddd": vddd, "trim_code": TRIM_RESET},
                [T_NOMINAL])
        (sim.run_dir / "core.dat").rename(sim.run_dir / f"{name}.dat")
        supply_rows[supply] = sim.table(f"{name}.dat")
    offsets = [float(supply_rows[s]["va"][0] - supply_rows[s]["vb"][0]) for s in supplies]
    ratios = [float(supply_rows[s]["iout"][0] / supply_rows[s]["ib"][0]) for s in supplies]
    params["VOS_VDD"] = fit.supply_slope(supplies, offsets, "op-amp offset against supply")
    params["K_VDD"] = fit.supply_slope(supplies, ratios, "mirror k against supply") / k

    # output stage at each temperature, fed with the core's currents
    stage = {"rp": [], "rm": [], "rn": [], "vcm": []}
    for index, temp in enumerate(temps):
        currents = {"vdd": vdd, "iout": core["iout"][index], "icm": core["icm"][index],
                    "icma": core["icma"][index]}
        output = sim.run("outstage.sp", f"outstage_{temp:+.0f}C", currents, temp=temp)
        values = sim.figures(output, stage.keys(), "outstage.sp")
        for name in stage:
            stage[name].append(values[name])
    stage = {name: np.array(values) for name, values in stage.items()}
    r_cm, r_cm_tc1, r_cm_tc2 = fit.relative_quadratic(temps, stage["vcm"] / core["icm"], T_NOMINAL,
                                                      "Rcm")
    vos_cm, vos_cm_tc = fit.absolute_line(temps, stage["rm"] - stage["vcm"], T_NOMINAL,
                                          "CM amplifier offset")
    params.update(R_CM=r_cm, R_CM_TC1=r_cm_tc1, R_CM_TC2=r_cm_tc2, VOS_CM=vos_cm,
                  VOS_CM_TC=vos_cm_tc)

    # buffers at each temperature, at the output stage's levels
    names = ("offset_p", "offset_n", "rout_p", "rout_n")
    buffers = {name: [] for name in names}
    for index, temp in enumerate(temps):
        bias = {"vdd": vdd, "ibp": core["ibp"][index], "ibn": core["ibn"][index],
                "vinp": stage["rp"][index], "vinn": stage["rn"][index]}
        output = sim.run("buffers.sp", f"buffers_{temp:+.0f}C", bias, temp=temp)
        values = sim.figures(output, names, "buffers.sp")
        for name in names:
            buffers[name].append(values[name])
    buffers = {name: np.array(values) for name, values in buffers.items()}
    vos_p = fit.absolute_quadratic(temps, buffers["offset_p"], T_NOMINAL, "bufp offset")
    vos_n = fit.absolute_quadratic(temps, buffers["offset_n"], T_NOMINAL, "bufn offset")
    rout_p, rout_p_tc = fit.absolute_line(temps, buffers["rout_p"], T_NOMINAL, "bufp output resistance")
    rout_n, rout_n_tc = fit.absolute_line(temps, buffers["rout_n"], T_NOMINAL, "bufn output resistance")
    nominal = int(np.argmin(np.abs(temps - T_NOMINAL)))
    params.update(VOS_P=vos_p[0], VOS_P_TC1=vos_p[1], VOS_P_TC2=vos_p[2],
                  VOS_N=vos_n[0], VOS_N_TC1=vos_n[1], VOS_N_TC2=vos_n[2],
                  ROUT_P=rout_p, ROUT_P_TC=rout_p_tc / rout_p,
                  ROUT_N=rout_n, ROUT_N_TC=rout_n_tc / rout_n)

    # buffers at both ends of the supply range, nominal temperature
    shifts_p, shifts_n = [], []
    for supply in supplies:
        row = supply_rows[supply]
        bias = {"vdd": supply, "ibp": row["ibp"][0], "ibn": row["ibn"][0],
                "vinp": stage["rp"][nominal], "vinn": stage["rn"][nominal]}
        output = sim.run("buffers.sp", f"buffers_{supply:.2f}V", bias, temp=T_NOMINAL)
        values = sim.figures(output, names, "buffers.sp")
        shifts_p.append(values["offset_p"])
        shifts_n.append(values["offset_n"])
    params["VOS_P_VDD"] = fit.supply_slope(supplies, shifts_p, "bufp offset against supply")
    params["VOS_N_VDD"] = fit.supply_slope(supplies, shifts_n, "bufn offset against supply")
    return params


def whole_circuit(sim, vdd, vddd):
    """Vref and VCM of the whole circuit at every comparison point."""
    cases = [("main", vdd, 0.0, TRIM_RESET, SWEEP_TEMPS)]
    cases += [(f"supply_{supply:.1f}", supply, 0.0, TRIM_RESET, CHECK_TEMPS)
              for supply in CHECK_SUPPLIES]
    cases += [("load", vdd, LOAD_STEP_CURRENT, TRIM_RESET, CHECK_TEMPS)]
    cases += [("code", vdd, 0.0, CHECK_CODE, CHECK_TEMPS)]
    results = {}
    for name, supply, load, code, temps in cases:
        sim.run("circuit.sp", f"circuit_{name}",
                {"vdd": supply, "vddd": vddd, "iload": load, "trim_code": code}, temps)
        table_name = f"circuit_{name}.dat"
        (sim.run_dir / "circuit.dat").rename(sim.run_dir / table_name)
        table = sim.table(table_name)
        if not np.allclose(table["temp"], temps):
            raise BenchError(f"{table_name} does not hold its temperatures")
        results[name] = (supply, load, code, table)
    return results


def run_model(run_dir, params, points):
    """Evaluate the SystemVerilog model at each (temp, vdd, iload, code) point in Icarus."""
    lines = [f"    .{name}({value:.12g})" for name, value in params.items()]
    (run_dir / "sisbar_vref_params.svh").write_text(",\n".join(lines) + "\n")
    (run_dir / "points.txt").write_text(
        "".join(f"{temp:g} {vdd:g} {load:.6e} {code:d}\n" for temp, vdd, load, code in points))
    compiled = run_dir / "sisbar_vref.vvp"
    log("iverilog sisbar_vref_tb")
    build = subprocess.run(["iverilog", "-g2012", "-I", str(run_dir), "-o", str(compiled),
                            str(ROOT / "model" / "sisbar_vref.sv"),
                            str(ROOT / "model" / "sisbar_vref_tb.sv")],
                           capture_output=True, text=True)
    (run_dir / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog exited {build.returncode}: {build.stderr.strip()[:300]}")
    result = subprocess.run(["vvp", "-n", str(compiled), f"+points={run_dir / 'points.txt'}",
                             f"+out={run_dir / 'model.dat'}"],
                            capture_output=True, text=True, timeout=300)
    (run_dir / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"vvp exited {result.returncode}: {result.stdout.strip()[-300:]}")

    # the testbench's power-down sequence must have run
    summary = [line for line in result.stdout.splitlines()
               if line.startswith("sisbar_vref_tb: power-down,")]
    if not summary or not summary[-1].endswith(" 0 failures"):
        raise BenchError("the model testbench gave no clean power-down result")
    log(summary[-1].partition(": ")[2])
    table = read_wrdata(str(run_dir / "model.dat"))
    if table["vref"].size != len(points):
        raise BenchError(f"the model gave {table['vref'].size} points for {len(points)}")
    return table


def compare(run_dir, circuit, model):
    """Worst Vref and VCM differences of each comparison, in mV."""
    figures = {}
    start = 0
    labels = {"main": "err_mv", "supply_3.0": "err_3v0_mv", "supply_3.6": "err_3v6_mv",
              "load": "err_load_mv", "code": "err_code_mv"}
    for name, (supply, load, code, table) in circuit.items():
        count = table["vref"].size
        model_vref = model["vref"][start:start + count]
        model_vcm = model["vcm"][start:start + count]
        if not np.allclose(model["temp"][start:start + count], table["temp"]):
            raise BenchError(f"model points out of step with circuit_{name}")
        error, index = fit.worst_difference(model_vref, table["vref"], name)
        figures[labels[name]] = error * 1e3
        log(f"{name}: {supply:g} V, {load * 1e6:g} uA, code {code}, worst Vref difference "
            f"{error * 1e3:.3f} mV "
            f"at {table['temp'][index]:g} C")
        if name == "main":
            vcm_error, _ = fit.worst_difference(model_vcm, table["vcm"], "vcm")
            figures["vcm_err_mv"] = vcm_error * 1e3
            rows = ["temp vref_circuit vref_model"]
            rows += [f"{t:g} {c:.9f} {m:.9f}" for t, c, m in zip(table["temp"], table["vref"],
                                                                  model_vref)]
            (run_dir / "model_vs_temp.dat").write_text("\n".join(rows) + "\n")
        start += count
    return figures


def main():
    try:
        run_dir = Path(environment("SIGNOFF_DIR"))
        sim = Simulator(run_dir, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
        vdd = float(environment("SIGNOFF_VDD"))
        vddd = float(environment("SIGNOFF_VDDD"))

        # fit the model to the blocks
        params = characterise(sim, vdd, vddd)
        (run_dir / "model_params.txt").write_text(
            "".join(f"{name} {value:.9g}\n" for name, value in params.items()))
        log("parameters written to model_params.txt")

        # compare with the whole circuit
        circuit = whole_circuit(sim, vdd, vddd)
        points = [(temp, supply, load, code) for supply, load, code, table in circuit.values()
                  for temp in table["temp"]]
        model = run_model(run_dir, params, points)
        figures = compare(run_dir, circuit, model)
    except (BenchError, fit.FitError, MeasureError, OSError, KeyError,
            subprocess.TimeoutExpired) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
