from pathlib import Path

import numpy as np
import pytest

from model.sim import BenchError
from model import bench, block_decks, decks, sim, waves

PERIOD = 20e-9
VDD = 1.2
STEP = 20e-12


def clock(time, rising, high=10e-9, edge=50e-12):
    """A 0..VDD clock with linear edges, rising at the given times."""
    rising = np.asarray(rising, dtype=float)
    index = np.searchsorted(rising, time, side="right") - 1
    since = np.where(index >= 0, time - rising[np.clip(index, 0, None)], np.inf)
    level = np.clip(since / edge, 0, 1) - np.clip((since - high) / edge, 0, 1)
    return VDD * np.where(np.isfinite(since), level, 0.0)


def logic(time, changes, start=0):
    """A logic level that toggles at each of the given times."""
    toggles = np.searchsorted(np.asarray(changes, dtype=float), time, side="right")
    return VDD * ((start + toggles) % 2)


# ---- settling figures -----------------------------------------------------------

def settling_data(cycles, errors, ppm=0.0):
    """Reference edges every period, divided edges late by errors[k] and ppm fast."""
    time = np.arange(0, (cycles + 0.5) * PERIOD, STEP)
    reference = np.arange(cycles + 1) * PERIOD
    divided = reference / (1 + ppm * 1e-6) + errors
    return {"time": time, "ref": clock(time, reference), "fb": clock(time, divided),
            "vctrl": np.full_like(time, 0.56), "va": np.zeros_like(time), "gear": np.zeros_like(time)}


@pytest.mark.parametrize("offset", [40e-12, -40e-12])
def test_settle_figures_known_offset_drift_and_error(offset):
    cycles = 120
    data = settling_data(cycles, np.full(cycles + 1, offset), ppm=5.0)
    figures = waves.settle_figures(data, VDD)
    # a ring 5 ppm fast walks FB 0.1 ps a cycle earlier
    walk = np.arange(cycles + 1) * PERIOD * (1 / (1 + 5e-6) - 1)
    assert figures["offset_ps"] == pytest.approx((offset + np.mean(walk[-50:])) * 1e12, abs=0.2)
    assert figures["spe_ps"] == pytest.approx(abs(figures["offset_ps"]), rel=1e-9)
    assert figures["drift_ps"] == pytest.approx(49 * PERIOD * 5e-6 * 1e12, rel=0.02)
    assert figures["lock_ppm"] == pytest.approx(5.0, abs=0.5)
    # settled from the first divided edge, which an early FB puts one period in
    assert figures["settled_us"] <= PERIOD * 1e6 + 1e-3


def test_settle_figures_read_only_the_last_fifty_cycles():
    cycles = 120
    errors = np.where(np.arange(cycles + 1) < cycles - 50, -300e-12, 25e-12)
    figures = waves.settle_figures(settling_data(cycles, errors), VDD)
    assert figures["offset_ps"] == pytest.approx(25.0, abs=0.2)
    assert figures["drift_ps"] == pytest.approx(0.0, abs=0.2)


def test_settle_figures_see_a_late_settling():
    cycles = 120
    errors = np.where(np.arange(cycles + 1) < 40, 2e-9 * (1 - np.arange(cycles + 1) / 40), 0.0)
    figures = waves.settle_figures(settling_data(cycles, errors), VDD)
    # windows that still hold the 50 ps a cycle of recovery are out: settled near 0.7 us
    assert 0.5 < figures["settled_us"] < 0.8
    assert figures["lock_ppm"] < 1.0


def test_settle_figures_need_fifty_cycles():
    with pytest.raises(waves.WaveError):
        waves.settle_figures(settling_data(30, np.zeros(31)), VDD)


# ---- gear figures ------------------------------------------------------------------

def gear_data(changes, cycles=160, error=None, start=0):
    if error is None:
        error = np.where(np.arange(cycles + 1) < 60, 8e-9 * np.exp(-np.arange(cycles + 1) / 8.0), 0.0)
    data = settling_data(cycles, error)
    data["gear"] = logic(data["time"], changes, start)
    data["vctrl"] = 0.45 + 0.5 * np.exp(-((data["time"] - 0.4e-6) / 0.2e-6) ** 2)
    return data


