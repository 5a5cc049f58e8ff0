#!/usr/bin/env python3
"""Tester stimulus of the whole-circuit benches"""

import sys

PERIOD = 100e-9           # TCK at 10 MHz
EDGE = 2e-9               # tester edge ahead of its pin buffer
RESET_RELEASE = 15e-6     # VDDD ramps over 10 us and settles first
FIRST_WORD = 50e-6        # Vref has settled from power-up to well within 0.5 mV
LATCH_TO_TCK = 200e-9     # first TCK edge after TLATCH rises, the 200 ns minimum
LATCH_HIGH = 1.0e-6       # TLATCH high time, the 1 us minimum
LATCH_DELAY = 50e-9       # TLATCH rises this long after the last shift edge

# Settling window of each channel after TLATCH falls, and of the core after a trim write
# E2 needs 30 us: its make throws Vref up by up to 240 mV, and R2 with the capacitance on RP
# and RN takes about 2 us a time constant to bring it back.
CODES = {"none": 0, "E1": 1, "E2": 2, "VREFP": 3, "VREFN": 4, "RM": 5}

# Register words: the key arms the next window, and a word with bit 7 set then loads TRIM[5:0]
UNLOCK_KEY = 0x5A
TRIM_WORD = 0x80
TRIM_RESET = 32
TRIM_UNIT = 8             # one unit resistor in R3a and R3b
WINDOWS = {"none": 10e-6, "E1": 20e-6, "E2": 30e-6, "VREFP": 10e-6, "VREFN": 10e-6, "RM": 40e-6,
           "trim": 20e-6}
NODES = {"E1": "xana.va", "E2": "xana.e2", "VREFP": "vrefp", "VREFN": "vrefn", "RM": "xana.rm"}

# Steps of the top bench: (channel, "force" or "trim", window, note), and a trim step's code last
STEPS = [
    ("E1", WINDOWS["E1"], "E1"),
    ("trim", WINDOWS["trim"], f"trim {TRIM_RESET + TRIM_UNIT} while E1 is observed", TRIM_RESET + TRIM_UNIT),
    ("trim", WINDOWS["trim"], f"trim {TRIM_RESET} while E1 is observed", TRIM_RESET),
    ("E2", WINDOWS["E2"], "E2"),
    ("trim", WINDOWS["trim"], f"trim {TRIM_RESET + TRIM_UNIT} while E2 is observed", TRIM_RESET + TRIM_UNIT),
    ("trim", WINDOWS["trim"], f"trim {TRIM_RESET} while E2 is observed", TRIM_RESET),
    ("VREFP", WINDOWS["VREFP"], "VREFP"),
    ("VREFN", WINDOWS["VREFN"], "VREFN"),
    ("RM", WINDOWS["RM"], "RM"),
    ("none", 5e-6, "none"),
    ("force", 3e-6, "tester pulls TPIN to VSS"),
    ("E1", WINDOWS["E1"], "E1 from TPIN at VSS"),
    ("VREFP", WINDOWS["VREFP"], "VREFP"),
    ("E2", WINDOWS["E2"], "E2 from TPIN at VREFP"),
    ("none", 10e-6, "none again"),
]

# PD_IN raised while E1 is observed from TPIN at VSS, once E1 has settled: the controller masks it,
# so Vref and the core current must not move (delay after the make and width, in seconds)
PD_PULSES = [("E1 from TPIN at VSS", 13e-6, 4e-6)]

# Controller pins in the order of ctrl_cosim's input and output vectors, bit 0 first
CONTROLLER_INPUTS = ["tck", "tdi", "tlatch", "rst_n", "pd_in"]
CONTROLLER_OUTPUTS = ([f"sel{k}" for k in range(7)] + [f"selb{k}" for k in range(7)] + ["tdo"]
                      + [f"trim{k}" for k in range(6)] + [f"trimb{k}" for k in range(6)] + ["pd", "pdb"])

