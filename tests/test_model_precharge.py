import re

import numpy as np
import pytest

from newsar import extract, model
from newsar.measure import MeasurementError
from newsar.model import C1, C2, C3, C7, CONVERSION_CAPS, LSB_V, MEASURED_CAPS

PERIOD = 1 / 104e6
FRAME_NAMES = ("offset A", "offset B", "sub P", "sub N", "C3 P", "C3 N", "C2 P", "C2 N", "C1 P", "C1 N")


def calibrated(analog):
    controller = model.Controller()
    controller.calibrate(analog)
    return controller


def with_residue(frame, residue_v):
    residues = [0.0] * len(FRAME_NAMES)
    residues[frame] = residue_v
    return model.nominal_front_end(precharge_v=tuple(residues))


# FRAMES THAT THE DECK REPLAYS

def test_each_frame_records_what_it_lowered_and_its_precharge():
    frames = calibrated(model.nominal_front_end()).frames
    assert len(frames) == len(FRAME_NAMES)
    assert tuple(frame.precharge_cycles for frame in frames) == (2, 2, 2, 2, 1, 1, 1, 1, 1, 1)
    for frame in frames:
        assert not set(frame.lowered_p) & set(frame.lowered_n)
    for frame in frames[:2]:
        assert set(frame.lowered_p) | set(frame.lowered_n) == set(CONVERSION_CAPS)
    assert C7 in frames[2].lowered_p and C7 in frames[3].lowered_n
    for index, target in ((4, C3), (6, C2), (8, C1)):
        for frame, own, other in ((frames[index], "lowered_p", "lowered_n"),
                                  (frames[index + 1], "lowered_n", "lowered_p")):
            assert target in getattr(frame, own)
            assert set(frame.lowered_p) | set(frame.lowered_n) == {target} | set(MEASURED_CAPS[target])
            # the first capacitor after the target goes on the other side
            assert MEASURED_CAPS[target][0] in getattr(frame, other)


def test_frames_come_from_a_noiseless_calibration_without_residues():
    analog = model.nominal_front_end(noise_v=1e-3, ktc_v=1e-4, precharge_v=(5e-3,) * 10)
    assert model.precharge_frames(analog) == calibrated(model.nominal_front_end()).frames


# RESIDUE IN THE CALIBRATION

@pytest.mark.parametrize("residue_lsb", [2.0, -2.0])
@pytest.mark.parametrize("frame, sign", [(6, -1), (7, 1)])
def test_a_start_residue_moves_the_stored_weight_by_half_its_size(frame, sign, residue_lsb):
    plain = calibrated(model.nominal_front_end()).weight_c2 / 64
    moved = calibrated(with_residue(frame, residue_lsb * LSB_V)).weight_c2 / 64
    assert moved - plain == pytest.approx(sign * residue_lsb / 2, abs=0.15)


def test_a_residue_in_one_frame_leaves_the_weights_measured_before_it():
    plain = calibrated(model.nominal_front_end())
    moved = calibrated(with_residue(8, 4 * LSB_V))
    assert (moved.weight_c3, moved.weight_c2, moved.weight_sub) == (plain.weight_c3, plain.weight_c2,
                                                                   plain.weight_sub)
    assert moved.weight_c1 < plain.weight_c1 - 64


def test_conversions_take_no_residue():
    inputs = np.linspace(-0.9, 0.9, 7)
    analog = model.nominal_front_end(precharge_v=(3e-3,) * 10)
    converter = model.Converter(analog, calibrated=False)
    assert np.array_equal(converter.codes(inputs), model.Converter(model.nominal_front_end(),
                                                                   calibrated=False).codes(inputs))


def test_the_effect_off_drops_the_residues():
    array = extract.Array(steps_p=model.nominal_front_end().steps_p, steps_n=model.nominal_front_end().steps_n,
                          top_capacitance_p=2e-12, top_capacitance_n=2e-12)
    residues = tuple(1e-4 * index for index in range(10))
    assert model.front_end(array, precharge=residues).precharge_v == residues
    assert model.front_end(array, precharge=residues, without=["precharge_residue"]).precharge_v == ()
    assert model.front_end(array).precharge_v == ()


# DECK TABLE

def frames_of(count=4):
    return [extract.Frame(precharge_cycles=2 if index < 2 else 1, lowered_p=(C1, C7), lowered_n=(C2,))
            if index % 2 == 0 else
            extract.Frame(precharge_cycles=1, lowered_p=(C3,), lowered_n=(C1, C7)) for index in range(count)]


def test_schedule_follows_the_precharge_of_each_frame():
    frames = frames_of()
    schedule = extract.precharge_schedule(frames, PERIOD)
    assert schedule[0]["open"] == pytest.approx(3 * PERIOD)
    for before, after, frame in zip(schedule, schedule[1:], frames[1:]):
        assert after["open"] - before["restore"] == pytest.approx(frame.precharge_cycles * PERIOD)
    for times in schedule:
        assert times["read"] - times["open"] == pytest.approx(0.5 * PERIOD)
        assert times["open"] < times["read"] < times["lower"] < times["restore"]


