import copy
import json
import math
from pathlib import Path

import pytest

from model import plant
from model.params import ParamsError

HANDMADE = Path(__file__).parent / "cases" / "params_handmade.json"
PERIOD = 20e-9
R, C1, C2 = 38e3, 28e-12, 0.95e-12
ICP = 6e-6
KVCO = 266.9e6


@pytest.fixture
def params():
    return json.loads(HANDMADE.read_text())


class Swapped(plant.Plant):
    """REF and FB swapped at the PFD's inputs."""

    def _clock_pfd(self, time, reference):
        super()._clock_pfd(time, not reference)


def run(loop, periods, hold=False, clr=False, frc=False, frcv=False, band=23, m=10, rstb=True):
    return [loop.step(hold, clr, frc, frcv, band, m, rstb) for _ in range(periods)]


def signed(edge):
    return edge if edge < PERIOD / 2 else edge - PERIOD


# ---- ring and pump tables ----------------------------------------------------------

def test_ring_points_at_vhold_are_exact(params):
    for band, volts, hertz in params["ring"]["points"]:
        if volts == 0.45:
            assert plant.ring_frequency(params, band, volts) == pytest.approx(hertz, rel=1e-9)


def test_ring_shape_comes_from_the_nearest_kept_band(params):
    """Band 20 has only its search point, 41.3 MHz x 20.5 = 846.65 MHz at VHOLD; at
    0.70 V the kept band 23's shape gives 1 + 0.275 x 0.25 = 1.06875 of that."""
    assert plant.ring_frequency(params, 20, 0.70) == pytest.approx(846.65e6 * 1.06875, rel=1e-6)
    assert plant.ring_frequency(params, 20, 0.70, scale=0.5) == pytest.approx(0.5 * 846.65e6 * 1.06875, rel=1e-6)


def test_band_without_points_lies_between_its_neighbours(params):
    """Band 5 has no point: the levels of bands 0 (20.65 MHz) and 8 (351.05 MHz) put it at 227.15 MHz."""
    assert plant.ring_frequency(params, 5, 0.45) == pytest.approx(20.65e6 + 5 / 8 * (351.05e6 - 20.65e6), rel=1e-4)


def test_window_end_points_of_band_31_are_kept(params):
    assert plant.ring_frequency(params, 31, 0.40) == pytest.approx(41.3e6 * 31.5 * (1 - 0.275 * 0.05), rel=1e-6)
    assert plant.ring_frequency(params, 31, 0.75) == pytest.approx(41.3e6 * 31.5 * (1 + 0.275 * 0.30), rel=1e-6)


def test_ring_curve_holds_its_measured_ends(params):
    """Band 23 is measured from 0.30 to 1.10 V and keeps 930.51 and 1144.04 MHz past
    those ends. Band 0 borrows band 11's shape over the same range: 20.65 MHz x
    (1 - 0.275 x 0.15) below it and 20.65 MHz x (1 + 0.275 x 0.65) above."""
    for volts in (-0.2, 0.0, 0.1, 0.3):
        assert plant.ring_frequency(params, 23, volts) == pytest.approx(930514812.0, rel=1e-9)
        assert plant.ring_frequency(params, 0, volts) == pytest.approx(20.65e6 * (1 - 0.275 * 0.15), rel=1e-6)
    for volts in (1.1, 1.2, 1.5):
        assert plant.ring_frequency(params, 23, volts) == pytest.approx(1144035812.0, rel=1e-9)
        assert plant.ring_frequency(params, 0, volts) == pytest.approx(20.65e6 * (1 + 0.275 * 0.65), rel=1e-6)


def test_table_takes_its_outside_value_past_either_end():
    table = plant.Table([0.0, 1.0], [2.0, 4.0], True, "test", outside=0.0)
    assert [table(x) for x in (0.0, 0.25, 1.0)] == [2.0, 2.5, 4.0]
    assert table(-1e-9) == table(1.0 + 1e-9) == 0.0
    held = plant.Table([0.0, 1.0], [2.0, 4.0], True, "test")
    assert (held(-1.0), held(2.0)) == (2.0, 4.0)


def test_pumps_fall_to_zero_at_and_past_the_rails(params):
    """The handmade UP currents die at 1.1 V and stay zero to VDD, the DN currents are
    zero from 0.2 V down to ground, and past the sweep neither pump gives any."""
    assert plant.pump_currents(params, 1.2) == (0.0, pytest.approx(6e-6))
    assert plant.pump_currents(params, 0.0) == (pytest.approx(6e-6), 0.0)
    assert plant.pump_currents(params, 1.2, wide=True) == (0.0, pytest.approx(96e-6))
    assert plant.pump_currents(params, 0.0, wide=True) == (pytest.approx(96e-6), 0.0)
    for volts in (-0.3, -1e-6, 1.2 + 1e-6, 1.5):
        assert plant.pump_currents(params, volts) == (0.0, 0.0)
        assert plant.pump_currents(params, volts, wide=True) == (0.0, 0.0)
    up, down = plant.pump_currents(params, 0.6, wide=True)
    assert up == pytest.approx(96e-6) and down == pytest.approx(96e-6)