def test_gear_wide_then_narrow_returns():
    figures = waves.gear_figures(gear_data([0.1e-6, 1.1e-6]), VDD)
    assert figures["gear_returns"] == 1 and figures["gear_changes"] == 2
    assert figures["wide_us"] == pytest.approx(1.0, abs=0.01)
    assert figures["wide_error_ratio"] < 0.01
    assert figures["gear_peak_v"] == pytest.approx(0.95, abs=1e-3)


def test_gear_narrow_only_does_not_return():
    figures = waves.gear_figures(gear_data([]), VDD)
    assert figures["gear_returns"] == 0 and figures["gear_changes"] == 0
    assert "wide_error_ratio" not in figures


def test_gear_stuck_wide_does_not_return():
    figures = waves.gear_figures(gear_data([0.1e-6]), VDD)
    assert figures["gear_returns"] == 0 and figures["gear_changes"] == 1


def test_gear_chatter_counts_every_change():
    figures = waves.gear_figures(gear_data([0.1e-6, 0.8e-6, 0.9e-6, 1.5e-6]), VDD)
    assert figures["gear_changes"] == 4


def test_gear_growing_error_in_the_wide_gear():
    cycles = 160
    error = np.where(np.arange(cycles + 1) < 60, 0.1e-9 * np.arange(cycles + 1) / 60, 0.0)
    figures = waves.gear_figures(gear_data([0.1e-6, 1.1e-6], error=error), VDD)
    assert figures["wide_error_ratio"] > 0.9


def test_gear_needs_its_gear_signal():
    data = gear_data([0.1e-6, 1.1e-6])
    del data["gear"]
    with pytest.raises(KeyError):
        waves.gear_figures(data, VDD)


# ---- locked figures --------------------------------------------------------------------

C_VCTRL, C_N1 = 0.95e-12, 28e-12


# each block's share of the supply power in the synthetic runs
BLOCK_SHARES = {cell: 1 / 13 for cells in waves.POWER_GROUPS.values() for cell in cells}


def locked_data(offset_ps, charge, share=0.0, power=3e-3, ref0=13e-9, clock_period=1e-9, clock_high=0.5e-9):
    """Ten locked cycles: FB late by offset_ps, a ring `share` slow, `charge` onto the
    filter, CLK_SER at clock_period, and `power` shared evenly by the blocks' meters."""
    time = np.arange(0, ref0 + 9.5 * PERIOD + 1e-9, STEP)
    reference = ref0 + np.arange(10) * PERIOD
    divided = ref0 + offset_ps * 1e-12 + np.arange(12) * PERIOD * (1 + share)
    ramp = np.clip((time - (ref0 - PERIOD / 2)) / (10 * PERIOD), 0, 1)
    # the charge lands on C1 alone; VCTRL ends at the same voltage
    data = {"time": time, "ref": clock(time, reference), "fb": clock(time, divided),
            "vctrl": np.full_like(time, 0.60), "n1": 0.60 + ramp * charge / C_N1,
            "idd": np.full_like(time, -power / VDD),
            "clk_ser": np.zeros_like(time)}
    if clock_period:
        data["clk_ser"] = clock(time, np.arange(0.3e-9, time[-1], clock_period), high=clock_high, edge=40e-12)
    for cell, part in BLOCK_SHARES.items():
        data[f"idd_{cell}"] = np.full_like(time, -part * power / VDD)
    return data


CURVE = [(0.3, 0.90e9), (0.6, 1.00e9), (0.9, 1.10e9)]


def locked(runs):
    figures, reasons = waves.locked_figures(runs, CURVE, 20, C_VCTRL, C_N1, VDD)
    assert np.isfinite(figures["power_mw"]) == ("power_mw" not in reasons)
    return figures


