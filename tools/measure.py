#!/usr/bin/env python3
# SISBAR bench measurements

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def log(message):
    print("measure: " + message, file=sys.stderr, flush=True)


# wrdata reader

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict from lower-case vector name to a numpy array. A name that
    fills two adjacent columns is a complex vector (real, then imaginary) and
    comes back complex. Lines starting with '#' are skipped, because the
    hand-written test cases carry a note there and ngspice never writes one.
    """
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    # find the header line
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1)]
    numbered = [(number, fields) for number, fields in numbered
                if fields and not fields[0].startswith("#")]
    if not numbered:
        raise MeasureError(f"{path}: no header and no data")
    header_number, header = numbered[0]
    if _is_number(header[0]):
        raise MeasureError(f"{path}:{header_number}: no header of vector names "
                           "(the deck must set wr_vecnames)")

    # group the columns by name
    groups = []
    for index, name in enumerate(header):
        key = name.lower()
        if groups and groups[-1][0] == key and len(groups[-1][1]) == 1:
            groups[-1][1].append(index)
        elif any(group[0] == key for group in groups):
            raise MeasureError(f"{path}: column {name} appears twice, apart "
                               "(the deck must set wr_singlescale)")
        else:
            groups.append((key, [index]))

    # parse the rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, "
                               f"the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in "
                               f"'{lines[number - 1].strip()}'")
    if not rows:
        raise MeasureError(f"{path}: header but no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        bad_row = numbered[1 + int(np.where(~np.isfinite(data))[0][0])][0]
        raise MeasureError(f"{path}:{bad_row}: NaN or infinite value")

    # join complex pairs
    columns = {}
    for key, indices in groups:
        if len(indices) == 2:
            columns[key] = data[:, indices[0]] + 1j * data[:, indices[1]]
        else:
            columns[key] = data[:, indices[0]]
    return columns


# printed figures

def printed_figures(text, names, where):
    """Values of `name = value` lines in a simulator log, exactly one of each name."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        fields = line.split("=", 1)
        if len(fields) != 2:
            continue
        name = fields[0].strip()
        if name in found:
            found[name].append(fields[1].split()[0] if fields[1].split() else "")
    values = {}
    for name, texts in found.items():
        if len(texts) != 1:
            raise MeasureError(f"{where}: {len(texts)} values of {name}, exactly one is needed")
        try:
            value = float(texts[0])
        except ValueError:
            raise MeasureError(f"{where}: {name} is '{texts[0]}', not a number")
        if not math.isfinite(value):
            raise MeasureError(f"{where}: {name} is not finite")
        values[name] = value
    return values


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def column(columns, name, path, complex_wanted=False):
    key = name.lower()
    if key not in columns:
        raise MeasureError(f"{path}: no column {name} (columns: "
                           f"{', '.join(columns)})")
    values = columns[key]
    if np.iscomplexobj(values) and not complex_wanted:
        raise MeasureError(f"{path}: column {name} is complex, a real one is needed")
    if complex_wanted and not np.iscomplexobj(values):
        raise MeasureError(f"{path}: column {name} is real, a complex AC vector "
                           "(real and imaginary columns) is needed")
    return values


def _increasing(values, what):
    if len(values) < 2 or not np.all(np.diff(values) > 0):
        raise MeasureError(f"{what} must rise strictly from row to row")


def _interpolate_log(freq, values, at, what):
    _increasing(freq, "frequency")
    if freq[0] <= 0:
        raise MeasureError("frequency must be positive")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{what}: {at:g} Hz is outside the sweep "
                           f"{freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(math.log10(at), np.log10(freq), values))


# temperature coefficient

def box_tc_ppm(temps, volts, t_nominal=27.0, min_points=26, t_low=-40.0, t_high=85.0):
    """Box-method TC in ppm/C, with Vnominal interpolated at t_nominal."""
    # sort and check the sweep
    temps = np.asarray(temps, dtype=float)
    volts = np.asarray(volts, dtype=float)
    order = np.argsort(temps)
    temps, volts = temps[order], volts[order]
    if len(temps) < min_points:
        raise MeasureError(f"{len(temps)} temperature points, at least {min_points} needed")
    repeats = temps[1:][np.diff(temps) == 0]
    if len(repeats):
        raise MeasureError(f"{repeats[0]:g} C appears twice, so the file holds more than one sweep")
    if temps[0] > t_low + 1e-9 or temps[-1] < t_high - 1e-9:
        raise MeasureError(f"sweep covers {temps[0]:g} to {temps[-1]:g} C, "
                           f"{t_low:g} to {t_high:g} C needed")

    # apply the box
    v_nominal = float(np.interp(t_nominal, temps, volts))
    if v_nominal <= 0:
        raise MeasureError(f"Vref at {t_nominal:g} C is {v_nominal:g} V")
    v_max = float(volts.max())
    v_min = float(volts.min())
    return (v_max - v_min) / (v_nominal * (temps[-1] - temps[0])) * 1e6