def test_kept_band_without_a_curve_is_refused(params):
    params["ring"]["points"] = [point for point in params["ring"]["points"] if point[0] != 23 or point[1] == 0.45]
    with pytest.raises(ParamsError, match="band 23"):
        plant.Plant(params)


def test_pump_grid_that_does_not_rise_is_refused(params):
    params["pump"]["v"][3], params["pump"]["v"][4] = params["pump"]["v"][4], params["pump"]["v"][3]
    with pytest.raises(ParamsError, match="rise"):
        plant.Plant(params)


def test_nan_is_refused(params):
    params["filter"]["c2_f"] = float("nan")
    with pytest.raises(ParamsError):
        plant.Plant(params)


# ---- filter ------------------------------------------------------------------------------

def test_pump_pulse_splits_its_charge_between_c2_and_c1(params):
    """The plant starts locked with FB 1 ns late: UP alone for w = up_s - dn_s, then both
    pumps for the least pulse (6 uA each, so no net current). With tau = R C1 C2 / Ct:

    Q = Icp w, d = Icp R C1 / Ct x (1 - exp(-w / tau)) x exp(-(T - w) / tau) across R at the end,
    VCTRL moves Q / Ct + C1 / Ct x d and the C1 node Q / Ct - C2 / Ct x d.
    For w = 1 ns, tau = 34.9 ns: d = 220.5 mV x 0.0282 x 0.580 = 3.61 mV, so VCTRL moves
    0.207 + 3.496 = 3.70 mV and the C1 node 0.207 - 0.119 = 0.088 mV.
    """
    loop = plant.Plant(params, n=20, phase_s=1e-9)
    vctrl, node = loop.vctrl, loop.vc1
    result = loop.step(False, False, False, False, 23, 10, True)
    width = result["up_s"] - result["dn_s"]
    assert width == pytest.approx(1e-9, abs=1e-12)
    assert result["dn_s"] == pytest.approx(160e-12)

    total = C1 + C2
    tau = R * C1 * C2 / total
    charge = ICP * width
    across = ICP * R * C1 / total * (1 - math.exp(-width / tau)) * math.exp(-(PERIOD - width) / tau)
    assert result["vctrl"] - vctrl == pytest.approx(charge / total + C1 / total * across, rel=1e-6)
    assert loop.vc1 - node == pytest.approx(charge / total - C2 / total * across, rel=1e-6)
    assert result["vctrl"] - vctrl == pytest.approx(3.70e-3, rel=0.01)
    assert loop.vc1 - node == pytest.approx(0.088e-3, rel=0.02)


def test_hold_pins_both_nodes_and_resets_the_pfd(params):
    loop = plant.Plant(params, n=20, vctrl=0.62, phase_s=2e-9)
    result = run(loop, 1, hold=True, clr=True)[0]
    assert result["vctrl"] == loop.vc1 == params["vhold_v"]
    assert result["up_s"] == result["dn_s"] == 0.0
    assert not result["lo"] and not result["hi"]


def test_first_ref_edge_after_hold_is_missed(params):
    """HOLD falls a clock-to-output after the REF edge, so that edge finds the PFD reset.
    Dividers restarted on the same edge: the ring at 970.55 MHz gives the first FB edge
    at 20 / 970.55 MHz + 0.5 ns = 21.107 ns, after the next REF edge, and a small UP pulse."""
    loop = plant.Plant(params, n=20)
    run(loop, 3, hold=True, clr=True, rstb=False)
    release = run(loop, 1, rstb=True)[0]
    assert release["fb_edges"] == [] and release["up_s"] == 0.0 and release["dn_s"] == 0.0
    after = run(loop, 1)[0]
    assert after["fb_edges"][0] == pytest.approx(20 / 970.55e6 + 0.5e-9 - PERIOD, abs=5e-12)
    assert after["up_s"] == pytest.approx(after["fb_edges"][0] + 160e-12, abs=1e-15)


# ---- dividers ------------------------------------------------------------------------------

