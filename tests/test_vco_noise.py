import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vco_noise  # noqa: E402
from model import equations  # noqa: E402

NO_LOOP = dict(vco_noise.LOOP, icp=0.0)


def cycle(points=64):
    return np.arange(points) / points


def single_node(values):
    """(points, nodes) with the noise on P1 only."""
    return np.c_[values, np.zeros_like(values), np.zeros_like(values)]


def write_raw(path, names, data, flags="real"):
    data = np.asarray(data, dtype="<f8")
    head = ["Title: test", "Date: today", "Plotname: test", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.tobytes())


# ---- white noise through a sine ISF ---------------------------------------------------

def test_white_noise_through_a_sine_isf():
    # g = 1e12 sin(x) rad/C, 1e-23 A^2/Hz: W = 1e24/2 * 1e-23 = 5, S_phi(1 MHz) = 5/(2 pi 1e6)^2
    x = cycle()
    g = single_node(1e12 * np.sin(2 * np.pi * x))
    white = single_node(np.full(len(x), 1e-23))
    coefficient = vco_noise.ring_white(g, white)
    assert coefficient == pytest.approx(5.0, rel=1e-9)
    s_phi = coefficient / (2 * np.pi * 1e6) ** 2
    assert vco_noise.ssb_dbc(s_phi) == pytest.approx(-131.984, abs=0.005)


def test_white_jitter_without_loop():
    # sqrt(5/(4 pi^2) (1/10k - 1/25M)) = 3.5581e-3 rad, over 2 pi 1 GHz = 0.5663 ps
    freq = np.geomspace(1e3, 1e8, 11)
    s_phi = 5.0 / (2 * np.pi * freq) ** 2
    assert vco_noise.jitter_ps(freq, s_phi, 1e9, loop=NO_LOOP) == pytest.approx(0.5663, rel=1e-3)


def test_doubled_noise_adds_3db_and_root2_jitter():
    x = cycle()
    g = single_node(1e12 * np.sin(2 * np.pi * x))
    once = vco_noise.ring_white(g, single_node(np.full(len(x), 1e-23)))
    twice = vco_noise.ring_white(g, single_node(np.full(len(x), 2e-23)))
    assert vco_noise.ssb_dbc(twice) - vco_noise.ssb_dbc(once) == pytest.approx(3.0103, abs=1e-4)
    freq = np.geomspace(1e4, 1e8, 9)
    ratio = (vco_noise.jitter_ps(freq, twice / (2 * np.pi * freq) ** 2, 1e9)
             / vco_noise.jitter_ps(freq, once / (2 * np.pi * freq) ** 2, 1e9))
    assert ratio == pytest.approx(math.sqrt(2), rel=1e-6)


def test_white_noise_only_where_the_isf_is():
    # noise while g is zero costs nothing; the same noise on the lobe counts in full
    x = cycle()
    g = single_node(np.where(x < 0.5, 2e12, 0.0))
    on_lobe = single_node(np.where(x < 0.5, 1e-23, 0.0))
    off_lobe = single_node(np.where(x < 0.5, 0.0, 1e-23))
    assert vco_noise.ring_white(g, on_lobe) == pytest.approx(20.0)
    assert vco_noise.ring_white(g, off_lobe) == 0.0


# ---- flicker noise and the ISF's dc part --------------------------------------------------

def test_flicker_takes_the_dc_isf():
    # g = 2e11 + 1e12 sin: only the 2e11 mean converts, (2e11)^2 * 1e-20 = 400
    x = cycle()
    g = single_node(2e11 + 1e12 * np.sin(2 * np.pi * x))
    flicker = single_node(np.full(len(x), 1e-20))
    assert vco_noise.ring_flicker(g, flicker) == pytest.approx(400.0, rel=1e-9)


def test_flicker_modulation_and_a_swapped_sign():
    # amplitude 1 + 0.5 sin: mean((2e11 + 1e12 sin)(1 + 0.5 sin)) = 2e11 + 2.5e11, squared * 1e-20 = 2025;
    # with the sine's sign swapped, (2e11 - 2.5e11)^2 * 1e-20 = 25
    x = cycle()
    flicker = single_node(1e-20 * (1 + 0.5 * np.sin(2 * np.pi * x)) ** 2)
    right = single_node(2e11 + 1e12 * np.sin(2 * np.pi * x))
    swapped = single_node(2e11 - 1e12 * np.sin(2 * np.pi * x))
    assert vco_noise.ring_flicker(right, flicker) == pytest.approx(2025.0, rel=1e-9)
    assert vco_noise.ring_flicker(swapped, flicker) == pytest.approx(25.0, rel=1e-6)


