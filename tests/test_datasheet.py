import math
from pathlib import Path

import pytest

from newsar import datasheet
from newsar.datasheet import DatasheetError, Entry

CASES = Path(__file__).resolve().parent / "cases"

SPECS = {
    "dc_accuracy": {"figure": "converter.dc_error_lsb",
                    "about": "DC error after calibration (transistors, extracted arrays)"},
    "model_dnl": {"figure": "model.dnl_lsb", "about": "DNL after calibration (model)"},
    "preamp_gain": {"figure": "preamp.gain_min",
                    "about": "smallest preamplifier gain over input common mode 0.4 to 0.9 V (schematic)"},
    "logic_first_code": {"figure": "logic.first_code_cycles",
                         "about": "clock cycles from reset release to the first corrected code (logic bench)"},
}
BENCHES = {"converter": {}, "model": {}, "preamp": {}, "logic": {"no_corners": "an RTL simulation"}}


def case_rows(pending=()):
    return datasheet.assemble_rows("newsar", datasheet.read_table(CASES / "datasheet_table.md"),
                                   datasheet.read_values(CASES / "datasheet_values.csv"),
                                   SPECS, BENCHES, [], set(pending))


# FIGURE OF MERIT

def test_walden_figure_of_merit_at_ten_effective_bits():
    # 61.96 dB is exactly 10 effective bits, so 1 mW at 8 MS/s is 1e-3 / (1024 x 8e6) J.
    assert datasheet.enob(61.96) == pytest.approx(10.0)
    assert datasheet.walden_fom(1e-3, 61.96, 8e6) == pytest.approx(1.220703125e-13, rel=1e-9)


def test_one_bit_less_doubles_the_figure_of_merit():
    ten_bits = datasheet.walden_fom(1e-3, 61.96, 8e6)
    assert datasheet.walden_fom(1e-3, 61.96 - 6.02, 8e6) == pytest.approx(2 * ten_bits)
    assert datasheet.walden_fom(2e-3, 61.96, 8e6) == pytest.approx(2 * ten_bits)
    assert datasheet.walden_fom(1e-3, 61.96, 16e6) == pytest.approx(ten_bits / 2)


def test_figure_of_merit_refuses_zero_power():
    with pytest.raises(DatasheetError):
        datasheet.walden_fom(0.0, 60.0, 8e6)


# WORST CORNER

@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_found_in_either_order(order):
    entries = [Entry("tt sample 1", 0.51), Entry("ff sample 4", 0.60), Entry("ss sample 2", 0.45)][::order]
    assert datasheet.worst(entries, largest=True).where == "ff sample 4"
    assert datasheet.worst(entries, largest=False).where == "ss sample 2"


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_sndr_is_picked_over_a_larger_one(order):
    entries = [Entry("ff sample 3", 58.478), Entry("tt sample 4", 59.523)][::order]
    assert datasheet.worst(entries, largest=False).where == "ff sample 3"
    assert datasheet.worst(entries, largest=True).where == "tt sample 4"


def test_worst_of_nothing_fails():
    with pytest.raises(DatasheetError):
        datasheet.worst([], largest=True)


# SIGN-OFF TABLE

def test_table_rows_are_read_with_their_cells():
    table = datasheet.read_table(CASES / "datasheet_table.md")
    assert len(table) == 4
    assert table[2]["Where"] == "ff temp=85"
    assert table[2]["Least"] == "4.4812"
    assert table[3]["Unit"] == ""


def test_rows_join_values_sources_and_status():
    rows = {row.name: row for row in case_rows(pending=["preamp_gain"])}
    assert list(rows) == ["dc_accuracy", "model_dnl", "preamp_gain", "logic_first_code"]

    dc = rows["dc_accuracy"]
    assert [min(e.value for e in dc.entries), max(e.value for e in dc.entries)] == [0.306947, 0.829442]
    assert datasheet.typical_text(dc) == "0.6601"
    assert dc.source == "extracted blocks" and dc.status == "met"

    assert datasheet.typical_text(rows["model_dnl"]) == "0.4075 to 0.5066"
    assert datasheet.where_summary(rows["model_dnl"].entries, False) == "tt, ff, 2 samples each"
    assert rows["preamp_gain"].status == "missed, pending"
    assert rows["preamp_gain"].source == "extracted preamp"
    assert datasheet.where_summary(rows["preamp_gain"].entries, False) == "tt, ss, ff, -40 C and 85 C"
    assert rows["logic_first_code"].cornerless
    assert datasheet.figure_text(rows["logic_first_code"].about) == \
        "Clock cycles from reset release to the first corrected code"


