import math

import pytest

from newsar import measure
from newsar.measure import LSB_V, MeasurementError

STEPS = [-200, -60, 60, 200]
INPUTS = [step * LSB_V for step in STEPS]


# DC ERROR

def test_ideal_codes_have_no_error():
    error, gain = measure.dc_error(INPUTS, [512 + step for step in STEPS])
    assert error == pytest.approx(0.0, abs=1e-9)
    assert gain == pytest.approx(1.0)


def test_gain_of_two_is_removed_and_reported():
    error, gain = measure.dc_error(INPUTS, [512 + 2 * step for step in STEPS])
    assert error == pytest.approx(0.0, abs=1e-9)
    assert measure.gain_error_pct(gain) == pytest.approx(100.0)


def test_offset_stays_in_the_error():
    error, gain = measure.dc_error(INPUTS, [515 + step for step in STEPS])
    assert error == pytest.approx(3.0)
    assert gain == pytest.approx(1.0)


def test_swapped_sign_shows_as_negative_gain():
    error, gain = measure.dc_error(INPUTS, [512 - step for step in STEPS])
    assert gain == pytest.approx(-1.0)
    assert measure.gain_error_pct(gain) == pytest.approx(-200.0)


def test_worst_point_found_first_or_last():
    expected = 4.0 * (1.0 - 200.0**2 / 87200.0)
    first = [512 + step for step in STEPS]
    first[0] += 4
    last = [512 + step for step in STEPS]
    last[-1] += 4
    assert measure.dc_error(INPUTS, first)[0] == pytest.approx(expected)
    assert measure.dc_error(INPUTS, last)[0] == pytest.approx(expected)
    assert measure.dc_error(INPUTS[::-1], first[::-1])[0] == pytest.approx(expected)


@pytest.mark.parametrize(
    "inputs, codes",
    [
        ([], []),
        (INPUTS, [512, 452, 572]),
        (INPUTS, [312, 452, math.nan, 712]),
        (INPUTS, [312, 452, 572, 1024]),
        (INPUTS, [312, 452.5, 572, 712]),
        ([0.0, 0.0, 0.0, 0.0], [512, 512, 512, 512]),
        ([0.1], [563]),
    ],
)
def test_unusable_input_fails(inputs, codes):
    with pytest.raises(MeasurementError):
        measure.dc_error(inputs, codes)


# EVENT TABLES

TABLE = """
No. of Data Rows : 568

**** Results Data ****

Time or Step
valid
code1
code0


0.000000000e+00    0s    Us    0s
1.000000000e-08    1s    1s    0s
2.000000000e-08    0s    1s    1s
3.000000000e-08    1s    0s    1s



**** Messages ****
"""


def test_eprint_table_is_read():
    history = measure.parse_eprint(TABLE)
    assert measure.rising_edges(history["valid"]) == [1e-8, 3e-8]
    assert measure.falling_edges(history["valid"]) == [2e-8]
    assert measure.bus_value(history, ["code1", "code0"], 1.5e-8) == 2
    assert measure.bus_value(history, ["code1", "code0"], 3.5e-8) == 1
    assert measure.bus_value(history, ["code1", "code0"], 0.5e-8) is None


def test_garbled_eprint_fails():
    with pytest.raises(MeasurementError):
        measure.parse_eprint(TABLE.replace("1s    1s    0s", "1s    1s"))
    with pytest.raises(MeasurementError):
        measure.parse_eprint(TABLE.replace("0s    1s    1s", "0s    7s    1s"))


def test_missing_eprint_fails():
    with pytest.raises(MeasurementError):
        measure.parse_eprint("ngspice stopped before the tables")
