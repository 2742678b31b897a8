import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import results  # noqa: E402

ROW = {"name": "jitter", "max": 12.0}
BAND = {"name": "bandwidth_narrow", "min": 0.5, "max": 0.7}


@pytest.mark.parametrize("slow", [9.5, 12.0])
def test_status_met_at_or_inside_the_limit(slow):
    assert results.status(ROW, {"tt": [7.0], "slow": [slow], "fast": [6.0]}, "robgear", set()) == "met"


@pytest.mark.parametrize("values", [{"tt": [7.0], "slow": [12.1]}, {"tt": [12.1], "slow": [7.0]}])
def test_status_finds_a_miss_at_any_corner(values):
    assert results.status(ROW, values, "robgear", set()) == "missed"
    assert results.status(ROW, values, "robgear", {"robgear:spec:jitter"}) == "open"
    assert results.status(ROW, values, "other", {"robgear:spec:jitter"}) == "missed"
    assert results.status(ROW | {"out_of_reach": ["a.md"]}, values, "robgear", set()) == "out of reach"


@pytest.mark.parametrize("value", [0.49, 0.71])
def test_status_holds_both_bounds(value):
    assert results.status(BAND, {"tt": [value]}, "robgear", set()) == "missed"


def test_status_without_a_figure():
    assert results.status(ROW, {"netlist": "schematic"}, "robgear", set()) == "not measured"


def test_pending_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\n\nrobgear:spec:jitter   12.8 ps at slow\nopenroad_flow  not built\n")
    assert results.pending_keys(path) == {"robgear:spec:jitter", "openroad_flow"}
    with pytest.raises(FileNotFoundError):
        results.pending_keys(tmp_path / "none")


@pytest.mark.parametrize("line", ["jitter,tt", "jitter,,7.0,ps,schematic", "jitter,tt,7.0,ps,schematic,extra",
                                  "jitter,tt,seven,ps,schematic"])
def test_read_values_refuses_a_garbled_line(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + line + "\n")
    with pytest.raises(SystemExit):
        results.read_values(path)


def test_read_values_keeps_every_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\njitter,slow,9.5,ps,schematic\njitter,tt,7.0,ps,schematic\n"
                    "jitter,slow temp=-40,9.9,ps,schematic\njitter,fast,,ps,schematic\n")
    values = results.read_values(path)
    assert values["jitter"]["slow"] == [9.5, 9.9] and values["jitter"]["tt"] == [7.0]
    assert "fast" not in values["jitter"]