def test_nsum_route():
    # 7 GHz/V, 1e-16 V^2/Hz at 1 MHz: S_phi = 49e18 * 1e-16 / 1e12 = 4.9e-9, L = -86.108 dBc/Hz
    s_phi = vco_noise.nsum_phase(7e9, 1e-16, 1e6)
    assert s_phi == pytest.approx(4.9e-9)
    assert vco_noise.ssb_dbc(s_phi) == pytest.approx(-86.108, abs=0.001)


# ---- the narrow loop's high-pass ---------------------------------------------------------------

@pytest.mark.parametrize("freq, expected", [
    (1e4, 1.3299e-6),    # |G| = 868, far inside the loop
    (1e5, 0.010884),
    (1e6, 1.1722),       # just past fc, the peaking of a 60-odd degree margin
    (1e7, 1.0486),
])
def test_highpass_against_hand_values(freq, expected):
    assert vco_noise.highpass(freq) == pytest.approx(expected, rel=2e-3)


def test_loop_crossover_near_600khz():
    assert abs(vco_noise.loop_gain(0.55e6)) > 1 > abs(vco_noise.loop_gain(0.65e6))


def test_jitter_band_must_be_covered():
    freq = np.geomspace(1e5, 1e8, 7)
    with pytest.raises(vco_noise.BenchError):
        vco_noise.jitter_ps(freq, 1e-10 / freq ** 2, 1e9)


# ---- a loop other than the nominal one ---------------------------------------------------------

SLOW_LOOP = {"icp": 5.63e-6, "r": 42.6e3, "c1": 30.9e-12, "c2": 1.09e-12, "kvco": 235e6, "n": 20, "fref": 50e6,
             "delay": 0.73e-9}


def test_divider_delay_turns_the_loop_phase():
    # 125 ns at 1 MHz is an eighth of a cycle: the same gain, turned by -45 deg
    ratio = vco_noise.loop_gain(1e6, dict(vco_noise.LOOP, delay=125e-9)) / vco_noise.loop_gain(1e6)
    assert abs(ratio) == pytest.approx(1.0, rel=1e-12)
    assert np.angle(ratio, deg=True) == pytest.approx(-45.0, abs=1e-9)


def test_highpass_under_a_loop_is_the_model_s():
    freq = np.geomspace(1e4, 25e6, 9)
    expected = equations.ring_to_output(freq, SLOW_LOOP)
    assert vco_noise.highpass(freq, SLOW_LOOP) == pytest.approx(expected, rel=1e-12, abs=0)
    assert not vco_noise.highpass(freq) == pytest.approx(expected, rel=0.05, abs=0)


@pytest.mark.parametrize("damage", ["no_delay", "extra_key", "nan", "text"])
def test_bad_loop_fails(damage):
    loop = dict(SLOW_LOOP)
    if damage == "no_delay":
        del loop["delay"]
    elif damage == "extra_key":
        loop["wide"] = 1.0
    elif damage == "nan":
        loop["kvco"] = float("nan")
    else:
        loop["icp"] = "6u"
    with pytest.raises(vco_noise.BenchError):
        vco_noise.highpass(1e6, loop)


def white_ring(coefficient):
    """S_phi = coefficient / (2 pi f)^2 on a grid that covers the band."""
    grid = np.geomspace(1e3, 1e8, 11)
    return grid, coefficient / (2 * np.pi * grid) ** 2


