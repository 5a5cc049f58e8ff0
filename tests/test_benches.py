# Consistency of the whole-circuit bench with its tester schedule

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def schedule():
    text = (ROOT / "benches/include/tester.inc").read_text()
    windows = re.findall(r"^\* (.+): ([0-9.]+) us to ([0-9.]+) us$", text, re.M)
    assert windows, "no schedule comments in tester.inc"
    return [(note, float(start), float(end)) for note, start, end in windows]


def top_list(name):
    text = (ROOT / "benches/top.sp").read_text()
    match = re.search(rf"^set {name} = \( (.+) \)$", text, re.M)
    assert match, f"top.sp has no list {name}"
    return match.group(1).split()


def microseconds(word):
    assert word.endswith("u"), word
    return float(word[:-1])


def test_every_channel_window_is_measured_at_its_end():
    channel_ends = [end for note, start, end in schedule()
                    if not note.startswith(("none", "tester", "trim", "PD_IN"))]
    ends = [microseconds(word) for word in top_list("ends")]
    print(f"schedule ends {channel_ends}, bench ends {ends}")
    assert ends == channel_ends


def test_each_measurement_window_lies_inside_its_channel_window():
    windows = [(start, end) for note, start, end in schedule()
               if not note.startswith(("none", "tester", "trim", "PD_IN"))]
    starts = [microseconds(word) for word in top_list("starts")]
    assert len(starts) == len(windows)
    for (window_start, window_end), start in zip(windows, starts):
        assert window_start < start < window_end


def test_each_peak_window_opens_at_the_break_of_its_channel():
    windows = [(start, end) for note, start, end in schedule()
               if not note.startswith(("none", "tester", "trim", "PD_IN"))]
    makes = [microseconds(word) for word in top_list("makes")]
    breaks = [microseconds(word) for word in top_list("breaks")]
    print(f"schedule makes {[start for start, end in windows]}, bench makes {makes}")
    assert makes == [start for start, end in windows]
    assert breaks == [round(make - 1.0, 2) for make in makes]


def test_each_trim_window_is_measured_at_its_end():
    # each observed channel gets a write away from the reset code, then one back to it
    writes = [re.match(r"trim (\d+) while (\w+) is observed$", note) for note, start, end in schedule()
              if note.startswith("trim")]
    assert writes and all(writes), "trim windows without a code and channel in their notes"
    ends = [end for note, start, end in schedule() if note.startswith("trim")]
    away, back = ends[0::2], ends[1::2]
    channels = [match.group(2).lower() for match in writes[0::2]]
    assert [match.group(2).lower() for match in writes[1::2]] == channels
    assert top_list("trim_names") == channels
    assert [microseconds(word) for word in top_list("trim_ends")] == away
    assert [microseconds(word) for word in top_list("back_ends")] == back
    assert [microseconds(word) for word in top_list("trim_starts")] == [round(end - 1.0, 2) for end in away]
    assert [microseconds(word) for word in top_list("back_starts")] == [round(end - 1.0, 2) for end in back]


def test_each_trim_reference_is_its_channel_window_just_before():
    notes = schedule()
    references = []
    for index, (note, start, end) in enumerate(notes):
        if note.startswith("trim") and not notes[index - 1][0].startswith("trim"):
            before = notes[index - 1]
            assert note.endswith(f"while {before[0]} is observed"), (note, before[0])
            references.append(before[2])
    assert [microseconds(word) for word in top_list("trim_ref_ends")] == references
    assert [microseconds(word) for word in top_list("trim_refs")] == [round(end - 1.0, 2) for end in references]


def test_reference_window_is_the_last_none_window():
    note, start, end = schedule()[-1]
    assert note.startswith("none")
    text = (ROOT / "benches/top.sp").read_text()
    assert f"meas tran vref_v avg vref from={end - 1:.1f}u to={end:.1f}u" in text


# The stability bench wires the analog top from its leaves; each probe splits one net in two.
PROBE_SPLITS = {"VGO": "VG", "RMA": "RM", "RMS": "RM", "FBP": "VREFP", "FBN": "VREFN"}


