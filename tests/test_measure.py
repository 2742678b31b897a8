import re

import numpy as np
import pytest

from model import block_decks as decks
from model import measure
from model.sim import BenchError


def write_sweep(path, scale, *vectors):
    rows = [" ".join(f"{value:.9e}" for pair in zip([x] * len(vectors), values) for value in pair)
            for x, values in zip(scale, zip(*vectors))]
    path.write_text("\n".join(rows) + "\n")
    return path


# ---- pump tables -------------------------------------------------------------

def test_pump_table_reads_both_sweep_orders(tmp_path):
    grid = measure.pump_grid(1.2)
    current = 1e-6 * (5 + grid)
    rising = measure.pump_table(write_sweep(tmp_path / "up.txt", grid, current), grid)
    falling = measure.pump_table(write_sweep(tmp_path / "down.txt", grid[::-1], current[::-1]), grid)
    assert np.allclose(rising, current, rtol=1e-8)
    assert np.allclose(falling, current, rtol=1e-8)


@pytest.mark.parametrize("vdd, step", [(1.14, 0.0475), (1.2, 0.05), (1.26, 0.0525)])
def test_pump_grid_runs_from_ground_to_vdd(vdd, step):
    grid = measure.pump_grid(vdd)
    assert len(grid) == 25 and grid[0] == 0.0 and grid[-1] == vdd
    assert np.allclose(np.diff(grid), step, atol=1e-6)


@pytest.mark.parametrize("vdd", [1.14, 1.2, 1.26])
def test_pump_deck_sweeps_from_ground_to_vdd(vdd):
    deck = decks.pump_deck({"vdd": vdd, "SIGNOFF_HEADER": "head.spice", "SIGNOFF_NETLIST": "robgear.spice"})
    sweeps = re.findall(r"^dc vctl (\S+) (\S+) (\S+)$", deck, re.MULTILINE)
    assert len(sweeps) == 4
    for start, stop, step in sweeps:
        assert float(start) == 0.0 and float(stop) == vdd
        assert float(stop) / float(step) == pytest.approx(24, abs=1e-9)


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan"), "1.2", None])
def test_pump_grid_refuses_a_supply_that_is_not_one(vdd):
    with pytest.raises(BenchError):
        measure.pump_grid(vdd)


def test_pump_table_rejects_another_grid(tmp_path):
    grid = measure.pump_grid(1.2)
    path = write_sweep(tmp_path / "coarse.txt", grid[::2], grid[::2])
    with pytest.raises(BenchError):
        measure.pump_table(path, grid)
    inner = np.round(np.arange(0.10, 1.1001, 0.05), 6)
    path = write_sweep(tmp_path / "inner.txt", inner, inner)
    with pytest.raises(BenchError):
        measure.pump_table(path, grid)


def test_pump_table_rejects_garbled_and_missing_files(tmp_path):
    grid = measure.pump_grid(1.2)
    path = write_sweep(tmp_path / "pump.txt", grid, grid)
    path.write_text(path.read_text().replace("e-01", "e-O1", 1))
    with pytest.raises(BenchError):
        measure.pump_table(path, grid)
    with pytest.raises(BenchError):
        measure.pump_table(tmp_path / "absent.txt", grid)


def test_sweep_that_turns_back_is_rejected(tmp_path):
    scale = np.array([0.1, 0.2, 0.3, 0.2])
    with pytest.raises(BenchError):
        measure.read_sweep(write_sweep(tmp_path / "turn.txt", scale, scale))


def test_magnitude_fails_on_a_swapped_sign():
    with pytest.raises(BenchError):
        measure.magnitude(np.full(5, -6e-6), "main_up")


def test_magnitude_floors_a_trace_of_reverse_current():
    assert list(measure.magnitude([6e-6, 1e-6, -1e-10], "main_up")) == [6e-6, 1e-6, 0.0]
    assert list(measure.magnitude([-3e-9, 9e-5, 5e-5], "wide_dn")) == [0.0, 9e-5, 5e-5]
    assert list(measure.magnitude([9e-5, 5e-5, -3e-9], "wide_up")) == [9e-5, 5e-5, 0.0]


@pytest.mark.parametrize("current", [[-2e-8, 6e-6, 3e-6], [6e-6, 3e-6, -2e-8], [6e-6, float("nan"), 0.0],
                                     [0.0, 0.0, 0.0], []])