@pytest.mark.parametrize("m", [10, 7, 5])
def test_fb_edges_come_every_2m_ring_cycles_plus_the_delay(params, m):
    """Under HOLD the ring stays at band 23's VHOLD point, 970.55 MHz; from the restart the
    k-th FB edge comes at k x 2m / 970.55 MHz + 0.5 ns."""
    loop = plant.Plant(params, n=20)
    run(loop, 2, hold=True, rstb=False, m=m)
    edges = []
    for index, result in enumerate(run(loop, 8, hold=True, m=m)):
        edges += [index * PERIOD + edge for edge in result["fb_edges"]]
    expected = [k * 2 * m / 970.55e6 + 0.5e-9 for k in range(1, len(edges) + 1)]
    assert len(edges) == int((8 * PERIOD - 0.5e-9) * 970.55e6 / (2 * m))
    assert max(abs(edge - due) for edge, due in zip(edges, expected)) < 1e-12


def test_rstb_low_gives_no_fb_edge(params):
    loop = plant.Plant(params, n=20)
    results = run(loop, 5, rstb=False)
    assert all(result["fb_edges"] == [] for result in results)
    assert run(loop, 3, rstb=True)[-1]["fb_edges"]


def test_ring_scale_slows_the_ring(params):
    loop = plant.Plant(params, n=20, vctrl=0.45, ring_scale=0.8)
    result = run(loop, 1, hold=True)[0]
    assert result["f_vco"] == pytest.approx(0.8 * 970.55e6, rel=1e-9)


# ---- the loop ----------------------------------------------------------------------------

def first_cycle_change():
    """Phase error change over the first period after a 1 ns error, by hand.

    The 1 ns pulse leaves Q = 6 fC: VCTRL moves by Q / Ct (1 + C1 / C2 exp(-t / tau)),
    0.207 mV x (1 + 29.5 exp(-t / 34.9 ns)). Over the 19.5 ns to the next divider count
    that is 9.5e-11 V s, or 25.4 ps of ring period at 266.9 MHz/V and 1 GHz.
    """
    total = C1 + C2
    tau = R * C1 * C2 / total
    span = PERIOD - 0.5e-9
    volt_seconds = ICP * 1e-9 / total * (span + C1 / C2 * tau * (1 - math.exp(-span / tau)))
    return volt_seconds * KVCO / 1e9


def test_loop_started_1_ns_late_settles(params):
    loop = plant.Plant(params, n=20, phase_s=1e-9)
    errors = [signed(result["fb_edges"][0]) for result in run(loop, 2)]
    assert errors[1] - errors[0] == pytest.approx(-first_cycle_change(), rel=0.1)
    late = run(loop, 300)
    assert all(abs(signed(edge)) < 2e-12 for result in late[-50:] for edge in result["fb_edges"])
    assert late[-1]["f_vco"] == pytest.approx(1e9, rel=1e-6)
    assert not late[-1]["acq"]


def test_swapped_pfd_runs_away(params):
    loop = Swapped(params, n=20, phase_s=1e-9)
    errors = [signed(result["fb_edges"][0]) for result in run(loop, 2)]
    assert errors[1] - errors[0] == pytest.approx(first_cycle_change(), rel=0.1)
    later = [signed(edge) for result in run(loop, 40) for edge in result["fb_edges"]]
    assert max(abs(error) for error in later) > 5e-9


# ---- indicator and gear --------------------------------------------------------------------

def still_pumps(params):
    """The handmade params with dead pumps, so a phase error stays put."""
    params = copy.deepcopy(params)
    for name in plant.PUMP_CURVES:
        params["pump"][name] = [0.0] * len(params["pump"]["v"])
    return params


@pytest.mark.parametrize("share, trips", [(1.04, True), (0.96, False)])
def test_indicator_trips_at_leak_over_charge(params, share, trips):
    """Threshold duty 0.5 uA / 10 uA = 5 %, 1 ns of UP or DN a period. At 1.04 ns VA gains
    (10 uA x 1.04 ns - 0.5 uA x 20 ns) / 0.5 pF = 0.8 mV a period, and each pulse lifts it
    9.5 uA x 1.04 ns / 0.5 pF = 19.76 mV on the way. ACQ rises in the period whose pulse
    passes 0.9 V: after (0.9 V - 19.76 mV) / 0.8 mV = 1100.3 periods, so in the 1102nd.
    At 0.96 ns VA never leaves 0."""
    width = share * 0.05 * PERIOD
    loop = plant.Plant(still_pumps(params), n=20, phase_s=width - 160e-12)
    results = run(loop, 1300)
    rises = [index for index, result in enumerate(results) if result["acq"]]
    if trips:
        assert rises and rises[0] + 1 == 1102
        assert results[-1]["gear"]
    else:
        assert not rises and loop.va == 0.0