def test_locked_figures_known_charge_and_sign():
    figures = locked([(300.0, locked_data(300.0, 20e-15)), (-300.0, locked_data(-300.0, -15e-15))])
    assert figures["offset_p300_ps"] == pytest.approx(300.0, abs=0.5)
    assert figures["offset_m300_ps"] == pytest.approx(-300.0, abs=0.5)
    assert figures["net_charge_p300_fc"] == pytest.approx(20.0, rel=1e-3)
    assert figures["net_charge_m300_fc"] == pytest.approx(-15.0, rel=1e-3)
    assert figures["correction_sign"] == 1
    assert figures["count_error"] == 0
    assert figures["fb_fit_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["power_mw"] == pytest.approx(3.0, rel=1e-3)


def test_locked_figures_flipped_sign():
    figures = locked([(300.0, locked_data(300.0, -20e-15)), (-300.0, locked_data(-300.0, 20e-15))])
    assert figures["correction_sign"] == -1


@pytest.mark.parametrize("first, second", [(20e-15, 20e-15), (-20e-15, -20e-15)])
def test_locked_figures_one_sided_charges_fail(first, second):
    figures = locked([(300.0, locked_data(300.0, first)), (-300.0, locked_data(-300.0, second))])
    assert figures["correction_sign"] == -1


def test_locked_figures_charge_in_the_noise_is_no_correction():
    figures = locked([(300.0, locked_data(300.0, 20e-15)), (-300.0, locked_data(-300.0, -1e-15))])
    assert figures["correction_sign"] == 0


@pytest.mark.parametrize("order", [0, 1])
def test_locked_figures_take_the_worst_run_in_either_order(order):
    runs = [(300.0, locked_data(300.0, 20e-15, share=0.002, power=3e-3)),
            (-300.0, locked_data(-300.0, -20e-15, share=-0.06, power=4e-3))]
    if order:
        runs.reverse()
    figures = locked(runs)
    # the fast run gains an edge and sets the count, the fit and the power
    assert figures["count_error"] == 1
    assert figures["fb_fit_pct"] == pytest.approx(100 * (1 / 0.94 - 1), rel=1e-3)
    assert figures["power_mw"] == pytest.approx(4.0, rel=1e-3)


def test_locked_figures_fit_sees_a_ring_one_percent_slow():
    figures = locked([(300.0, locked_data(300.0, 20e-15, share=0.01)),
                      (-300.0, locked_data(-300.0, -20e-15))])
    assert figures["fb_fit_pct"] == pytest.approx(100 * (1 - 1 / 1.01), rel=1e-3)
    assert figures["fb_fit_p300_pct"] < 0


def test_locked_figures_serializer_clock_and_power_by_block():
    figures = locked([(300.0, locked_data(300.0, 20e-15, clock_high=0.45e-9)),
                      (-300.0, locked_data(-300.0, -20e-15))])
    assert figures["clk_ser_edges_p300"] == 200 and figures["clk_ser_edges_m300"] == 200
    assert figures["clk_ser_duty_p300_pct"] == pytest.approx(45.0, abs=0.1)
    assert figures["clk_ser_duty_m300_pct"] == pytest.approx(50.0, abs=0.1)
    assert figures["power_vco_mw"] == pytest.approx(3.0 / 13, rel=1e-3)
    assert figures["power_group_dividers_mw"] == pytest.approx(2 * 3.0 / 13, rel=1e-3)
    assert figures["power_group_pumps_filter_mw"] == pytest.approx(6 * 3.0 / 13, rel=1e-3)


@pytest.mark.parametrize("period", [0, 2e-9, 0.98e-9])
def test_locked_figures_refuse_power_without_the_output_clock(period):
    runs = [(300.0, locked_data(300.0, 20e-15, clock_period=period)), (-300.0, locked_data(-300.0, -20e-15))]
    figures, reasons = waves.locked_figures(runs, CURVE, 20, C_VCTRL, C_N1, VDD)
    assert np.isnan(figures["power_mw"])
    assert "p300" in reasons["power_mw"] and "m300" not in reasons["power_mw"]
    assert ("clk_ser_duty_p300_pct" in reasons) == (period == 0)
    # the other run's clock still counts its edges
    assert figures["clk_ser_edges_m300"] == 200


def test_locked_figures_block_powers_must_add_up():
    data = locked_data(300.0, 20e-15)
    data["idd_vco"] = data["idd_vco"] * 1.5
    with pytest.raises(waves.WaveError, match="the blocks draw"):
        locked([(300.0, data), (-300.0, locked_data(-300.0, -20e-15))])


@pytest.mark.parametrize("change", ["missing", "extra"])
def test_locked_figures_need_every_block_meter_and_no_other(change):
    data = locked_data(300.0, 20e-15)
    if change == "missing":
        del data["idd_dcc"]
    else:
        data["idd_pll"] = np.zeros_like(data["time"])
    with pytest.raises(waves.WaveError, match="meter"):
        locked([(300.0, data), (-300.0, locked_data(-300.0, -20e-15))])


def test_locked_figures_refuse_a_short_run():
    data = locked_data(300.0, 20e-15)
    short = {name: wave[data["time"] < 150e-9] for name, wave in data.items()}
    with pytest.raises(waves.WaveError):
        locked([(300.0, short), (-300.0, locked_data(-300.0, -20e-15))])


# ---- chain figures --------------------------------------------------------------------

def test_chain_figures_delay_duty_and_rate():
    time = np.arange(0, 25e-9, 2e-12)
    ring = 1e-9 * np.arange(25)
    half = ring[11::2] + 0.12e-9
    first = half[2] + 0.40e-9
    data = {"time": time, "vco": clock(time, ring, high=0.6e-9, edge=20e-12),
            "half": clock(time, half, high=1e-9, edge=20e-12), "fb": clock(time, [first], high=4e-9, edge=20e-12),
            "ref": clock(time, [22.5e-9 + 0.13e-9], edge=20e-12)}
    figures = waves.chain_figures(data, VDD, 22.5e-9)
    assert figures["delay"] == pytest.approx(0.52e-9, abs=2e-12)
    assert figures["first_fb"] == pytest.approx(first + 10e-12, abs=2e-12)
    assert figures["ring_duty"] == pytest.approx(0.6, abs=0.002)
    assert figures["ring_hz"] == pytest.approx(1e9, rel=1e-4)
    assert figures["ref_lag"] == pytest.approx(0.14e-9, abs=2e-12)


def test_chain_figures_need_one_reference_edge():
    time = np.arange(0, 25e-9, 2e-12)
    ring = 1e-9 * np.arange(25)
    data = {"time": time, "vco": clock(time, ring, high=0.6e-9, edge=20e-12),
            "half": clock(time, ring[11::2] + 0.12e-9, high=1e-9, edge=20e-12),
            "fb": clock(time, [15.52e-9], high=4e-9, edge=20e-12), "ref": np.zeros_like(time)}
    with pytest.raises(waves.WaveError):
        waves.chain_figures(data, VDD, 22.5e-9)


def test_chain_figures_need_a_divided_edge():
    time = np.arange(0, 25e-9, 2e-12)
    data = {"time": time, "vco": clock(time, 1e-9 * np.arange(25), high=0.6e-9),
            "half": np.zeros_like(time), "fb": np.zeros_like(time), "ref": np.zeros_like(time)}
    with pytest.raises(waves.WaveError):
        waves.chain_figures(data, VDD, 22.5e-9)


# ---- tuning, filter and netlist helpers ----------------------------------------------

def test_ring_frequency_after_start_up():
    time = np.arange(0, 30e-9, 2e-12)
    rising = np.concatenate(([0.5e-9, 1.8e-9], 3e-9 + 1.25e-9 * np.arange(20)))
    value = clock(time, rising, high=0.5e-9, edge=20e-12)
    assert waves.ring_frequency(time, value, VDD, 4, 10) == pytest.approx(0.8e9, rel=1e-4)
    with pytest.raises(waves.WaveError):
        waves.ring_frequency(time[:2000], value[:2000], VDD, 4, 10)


def test_lock_point_interpolates_the_curve():
    curve = [(0.40, 0.95e9), (0.50, 0.99e9), (0.60, 1.03e9)]
    assert waves.lock_point(curve, 1.0e9) == pytest.approx(0.525, abs=1e-6)


def test_lock_point_uses_the_rising_part_only():
    curve = [(0.4, 0.95e9), (0.6, 1.03e9), (0.8, 1.05e9), (1.0, 1.04e9)]
    assert waves.lock_point(curve, 1.0e9) == pytest.approx(0.525, abs=1e-6)
    assert waves.lock_point(curve, 1.045e9) == pytest.approx(0.75, abs=1e-6)
    # 1.06 GHz lies above the rising part
    with pytest.raises(sim.Unreachable):
        waves.lock_point(curve, 1.06e9)


def test_lock_point_refuses_a_band_that_misses_the_target():
    with pytest.raises(sim.Unreachable):
        waves.lock_point([(0.40, 0.80e9), (0.60, 0.90e9)], 1.0e9)
    with pytest.raises(sim.Unreachable):
        waves.lock_point([(0.40, 1.05e9), (0.60, 0.95e9)], 1.0e9)


def test_ring_input_capacitance_from_one_ac_point():
    omega = 2 * np.pi * decks.FILTER_HZ
    text = f"Circuit: * loop bench\nring_input 3.2e-10 {omega * 0.386e-12:.9e}\n"
    assert waves.ring_input_capacitance(text) == pytest.approx(0.386e-12, rel=1e-6)


@pytest.mark.parametrize("text", ["", "ring_input 3.2e-10\n", "ring_input 3.2e-10 3.6e-07x\n",
                                  "ring_input 3.2e-10 3.6e-07\nring_input 3.2e-10 3.6e-07\n",
                                  "ring_input 3.2e-10 -3.6e-07\n", "ring_input 3.6e-07 3.6e-07\n"])
def test_ring_input_capacitance_refuses_a_bad_line_or_a_leak(text):
    with pytest.raises(sim.BenchError):
        waves.ring_input_capacitance(text)


@pytest.mark.parametrize("current", [3.5e-12, -2e-13])
def test_ring_input_current_from_the_operating_point(current):
    assert waves.ring_input_current(f"ring_leak {current:.6e}\n") == pytest.approx(current, rel=1e-6)


@pytest.mark.parametrize("text", ["", "ring_leak\n", "ring_leak 1e-12 2e-12\n", "ring_leak 2e-6\n",
                                  "ring_leak nan\n", "ring_leak 1e-12\nring_leak 1e-12\n"])
def test_ring_input_current_refuses_a_bad_line_or_a_short(text):
    with pytest.raises(sim.BenchError):
        waves.ring_input_current(text)


def blocks_on_vctrl(text):
    """Cells of the instances whose nodes include VCTRL."""
    cells = set()
    for line in text.splitlines():
        words = [word.lower() for word in line.split() if "=" not in word]
        if words and words[0].startswith("x") and "vctrl" in words[1:-1]:
            cells.add(words[-1])
    return cells


def test_filter_decks_carry_every_block_on_vctrl():
    top = (sim.ROOT / "circuits/robgear.spice").read_text()
    loads = set()
    for cell in ("robgear_core", "robgear"):
        loads |= blocks_on_vctrl("\n".join(sim.subckt_lines(top, cell)[1]))
    loads.discard("robgear_core")
    assert loads == {"cp_main", "cp_wide", "lf", "vwin", "vco"}
    settings = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "vdd": VDD}
    deck = block_decks.filter_deck(settings)
    assert blocks_on_vctrl(deck) == loads
    # pumps and hold off, the ring on band 16
    for name, volts in {"up": 0, "upb": VDD, "dn": 0, "dnb": VDD, "hold": 0, "b4": VDD, "b0": 0}.items():
        assert f"V{name} {name}_src 0 {float(volts)}" in deck.splitlines()
    assert f"Vac vctrl 0 dc {decks.FILTER_VCTRL} ac 1" in deck.splitlines()
    ring = block_decks.ring_input_deck(settings)
    assert blocks_on_vctrl(ring) == {"vco"}
    assert "Vb4 b4_src 0 1.2" in ring.splitlines()

    # the gear step: the same loads, the ring as its capacitance
    step = block_decks.gear_step_deck(settings, 0.386e-12)
    assert blocks_on_vctrl(step) == {"cp_main", "cp_wide", "lf", "vwin"}
    assert "Cring vctrl 0 3.86000e-13" in step.splitlines()
    for bad in (0.0, -1e-13, float("nan"), 1e-9, "0.4p"):
        with pytest.raises(BenchError):
            block_decks.gear_step_deck(settings, bad)