def test_loop_figures_take_the_given_loop():
    # 5 / (2 pi f)^2 free running is 0.5663 ps; the nominal loop takes more of it away than the slow one
    grid, ring = white_ring(5.0)
    zero = np.zeros(len(grid))
    result = {"figures": {}, "grid": grid, "f0": 1e9,
              "sources": {"ring_white": ring, "ring_flicker": zero, "bias_path": zero, "fine_path": zero,
                          "bias_block": zero}}
    free = vco_noise.loop_figures(result, NO_LOOP)["ring_jitter_ps"]
    nominal = vco_noise.loop_figures(result)["ring_jitter_ps"]
    slow = vco_noise.loop_figures(result, SLOW_LOOP)["ring_jitter_ps"]
    assert free == pytest.approx(0.5663, rel=1e-3)
    assert nominal < slow < free
    assert slow == pytest.approx(vco_noise.jitter_ps(grid, ring, 1e9, SLOW_LOOP), rel=1e-12)


@pytest.mark.parametrize("order", [("n.xring.xa", "n.xring.xb", "n.xring.xc"),
                                   ("n.xring.xc", "n.xring.xb", "n.xring.xa")])
def test_device_rows_largest_first_with_their_routes(order):
    # xa: ring, 5 / (2 pi f)^2 through the ISF, 0.5663 ps free running; xb: bias, 20 / (2 pi f)^2
    # all on NSUM, 1.1326 ps; xc is silent and left out
    grid, ring = white_ring(5.0)
    zero = np.zeros(len(grid))
    devices = {"n.xring.xa": ("ring", ring, zero, zero), "n.xring.xb": ("bias", 4 * ring, zero, 4 * ring),
               "n.xring.xc": ("fine", zero, zero, zero)}
    nets = {"xa": ["p2", "p1", "vdd", "vdd"], "xb": ["nd", "nsum", "vss", "vss"], "xc": ["nf", "vctrl", "sf", "vss"]}
    result = {"grid": grid, "f0": 1e9, "devices": {name: devices[name] for name in order}, "nets": nets}
    rows = vco_noise.device_rows(result, NO_LOOP)
    assert [(row[1], row[2], row[5]) for row in rows] == [("n.xring.xb", "bias", "nd,nsum,vss,vss"),
                                                          ("n.xring.xa", "ring", "p2,p1,vdd,vdd")]
    assert [row[0] for row in rows] == pytest.approx([1.1326, 0.5663], rel=1e-3)
    assert [row[3] for row in rows] == pytest.approx([0.0, 0.5663], rel=1e-3, abs=1e-9)
    assert [row[4] for row in rows] == pytest.approx([1.1326, 0.0], rel=1e-3, abs=1e-9)
    assert all(locked[0] < free[0] for locked, free in zip(vco_noise.device_rows(result, SLOW_LOOP), rows))


def test_device_rows_need_a_noisy_device():
    grid, _ = white_ring(5.0)
    zero = np.zeros(len(grid))
    with pytest.raises(vco_noise.BenchError):
        vco_noise.device_rows({"grid": grid, "f0": 1e9, "devices": {"n.xring.xa": ("ring", zero, zero, zero)},
                               "nets": {"xa": ["p2", "p1", "vdd", "vdd"]}})


def test_device_nets():
    nets = {"x65": ["p3", "p2", "vdd", "vdd"]}
    assert vco_noise.device_nets("n.xring.x65.nsg13_lv_pmos", nets) == "p3,p2,vdd,vdd"
    assert vco_noise.device_nets("n.xbias_r.xm1.nsg13_lv_nmos", nets) == "-"
    with pytest.raises(vco_noise.BenchError):
        vco_noise.device_nets("n.xring.x66.nsg13_lv_pmos", nets)


def test_device_table_names_its_loop(tmp_path):
    path = tmp_path / vco_noise.DEVICE_TABLE
    vco_noise.write_device_table(path, [(1.5, "n.xring.xb", "bias", 0.25, 1.479, "nd,nsum,vss,vss")], SLOW_LOOP)
    lines = path.read_text().splitlines()
    assert lines[0] == ("# loop: Icp 5.630 uA, Kvco 235.0 MHz/V, N 20, R 42.60 kOhm, C1 30.90 pF, C2 1.090 pF, "
                        "fref 50 MHz, divider delay 0.730 ns")
    assert lines[1] == "# device group jitter_ps isf_route_ps nsum_route_ps nets"
    assert lines[2:] == ["n.xring.xb bias 1.5 0.25 1.479 nd,nsum,vss,vss"]


# ---- ISF from kicked and reference waveforms -----------------------------------------------

