import math

import pytest

from newsar import delays
from newsar.measure import MeasurementError

PORTS = (["sample", "sample_cal", "cal_en", "latch_en", "quiet"]
         + ["trim[%d]" % bit for bit in range(6)]
         + ["lower_p[%d]" % bit for bit in range(14)] + ["lower_n[%d]" % bit for bit in range(14)])


def report(liberty="tt_025C_1v80", rise=1.2, fall=1.3, skip=None):
    lines = ["liberty sky130_fd_sc_hd__%s.lib" % liberty]
    lines += ["%s %.4f %.4f" % (port, rise, fall) for port in PORTS if port != skip]
    return "\n".join(lines) + "\n"


def routed(rise=1.2, fall=1.3):
    return {corner: delays.parse_report(report(liberty, rise, fall), liberty)
            for corner, liberty in delays.LIBERTY.items()}


# REPORTS

def test_report_reads_rise_and_fall_of_every_port():
    read = delays.parse_report(report(rise=1.21, fall=1.37), "tt_025C_1v80")
    assert len(read) == 39
    assert read["lower_n[13]"] == (1.21, 1.37)


def test_report_at_another_liberty_fails():
    with pytest.raises(MeasurementError):
        delays.parse_report(report(liberty="ss_n40C_1v60"), "tt_025C_1v80")


def test_report_missing_a_port_fails():
    with pytest.raises(MeasurementError):
        delays.parse_report(report(skip="lower_p[7]"), "tt_025C_1v80")


def test_garbled_report_line_fails():
    text = report().replace("lower_p[3] 1.2000 1.3000", "lower_p[3] 1.2000")
    with pytest.raises(MeasurementError):
        delays.parse_report(text, "tt_025C_1v80")


def test_negative_delay_fails():
    text = report().replace("lower_p[3] 1.2000", "lower_p[3] -1.2000")
    with pytest.raises(MeasurementError):
        delays.parse_report(text, "tt_025C_1v80")


# TABLE AND MARGIN

def table_text(rise, fall):
    return "".join("%s %s %.2f %.2f\n" % (corner, port, rise, fall) for corner in delays.LIBERTY for port in PORTS)


def test_table_shorter_than_the_route_has_negative_margin():
    committed = delays.parse_table(table_text(1.20, 1.25))
    assert delays.margin(committed, routed()) == pytest.approx(-0.05)


def test_margin_takes_the_worse_edge_in_either_order():
    committed = delays.parse_table(table_text(1.30, 1.30))
    assert delays.margin(committed, routed(rise=1.2, fall=1.29)) == pytest.approx(0.01)
    assert delays.margin(committed, routed(rise=1.29, fall=1.2)) == pytest.approx(0.01)


def test_table_without_a_corner_fails():
    text = "".join(line + "\n" for line in table_text(1.3, 1.3).splitlines() if not line.startswith("ff "))
    with pytest.raises(MeasurementError):
        delays.parse_table(text)


def test_rounding_goes_up_to_ten_picoseconds():
    assert delays.rounded_up(1.2134) == pytest.approx(1.22)
    assert delays.rounded_up(1.22) == pytest.approx(1.22)
    assert math.isclose(delays.rounded_up(0.8001), 0.81)


# BENCH MODELS

def test_models_name_the_core_nodes():
    text = delays.models({"lower_p[3]": (1.26, 2.5), "trim[5]": (1.0, 1.1), "sample_cal": (0.9, 0.8)})
    assert ".model newsar_delay_lp3 d_buffer(rise_delay=1.260n fall_delay=2.500n" in text
    assert ".model newsar_delay_trim5 d_buffer(rise_delay=1.000n fall_delay=1.100n" in text
    assert ".model newsar_delay_sample_cal d_buffer(rise_delay=0.900n fall_delay=0.800n" in text


def test_slowest_dac_line_ignores_other_outputs():
    read = {"lower_p[2]": (1.2, 1.31), "lower_n[5]": (1.35, 1.1), "cal_en": (2.0, 2.0)}
    assert delays.slowest_dac(read) == pytest.approx(1.35)
