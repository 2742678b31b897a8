"""doc/datasheet.py: worst values a corner, the power and area tables, and inputs that stop it."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
RUN = "test run of typed-in values"


def arguments(out, **changes):
    given = {
        "--values": CASES / "values.csv",
        "--vco-values": CASES / "vco_values.csv",
        "--report": CASES / "report.json",
        "--vco-report": CASES / "vco_report.json",
        "--loop-log": CASES / "loop.log",
        "--model-logs": CASES / "model",
        "--run": RUN,
        "--out": out,
    }
    given.update(changes)
    argv = []
    for option, value in given.items():
        if value is True:
            argv.append(option)
        elif value is not None:
            argv += [option, str(value)]
    return argv


def page(tmp_path, **changes):
    out = tmp_path / "datasheet.md"
    datasheet.main(arguments(out, **changes))
    return out.read_text()


def row_cells(text, name):
    for line in text.splitlines():
        if f"| `{name}` |" in line:
            return [cell.strip() for cell in line.strip().strip("|").split("|")]
    raise AssertionError(f"no results line for {name}")


def section_text(text, section):
    return text.split(f"## {section}\n", 1)[1].split("\n## ", 1)[0]


def table_line(text, first, section=None):
    if section:
        text = section_text(text, section)
    for line in text.splitlines():
        if line.startswith(f"| {first} |"):
            return [cell.strip() for cell in line.strip().strip("|").split("|")]
    raise AssertionError(f"no table line for {first}")


def test_the_first_line_names_the_generator_and_the_run(tmp_path):
    first = page(tmp_path).splitlines()[0]
    assert "doc/datasheet.py" in first and RUN in first and "not edit by hand" in first


def test_a_lower_bound_reads_the_least_value_in_either_order(tmp_path):
    # tt lists 1.3 then 1.2, slow 1.1 then 1.15
    cells = row_cells(page(tmp_path), "osc_range_high")
    assert cells[2:5] == ["1.2", "1.1", "1.4"]


def test_an_upper_bound_reads_the_greatest_value_in_either_order(tmp_path):
    # tt lists 0.44 then 0.46, slow 0.47 then 0.45; fast has no value
    cells = row_cells(page(tmp_path), "osc_range_low")
    assert cells[2:5] == ["0.46", "0.47", datasheet.NOT_IN_RUN]


def test_the_drawn_ring_reads_its_own_run(tmp_path):
    cells = row_cells(page(tmp_path), "ring_range_high")
    assert cells[2:5] == ["1.3", "1.16", datasheet.NOT_IN_RUN]
    assert cells[7] == "extracted"


def test_a_two_sided_limit_reads_the_range(tmp_path):
    assert row_cells(page(tmp_path), "dcc_duty")[2] == "49.9 to 50.1"


def test_a_row_at_tt_alone_leaves_the_other_corners_blank(tmp_path):
    cells = row_cells(page(tmp_path), "bandwidth_narrow")
    assert cells[2:5] == ["0.6", "", ""]
    assert cells[5] == "0.5 to 0.7 MHz at tt"


def test_absent_and_empty_rows_say_so(tmp_path):
    text = page(tmp_path)
    assert row_cells(text, "static_phase_error")[2:5] == [datasheet.NOT_IN_RUN] * 3
    assert row_cells(text, "reference_spur")[2] == "no value in this run"
    assert row_cells(text, "jitter")[7] == "model (schematic, vco extracted)"


def test_power_and_area_come_from_the_log_and_the_reports(tmp_path):
    text = page(tmp_path)
    assert table_line(text, "dividers")[1:] == ["0.17", "div2_tspc 0.100, div5to10 0.070"]
    assert table_line(text, "total")[1] == "5.80"
    assert table_line(text, "ring (vco)")[1] == "230000 um2 (0.230 mm2)"
    assert table_line(text, "logic")[1] == "12345 um2 (0.012 mm2)"


def test_a_flow_area_absent_from_the_run_is_not_made_up(tmp_path):
    text = page(tmp_path, **{"--report": None, "--partial": True})
    assert table_line(text, "logic")[1] == datasheet.NOT_MEASURED


def test_jitter_and_span_come_from_the_model_logs(tmp_path):
    text = page(tmp_path)
    assert table_line(text, "total, rss")[1:] == ["7.00", "9.50", "6.00"]
    assert table_line(text, "place in the window (VCTRL)")[1:] == ["low, 0.400 V", "high, 0.744 V", "low, 0.400 V"]
    span = "Temperature span of one calibration"
    assert table_line(text, "tt", span)[3] == "-40 to 56 C"
    assert table_line(text, "slow", span)[3] == "-40 to 125 C"
    assert table_line(text, "fast", span)[3] == datasheet.NOT_MEASURED
    section = section_text(text, span)
    assert "The spans hold at the supply of the calibration." in section
    assert "so calibrate once the supply has settled." in section


def test_the_sequence_is_timed_from_the_rtl(tmp_path):
    line = table_line(page(tmp_path), "band search")
    assert line[2] == "95 (5 steps of 19)" and line[3] == "1.9 us"


def test_a_missing_file_writes_nothing(tmp_path):
    out = tmp_path / "datasheet.md"
    out.write_text("earlier\n")
    with pytest.raises(SystemExit, match="missing"):
        datasheet.main(arguments(out, **{"--loop-log": tmp_path / "none.log"}))
    assert out.read_text() == "earlier\n"


@pytest.mark.parametrize("changes, message", [
    ({"--values": CASES / "values_garbled.csv"}, "not a number"),
    ({"--values": CASES / "values_short_line.csv"}, "fields"),
    ({"--loop-log": CASES / "loop_garbled.log"}, "not a figure"),
    ({"--loop-log": CASES / "loop_no_power.log"}, "no power_mw"),
])
def test_a_garbled_input_writes_nothing(tmp_path, changes, message):
    out = tmp_path / "datasheet.md"
    with pytest.raises(SystemExit, match=message):
        datasheet.main(arguments(out, **changes))
    assert not out.exists()


def test_a_run_short_of_inputs_needs_partial(tmp_path):
    out = tmp_path / "datasheet.md"
    with pytest.raises(SystemExit, match="--loop-log not given"):
        datasheet.main(arguments(out, **{"--loop-log": None}))
    assert not out.exists()


def test_the_logic_area_may_come_from_the_flow_log(tmp_path):
    text = page(tmp_path, **{"--report": None, "--partial": True, "--flow-log": CASES / "flow.log",
                             "--flow-run": "flow run"})
    assert table_line(text, "logic")[1:] == ["5000 um2 (0.005 mm2)", "OpenROAD flow, flow run"]


def test_a_model_log_of_another_corner_stops_the_page(tmp_path):
    logs = tmp_path / "model"
    for corner in ("tt", "slow", "fast"):
        (logs / corner).mkdir(parents=True)
        (logs / corner / "command.log").write_text((CASES / "model" / "tt" / "command.log").read_text())
    with pytest.raises(SystemExit, match="not slow"):
        page(tmp_path, **{"--model-logs": logs})
