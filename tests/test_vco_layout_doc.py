"""doc/vco_layout.py: the drawn ring's figures page reads its runs or stops plainly."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import vco_layout  # noqa: E402

TABLE = """# window ends and VHOLD from the bias block at this supply
vwlo_v 0.4
vhold_v 0.45
vwhi_v 0.775
# 1 in a mismatch run, whose table holds the window ends alone
mismatch_draw 0
# band vctrl_v freq_hz power_w
0 0.4 4.09e8 1e-3
0 0.45 4.16e8 1e-3
0 0.775 4.63e8 1e-3
"""


def test_a_tuning_table_is_read(tmp_path):
    path = tmp_path / "osc_tuning.txt"
    path.write_text(TABLE)
    table, window = vco_layout.tuning(path)
    assert window["vhold_v"] == 0.45
    assert table[(0, 0.775)] == pytest.approx(4.63e8)


def test_a_garbled_tuning_line_stops_the_page(tmp_path):
    path = tmp_path / "osc_tuning.txt"
    path.write_text(TABLE + "0 0.5 fast 1e-3\n")
    with pytest.raises(SystemExit, match="cannot read"):
        vco_layout.tuning(path)


def test_a_table_without_its_window_stops_the_page(tmp_path):
    path = tmp_path / "osc_tuning.txt"
    path.write_text(TABLE.replace("vwhi_v 0.775\n", ""))
    with pytest.raises(SystemExit, match="window"):
        vco_layout.tuning(path)


def test_capacitance_by_node_adds_both_ends(tmp_path):
    path = tmp_path / "vco.spice"
    path.write_text(".subckt vco P1 P2 VSS\nCj0 P1 P2 1.25e-14\nCj1 P1 VSS 2f\n.ends\n")
    caps = vco_layout.node_caps(path)
    assert caps["P1"] == pytest.approx(14.5e-15)
    assert caps["P2"] == pytest.approx(12.5e-15)


def test_a_missing_netlist_stops_the_page(tmp_path):
    with pytest.raises(SystemExit, match="vco_layout"):
        vco_layout.node_caps(tmp_path / "none.spice")