def test_area_of_a_cell_that_shares_a_bench_name_is_a_drawn_figure(tmp_path):
    (tmp_path / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n"
        "| area of the drawn sampling switch, reported | no limit | 2131.6 | um2 | tt | 2131.6 | 2131.6 "
        "| measured (stretch) |\n"
        "| third harmonic of the sampling switch | at most -63 | -70.6 | dBFS | ss | -70.9 | -70.6 | met |\n")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "sample_switch_area,tt,2131.6,um2,extracted\n"
                                         "sampling_hd3,ss,-70.9,dBFS,extracted\nsampling_hd3,ss,-70.6,dBFS,extracted\n")
    specs = {"sample_switch_area": {"figure": "sample_switch.area_um2",
                                    "about": "area of the drawn sampling switch, reported"},
             "sampling_hd3": {"figure": "sample_switch.hd3_dbfs", "about": "third harmonic of the sampling switch"}}
    rows = {row.name: row for row in datasheet.assemble_rows(
        "newsar", datasheet.read_table(tmp_path / "table.md"), datasheet.read_values(tmp_path / "values.csv"),
        specs, {"sample_switch": {}}, ["sample_switch"], set())}
    assert rows["sample_switch_area"].source == "drawn cell" and rows["sample_switch_area"].cell
    assert rows["sampling_hd3"].source == "extracted switch" and not rows["sampling_hd3"].cell


def test_table_row_unknown_to_the_configuration_fails():
    specs = dict(SPECS)
    del specs["model_dnl"]
    with pytest.raises(DatasheetError, match="matches 0 rows"):
        datasheet.assemble_rows("newsar", datasheet.read_table(CASES / "datasheet_table.md"),
                                datasheet.read_values(CASES / "datasheet_values.csv"), specs, BENCHES, [], set())


def test_table_that_disagrees_with_its_values_fails(tmp_path):
    text = (CASES / "datasheet_table.md").read_text().replace("| 0.30695 |", "| 0.60695 |")
    (tmp_path / "table.md").write_text(text)
    with pytest.raises(DatasheetError, match="Least"):
        datasheet.assemble_rows("newsar", datasheet.read_table(tmp_path / "table.md"),
                                datasheet.read_values(CASES / "datasheet_values.csv"), SPECS, BENCHES, [], set())


def test_value_that_is_not_a_number_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\npower,tt,nan,mW,schematic\n")
    with pytest.raises(DatasheetError, match="not finite"):
        datasheet.read_values(tmp_path / "values.csv")


def test_unknown_status_fails():
    with pytest.raises(DatasheetError):
        datasheet.status_text("skipped", False)


# MISSING OR GARBLED RUN FILES

def test_run_folder_without_its_report_fails(tmp_path):
    for config in datasheet.CONFIGS:
        (tmp_path / config / "spec").mkdir(parents=True)
    with pytest.raises(DatasheetError, match="report.json is missing"):
        datasheet.collect(tmp_path)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(DatasheetError, match="make signoff"):
        datasheet.collect(tmp_path / "absent")


def test_flow_log_without_controller_power_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("setup_slack_ns = 0.5254\nhold_slack_ns = 0.1757\nroute_violations = 0\n")
    assert datasheet.log_figure(log, "setup_slack_ns") == pytest.approx(0.5254)
    with pytest.raises(DatasheetError, match="controller_power_mw"):
        datasheet.log_figure(log, "controller_power_mw")


def test_figure_printed_twice_with_two_values_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("sub_weight_par3 = 1.01\nsub_weight_par3 = 1.02\n")
    with pytest.raises(DatasheetError, match="twice"):
        datasheet.log_figures(log)


def test_bridge_sweep_is_read_in_load_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("sub_weight_par12 = 0.97\nsub_weight_par0 = 1.03\nsub_weight = 1.01\nsub_weight_par3 = 1.01\n")
    assert datasheet.bridge_sweep(log) == [(0, 1.03), (3, 1.01), (12, 0.97)]