def temperature_label(temp):
    whole = int(round(temp))
    return f"m{-whole}" if whole < 0 else f"{whole}"


# phase margin

def phase_margin(freq, t, guard_deg=(-150.0, 90.0)):
    """Phase margin in degrees and unity-gain frequency of the return ratio t(freq).

    The deck computes t itself from a Tian probe and writes it as one complex
    vector (wrdata loop.dat t gives two columns named t). The loop is broken
    at a node x on its driving side:

        Vprobe x load dc 0 ac {vinj}
        Iprobe 0 x dc 0 ac {iinj}

    Run 1 has vinj=1 and iinj=0, run 2 the reverse. With v = v(x) and
    i = i(Vprobe) from each run:

        T = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))

    This T is positive and real at DC for negative feedback, so
    PM = 180 + phase(T) at the first frequency where |T| falls through 1.
    The phase is unwrapped from the lowest frequency and, like log |T|,
    interpolated linearly in log f. A phase at the lowest frequency outside
    guard_deg means a sign slip in T and is refused.
    """
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    _increasing(freq, "frequency")
    if freq[0] <= 0:
        raise MeasureError("frequency must be positive")
    magnitude = np.abs(t)
    if np.any(magnitude == 0):
        raise MeasureError("|T| is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(t)))

    # refuse a start below unity or a flipped sign
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| = {magnitude[0]:.3g} at {freq[0]:g} Hz, "
                           "it must start above 1")
    if not guard_deg[0] < phase[0] < guard_deg[1]:
        raise MeasureError(f"phase of T is {phase[0]:.1f} deg at {freq[0]:g} Hz, "
                           "so T is not a negative-feedback return ratio (check its sign)")

    # find the first unity crossing
    below = np.where(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError(f"|T| never falls to 1 up to {freq[-1]:g} Hz")
    k = below[0] - 1

    # interpolate in log f
    log_f = np.log10(freq[k:k + 2])
    log_mag = np.log10(magnitude[k:k + 2])
    fraction = log_mag[0] / (log_mag[0] - log_mag[1])
    f_unity = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase_unity = phase[k] + fraction * (phase[k + 1] - phase[k])
    return 180.0 + phase_unity, f_unity


# load-step settling

def final_value(time, v, before, window=0.2e-6):
    """Time-weighted mean of v over [before - window, before]."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    _increasing(time, "time")
    start = before - window
    if start < time[0] or before > time[-1]:
        raise MeasureError(f"final window {start:g} to {before:g} s is outside "
                           f"the run {time[0]:g} to {time[-1]:g} s")
    # Demand two real samples in the window, so that a coarse time step fails
    # instead of averaging two interpolated end points.
    inside = (time > start) & (time < before)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"final window {start:g} to {before:g} s holds "
                           f"{np.count_nonzero(inside)} samples, at least 2 needed")

    # integrate with interpolated ends
    t_window = np.concatenate(([start], time[inside], [before]))
    v_window = np.concatenate(([np.interp(start, time, v)], v[inside],
                               [np.interp(before, time, v)]))
    area = np.sum((v_window[1:] + v_window[:-1]) / 2 * np.diff(t_window))
    return float(area / window)


def edge_errors(time, v, edges, delay, final):
    """Signed v - final at each edge + delay, in volts."""
    # check the run covers every edge
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    _increasing(time, "time")
    edges = np.asarray(edges, dtype=float)
    if len(edges) == 0:
        raise MeasureError("no edges to measure")
    measure_times = edges + delay
    if measure_times[-1] > time[-1]:
        raise MeasureError(f"run ends at {time[-1]:g} s, before the last edge's "
                           f"measuring time {measure_times[-1]:g} s")
    if measure_times[0] < time[0]:
        raise MeasureError(f"run starts at {time[0]:g} s, after the first "
                           f"measuring time {measure_times[0]:g} s")
    return np.interp(measure_times, time, v) - final


def settle_error(time, v, edges, delay, final):
    """Worst |v - final| over the edges, in volts."""
    return float(np.max(np.abs(edge_errors(time, v, edges, delay, final))))


# supply rejection

def psrr_dc_db(freq, diff, max_freq=1.0):
    """-20 log10 |diff| at the lowest frequency, which must be <= max_freq."""
    freq = np.asarray(freq, dtype=float)
    if freq[0] > max_freq:
        raise MeasureError(f"lowest frequency {freq[0]:g} Hz is above {max_freq:g} Hz")
    return _rejection_db(diff)[0]


def psrr_at_db(freq, diff, at):
    """-20 log10 |diff| at frequency at, interpolated in log f."""
    freq = np.asarray(freq, dtype=float)
    return _interpolate_log(freq, _rejection_db(diff), at, "PSRR")


def _rejection_db(diff):
    magnitude = np.abs(np.asarray(diff, dtype=complex))
    if np.any(magnitude == 0):
        raise MeasureError("|v(vrefp) - v(vrefn)| is zero at some frequency")
    return -20 * np.log10(magnitude)


# command line

def run_folder_path(name):
    if os.path.isabs(name):
        return name
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def print_figures(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    for name, value in figures:
        print(f"{name} = {float(value):.9g}", flush=True)


def command_tc(args):
    path = run_folder_path(args.file)
    columns = read_wrdata(path)
    temps = column(columns, args.temp_col, path)
    volts = column(columns, args.vref_col, path)
    order = np.argsort(temps)
    temps, volts = temps[order], volts[order]
    try:
        tc = box_tc_ppm(temps, volts, args.t_nominal)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}")
    log(f"{args.file}: {len(temps)} points, {temps[0]:g} to {temps[-1]:g} C")

    # name every point, then the nominal one
    figures = [(args.name, tc), ("vref_min_v", volts.min()), ("vref_max_v", volts.max())]
    seen = {}
    for temp, volt in zip(temps, volts):
        label = temperature_label(temp)
        if label in seen:
            raise MeasureError(f"{path}: {seen[label]:g} C and {temp:g} C "
                               "round to the same whole degree")
        seen[label] = temp
        figures.append((f"vref_{label}c_v", volt))
    nominal_label = temperature_label(args.t_nominal)
    if nominal_label not in seen:
        figures.append((f"vref_{nominal_label}c_v", np.interp(args.t_nominal, temps, volts)))
    print_figures(figures)


def command_pm(args):
    margins = []
    for name in args.file:
        path = run_folder_path(name)
        columns = read_wrdata(path)
        freq = column(columns, args.freq_col, path)
        t = column(columns, args.t_col, path, complex_wanted=True)
        try:
            margin, f_unity = phase_margin(freq, t)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}")
        log(f"{name}: unity gain at {f_unity:.4g} Hz, phase margin {margin:.2f} deg")
        margins.append(margin)
    print_figures([(args.name, min(margins))])


def command_settle(args):
    worst = []
    for name in args.file:
        path = run_folder_path(name)
        columns = read_wrdata(path)
        time = column(columns, args.time_col, path)
        v = column(columns, args.vref_col, path)
        final_before = args.edges_from if args.final_before is None else args.final_before
        edges = args.edges_from + args.period * np.arange(args.count)
        try:
            final = final_value(time, v, final_before, args.final_window)
            errors = edge_errors(time, v, edges, args.delay, final)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}")
        log(f"{name}: final {final:.6f} V, edge errors "
            + " ".join(f"{1e3 * error:+.3f}" for error in errors) + " mV")
        worst.append(float(np.max(np.abs(errors))))
    print_figures([(args.name, 1e3 * max(worst))])


def check_dc_operating_point(path, expected="Doing analysis", what="analysis"):
    """Refuse a simulator log whose operating point came from ngspice's transient op."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if "Transient op started" in text:
        raise MeasureError(f"{path}: the operating point came from the transient op, which leaves "
                           "each pnp's currents and conductances at their last time step")
    if expected.lower() not in text.lower():
        raise MeasureError(f"{path}: holds no {what}")


def command_psrr(args):
    spots = [psrr_spot(text) for text in args.spot] if args.spot else DEFAULT_PSRR_SPOTS
    if args.log:
        check_dc_operating_point(run_folder_path(args.log))
    dc_values = []
    spot_values = {name: [] for _, name in spots}
    for name in args.file:
        path = run_folder_path(name)
        columns = read_wrdata(path)
        freq = column(columns, args.freq_col, path)
        diff = (column(columns, args.vp_col, path, complex_wanted=True)
                - column(columns, args.vn_col, path, complex_wanted=True))
        try:
            dc_values.append(psrr_dc_db(freq, diff, args.max_dc_freq))
            for at, spot_name in spots:
                spot_values[spot_name].append(psrr_at_db(freq, diff, at))
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}")
        log(f"{name}: {dc_values[-1]:.2f} dB at {freq[0]:g} Hz, "
            + ", ".join(f"{spot_values[spot_name][-1]:.2f} dB at {at:g} Hz"
                        for at, spot_name in spots))
    figures = [(args.dc_name, min(dc_values))]
    figures += [(spot_name, min(spot_values[spot_name])) for _, spot_name in spots]
    print_figures(figures)