CURVE = [(0.4, 0.9e9), (0.6, 1.0e9), (0.8, 1.1e9)]


def test_behavioural_ring_carries_the_ring_input():
    text = decks.behavioural_ring({"vdd": VDD}, CURVE, 20, 0.6, 6.0, 0.5e-9, (0.386e-12, 2.5e-12))
    assert "Cin VCTRL VSS 3.8600e-13" in text.splitlines()
    assert "Iin VCTRL VSS 2.5000e-12" in text.splitlines()
    assert "{" not in text
    settings = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "vdd": VDD}
    case = {"curve": CURVE, "ndiv": 20}
    deck = decks.settling_deck(settings, "settle_n20", case, 0.6, 1.0, 100, 0.5e-9, (0.386e-12, -1e-13))
    assert "Cin VCTRL VSS 3.8600e-13" in deck.splitlines()
    assert "Iin VCTRL VSS -1.0000e-13" in deck.splitlines()


@pytest.mark.parametrize("ring_input", [(0.0, 0.0), (-0.386e-12, 0.0), (float("nan"), 0.0),
                                        (0.386e-12, 2e-6), (0.386e-12, float("nan"))])
def test_behavioural_ring_refuses_an_input_that_is_not_a_gate(ring_input):
    with pytest.raises(sim.BenchError):
        decks.behavioural_ring({"vdd": VDD}, CURVE, 20, 0.6, 6.0, 0.5e-9, ring_input)