def test_forced_gear_and_the_step_at_wide_to_narrow(params):
    params["filter"]["gear_step_v"] = -0.004
    loop = plant.Plant(params, n=20)
    wide = run(loop, 1, frc=True, frcv=True)[0]
    assert wide["gear"] and not wide["acq"]
    before = loop.vctrl
    narrow = run(loop, 1, frc=True, frcv=False)[0]
    assert not narrow["gear"]
    # the step lands on C2 and then shares with C1 through R
    assert narrow["vctrl"] < before - 0.5e-3


def test_wide_gear_is_clipped_by_the_pump_compliance(params):
    """A ring far too slow keeps UP on: the wide pump drives VCTRL up until its UP current
    dies at 1.1 V, where it must stop."""
    loop = plant.Plant(params, n=20, band=20, vctrl=0.45)
    peak = max(result["vctrl"] for result in run(loop, 200, frc=True, frcv=True, band=20))
    assert 1.0 < peak <= 1.1 + 1e-6


# ---- a band that cannot reach its target ---------------------------------------------------

def stiff_pumps(params):
    """The handmade params with pumps that keep their full current up to both rails."""
    params = copy.deepcopy(params)
    for name, amps in (("main_up_a", 6e-6), ("main_dn_a", 6e-6), ("wide_up_a", 90e-6), ("wide_dn_a", 90e-6)):
        params["pump"][name] = [amps] * len(params["pump"]["v"])
    return params


@pytest.mark.parametrize("n, band, rail", [(20, 0, 1.2), (10, 31, 0.0)])
def test_unreachable_band_holds_vctrl_within_the_supply(params, n, band, rail):
    """Band 0 at N = 20 runs near 22 MHz for a 1 GHz target, so UP stays on, and band 31
    at N = 10 near 1.3 GHz for 500 MHz, so DN does. Pumps with their full current at the
    rails would carry VCTRL tens of volts past them in 400 periods. Both filter nodes
    must stay within the supply and end on the rail."""
    loop = plant.Plant(stiff_pumps(params), n=n, band=band, vctrl=0.45)
    for _ in range(400):
        result = run(loop, 1, band=band, m=n // 2)[0]
        assert 0.0 <= result["vctrl"] <= 1.2 and 0.0 <= loop.vc1 <= 1.2
    assert result["vctrl"] == pytest.approx(rail, abs=1e-9)
    assert loop.vc1 == pytest.approx(rail, abs=1e-9)


@pytest.mark.parametrize("n, band, stop", [(20, 0, 1.1), (10, 31, 0.2)])
def test_unreachable_band_stops_where_its_pump_dies(params, n, band, stop):
    """The handmade UP currents die at 1.1 V and the DN currents at 0.2 V."""
    loop = plant.Plant(params, n=n, band=band, vctrl=0.45)
    assert run(loop, 400, band=band, m=n // 2)[-1]["vctrl"] == pytest.approx(stop, abs=1e-3)


@pytest.mark.parametrize("vctrl", [-0.01, 1.21])
def test_start_outside_the_supply_is_refused(params, vctrl):
    with pytest.raises(ValueError, match="outside the supply"):
        plant.Plant(params, n=20, vctrl=vctrl)


def test_window_flags(params):
    params = still_pumps(params)
    low = run(plant.Plant(params, n=20, vctrl=0.38), 1)[0]
    high = run(plant.Plant(params, n=20, vctrl=0.77), 1)[0]
    inside = run(plant.Plant(params, n=20, vctrl=0.42), 1)[0]
    assert (low["lo"], low["hi"]) == (True, False)
    assert (high["lo"], high["hi"]) == (False, True)
    assert (inside["lo"], inside["hi"]) == (False, False)


def test_fb_edges_agree_with_a_fine_integration(params, monkeypatch):
    """Started 3 ns off in the wide gear, VCTRL moves most within a period; 40 times finer
    sub-steps must place every FB edge within 1 ps of the plant's own."""
    def edges():
        loop = plant.Plant(params, n=20, phase_s=3e-9)
        found = []
        for index, result in enumerate(run(loop, 40, frc=True, frcv=True)):
            found += [index * PERIOD + edge for edge in result["fb_edges"]]
        return found

    coarse = edges()
    monkeypatch.setattr(plant, "SUBSTEP_S", plant.SUBSTEP_S / 40)
    monkeypatch.setattr(plant, "PUMP_SUBSTEP_S", plant.PUMP_SUBSTEP_S / 40)
    fine = edges()
    assert len(coarse) == len(fine) == 41
    assert max(abs(one - other) for one, other in zip(coarse, fine)) < 1e-12
