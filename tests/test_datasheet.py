import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from aalis import datasheet
from aalis.datasheet import DatasheetError

CASE = Path(__file__).parent / "cases" / "datasheet"
CELLS = "* The cells of bench gain\n* amp{tag}\n.subckt amp in out vdd vss\n.ends amp\n"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def judged(root):
    runs, results, pending = datasheet.collect(root, root / "runs")
    return runs[0], {result.row.name: result for result in results[0]}, pending


# margin and worst value

def test_margin_takes_the_worst_corner_on_each_side_of_a_limit():
    _, results, _ = judged(CASE)
    assert results["gain_high"].worst.corner == "ff"
    assert results["gain_high"].margin == pytest.approx(2.0)
    assert results["gain_low"].worst.corner == "ss"
    assert results["gain_low"].margin == pytest.approx(2.5)
    assert results["gain_high"].status == results["gain_low"].status == "met"


def test_mismatch_row_gives_its_worst_sample_against_a_two_sided_limit():
    run, results, _ = judged(CASE)
    offset = results["offset"]
    assert offset.worst.where == "tt sample 2"
    assert offset.margin == pytest.approx(0.5)
    assert datasheet.value_cell(offset, "tt") == "\u22124.500 (sample 2 of 2)"


def test_supply_crossing_is_judged_at_its_own_conditions():
    _, results, _ = judged(CASE)
    hot = results["gain_hot"]
    assert list(hot.values) == ["ss temp=125 vcc=2.625 vdd=1.14"]
    assert datasheet.value_cell(hot, "ss") == "31 at 125 °C, vcc 2.625 V, vdd 1.14 V"
    assert datasheet.value_cell(hot, "tt") == ""


def test_missed_row_in_pending_is_unmet_and_stretch_rows_say_so():
    run, results, pending = judged(CASE)
    assert results["swing"].status == "unmet, pending"
    assert results["swing"].margin == pytest.approx(-0.1)
    assert results["gain_stretch"].status == "missed, stretch"
    text = "\n".join(datasheet.open_section([run], [list(results.values())]))
    assert "chip: swing" in text.split("Rows not made")[0]


# provenance

def test_provenance_names_the_extracted_cell_and_the_bench():
    run, results, _ = judged(CASE)
    assert results["gain_high"].view == "schematic, extracted amp"
    assert results["logic_failures"].view == "RTL"
    assert results["flow_setup_slack"].view == "RTL through the OpenROAD flow"
    text = "\n".join(datasheet.results_tables(run, list(results.values())))
    assert "gain bench" in text and "schematic, extracted amp" in text


@pytest.mark.parametrize("tag, bench, view", [
    ("", "gain", "schematic"),
    (", extracted by Magic", "gain", "extracted"),
    ("", "model", "model (schematic)"),
])
def test_provenance_from_a_run_folder(case, tag, bench, view):
    folder = case / "runs" / "chip" / "spec" / "gain" / "tt"
    (folder / "cells.spice").write_text(CELLS.format(tag=tag))
    run, _, _ = judged(case)
    assert datasheet.netlist_view(run, bench, folder) == view


def test_a_cell_list_without_its_title_line_fails(case):
    folder = case / "runs" / "chip" / "spec" / "gain" / "tt"
    (folder / "cells.spice").write_text("* amp\n.subckt amp in out vdd vss\n")
    with pytest.raises(DatasheetError, match="cells.spice can't be parsed"):
        judged(case)


# rows the runs did not make

def test_absent_row_is_listed_as_not_made_and_never_met():
    run, results, _ = judged(CASE)
    bandwidth = results["bandwidth"]
    assert not bandwidth.values
    assert bandwidth.status == "not made"
    text = "\n".join(datasheet.open_section([run], [list(results.values())]))
    not_made = text.split("Rows not made")[1]
    assert "chip: bandwidth" in not_made
    assert "stands in signoff/pending" in not_made
    assert "chip: bandwidth" not in "\n".join(datasheet.results_tables(run, list(results.values())))


def test_a_corner_missing_from_a_row_is_not_made_there(case):
    values = case / "runs" / "chip" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("gain_low,ff")))
    report = case / "runs" / "chip" / "report.json"
    report.write_text(report.read_text().replace('"gain_low", "status": "pass"', '"gain_low", "status": "fail"'))
    run, results, _ = judged(case)
    assert results["gain_low"].status == "not made at ff"
    assert datasheet.value_cell(results["gain_low"], "ff") == "not made"
    text = "\n".join(datasheet.open_section([run], [list(results.values())]))
    assert "No value at ff." in text


# flow figures, area and power