NETLIST = """* cells
.subckt dcc VDD VSS IN SENSE OUT IB_DCC
XRs SENSE AVG VSS rppd w=0.5u l=58u b=0
XCavg AVG VSS cap_cmim w=26u l=26u
XCint VD VSS
+ cap_cmim w=29u l=29u
XCout OUT VSS cap_cmim w=7u l=7u
Cw_ramp RAMP VSS 2f
.ends dcc
.subckt other A B
XC1 A N cap_cmim w=7u l=7u
.ends other
"""


def test_capacitor_nodes_are_the_inner_plates():
    assert sim.capacitor_nodes(NETLIST, "dcc") == ["avg", "vd"]


def test_capacitor_nodes_need_the_cell():
    with pytest.raises(sim.BenchError):
        sim.capacitor_nodes(NETLIST, "lsi")


def test_instance_cells_of_the_core():
    text = (Path(__file__).resolve().parents[1] / "circuits/robgear.spice").read_text()
    cells = sim.instance_cells(text, "robgear_core")
    assert "pfd" in cells and "lf" in cells and "vco" not in cells


TOP = """* top
.subckt core VDD VSS A B
xbias VDD VSS B bias
xpump VDD VSS A B
+ pump w=2
.ends core
.subckt chip VDD VSS A
xcore VDD VSS A b core
xring VDD VSS A ring
Rload A VSS 1k
.ends chip
"""