# The recorded run holds test mode off this long at its end, for the reference
PAIRS_REFERENCE = 20e-6


class Wave:
    def __init__(self):
        self.points = [(0.0, 0)]

    def set(self, time, level):
        last_time, last_level = self.points[-1]
        if level == last_level:
            return
        if time < last_time + EDGE:
            raise ValueError(f"edges too close at {time:.4g} s")
        self.points += [(time, last_level), (time + EDGE, level)]

    def pwl(self, stop, high="{vddd}"):
        text = " ".join(f"{t:.9g} {high if v else 0}" for t, v in self.points + [(stop, self.points[-1][1])])
        return f"PWL({text})"


def every_ordered_pair(start="none"):
    """Walk through every ordered pair of channels once, from start back to start."""
    # Hierholzer's walk on the complete directed graph of the channels
    names = list(CODES)
    unused = {name: [other for other in names if other != name] for name in names}
    stack, walk = [start], []
    while stack:
        here = stack[-1]
        if unused[here]:
            stack.append(unused[here].pop(0))
        else:
            walk.append(stack.pop())
    walk.reverse()
    pairs = list(zip(walk, walk[1:]))
    assert len(set(pairs)) == len(names) * (len(names) - 1) == len(pairs)
    return walk


def tester(steps, stop_after=1e-6, pd_pulses=()):
    """Stimulus lines and the schedule (break, make, end, channel, note) of each step.

    Each PD pulse is (note of a step, delay after that step's make, width): PD_IN goes high
    while the step's channel is made, which the controller must mask.
    """
    tck, tdi, tlatch, rst_n, pd_in, force = Wave(), Wave(), Wave(), Wave(), Wave(), Wave()
    rst_n.set(RESET_RELEASE, 1)
    time = FIRST_WORD
    schedule = []

    def send(word, time):
        """Shift a word LSB first and latch it; return TLATCH's rise and fall."""
        for bit in range(8):
            tdi.set(time, (word >> bit) & 1)
            tck.set(time + PERIOD / 2, 1)
            tck.set(time + PERIOD, 0)
            time += PERIOD
        tdi.set(time, 0)

        # latch with two TCK pulses
        rise = time + LATCH_DELAY
        tlatch.set(rise, 1)
        first = rise + LATCH_TO_TCK
        for pulse in range(2):
            tck.set(first + pulse * 2 * PERIOD, 1)
            tck.set(first + pulse * 2 * PERIOD + PERIOD / 2, 0)
        fall = rise + LATCH_HIGH
        tlatch.set(fall, 0)
        return rise, fall

    for channel, window, note, *code in steps:
        if channel == "force":
            force.set(time, 1)
            force.set(time + window, 0)
            schedule.append((time, time, time + window, channel, note))
            time += window + 200e-9
            continue

        # a trim write is the key and the trim word in the next window; no channel breaks
        if channel == "trim":
            if len(code) != 1 or not 0 <= code[0] < 64:
                raise ValueError(f"trim step {note!r} needs one code from 0 to 63")
            first_rise, fall = send(UNLOCK_KEY, time)
            rise, loaded = send(TRIM_WORD | code[0], fall)
            schedule.append((first_rise, loaded, loaded + window, channel, note))
            time = loaded + window
            continue

        broken, made = send(CODES[channel], time)
        schedule.append((broken, made, made + window, channel, note))
        time = made + window

    # PD_IN pulses inside channel windows; otherwise it stays low and the core runs throughout
    for note, delay, width in pd_pulses:
        made = [entry for entry in schedule if entry[4] == note]
        if len(made) != 1:
            raise ValueError(f"PD pulse names {note!r}, which is not one step of the schedule")
        _, start, end, _, _ = made[0]
        if start + delay + width > end:
            raise ValueError(f"PD pulse in {note!r} outlasts its window")
        pd_in.set(start + delay, 1)
        pd_in.set(start + delay + width, 0)
        schedule.append((start + delay, start + delay, start + delay + width, "pd_in",
                         f"PD_IN high while {note} is observed"))
    schedule.sort(key=lambda entry: entry[1])

    stop = time + stop_after
    lines = ["* tester pins through VDDD buffers"]
    waves = {"tck": tck, "tdi": tdi, "tlatch": tlatch, "rst_n": rst_n, "pd_in": pd_in}
    for name in CONTROLLER_INPUTS:
        wave = waves[name]
        lines += [
            f"Vtester_{name} tester_{name} 0 {wave.pwl(stop)}",
            f"Rtester_{name} tester_{name} pad_{name} 50",
            f"Xpad_{name} pad_{name} 0 0 vddd vddd {name} sky130_fd_sc_hd__buf_2",
            f"Cw_{name} {name} 0 20f",
        ]

    lines += [
        "",
        "* controller in d_cosim",
        "Aadc_pins [" + " ".join(reversed(CONTROLLER_INPUTS)) + "] ["
        + " ".join(f"d_{name}" for name in reversed(CONTROLLER_INPUTS)) + "] pin_bridge",
        ".model pin_bridge adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}",
        "Actrl [" + " ".join(f"d_{name}" for name in reversed(CONTROLLER_INPUTS)) + "] ["
        + " ".join(f"d_{name}" for name in reversed(CONTROLLER_OUTPUTS)) + "] ctrl",
        '.model ctrl d_cosim simulation="$ROOT/build/cosim/ctrl_cosim.so"',
        "",
        "* select, trim and power-down drivers, VDDD buffers after the bridges",
        ".model select_bridge dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n",
    ]
    names = CONTROLLER_OUTPUTS
    lines.append("Adac_ctrl [" + " ".join(f"d_{n}" for n in names) + "] [" + " ".join(f"b_{n}" for n in names) + "] select_bridge")
    for n in names:
        lines += [
            f"Xdrive_{n} b_{n} 0 0 vddd vddd {n} sky130_fd_sc_hd__buf_1",
            f"Cw_{n} {n} 0 10f",
        ]

    if force.points[1:]:
        lines += [
            "",
            "* tester driver that pulls TPIN to VSS for the E1 worst case",
            f"Vtester_force tester_force 0 {force.pwl(stop, high='{vdd}')}",
            "Rtester_force tester_force tester_force_gate 50",
            "Xtester_force tpin tester_force_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        ]
    return lines, schedule, stop


def top_include():
    lines, schedule, stop = tester(STEPS, pd_pulses=PD_PULSES)
    lines = [
        "* SISBAR tester and controller for the whole-circuit bench",
        "* Generated by tools/gen_tester.py; edit the script, not this file.",
        "",
    ] + lines + ["", f"* stop at {stop:.6g} s"]
    for broken, made, end, channel, note in schedule:
        lines.append(f"* {note}: {made * 1e6:.3f} us to {end * 1e6:.3f} us")
    return lines, stop


def us(value):
    return f"{value * 1e6:.2f}u"


def pairs_deck():
    walk = every_ordered_pair()
    steps = [(channel, WINDOWS[channel], f"{before} to {channel}") for before, channel in zip(walk, walk[1:])]
    steps.append(("none", PAIRS_REFERENCE, "reference"))
    lines, schedule, stop = tester(steps)
    reference_end = schedule[-1][2]
    pairs = schedule[:-1]

    deck = [
        "SISBAR every ordered pair of test channels",
        "* Generated by tools/gen_tester.py; edit the script, not this file.",
        "",
        "* supplies through their source impedance; VDDD settles before the tester releases RST_N",
        "Vsup vsup 0 pwl(0 0 10u {vdd})",
        "Rsup vsup VDD 2",
        "Vgnd VSS 0 0",
        "Vlogic vlogic 0 pwl(0 0 10u {vddd})",
        "Rlogic vlogic vddd 50",
        "",
    ] + lines + [
        "",
        "XANA VDD VSS VREFP VREFN tpin sel0 sel1 sel2 sel3 sel4 sel5 sel6",
        "+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 trim0 trim1 trim2 trim3 trim4 trim5",
        "+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 pd pdb sisbar_analog",
        "",
        "* ADC reservoir and tester load",
        "Cres VREFP VREFN 200p",
        "Ctester tpin VSS 10p",
        "",
        "* core unit current: a copy of the mirror's 5/5 replica with its gate on VG",
        "* The IA ammeter also carries the cascode drain's displacement current, spikes of a few ns at",
        "* every switch edge, so the lowest core current is read from this copy instead.",
        "Xsense core_sense xana.vg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=2.5 as=2.5 pd=11 ps=11",
        "Vcore_sense core_sense VSS 0",
        "",
        ".include spice/sisbar_analog.spice",
        "",
        f"* stop at {stop:.6g} s",
    ]
    for broken, made, end, channel, note in schedule:
        deck.append(f"* {note}: {made * 1e6:.3f} us to {end * 1e6:.3f} us")
    deck += [
        "",
        ".control",
        "save VREFP VREFN tpin xana.va xana.e2 xana.rm",
        "save v.xana.via#branch vcore_sense#branch",
        f"tran 20n {us(stop)}",
        "let vref = v(VREFP) - v(VREFN)",
        "let ia = i(v.xana.via) * 1e6",
        "let iunit = i(vcore_sense) * 1e6",
        "",
        "* test mode off at the end, the reference for the shift and the core current",
        f"meas tran vref_v avg vref from={us(reference_end - 1e-6)} to={us(reference_end)}",
        f"meas tran icore_ua avg ia from={us(reference_end - 1e-6)} to={us(reference_end)}",
        f"meas tran iunit_ua avg iunit from={us(reference_end - 1e-6)} to={us(reference_end)}",
        "let vref_off = vref_v",
        "",
        "* each pair: lowest core current from the break, then TPIN and Vref over the last microsecond",
        "let ratio_worst = 1e3",
        "let tpin_worst = 0",
        "let shift_worst = 0",
    ]
    for broken, made, end, channel, note in pairs:
        name = note.replace(" ", "_").lower()
        deck += [
            f"meas tran iunit_tmp min iunit from={us(broken)} to={us(end)}",
            "let ratio = iunit_tmp / iunit_ua",
            f"meas tran vref_tmp avg vref from={us(end - 1e-6)} to={us(end)}",
            "let shift = abs(vref_tmp - vref_off) * 1e3",
            f'echo "icore_ratio_{name} = $&ratio"',
            f'echo "tmode_shift_mv_{name} = $&shift"',
            "if ratio < ratio_worst",
            "  let ratio_worst = ratio",
            "end",
            "if shift > shift_worst",
            "  let shift_worst = shift",
            "end",
        ]
        if channel != "none":
            deck += [
                f"let tpin_error = abs(v(tpin) - v({NODES[channel]})) * 1e3",
                f"meas tran tpin_tmp avg tpin_error from={us(end - 1e-6)} to={us(end)}",
                f'echo "tpin_err_mv_{name} = $&tpin_tmp"',
                "if tpin_tmp > tpin_worst",
                "  let tpin_worst = tpin_tmp",
                "end",
            ]
    deck += [
        'echo "icore_min_ratio = $&ratio_worst"',
        'echo "tpin_err_mv = $&tpin_worst"',
        'echo "tmode_shift_mv = $&shift_worst"',
        ".endc",
        ".end",
    ]
    return deck, stop


def main(argv):
    if argv[:1] == ["--pairs"]:
        lines, stop = pairs_deck()
        path = argv[1] if len(argv) > 1 else "benches/channel_pairs.sp"
    else:
        lines, stop = top_include()
        path = argv[0] if argv else "benches/include/tester.inc"
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {path}: stop at {stop * 1e6:.2f} us")


if __name__ == "__main__":
    main(sys.argv[1:])