def test_magnitude_fails_on_reverse_current_over_10_na_or_no_current(current):
    """20 nA the wrong way at either end of the sweep is more than an off switch leaks."""
    with pytest.raises(BenchError):
        measure.magnitude(current, "main_up")


def test_flicker_fit_recovers_white_level_and_coefficient():
    freq = np.geomspace(1e3, 1e7, 41)
    white, flicker = measure.flicker_fit(freq, 4e-24 + 4e-19 / freq, 1e3, 1e6)
    assert white == pytest.approx(4e-24, rel=1e-3)
    assert flicker == pytest.approx(4e-19, rel=1e-3)


def test_flicker_fit_rejects_a_rising_spectrum():
    freq = np.geomspace(1e3, 1e7, 41)
    with pytest.raises(BenchError):
        measure.flicker_fit(freq, 1e-24 * freq ** 0.5, 1e3, 1e6)


# ---- log lines -----------------------------------------------------------------

LOG = """Doing analysis at TEMP = 27.000000
filter narrow 150000 1.5e-05 2.0e-05 0.5 -0.5
filter wide 600000 2.5e-05 3.0e-05 0.9 -0.2
"""


def test_log_values_reads_the_tagged_line():
    assert measure.log_values(LOG, "filter wide", 5) == [6e5, 2.5e-5, 3e-5, 0.9, -0.2]


@pytest.mark.parametrize("text", [
    "Doing analysis\n",
    "filter narrow 150000 1.5e-05 2.0e-05 0.5\n",
    "filter narrow 150000 1.5e-05 nan 0.5 -0.5\n",
    "filter narrow 150000 1.5e-05 2.0e-05 0.5 -0.5x\n",
    "filter narrow 1 2 3 4 5\nfilter narrow 1 2 3 4 5\n",
])
def test_log_values_fail_on_a_missing_or_garbled_line(text):
    with pytest.raises(BenchError):
        measure.log_values(text, "filter narrow", 5)


# ---- thresholds --------------------------------------------------------------------

def schmitt(volts, threshold, vdd=1.2):
    return vdd / (1 + np.exp(-(volts - threshold) / 2e-3))


def test_trip_point_on_a_known_ramp():
    volts = np.arange(0.1, 1.15, 0.001)
    assert measure.trip_point(volts, schmitt(volts, 0.8645), 0.6, rising=True) == pytest.approx(0.8645, abs=2e-4)


def test_trip_point_on_a_downward_sweep():
    volts = np.arange(1.15, 0.1, -0.001)
    assert measure.trip_point(volts, schmitt(volts, 0.3505), 0.6, rising=False) == pytest.approx(0.3505, abs=2e-4)


def test_trip_point_needs_exactly_one_crossing():
    volts = np.arange(0.1, 1.15, 0.001)
    with pytest.raises(BenchError):
        measure.trip_point(volts, schmitt(volts, 0.8645), 0.6, rising=False)


def test_window_edges_take_each_edge_from_its_own_sweep():
    up = np.arange(0.30, 0.90, 0.0005)
    down = up[::-1]
    # LO: asserted below 0.397 V coming down, released above 0.3995 V going up
    # HI: asserted above 0.7745 V going up, released below 0.772 V coming down
    lo_up, hi_up = 1.2 - schmitt(up, 0.3995), schmitt(up, 0.7745)
    lo_down, hi_down = 1.2 - schmitt(down, 0.397), schmitt(down, 0.772)
    edges = measure.window_edges((up, [lo_up, hi_up]), (down, [lo_down, hi_down]), 0.6)
    assert edges["lo_assert"] == pytest.approx(0.397, abs=2e-4)
    assert edges["lo_release"] == pytest.approx(0.3995, abs=2e-4)
    assert edges["hi_assert"] == pytest.approx(0.7745, abs=2e-4)
    assert edges["hi_release"] == pytest.approx(0.772, abs=2e-4)


# ---- PFD pulses ----------------------------------------------------------------------

def pulses(starts, width, stop=70e-9, step=2e-12, edge=30e-12, high_at_start=False):
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((time - start - width) / edge, 0, 1)
        value += rise - fall
    if high_at_start:
        value += 1 - np.clip((time - 1e-9) / edge, 0, 1)
    return time, 1.2 * value