def test_supply_meters_give_every_leaf_its_own_supply():
    text, meters = sim.supply_meters(TOP)
    assert meters == {"bias": "xcore.vmeter_xbias", "pump": "xcore.vmeter_xpump", "ring": "vmeter_xring"}
    lines = text.splitlines()
    assert "Vmeter_xpump vdd_xpump VDD 0" in lines
    assert "xpump vdd_xpump VSS A B pump w=2" in lines
    assert "xcore VDD VSS A b core" in lines and "Rload A VSS 1k" in lines
    # the real top: every leaf of robgear metered once
    top = (Path(__file__).resolve().parents[1] / "circuits/robgear.spice").read_text()
    _, meters = sim.supply_meters(top)
    assert set(meters) == {cell for cells in waves.POWER_GROUPS.values() for cell in cells}


@pytest.mark.parametrize("change", ["xring VSS VDD A ring", "xring VDD VSS A bias"])
def test_supply_meters_refuse_a_block_they_can_not_meter(change):
    with pytest.raises(sim.BenchError):
        sim.supply_meters(TOP.replace("xring VDD VSS A ring", change))


def test_final_values_and_their_last_shift():
    time = np.linspace(0, 100e-9, 1001)
    # the early move is settling that is over; the last two tenths differ by 2 mV
    vd = 0.3 + 0.05 * (time < 50e-9) + 2e-3 * (time > 90e-9)
    # a ripple averages out of both the value and the shift
    avg = 0.4 + 0.01 * np.sin(2 * np.pi * time / 1e-9)
    values, shift = waves.final_values({"time": time, "vd": vd, "avg": avg}, ["vd", "avg"])
    assert values["avg"] == pytest.approx(0.4, abs=1e-5) and values["vd"] == pytest.approx(0.302, abs=5e-5)
    assert shift == pytest.approx(2e-3, rel=0.01)


