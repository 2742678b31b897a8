"""layout/fingers.py: the extracted ring's fingers joined into one device each."""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import fingers  # noqa: E402

NETLIST = """* vco, extracted by Magic
.subckt vco VDD VSS P1 P2
X0 P2 P1 s1 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.8p ps=4.4u w=4u l=0.26u pre_layout=0
X1 s1 P1 P2 VSS sg13_lv_nmos ad=0.8p pd=4.4u as=0.76p ps=4.38u w=4u l=0.26u pre_layout=0
X2 P2 P1 VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.26u pre_layout=0
X3 P2 P2 VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=0.26u pre_layout=0
X4 sr VDD VSS rppd l=7.4u w=1.91u b=0
Cw0 P1 P2 2f
Cw1 P2 P1 3f
Cw2 P1 VSS 1.5e-15
.ends
"""


def joined(text=NETLIST):
    return fingers.join(text.splitlines(keepends=True))


def test_fingers_between_the_same_nets_become_one_device_repeated_by_m():
    out = [l for l in joined() if "sg13_lv_nmos" in l]
    assert len(out) == 1
    words = out[0].split()
    assert words[1:6] == ["P2", "P1", "s1", "VSS", "sg13_lv_nmos"]
    params = dict(w.split("=") for w in words[6:])
    assert params["m"] == "2" and params["w"] == "4u" and params["l"] == "0.26u"
    # the mean of the fingers' areas, so that m of them give the sum
    assert float(params["ad"][:-1]) == pytest.approx(0.78)
    assert float(params["as"][:-1]) == pytest.approx(0.78)
    assert params["pre_layout"] == "0"


def test_fingers_of_another_width_or_net_stay_apart():
    out = [l for l in joined() if "sg13_lv_pmos" in l]
    assert len(out) == 2


def test_capacitors_between_the_same_nets_are_summed_and_others_kept():
    caps = {tuple(l.split()[1:3]): float(l.split()[3]) for l in joined() if l.startswith("Cj")}
    assert caps[("P1", "P2")] == pytest.approx(5e-15)
    assert caps[("P1", "VSS")] == pytest.approx(1.5e-15)


def test_other_devices_pass_unchanged():
    assert "X4 sr VDD VSS rppd l=7.4u w=1.91u b=0\n" in joined()


def test_a_finger_with_ng_is_refused():
    with pytest.raises(ValueError, match="ng or m"):
        joined(NETLIST.replace("w=4u l=0.26u pre_layout=0\nX1", "w=4u l=0.26u ng=2 pre_layout=0\nX1"))


def test_a_garbled_value_is_refused():
    with pytest.raises(ValueError, match="cannot read"):
        joined(NETLIST.replace("ad=0.76p pd=4.38u as=0.8p", "ad=0.7x6p pd=4.38u as=0.8p"))


def test_a_netlist_that_ends_inside_its_subcircuit_is_refused():
    with pytest.raises(ValueError, match="ends inside"):
        joined(NETLIST.replace(".ends\n", ""))


def test_the_command_fails_plainly_on_a_missing_file(tmp_path):
    run = subprocess.run([sys.executable, str(Path(fingers.__file__)), str(tmp_path / "none.spice"),
                          str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0
    assert "fingers.py:" in run.stderr
    assert not (tmp_path / "out.spice").exists()