def test_pulse_width_of_a_known_pulse():
    time, value = pulses([5e-9], 200e-12)
    assert measure.pulse_widths(time, value, 0.6) == pytest.approx([200e-12], abs=1e-13)


def test_pulse_width_skips_a_pulse_already_high_at_the_start():
    time, value = pulses([25e-9], 150e-12, high_at_start=True)
    assert measure.pulse_widths(time, value, 0.6) == pytest.approx([150e-12], abs=1e-13)


def test_least_pulse_is_the_mean_of_the_last_up_and_dn_pulses():
    starts = [5e-9, 25e-9, 45e-9]
    time, up = pulses(starts, 180e-12)
    _, dn = pulses(starts, 195e-12)
    assert measure.least_pulse(time, up, dn, 0.6, 3) == pytest.approx(187.5e-12, abs=1e-13)


def test_least_pulse_fails_when_a_pulse_is_missing():
    time, up = pulses([5e-9, 25e-9, 45e-9], 180e-12)
    _, dn = pulses([5e-9, 45e-9], 195e-12)
    with pytest.raises(BenchError):
        measure.least_pulse(time, up, dn, 0.6, 3)


# ---- filter ----------------------------------------------------------------------------

def network(r, c1, c2, frequency):
    """Current into VCTRL and V(n1) for 1 V at VCTRL, by hand."""
    omega = 2 * np.pi * frequency
    n1 = 1 / (1 + 1j * omega * r * c1)
    return 1j * omega * c2 + 1j * omega * c1 * n1, n1


@pytest.mark.parametrize("r, frequency", [(38e3, 150e3), (9.6e3, 600e3)])
def test_rc_network_solves_a_hand_computed_filter(r, frequency):
    current, n1 = network(r, 28e-12, 0.95e-12, frequency)
    assert measure.rc_network(current, n1, frequency) == pytest.approx((r, 28e-12, 0.95e-12), rel=1e-9)


def test_rc_network_puts_a_load_on_vctrl_into_c2():
    # a 0.4 pF load across VCTRL adds its own current and leaves V(n1) alone
    current, n1 = network(38e3, 28e-12, 0.95e-12, 150e3)
    load = 1j * 2 * np.pi * 150e3 * 0.4e-12
    assert measure.rc_network(current + load, n1, 150e3) == pytest.approx((38e3, 28e-12, 1.35e-12), rel=1e-9)


def test_rc_network_rejects_a_leading_n1():
    current, n1 = network(38e3, 28e-12, 0.95e-12, 150e3)
    with pytest.raises(BenchError):
        measure.rc_network(current, n1.conjugate(), 150e3)


def test_filter_point_reads_the_gear_line():
    current, n1 = network(38e3, 28e-12, 0.95e-12, 150e3)
    text = f"filter narrow 150000 {current.real:.9e} {current.imag:.9e} {n1.real:.9e} {n1.imag:.9e}\n"
    assert measure.filter_point(text, "narrow") == pytest.approx((38e3, 28e-12, 0.95e-12), rel=1e-6)
    with pytest.raises(BenchError):
        measure.filter_point(text, "wide")


@pytest.mark.parametrize("text", [
    "",
    "filter narrow 150000 1.3e-05 2.1e-05 0.5\n",
    "filter narrow 150000 1.3e-05 2.1e-05 0.5 -0.5e\n",
    "filter narrow 150000 1.3e-05 2.1e-05 0.5 -0.5\nfilter narrow 150000 1.3e-05 2.1e-05 0.5 -0.5\n",
])
def test_filter_point_fails_on_a_missing_or_garbled_line(text):
    with pytest.raises(BenchError):
        measure.filter_point(text, "narrow")


@pytest.mark.parametrize("step", [3e-3, -2e-3])
def test_gear_step_keeps_its_sign(step):
    time = np.arange(0, 60e-9, 20e-12)
    gear = 1.2 * (1 - np.clip((time - 20e-9) / 100e-12, 0, 1))
    vctrl = 0.6 + step * np.clip((time - 20e-9) / 300e-12, 0, 1) * np.exp(-np.clip(time - 20e-9, 0, None) / 38e-9)
    assert measure.gear_step(time, vctrl, gear, 0.6, 1e-9) == pytest.approx(step * np.exp(-1.05 / 38), rel=1e-3)