def test_final_values_take_a_run_of_any_length():
    # a run that ends at 150.055 ns: its last two tenths come out of floating point a
    # hair longer than the run, which once failed the fast corner
    time = np.linspace(0.0, 150.055e-9, 1501)
    values, shift = waves.final_values({"time": time, "vd": np.full_like(time, 0.35)}, ["vd"])
    assert values["vd"] == pytest.approx(0.35) and shift == pytest.approx(0.0, abs=1e-12)


def test_loop_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(sim.BenchError, match="not run by signoff"):
        sim.environment()


def test_codes_are_binary_lsb_first():
    assert decks.band_bits(19) == {"b0": 1, "b1": 1, "b2": 0, "b3": 0, "b4": 1}
    assert decks.m_bits() == {"m0": 0, "m1": 1, "m2": 0, "m3": 1}


def test_loop_gain_from_the_curve_at_the_lock_point():
    slow = {"curve": [(0.4, 0.95e9), (0.6, 1.00e9), (0.8, 1.05e9)], "vctrl": 0.5, "ndiv": 20}
    hot = {"curve": [(0.4, 0.4625e9), (0.6, 0.50e9), (0.8, 0.5375e9)], "vctrl": 0.5, "ndiv": 10}
    assert bench.loop_gain(slow) == pytest.approx(250e6 / 20)
    assert bench.loop_gain(hot) == pytest.approx(187.5e6 / 10)


def test_loop_gain_refuses_a_flat_curve():
    with pytest.raises(sim.BenchError):
        bench.loop_gain({"curve": [(0.4, 1e9), (0.6, 1e9)], "vctrl": 0.5, "ndiv": 20})


# ---- processes a bench keeps ------------------------------------------------------

def test_processes_one_unless_set(monkeypatch):
    monkeypatch.delenv(sim.PROCESSES, raising=False)
    assert sim.processes() == 1
    monkeypatch.setenv(sim.PROCESSES, "3")
    assert sim.processes() == 3


@pytest.mark.parametrize("text", ["0", "-2", "two", "", "1.5"])
def test_processes_refuse_a_bad_count(monkeypatch, text):
    monkeypatch.setenv(sim.PROCESSES, text)
    with pytest.raises(sim.BenchError, match=sim.PROCESSES):
        sim.Simulator(Path("."))


# ---- whole-deck runs and the full run -------------------------------------------