def linearity_text(codes=1024, header=",".join(datasheet.LINEARITY_COLUMNS)):
    lines = ["# model linearity", header]
    lines += ["%d,%s" % (code, ",".join(["nan" if code in (0, codes - 1) else "0.1"] * 4)) for code in range(codes)]
    return "\n".join(lines) + "\n"


def test_linearity_record_is_read(tmp_path):
    (tmp_path / "model_linearity.csv").write_text(linearity_text())
    record = datasheet.read_linearity(tmp_path / "model_linearity.csv")
    assert record.shape == (1024, 5)
    assert math.isnan(record[0, 1]) and record[5, 3] == pytest.approx(0.1)


def garbled_records():
    """Record texts that the datasheet must refuse, each with the file name and the reader."""
    table = (CASES / "datasheet_table.md").read_text()
    tables = ["", "| Row | Limit | Worst |\n|---|---|---|\n| a | b | c |\n",
              table.replace("| 154 |  | tt |", "| 154 | tt |"), table.replace("|---|---|", "| x | x |", 1)]
    linearities = [linearity_text(codes=1000), linearity_text(header="code,dnl,inl"),
                   linearity_text().replace("# model linearity\n", ""), linearity_text().replace("5,0.1", "5,0.x")]
    return ([("table.md", datasheet.read_table, text) for text in tables]
            + [("model_linearity.csv", datasheet.read_linearity, text) for text in linearities])


@pytest.mark.parametrize("name, reader, text", garbled_records())
def test_garbled_record_fails(tmp_path, name, reader, text):
    (tmp_path / name).write_text(text)
    with pytest.raises(DatasheetError):
        reader(tmp_path / name)


def test_spectrum_without_its_comment_line_fails(tmp_path):
    (tmp_path / "model_spectrum.csv").write_text("bin,frequency_hz,power_dbfs\n0,0,-300\n1,976.6,-120\n2,1953.1,-118\n")
    with pytest.raises(DatasheetError, match="comment"):
        datasheet.read_spectrum(tmp_path / "model_spectrum.csv")


# CONTROLLER AND PORTS

def test_frame_sequence_of_a_small_controller():
    rtl = """
  typedef enum logic [3:0] {
    TRIM, OFFSET_A, CONVERT
  } phase_t;
  logic [1:0] reset_sync;
  always_comb begin
    frame_length = 4'd13;
    first_cap    = C1;
    open_step    = 4'd1;
    start_step   = 4'd2;
    case (phase)
      TRIM:               begin frame_length = 4'd8; open_step = 4'd2; end
      CONVERT:            begin last_cap = S1; open_step = 4'd2; end
      default:            ;
    endcase
  end
"""
    sync, frames = datasheet.frame_sequence(rtl)
    assert sync == 2
    assert frames == [("TRIM", 8, 2), ("OFFSET_A", 13, 1), ("CONVERT", 13, 2)]


def test_controller_without_a_phase_list_fails():
    with pytest.raises(DatasheetError):
        datasheet.frame_sequence("module sar_controller; endmodule")


def test_ports_of_the_core_collapse_the_code_bus():
    core = (".subckt newsar_core vinp vinn clk rst_n vref_pin vdda vddd vss\n"
            "+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid cal_done cal_fault\n"
            "xref vref_pin vref vss ref_decap\n")
    ports = dict(datasheet.port_list(core))
    assert ports["code"] == 10 and ports["valid"] == 1 and len(ports) == 12


def test_core_with_an_undocumented_port_fails():
    core = ".subckt newsar_core vinp vinn clk rst_n vref_pin vdda vddd vss spare\n.ends\n"
    with pytest.raises(DatasheetError, match="spare"):
        datasheet.port_list(core)


# FORMATTING

@pytest.mark.parametrize("value, text", [
    (0.135626, "0.1356"), (4981.823, "4982"), (154.0, "154"), (-71.9522, "-71.95"), (0.4, "0.4"),
    (30717.0, "30717"), (0.0135383, "0.01354"), (0, "0"),
])
def test_numbers_keep_four_significant_digits(value, text):
    assert datasheet.number(value) == text


def test_run_folders_follow_the_places_of_values():
    assert datasheet.run_folder("ff sample 4") == "ff_sample_4"
    assert datasheet.run_folder("ss temp=-40") == "ss_temp_-40"
    assert datasheet.run_folder("tt fclk=130000000.0") == "tt_fclk_130000000.0"
