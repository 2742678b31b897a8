import numpy as np
import pytest

from model import measure
from model.sim import BenchError


def write_sweep(path, scale, *vectors):
    rows = [" ".join(f"{value:.9e}" for pair in zip([x] * len(vectors), values) for value in pair)
            for x, values in zip(scale, zip(*vectors))]
    path.write_text("\n".join(rows) + "\n")
    return path


# ---- pump tables -------------------------------------------------------------

def test_pump_table_reads_both_sweep_orders(tmp_path):
    grid = measure.pump_grid()
    current = 1e-6 * (5 + grid)
    rising = measure.pump_table(write_sweep(tmp_path / "up.txt", grid, current), grid)
    falling = measure.pump_table(write_sweep(tmp_path / "down.txt", grid[::-1], current[::-1]), grid)
    assert np.allclose(rising, current, rtol=1e-8)
    assert np.allclose(falling, current, rtol=1e-8)


def test_pump_grid_runs_from_010_to_110_volts():
    grid = measure.pump_grid()
    assert len(grid) == 21 and grid[0] == pytest.approx(0.10) and grid[-1] == pytest.approx(1.10)


def test_pump_table_rejects_another_grid(tmp_path):
    grid = measure.pump_grid()
    path = write_sweep(tmp_path / "coarse.txt", grid[::2], grid[::2])
    with pytest.raises(BenchError):
        measure.pump_table(path, grid)


def test_pump_table_rejects_garbled_and_missing_files(tmp_path):
    grid = measure.pump_grid()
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