def synthetic_rings(isf, charge=1e-15, period=1e-9, count=12):
    """A reference ring, a kicked copy whose phase steps by isf(x) * charge at each kick, and the kick current."""
    step = 0.5e-12
    time = np.arange(0, 5 * period + count * 2.125 * period, step)
    starts = 5 * period + np.arange(count) * 2.125 * period
    width = 10e-12
    current = np.zeros_like(time)
    for start in starts:
        current += np.clip(1 - np.abs(time - start - width / 2) / (width / 2), 0, None) * charge / (width / 2)
    phase = np.zeros_like(time)
    expected = []
    for start in starts:
        centre = start + width / 2
        before = np.interp(centre, time, phase)
        x = (centre / period + before / (2 * np.pi)) % 1.0
        jump = isf(x) * charge
        phase += np.where(time > centre, jump, 0.0)
        expected.append((x, isf(x)))
    delays = (0.0, 2 / 3, 1 / 3)
    reference = [0.6 + 0.6 * np.sin(2 * np.pi * (time / period - delay)) for delay in delays]
    kicked = [0.6 + 0.6 * np.sin(2 * np.pi * (time / period - delay) + phase) for delay in delays]
    return time, reference, kicked, current, np.array(expected)


def test_isf_read_back_with_its_sign_and_phase():
    def isf(x):
        return 3e12 * np.cos(2 * np.pi * x) - 1e12

    time, reference, kicked, current, expected = synthetic_rings(isf)
    found = vco_noise.isf_from_kicks(time, reference, kicked, current, 0.6)
    assert found["period"] == pytest.approx(1e-9, rel=1e-6)
    assert found["charge"] == pytest.approx(np.full(12, 1e-15), rel=1e-3)
    assert found["phase"] == pytest.approx(expected[:, 0], abs=2e-3)
    assert found["g"] == pytest.approx(expected[:, 1], rel=0.01, abs=0.02e12)


def test_lagging_ring_gives_a_negative_isf():
    time, reference, kicked, current, expected = synthetic_rings(lambda x: -2e12 + 0 * x)
    found = vco_noise.isf_from_kicks(time, reference, kicked, current, 0.6)
    assert np.all(found["g"] == pytest.approx(-2e12, rel=0.01))


def test_node_delays():
    time, reference, _, _, _ = synthetic_rings(lambda x: 0 * x)
    assert vco_noise.node_delays(time, reference, 0.6) == pytest.approx([0, 2 / 3, 1 / 3], abs=1e-3)


def test_cycle_mean_and_periodic_interpolation():
    phase = np.array([0.75, 0.25, 0.5, 0.0])
    values = np.array([-1.0, 1.0, 0.0, 0.0])
    assert vco_noise.cycle_mean(phase, values) == pytest.approx(0.0)
    assert vco_noise.cycle_mean(phase, values ** 2) == pytest.approx(0.5)
    assert vco_noise.periodic(phase, values, 0.875) == pytest.approx(-0.5)


@pytest.mark.parametrize("small, large, expected", [
    ({"rms": 1.0, "dc": -0.5}, {"rms": 1.05, "dc": -0.51}, 5.0),   # rms disagrees most
    ({"rms": 1.0, "dc": -0.5}, {"rms": 1.01, "dc": -0.45}, 5.0),   # dc disagrees most
])
def test_linearity_takes_the_larger_difference(small, large, expected):
    assert vco_noise.linearity_pct(small, large) == pytest.approx(expected)


# ---- noise files and device groups -------------------------------------------------------------

NOISE_NAMES = [
    "frequency", "inoise_spectrum",
    "onoise_n.xring.xst1.xmn.nsg13_lv_nmos",
    "onoise_n.xring.xst1.xmn.nsg13_lv_nmos_flicker",
    "onoise_n.xring.xst1.xmn.nsg13_lv_nmos_flicker",
    "onoise_n.xring.xst1.xmn.nsg13_lv_nmos_idid",
    "onoise_n.xring.xrf.nr1",
    "onoise_n.xring.xrf.nr1_body 1/f noise",
    "onoise_n.xring.xrf.nr1_body thermal noise",
    "onoise_r.xkick1.xst1.xcl.r1",
    "onoise_r.xkick1.xst1.xcl.r1_thermal",
    "onoise_spectrum",
]