def test_no_frame_fails():
    with pytest.raises(MeasurementError):
        extract.precharge_schedule([], PERIOD)


def pwl_of(text, source):
    match = re.search(r"^%s \S+ 0 pwl\(([^)]*)\)$" % source, text, flags=re.MULTILINE)
    fields = match.group(1).split()
    return [(float(fields[index].rstrip("n")) * (1e-9 if fields[index].endswith("n") else 1.0), fields[index + 1])
            for index in range(0, len(fields), 2)]


def edges(points):
    """(time, rising) where the level changes, taken at the start of each edge."""
    return [(time, after != "0") for (time, before), (_, after) in zip(points, points[1:]) if before != after]


def test_table_opens_the_gates_and_drives_each_lowered_plate(tmp_path):
    frames = frames_of()
    path = tmp_path / extract.PRECHARGE_FRAMES
    schedule = extract.write_precharge_frames(path, frames, PERIOD)
    text = path.read_text()

    gates = pwl_of(text, "vsample_cal")
    assert gates[0] == (0.0, "{vddd}")
    expected = []
    for times in schedule:
        expected += [(times["open"], False), (times["restore"], True)]
    expected.pop()
    assert [rising for _, rising in edges(gates)] == [rising for _, rising in expected]
    assert [time for time, _ in edges(gates)] == pytest.approx([time for time, _ in expected])

    # C1 on P in frames 0 and 2, on N in frames 1 and 3; the last frame is never lowered
    c1_p = edges(pwl_of(text, "vlp1"))
    assert [time for time, _ in c1_p] == pytest.approx(
        [schedule[0]["lower"], schedule[0]["restore"], schedule[2]["lower"], schedule[2]["restore"]])
    c1_n = edges(pwl_of(text, "vln1"))
    assert [time for time, _ in c1_n] == pytest.approx([schedule[1]["lower"], schedule[1]["restore"]])
    assert edges(pwl_of(text, "vlps4")) == []

    stop = float(re.search(r"^\.csparam precharge_stop=(\S+)$", text, flags=re.MULTILINE).group(1))
    assert stop > schedule[-1]["read"]


def test_deck_uses_the_table_by_its_fixed_name_and_every_driver_input():
    deck = (extract.BENCHES / extract.PRECHARGE_DECK).read_text()
    lines = deck.splitlines()
    assert lines[0] and lines[0][0] not in "*.+" and lines[-1] == ".end"
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes[:2] == ["header.spice", "netlist.spice"]
    assert set(includes[2:]) == {source.name for source in extract.INCLUDES} | {extract.PRECHARGE_FRAMES}
    assert "$&precharge_stop" in deck
    driven = set(re.findall(r"^xbuf_(l[pn]\w+) ", deck, flags=re.MULTILINE))
    assert driven == {"l%s%s" % (side, plate[1:]) for side in extract.SIDES for plate in extract.PLATES}


# READING THE RESIDUES

def write_plates(path, schedule, differences, period=PERIOD):
    time = np.arange(0.0, schedule[-1]["read"] + period, 0.05e-9)
    difference = np.zeros_like(time)
    for times, value in zip(schedule, differences):
        difference[time >= times["open"]] = value
    top_p = 0.9 + difference / 2
    top_n = 0.9 - difference / 2
    np.savetxt(path, np.column_stack([time, top_p, time, top_n]))


@pytest.mark.parametrize("order", [1, -1])
def test_residues_are_p_minus_n_at_each_read(tmp_path, order):
    schedule = extract.precharge_schedule(frames_of(), PERIOD)
    differences = [order * value for value in (0.1e-3, -0.4e-3, 0.9e-3, -0.2e-3)]
    write_plates(tmp_path / "precharge.dat", schedule, differences)
    assert extract.read_precharge(tmp_path, schedule) == pytest.approx(differences, abs=1e-9)


def test_missing_short_or_garbled_plates_fail(tmp_path):
    schedule = extract.precharge_schedule(frames_of(), PERIOD)
    with pytest.raises(OSError):
        extract.read_precharge(tmp_path, schedule)
    write_plates(tmp_path / "precharge.dat", schedule[:2], [0.0, 0.0])
    with pytest.raises(MeasurementError, match="ends before"):
        extract.read_precharge(tmp_path, schedule)
    (tmp_path / "precharge.dat").write_text("0 0.9 0 0.9 0\n1e-6 0.9 1e-6 0.9 0\n")
    with pytest.raises(MeasurementError):
        extract.read_precharge(tmp_path, schedule)
    write_plates(tmp_path / "precharge.dat", schedule, [0.0, 0.2, 0.0, 0.0])
    with pytest.raises(MeasurementError, match="no settling error"):
        extract.read_precharge(tmp_path, schedule)