def test_whole_timing_locked_and_full_runs():
    # FB 1 ns late at the PFD, 320 cycles: the last reference edge 319 periods on
    reference, stop_ns = decks.whole_timing(31e-9, 0.12e-9, 1000.0, 320)
    assert reference == pytest.approx(29.88e-9, abs=1e-15)
    assert stop_ns == pytest.approx(31 + 319.5 * 20 + 1, abs=1e-6)
    early, stop_ns = decks.whole_timing(31e-9, 0.12e-9, -300.0, 10)
    assert early == pytest.approx(31.18e-9, abs=1e-15)
    assert stop_ns == pytest.approx(31 + 9.5 * 20 + 1, abs=1e-6)


@pytest.mark.parametrize("first_fb, offset, cycles", [(31e-9, 10000.0, 320), (31e-9, -12000.0, 10),
                                                      (31e-9, 1000.0, 0), (31e-9, 1000.0, 2.5),
                                                      (10.5e-9, 1000.0, 320), (31e-9, float("nan"), 10)])
def test_whole_timing_refuses_a_bad_start_or_length(first_fb, offset, cycles):
    with pytest.raises(BenchError):
        decks.whole_timing(first_fb, 0.12e-9, offset, cycles)


def test_whole_deck_keeps_only_its_saves_when_asked():
    settings = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "PDK_ROOT": "/pdk", "vdd": VDD}
    saves = ["v(ref)", "v(fb)", "v(vctrl)"]
    lines = decks.whole_deck(settings, "full_n20", 19, 0.46, 6422.0, 29.88e-9, saves, only_saves=True).splitlines()
    assert lines[lines.index("save v(ref) v(fb) v(vctrl)") + 1].startswith("tran 2p 6422.0000n")
    plain = decks.whole_deck(settings, "locked_p300", 19, 0.46, 222.0, 30.58e-9, saves)
    assert not any(line.startswith("save ") for line in plain.splitlines())


def test_full_loop_only_when_asked():
    assert bench.full_loop({}) is False
    assert bench.full_loop({bench.LOOP_RUNS: "full"}) is True


@pytest.mark.parametrize("text", ["FULL", "yes", "1", " full"])
def test_full_loop_refuses_another_value(text):
    with pytest.raises(BenchError, match=bench.LOOP_RUNS):
        bench.full_loop({bench.LOOP_RUNS: text})


def test_settle_names_under_the_rows_and_the_tag():
    measured = {"lock_ppm": 3.5, "spe_ps": 42.0, "offset_ps": -42.0, "drift_ps": 0.4, "settled_us": 1.4,
                "step_ns": 0.99}
    assert bench.settle_names(measured, "full", "lock_error_ppm", "spe_ps") == {
        "lock_error_ppm": 3.5, "spe_ps": 42.0, "offset_full_ps": -42.0, "drift_full_ps": 0.4,
        "settled_full_us": 1.4}


def test_settle_names_need_every_figure():
    with pytest.raises(BenchError, match="drift_ps"):
        bench.settle_names({"lock_ppm": 3.5, "spe_ps": 42.0, "offset_ps": -42.0, "settled_us": 1.4},
                           "full", "lock_error_ppm", "spe_ps")


def test_lock_transient_draws_the_trip_levels(tmp_path):
    """Square REF and FB at 50 MHz, FB 1 ns late, with VA and GEAR: the plot is written
    with both trip levels, and one without them too."""
    import numpy as np
    from model import bench
    time = np.arange(0, 2e-6, 0.1e-9)
    square = lambda delay: 1.2 * (((time - delay) % 20e-9) < 10e-9)
    data = {"time": time, "ref": square(0), "fb": square(1e-9), "vctrl": 0.5 + 0 * time,
            "va": 0.8 * np.exp(-time / 1e-6), "gear": 1.2 * (time < 0.5e-6)}
    bench.plot_gear(data, 1.2, "tt", (0.4, 0.78), tmp_path / "with.png", (0.7, 0.3))
    bench.plot_gear(data, 1.2, "tt", (0.4, 0.78), tmp_path / "without.png")
    assert (tmp_path / "with.png").stat().st_size > 10_000
    assert (tmp_path / "without.png").stat().st_size > 10_000