def noise_data():
    # amplitudes: xmn flicker 3 and 0, thermal 4 (total 5); xrf flicker 1, thermal 2 (total sqrt 5)
    row = [1e5, 0, 5, 3, 0, 4, math.sqrt(5), 1, 2, 1, 1, 0]
    return np.array([row, [1e6] + row[1:]])


def keep_ring(device):
    return device.split(".")[1] == "xring"


def test_device_spectra_split_white_and_flicker():
    freq, spectra = vco_noise.device_spectra(NOISE_NAMES, noise_data(), keep=keep_ring)
    assert list(freq) == [1e5, 1e6]
    assert set(spectra) == {"n.xring.xst1.xmn.nsg13_lv_nmos", "n.xring.xrf.nr1"}
    white, flicker = spectra["n.xring.xst1.xmn.nsg13_lv_nmos"]
    assert list(white) == [16, 16] and list(flicker) == [9, 9]
    white, flicker = spectra["n.xring.xrf.nr1"]
    assert list(white) == [4, 4] and list(flicker) == [1, 1]


def test_device_spectra_catch_a_source_that_does_not_add_up():
    data = noise_data()
    data[:, 5] = 5.0
    with pytest.raises(vco_noise.BenchError):
        vco_noise.device_spectra(NOISE_NAMES, data, keep=keep_ring)


NETLIST = """* test
.subckt vco_stage VDD VSS IN OUT BN
XMN OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends vco_stage
.subckt vco VDD VSS VCTRL B0 B1 B2 B3 B4 IB_VCO P1 P2 P3
XMD NSUM NSUM VSS VSS sg13_lv_nmos w=24u l=0.26u ng=8
XFV NV VCTRL SV VSS sg13_lv_nmos w=12u l=1u
XRF PR PF VSS rppd w=0.5u l=960u b=0
XST1 VDD VSS P3 P1 NSUM vco_stage
XST2 VDD VSS P1 P2 NSUM vco_stage
XST3 VDD VSS P2 P3 NSUM vco_stage
Cw_P1 P1 VSS 5f
.ends vco
"""


def test_groups_from_the_netlist():
    groups = vco_noise.group_map(vco_noise.vco_instances(NETLIST))
    assert groups["xst2"] == "ring" and groups["xfv"] == "fine"
    assert groups["xmd"] == "bias" and groups["xrf"] == "bias"
    assert vco_noise.device_group("n.xring.xst3.xmn.nsg13_lv_nmos", groups) == "ring"
    assert vco_noise.device_group("n.xring.xfv.nsg13_lv_nmos", groups) == "fine"
    assert vco_noise.device_group("n.xbias_r.xmp2.nsg13_lv_pmos", groups) == "bias_block"
    assert vco_noise.device_group("n.xkick1.xst3.xmn.nsg13_lv_nmos", groups) is None
    with pytest.raises(vco_noise.BenchError):
        vco_noise.device_group("n.xring.xnew.nsg13_lv_nmos", groups)


FLAT = """* vco, extracted by Magic, fingers joined
.subckt vco VDD VSS VCTRL B0 B1 B2 B3 B4 IB_VCO P1 P2 P3
X9 VSS nsum xst1_s VSS sg13_lv_nmos w=4u l=1u m=61
X52 P1 P3 xst1_s VSS sg13_lv_nmos w=4u l=0.26u m=24
X137 P1 P3 VDD VDD sg13_lv_pmos w=4u l=0.26u m=12
X40 nf VCTRL sf VSS sg13_lv_nmos w=4u l=1u m=20
X41 nl5 nf sl5 VDD sg13_lv_pmos w=1.5u l=1u m=71
X604 sf VSS VSS rppd l=3.385u w=1u b=0
X2 nd nsum nd3 VSS sg13_lv_nmos w=4u l=1u m=183
X6 sr VDD VSS rppd l=7.4u w=1.91u b=0
Cj0 P1 P2 1.25e-14
.ends
"""


def test_groups_of_the_extracted_ring_from_its_nets():
    groups = vco_noise.group_map(vco_noise.vco_instances(FLAT))
    assert groups["x9"] == groups["x52"] == groups["x137"] == "ring"
    assert groups["x40"] == groups["x41"] == groups["x604"] == "fine"
    assert groups["x2"] == groups["x6"] == "bias"
    assert vco_noise.device_group("n.xring.x52.nsg13_lv_nmos", groups) == "ring"