DEFAULT_PSRR_SPOTS = [(1e3, "psrr_1k_db"), (1e4, "psrr_10k_db"), (1e5, "psrr_100k_db"),
                      (1e6, "psrr_1m_db")]


def psrr_spot(text):
    """FREQ=NAME, for example 1e5=psrr_100k_db."""
    freq, equals, name = text.partition("=")
    try:
        value = float(freq)
    except ValueError:
        value = None
    if not equals or not name or value is None or not value > 0:
        raise MeasureError(f"--spot '{text}' is not FREQ=NAME with a positive FREQ in Hz")
    return value, name


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="measure.py",
        description="Figures from ngspice wrdata files. Relative file names are "
                    "taken in $SIGNOFF_DIR. With several --file, the worst figure is printed.")
    commands = parser.add_subparsers(dest="command", required=True)

    tc = commands.add_parser("tc", help="box-method temperature coefficient")
    tc.add_argument("--file", required=True)
    tc.add_argument("--temp-col", default="temp-sweep")
    tc.add_argument("--vref-col", default="vref")
    tc.add_argument("--t-nominal", type=float, default=27.0)
    tc.add_argument("--name", default="tc_ppm")
    tc.set_defaults(handler=command_tc)

    pm = commands.add_parser("pm", help="phase margin of a Tian return ratio")
    pm.add_argument("--file", action="append", required=True)
    pm.add_argument("--freq-col", default="frequency")
    pm.add_argument("--t-col", default="t")
    pm.add_argument("--name", default="pm_deg")
    pm.set_defaults(handler=command_pm)

    settle = commands.add_parser("settle", help="load-step error after each edge")
    settle.add_argument("--file", action="append", required=True)
    settle.add_argument("--time-col", default="time")
    settle.add_argument("--vref-col", default="vref")
    settle.add_argument("--edges-from", type=float, required=True)
    settle.add_argument("--period", type=float, required=True)
    settle.add_argument("--delay", type=float, required=True)
    settle.add_argument("--count", type=int, required=True)
    settle.add_argument("--final-before", type=float)
    settle.add_argument("--final-window", type=float, default=0.2e-6)
    settle.add_argument("--name", default="err_mv")
    settle.set_defaults(handler=command_settle)

    psrr = commands.add_parser("psrr", help="differential supply rejection")
    psrr.add_argument("--file", action="append", required=True)
    psrr.add_argument("--freq-col", default="frequency")
    psrr.add_argument("--vp-col", default="v(vrefp)")
    psrr.add_argument("--vn-col", default="v(vrefn)")
    psrr.add_argument("--max-dc-freq", type=float, default=1.0)
    psrr.add_argument("--dc-name", default="psrr_dc_db")
    psrr.add_argument("--spot", action="append",
                      help="FREQ=NAME, repeated; default 1k, 10k, 100k and 1 MHz")
    psrr.add_argument("--log", help="simulator log, refused if its operating point was transient")
    psrr.set_defaults(handler=command_psrr)

    args = parser.parse_args(argv)
    if args.command == "settle" and args.count < 1:
        parser.error("--count must be at least 1")
    return args


def main(argv=None):
    args = parse_arguments(argv)
    try:
        args.handler(args)
    except MeasureError as error:
        print(f"measure.py {args.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
