import re

import pytest

from newsar import extract

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def deck(name):
    return (extract.BENCHES / extract.DECKS[name]).read_text()


def number(text):
    match = re.fullmatch(r"(-?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text)
    return float(match.group(1)) * SCALE[match.group(2)]


def pwl_points(text, source):
    """(time, value) pairs of one PWL source, its continuation lines joined; values left as written."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"^%s \S+ \S+ pwl\(([^)]*)\)" % source, joined, flags=re.MULTILINE)
    fields = match.group(1).split()
    return [(number(fields[index]), fields[index + 1]) for index in range(0, len(fields), 2)]


def falls(points):
    """Times at which a PWL source leaves a nonzero level for 0."""
    return [time for (time, before), (_, after) in zip(points, points[1:]) if before != "0" and after == "0"]


# LAYOUT OF THE DECKS

@pytest.mark.parametrize("name", [name for name in extract.DECKS if name != "noise"])
def test_deck_opens_with_a_title_and_includes_by_fixed_names(name):
    lines = deck(name).splitlines()
    assert lines[0] and lines[0][0] not in "*.+"
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes[:2] == ["header.spice", "netlist.spice"]
    assert set(includes[2:]) <= {source.name for source in extract.INCLUDES}
    assert lines[-1] == ".end"


def test_noise_deck_keeps_the_bench_title():
    lines = extract.noise_deck().splitlines()
    assert lines[0] == extract.NOISE_DECK.read_text().splitlines()[0]
    assert lines[1:3] == [".include header.spice", ".include netlist.spice"]


def test_place_links_the_corner_and_copies_the_decks(tmp_path):
    header = tmp_path / "corner.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8\n")
    netlist.write_text("* cells\n")
    run_dir = tmp_path / "blocks"
    for _ in range(2):
        extract.place(run_dir, header, netlist)
    assert (run_dir / "header.spice").resolve() == header.resolve()
    assert (run_dir / "netlist.spice").resolve() == netlist.resolve()
    for name in list(extract.DECKS.values()) + [extract.PRECHARGE_DECK] + [source.name for source in extract.INCLUDES]:
        assert (run_dir / name).is_file()


def test_place_keeps_a_header_already_in_the_run_folder(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    extract.place(tmp_path, header, netlist)
    assert not header.is_symlink()
    assert header.read_text() == ".param vdd=1.8\n"


# TIMES THAT THE READERS FOLLOW

def test_weight_steps_fall_where_they_are_read():
    starts = dict(re.findall(r"^x(\w+) \w+ model_step start=(\S+)$", deck("weights"), flags=re.MULTILINE))
    expected = [plate + side for side in extract.SIDES for plate in extract.PLATES]
    assert list(starts) == expected
    for index, plate in enumerate(expected):
        assert number(starts[plate]) == pytest.approx(extract.FIRST_STEP + index * extract.STEP_PERIOD)

    front_end = (extract.BENCHES / "model_front_end.spice").read_text()
    step = re.search(r"^vstep .*$", front_end, flags=re.MULTILINE).group(0)
    assert "{start+%gn}" % (extract.STEP_LOW * 1e9) in step


def test_known_charge_follows_the_steps():
    charge_start = extract.FIRST_STEP + 2 * len(extract.PLATES) * extract.STEP_PERIOD
    for number_of_side, side in enumerate(extract.SIDES):
        points = pwl_points(deck("weights"), "iq" + side)
        start = charge_start + number_of_side * 2 * extract.CHARGE_TIME
        assert points[1][0] == pytest.approx(start)
        assert points[3][0] == pytest.approx(start + extract.CHARGE_TIME)
        assert number(points[2][1]) == pytest.approx(extract.CHARGE_CURRENT)


def test_sweep_currents_follow_their_segments():
    for side, segments in extract.sweep_segments().items():
        points = pwl_points(deck("charge"), "isweep" + side)
        for begin, end, current in segments:
            level = [number(value) for time, value in points if time == pytest.approx(begin + 0.2e-9)]
            assert level == [pytest.approx(current)]
            assert any(time == pytest.approx(end) for time, _ in points)


def test_sample_holds_where_the_holds_are_read():
    holds = falls(pwl_points(deck("tracking"), "vsamples"))
    assert holds == pytest.approx(extract.hold_starts(), abs=1e-12)


def test_inputs_stay_still_until_each_hold_is_read():
    points = pwl_points(deck("tracking"), "vdcp")
    moves = [time for (_, before), (time, after) in zip(points, points[1:]) if before != after]
    assert len(moves) == len(extract.HOLD_INPUTS_V)
    for hold, move in zip(extract.hold_starts(), moves):
        assert hold + extract.HOLD_READ < move - 0.2e-9 < hold + extract.HOLD_PERIOD - 2 * extract.CYCLE
    levels = [number(value) for _, value in points[::2]]
    assert levels[:-1] == pytest.approx(list(extract.HOLD_INPUTS_V / 2))


def test_tracking_run_covers_the_tone_that_is_read():
    stop = re.search(r"^tran \S+ (\S+)", deck("tracking"), flags=re.MULTILINE).group(1)
    assert number(stop) == pytest.approx(extract.TRACK_STOP)
    assert extract.TRACK_SETTLE + 2 / extract.TONE_HZ <= extract.TRACK_STOP + 1e-12