def test_a_vco_without_stages_fails():
    netlist = NETLIST.replace("vco_stage\n", "other_stage\n").replace(" vco_stage", " other_stage")
    netlist = netlist.replace(" P1 ", " Q1 ").replace(" P2 ", " Q2 ").replace(" P3 ", " Q3 ")
    netlist = netlist.replace(" P1\n", " Q1\n").replace(" P2\n", " Q2\n").replace(" P3\n", " Q3\n")
    with pytest.raises(vco_noise.BenchError):
        vco_noise.group_map(vco_noise.vco_instances(netlist))
    with pytest.raises(vco_noise.BenchError):
        vco_noise.vco_instances(NETLIST.replace(".ends vco\n", ""))


# ---- missing and garbled files ---------------------------------------------------------------------

def test_raw_file_round_trip(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(p1_r)"], [[0, 0.1], [1e-12, 0.2]])
    names, data = vco_noise.read_raw(path)
    assert names == ["time", "v(p1_r)"] and data[1, 1] == 0.2


@pytest.mark.parametrize("damage", ["missing", "truncated", "complex", "no binary", "nan"])
def test_bad_raw_files_fail(tmp_path, damage):
    path = tmp_path / "a.raw"
    data = [[0, 0.1], [1e-12, float("nan") if damage == "nan" else 0.2]]
    write_raw(path, ["time", "v(p1_r)"], data, flags="complex" if damage == "complex" else "real")
    if damage == "missing":
        path.unlink()
    if damage == "truncated":
        path.write_bytes(path.read_bytes()[:-5])
    if damage == "no binary":
        path.write_bytes(path.read_bytes().replace(b"Binary:", b"Values:"))
    with pytest.raises(vco_noise.BenchError):
        vco_noise.read_raw(path)


def test_settings_file(tmp_path):
    path = tmp_path / "lock.txt"
    path.write_text("band 12\nvctrl 0.5604\n")
    assert vco_noise.read_settings(path, ("band", "vctrl")) == {"band": 12.0, "vctrl": 0.5604}


@pytest.mark.parametrize("text", ["band 12\n", "band 12\nvctrl x\n", "band 12\nvctrl 1\nvctrl 2\n",
                                  "band 12 13\nvctrl 1\n"])
def test_bad_settings_fail(tmp_path, text):
    path = tmp_path / "lock.txt"
    path.write_text(text)
    with pytest.raises(vco_noise.BenchError):
        vco_noise.read_settings(path, ("band", "vctrl"))
    with pytest.raises(vco_noise.BenchError):
        vco_noise.read_settings(tmp_path / "none.txt", ("band",))


@pytest.mark.parametrize("text", ["", "0 1 2\n", "0 1 x 3\n", "0 1 nan 3\n"])
def test_bad_points_table_fails(tmp_path, text):
    path = tmp_path / "points.txt"
    path.write_text("# phase time v c\n" + text)
    with pytest.raises(vco_noise.BenchError):
        vco_noise.read_table(path, 4)


def test_kicks_drop_a_pulse_cut_off_by_the_end():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time > 2e-9) & (time < 2.01e-9), 1e-4, 0.0)
    current += np.where(time > 9.995e-9, 1e-4, 0.0)
    found = vco_noise.kicks(time, current)
    assert len(found) == 1
    assert found[0, 1] == pytest.approx(1e-4 * 0.01e-9, rel=0.02)
    with pytest.raises(vco_noise.BenchError):
        vco_noise.kicks(time, np.where(time < 1e-9, 1e-4, 0.0))


def test_loglog_refuses_a_density_that_vanishes_in_places():
    freq = np.array([1e4, 1e5, 1e6])
    assert vco_noise.loglog(freq, [4e-8, 4e-10, 4e-12], [3.1623e4]) == pytest.approx(4e-9, rel=1e-3)
    assert np.all(vco_noise.loglog(freq, [0, 0, 0], [1e5]) == 0)
    with pytest.raises(vco_noise.BenchError):
        vco_noise.loglog(freq, [1e-8, 0, 1e-12], [1e5])