def netlist_lines(path):
    joined = []
    for line in (ROOT / path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def leaf_wiring(path, splits=None):
    splits = splits or {}
    wiring = set()
    for line in netlist_lines(path):
        if line.split()[:1] and line[0] in "XC" and not line.startswith(("Ctester", "Cres")):
            words = line.split()
            wiring.add(" ".join([words[0]] + [splits.get(word, word) for word in words[1:]]))
    return wiring


def ammeter_splits(path):
    """Nets joined by the zero-volt sources that the benches read currents through."""
    splits = {}
    for line in netlist_lines(path):
        words = line.split()
        if len(words) == 4 and words[0][0] in "Vv" and words[3] == "0":
            splits[words[1]] = words[2]
    return splits


def test_stability_bench_wires_the_analog_top():
    ammeters = ammeter_splits("spice/sisbar_analog.spice")
    print(f"ammeters in the analog top: {ammeters}")
    top = leaf_wiring("spice/sisbar_analog.spice", ammeters)
    stab = leaf_wiring("benches/stab.sp", {**ammeters, **PROBE_SPLITS})
    print(f"{len(top)} instances in the analog top")
    assert top, "no instances read from the analog top"
    assert stab == top, f"only in top: {sorted(top - stab)}; only in stab: {sorted(stab - top)}"


# Extraction renumbers a drawn block's devices, so no bench may probe one inside it.
DRAWN = ("xarray", "xopamp", "xmirror")
PROBED_FILES = ["benches/*.sp", "benches/model/*.sp", "benches/include/*.inc", "benches/*.py",
                "model/*.py", "tools/gen_tester.py"]


def test_the_mirror_currents_have_their_ammeters():
    ammeters = ammeter_splits("spice/sisbar_analog.spice")
    assert ammeters == {"IA": "VA", "IB": "VB", "IOUT": "RP", "ICM": "VCM"}


def test_no_bench_probes_a_device_of_a_drawn_block():
    probe = re.compile(r"@[a-z]\.(?:\w+\.)*(" + "|".join(DRAWN) + r")\.", re.I)
    files = sorted(path for pattern in PROBED_FILES for path in ROOT.glob(pattern))
    print(f"{len(files)} bench and generator files searched")
    assert len(files) > 10
    found = [f"{path.relative_to(ROOT)}:{number}: {line.strip()}"
             for path in files
             for number, line in enumerate(path.read_text().splitlines(), 1)
             if probe.search(line)]
    assert not found, "device probes inside drawn blocks:\n" + "\n".join(found)


# The recorded run of channel pairs steps through every ordered pair once.
CHANNELS = ["none", "E1", "E2", "VREFP", "VREFN", "RM"]


def test_channel_pairs_cover_every_ordered_pair_once():
    text = (ROOT / "benches/channel_pairs.sp").read_text()
    pairs = re.findall(r"^\* (\w+) to (\w+): [0-9.]+ us to [0-9.]+ us$", text, re.M)
    print(f"{len(pairs)} pairs in the recorded schedule")
    expected = {(a, b) for a in CHANNELS for b in CHANNELS if a != b}
    assert len(pairs) == len(expected)
    assert set(pairs) == expected


def test_channel_pairs_measure_each_pair_at_its_window_end():
    text = (ROOT / "benches/channel_pairs.sp").read_text()
    ends = [float(end) for end in re.findall(r"^\* \w+ to \w+: [0-9.]+ us to ([0-9.]+) us$", text, re.M)]
    measured = [float(value) for value in re.findall(r"^meas tran vref_tmp avg vref from=\S+ to=([0-9.]+)u$", text, re.M)]
    assert measured == [round(end, 2) for end in ends]


# Every deck on the test-mode fixture holds PD off through pd_off.inc or drives PD itself.
def test_every_deck_on_the_test_mode_fixture_drives_pd():
    decks = sorted(path for pattern in ("benches/*.sp", "benches/model/*.sp") for path in ROOT.glob(pattern))
    checked = []
    for path in decks:
        text = path.read_text()
        if ".include benches/include/testmode_off.inc" not in text:
            continue
        checked.append(path.name)
        held = ".include benches/include/pd_off.inc" in text
        driven = re.search(r"^R\w+ \w+ PD 1k$", text, re.M)
        assert held or driven, f"{path.relative_to(ROOT)} leaves PD floating"
    print(f"{len(checked)} decks on the fixture: {checked}")
    assert len(checked) > 10


def test_the_pd_mask_is_measured_inside_its_pulse_and_its_channel():
    pulses = [(note, start, end) for note, start, end in schedule() if note.startswith("PD_IN")]
    assert len(pulses) == 1, "the schedule should hold one PD_IN pulse"
    note, start, end = pulses[0]
    channel = re.match(r"PD_IN high while (.+) is observed$", note).group(1)
    windows = [(s, e) for n, s, e in schedule() if n == channel]
    assert len(windows) == 1
    text = (ROOT / "benches/top.sp").read_text()
    during = re.search(r"^meas tran vref_pd avg vref from=([0-9.]+)u to=([0-9.]+)u$", text, re.M)
    before = re.search(r"^meas tran vref_pd_after avg vref from=([0-9.]+)u to=([0-9.]+)u$", text, re.M)
    assert during and before, "top.sp does not measure the PD mask"
    print(f"pulse {start}-{end} us in {windows[0]}, measured {during.groups()} against {before.groups()}")
    assert start < float(during.group(1)) < float(during.group(2)) <= end
    assert end < float(before.group(1)) < float(before.group(2)) <= windows[0][1]