def test_flow_log_gives_the_controller_area_and_power():
    run, _, _ = judged(CASE)
    area = "\n".join(datasheet.area_section([run], run, run.configuration.cells))
    assert "controller" in area and "2150.2" in area and "398 cells" in area
    assert "amp" in area and "120.5" in area
    assert "The other blocks (bias) are not drawn yet" in area
    power = "\n".join(datasheet.power_section(run))
    assert "The controller draws 0.4200 mW at 125 MHz" in power


# what must fail

def test_missing_values_csv_fails_and_names_the_file(case):
    (case / "runs" / "chip" / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="values.csv is missing"):
        judged(case)


def test_missing_report_fails(case):
    (case / "runs" / "chip" / "report.json").unlink()
    with pytest.raises(DatasheetError, match="report.json is missing"):
        judged(case)


@pytest.mark.parametrize("line", [
    "gain_high,tt,many,dB,schematic\n",
    "gain_high,tt,35.0,dB\n",
    "gain_high,hot corner,35.0,dB,schematic\n",
    "gain_high,tt,nan,dB,schematic\n",
])
def test_an_unparsed_values_line_fails(case, line):
    values = case / "runs" / "chip" / "spec" / "values.csv"
    values.write_text(values.read_text() + line)
    with pytest.raises(DatasheetError, match="can't be parsed|twice"):
        judged(case)


def test_a_report_that_disagrees_with_the_values_fails(case):
    report = case / "runs" / "chip" / "report.json"
    report.write_text(report.read_text().replace('"spec.gain_high": 38.0', '"spec.gain_high": 37.0'))
    with pytest.raises(DatasheetError, match="gain_high"):
        judged(case)


def test_make_datasheet_fails_without_a_values_csv_and_writes_nothing(tmp_path, capsys):
    report = tmp_path / "runs" / "aalis" / "report.json"
    report.parent.mkdir(parents=True)
    report.write_text('{"verdict": "OPEN", "figures": {}, "checks": {"spec": {"status": "open", "items": []}}}')
    output = tmp_path / "datasheet.rst"
    assert datasheet.main(["--runs", str(tmp_path / "runs"), "--output", str(output)]) == 1
    assert not output.exists()
    assert "aalis/spec/values.csv is missing" in capsys.readouterr().err


# formatting

@pytest.mark.parametrize("value, text", [
    (33.2677, "33.27"), (-85.5035, "\u221285.50"), (0.479049, "0.4790"), (0.0, "0"), (32.0, "32"),
    (369.75, "369.8"),
])
def test_number_keeps_four_significant_digits(value, text):
    assert datasheet.number(value) == text


# the project's own pins and registers

def test_pin_tables_cover_the_top_level_and_the_controller():
    root = datasheet.ROOT
    configuration = datasheet.load_configuration(root, root / "signoff" / "aalis.toml")
    text = "\n".join(datasheet.pins_section(root, configuration))
    for pins in ("clk_out", "vtune", "tune_low, tune_high", "write_data", "read_data", "clk_en"):
        assert f"* - {pins}\n" in text
    assert re.search(r"\* - band\d, band\d(, band\d)*\n", text)
    assert "* - band\n     - output\n     - 4\n" in text
    registers = "\n".join(datasheet.registers_section(root))
    assert "* - Address" in registers and "- status" in registers
    assert "- [4] override, [3:0] code" in registers and "- band_status" in registers


# what loop bandwidth means

def test_bandwidth_paragraph_defines_bandwidth_and_gives_the_closed_loop_range(tmp_path):
    run = SimpleNamespace(directory=tmp_path)
    for corner, low, high in (("tt", 2.31, 3.32), ("ss", 2.05, 3.11)):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        folder.joinpath("command.log").write_text(
            f"closed_loop_3db_min_mhz = {low}\nclosed_loop_3db_max_mhz = {high}\n")
    made = [SimpleNamespace(values={corner: SimpleNamespace(corner=corner) for corner in ("tt", "ss")})]
    text = "\n".join(datasheet.bandwidth_paragraph(run, made, ["tt", "ss", "ff"]))
    assert text.startswith("Loop bandwidth is the open-loop unity-gain frequency")
    assert "2.31 to 3.32 MHz at tt, 2.05 to 3.11 MHz at ss." in text and "at ff" not in text


def test_bandwidth_paragraph_fails_without_the_closed_loop_figures(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    folder.joinpath("command.log").write_text("bandwidth_min_mhz = 1.6\n")
    made = [SimpleNamespace(values={"tt": SimpleNamespace(corner="tt")})]
    with pytest.raises(DatasheetError, match="closed_loop_3db_min_mhz"):
        datasheet.bandwidth_paragraph(SimpleNamespace(directory=tmp_path), made, ["tt"])