# ---- indicator --------------------------------------------------------------------------

def test_gear_step_needs_room_after_the_edge():
    time = np.arange(0, 20.5e-9, 20e-12)
    gear = 1.2 * (1 - np.clip((time - 20e-9) / 100e-12, 0, 1))
    with pytest.raises(BenchError):
        measure.gear_step(time, 0.6 + 0 * time, gear, 0.6, 1e-9)


def test_ramp_fits_slope_and_offset():
    time = np.linspace(0, 1e-6, 501)
    value = 1.0 - 1e6 * time
    slope, offset = measure.ramp(time, value, 0.4, 0.8, 0.0, 1e-6)
    assert slope == pytest.approx(-1e6, rel=1e-9)
    assert offset == pytest.approx(1.0, rel=1e-9)


def test_ramp_needs_samples_in_its_window():
    time = np.linspace(0, 1e-6, 501)
    with pytest.raises(BenchError):
        measure.ramp(time, 0.2 + 0 * time, 0.4, 0.8, 0.0, 1e-6)


def test_indicator_currents_from_the_slopes():
    charge, leak = measure.indicator_currents(0.5e-12, 19e6, -1e6)
    assert charge == pytest.approx(10e-6, rel=1e-9)
    assert leak == pytest.approx(0.5e-6, rel=1e-9)


def test_indicator_currents_fail_on_swapped_slopes():
    with pytest.raises(BenchError):
        measure.indicator_currents(0.5e-12, -1e6, 19e6)


# ---- divider's first edge ------------------------------------------------------------

def first_log(values, brief=False):
    lines = ["noise line", "first 9 0 9.5"]
    for ndiv in (10, 20) if brief else (10, 12, 14, 16, 18, 20):
        for phase in range(decks.first_phases(ndiv, brief)):
            lines.append(f"first {ndiv} {phase} {values(ndiv, phase)}")
    return "\n".join(lines) + "\n"


def test_first_cycles_reads_each_n_and_phase_in_order():
    text = first_log(lambda ndiv, phase: f"{ndiv + 0.25 + phase / 100:.4f}")
    cycles = measure.first_cycles(text)
    assert sorted(cycles, key=int) == ["10", "12", "14", "16", "18", "20"]
    assert len(cycles["10"]) == 16 and len(cycles["14"]) == 2
    assert cycles["20"][0] == pytest.approx(20.25)
    assert cycles["20"][15] == pytest.approx(20.40)


def test_first_cycles_brief_holds_n_10_and_20_only():
    text = first_log(lambda ndiv, phase: f"{ndiv + 0.3:.3f}", brief=True)
    cycles = measure.first_cycles(text, brief=True)
    assert sorted(cycles, key=int) == ["10", "20"] and len(cycles["20"]) == 2
    with pytest.raises(BenchError):
        measure.first_cycles(text)


def test_first_cycles_refuses_a_missing_phase_or_a_garbled_time():
    text = first_log(lambda ndiv, phase: f"{ndiv + 0.3:.3f}")
    with pytest.raises(BenchError):
        measure.first_cycles(text.replace("first 12 1 12.300\n", ""))
    with pytest.raises(BenchError):
        measure.first_cycles(text.replace("first 12 1 12.300", "first 12 3 nan"))
    with pytest.raises(BenchError):
        measure.first_cycles(text.replace("first 12 1 12.300", "first 12 3 12.3.0"))


def test_first_cycles_refuses_an_edge_a_period_late():
    text = first_log(lambda ndiv, phase: f"{ndiv + 0.3:.3f}")
    with pytest.raises(BenchError):
        measure.first_cycles(text.replace("first 16 1 16.300", "first 16 1 32.300"))


def test_netlist_label_names_the_extracted_cells(tmp_path):
    from model.sim import netlist_label

    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench model\n* vco, extracted by the project\n* vco\n.subckt vco A B\n.ends\n")
    assert netlist_label({"SIGNOFF_NETLIST": str(path)}) == "schematic, vco extracted"
    path.write_text("* The cells of bench model\n* vco\n.subckt vco A B\n.ends\n")
    assert netlist_label({"SIGNOFF_NETLIST": str(path)}) == "schematic"
