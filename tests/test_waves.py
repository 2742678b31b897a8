import numpy as np
import pytest

from model import waves

PERIOD = 20e-9


def square(period, cycles, delay=0.0, step=10e-12, edge=100e-12):
    """A 0..1.2 V clock with straight edges; rising edges at delay + k * period."""
    time = np.arange(0, cycles * period, step)
    phase = ((time - delay) / period) % 1.0
    rise = edge / period
    value = np.where(phase < rise, phase / rise, np.where(phase < 0.5, 1.0, np.where(phase < 0.5 + rise, 1 - (phase - 0.5) / rise, 0.0)))
    return time, 1.2 * value


def edges_of(period, cycles, delay=0.0):
    time, value = square(period, cycles, delay)
    return waves.crossings(time, value, 0.6)


# ---- crossings -------------------------------------------------------------

def test_crossings_find_rising_edges_at_half_swing():
    found = edges_of(PERIOD, 5, delay=1e-9)
    # half swing lies half an edge after the start of the ramp
    assert np.allclose(found, 1e-9 + 50e-12 + PERIOD * np.arange(len(found)), atol=1e-13)


def test_crossings_tell_rising_from_falling():
    time, value = square(PERIOD, 3)
    rising = waves.crossings(time, value, 0.6, rising=True)
    falling = waves.crossings(time, value, 0.6, rising=False)
    assert np.allclose(falling[: len(rising)] - rising[: len(falling)], PERIOD / 2, atol=1e-13)


def test_crossings_reject_mismatched_arrays():
    with pytest.raises(waves.WaveError):
        waves.crossings(np.arange(5), np.arange(4), 0.5)


# ---- frequency error and phase error --------------------------------------

@pytest.mark.parametrize("ppm", [80.0, -80.0, 250.0])
def test_frequency_error_has_size_and_sign(ppm):
    fast_period = PERIOD / (1 + ppm * 1e-6)
    edges = np.arange(60) * fast_period
    assert waves.frequency_error_ppm(edges, PERIOD, 50) == pytest.approx(ppm, abs=0.5)


def test_frequency_error_needs_enough_edges():
    with pytest.raises(waves.WaveError):
        waves.frequency_error_ppm(np.arange(10) * PERIOD, PERIOD, 50)


def test_phase_error_sign_follows_the_late_clock():
    reference = edges_of(PERIOD, 60)
    late = edges_of(PERIOD, 60, delay=150e-12)
    _, errors = waves.phase_errors(reference, late, PERIOD)
    assert np.allclose(errors, 150e-12, atol=1e-13)
    # the same edges swapped give the opposite sign
    _, swapped = waves.phase_errors(late, reference, PERIOD)
    assert np.allclose(swapped, -150e-12, atol=1e-13)


@pytest.mark.parametrize("offset", [60e-12, -60e-12])
def test_settled_window_keeps_the_sign_of_a_real_offset(offset):
    reference = np.arange(80) * PERIOD
    # a tail of the other sign before the window must not cancel the offset
    divided = reference + offset + np.where(np.arange(80) < 30, -2 * offset, 0.0)
    times, errors = waves.settled_window(reference, divided, PERIOD, 50)
    assert np.array_equal(times, reference[-50:])
    mean, drift = waves.offset_and_drift(times, errors)
    assert mean == pytest.approx(offset, rel=1e-6)
    assert drift == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("slope", [0.1e-12, -0.1e-12])
def test_offset_and_drift_of_a_settling_tail(slope):
    times = np.arange(50) * PERIOD
    errors = 20e-12 + slope * np.arange(50)
    mean, drift = waves.offset_and_drift(times, errors)
    assert mean == pytest.approx(20e-12 + slope * 24.5, rel=1e-6)
    assert drift == pytest.approx(slope * 49, rel=1e-6)


def test_offset_and_drift_need_errors():
    with pytest.raises(waves.WaveError):
        waves.offset_and_drift([0.0, PERIOD], [1e-12, 2e-12])


def test_settled_window_refuses_a_lost_edge():
    reference = np.arange(80) * PERIOD
    divided = np.delete(reference + 10e-12, 60)
    with pytest.raises(waves.WaveError, match="no divided edge"):
        waves.settled_window(reference, divided, PERIOD, 50)


@pytest.mark.parametrize("ppm", [80.0, -80.0])
def test_window_frequency_has_size_and_sign(ppm):
    times = np.arange(50) * PERIOD
    errors = times / (1 + ppm * 1e-6) - times
    assert waves.window_frequency_ppm(times, errors, PERIOD) == pytest.approx(ppm, rel=1e-6)

def test_phase_errors_skip_a_missing_edge_instead_of_shifting():
    reference = np.arange(20) * PERIOD
    divided = np.delete(reference + 50e-12, 7)
    times, errors = waves.phase_errors(reference, divided, PERIOD)
    assert len(errors) == 19 and np.allclose(errors, 50e-12)


# ---- counts and correction --------------------------------------------------

def test_count_error_sees_one_missing_edge():
    reference = np.arange(10) * PERIOD + 5e-9
    divided = np.delete(reference + 300e-12, 4)
    assert waves.count_error(reference, divided, 0, 10 * PERIOD) == -1
    assert waves.count_error(reference, reference + 300e-12, 0, 10 * PERIOD) == 0


def test_count_error_rejects_an_empty_window():
    with pytest.raises(waves.WaveError):
        waves.count_error([0.0], [0.0], 1.0, 1.0)


def test_count_window_is_centred_on_the_reference_edges():
    reference = 13e-9 + np.arange(10) * PERIOD
    start, stop = waves.count_window(reference, 10, PERIOD)
    assert start == pytest.approx(3e-9, abs=1e-15) and stop == pytest.approx(203e-9, abs=1e-15)


@pytest.mark.parametrize("share, count", [(0.03, 0), (-0.03, 0), (0.06, -1), (-0.06, 1)])
def test_count_window_catches_a_ring_a_few_percent_off(share, count):
    # a slow ring (positive share) loses its tenth edge, a fast one gains an eleventh
    reference = 13e-9 + np.arange(10) * PERIOD
    divided = 13.3e-9 + np.arange(12) * PERIOD * (1 + share)
    start, stop = waves.count_window(reference, 10, PERIOD)
    assert waves.count_error(reference, divided, start, stop) == count


def test_count_window_needs_every_reference_edge():
    with pytest.raises(waves.WaveError):
        waves.count_window(np.arange(9) * PERIOD, 10, PERIOD)
    with pytest.raises(waves.WaveError):
        waves.count_window(np.arange(10) * PERIOD * 1.1, 10, PERIOD)


def test_net_charge_adds_both_capacitors():
    time = np.linspace(0, 200e-9, 2001)
    vctrl = 0.6 + 1e-3 * time / 200e-9
    n1 = 0.6 + 2e-3 * time / 200e-9
    # 1 pF x 1 mV + 28 pF x 2 mV
    charge = waves.net_charge(time, vctrl, n1, 0.0, 200e-9, 1e-12, 28e-12)
    assert charge == pytest.approx(57e-15, rel=1e-9)
    assert waves.net_charge(time, vctrl[::-1], n1[::-1], 0.0, 200e-9, 1e-12, 28e-12) == pytest.approx(-57e-15)


def test_net_charge_refuses_a_window_outside_the_run():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(waves.WaveError):
        waves.net_charge(time, time, time, 10e-9, 150e-9, 1e-12, 28e-12)
    with pytest.raises(waves.WaveError):
        waves.net_charge(time, time, time, 10e-9, 50e-9, 0.0, 28e-12)


@pytest.mark.parametrize("runs, sign", [
    ([(300.0, 20e-15), (-300.0, -20e-15)], 1),     # each opposes its own offset
    ([(300.0, -20e-15), (-300.0, 20e-15)], -1),    # both help their offsets
    ([(300.0, 20e-15), (-300.0, 20e-15)], -1),     # one-sided: a dead DN side or an UP leak
    ([(300.0, -20e-15), (-300.0, -20e-15)], -1),   # one-sided the other way
    ([(300.0, 20e-15), (-300.0, -1e-15)], 0),      # one run under the floor
    ([(-300.0, -1e-15), (300.0, 20e-15)], 0),      # the same in the other order
])
def test_correction_sign(runs, sign):
    assert waves.correction_sign(runs, floor=5e-15) == sign


def test_correction_sign_needs_offsets_of_both_signs():
    with pytest.raises(waves.WaveError):
        waves.correction_sign([(300.0, 20e-15), (300.0, 20e-15)], floor=5e-15)
    with pytest.raises(waves.WaveError):
        waves.correction_sign([(300.0, 20e-15), (-300.0, float("nan"))], floor=5e-15)


# ---- tuning fit, power, delay and duty ---------------------------------------

CURVE = [(0.3, 0.90e9), (0.6, 1.00e9), (0.9, 1.10e9)]


def test_fit_error_is_zero_on_the_curve_and_follows_vctrl():
    time = np.linspace(0, 200e-9, 2001)
    vctrl = 0.45 + 0.30 * time / 200e-9      # ring sweeps 0.95 to 1.05 GHz, 50 MHz at N = 20 on average
    phase = (0.95e9 * time + 0.5 * (0.10e9 / 200e-9) * time ** 2) / 20
    divided = np.interp(np.arange(1, 10), phase, time)
    assert waves.fit_error_pct(divided, time, vctrl, CURVE, 20, 0.0, 200e-9) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("share", [0.01, -0.01])
def test_fit_error_has_the_size_and_sign_of_a_ring_off_the_curve(share):
    time = np.linspace(0, 200e-9, 2001)
    vctrl = np.full_like(time, 0.6)
    divided = 5e-9 + np.arange(10) * PERIOD / (1 + share)
    assert waves.fit_error_pct(divided, time, vctrl, CURVE, 20, 0.0, 200e-9) == pytest.approx(100 * share, rel=1e-6)


def test_fit_error_refuses_vctrl_off_the_curve_and_too_few_edges():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(waves.WaveError):
        waves.fit_error_pct(5e-9 + np.arange(10) * PERIOD, time, np.full_like(time, 1.0), CURVE, 20, 0, 200e-9)
    with pytest.raises(waves.WaveError):
        waves.fit_error_pct([5e-9, 25e-9], time, np.full_like(time, 0.6), CURVE, 20, 0, 200e-9)


def test_mean_power_from_the_supply_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, -2e-3, -4e-3)    # the supply delivers, so ngspice reads negative
    assert waves.mean_power(time, current, 1.2, 0.0, 100e-9) == pytest.approx(3.6e-3, rel=1e-3)
    assert waves.mean_power(time, current, 1.2, 50e-9, 100e-9) == pytest.approx(4.8e-3, rel=1e-3)
    with pytest.raises(waves.WaveError):
        waves.mean_power(time, current, 1.2, 50e-9, 150e-9)


def test_window_mean_and_shift():
    time = np.linspace(0, 100e-9, 1001)
    ramp = time / 100e-9
    assert waves.window_mean(time, ramp, 0.0, 50e-9) == pytest.approx(0.25)
    # a rising ramp and a falling one shift by the same amount
    assert waves.mean_shift(time, ramp, 0.0, 100e-9, 10e-9) == pytest.approx(0.9)
    assert waves.mean_shift(time, 1 - ramp, 0.0, 100e-9, 10e-9) == pytest.approx(0.9)
    with pytest.raises(waves.WaveError):
        waves.mean_shift(time, ramp, 0.0, 100e-9, 60e-9)
    with pytest.raises(waves.WaveError):
        waves.window_mean(time, ramp, 50e-9, 150e-9)


def test_latency_takes_the_latest_earlier_edge():
    causes = [0.0, 1e-9, 2e-9, 3e-9]
    assert np.allclose(waves.latency(causes, [2.4e-9, 3.7e-9]), [0.4e-9, 0.7e-9])
    with pytest.raises(waves.WaveError):
        waves.latency([1e-9], [0.5e-9])


def test_duty_from_rising_and_falling_edges():
    rising = np.arange(6) * 1e-9
    assert waves.duty(rising, rising + 0.6e-9) == pytest.approx(0.6)
    # falling edges a period early give the complement, not the same answer
    assert waves.duty(rising, rising[1:] - 0.6e-9) == pytest.approx(0.4)
    with pytest.raises(waves.WaveError):
        waves.duty(rising, rising[:2] + 0.6e-9)


def test_settle_time_finds_the_last_window_outside_the_limit():
    # 200 ppm fast for 100 cycles, then on frequency
    periods = np.concatenate((np.full(100, PERIOD / (1 + 200e-6)), np.full(150, PERIOD)))
    divided = np.concatenate(([0.0], np.cumsum(periods)))
    settled = waves.settle_time(divided, PERIOD, 50, 100.0)
    # a window holding 25 fast cycles is at 99.995 ppm, one with 26 at 104 ppm
    assert settled == pytest.approx(divided[75], abs=1e-12)
    assert waves.settle_time(divided[:120], PERIOD, 50, 100.0) is None
    with pytest.raises(waves.WaveError):
        waves.settle_time(divided[:40], PERIOD, 50, 100.0)


# ---- logic transitions and worst picks ---------------------------------

def test_transitions_of_one_wide_excursion():
    time = np.linspace(0, 10e-6, 10001)
    gear = np.where((time > 1e-6) & (time < 4e-6), 1.2, 0.0)
    switched, states = waves.transitions(time, gear, 0.6)
    assert states == [1, 0]
    assert switched[0] == pytest.approx(1e-6, abs=2e-9) and switched[1] == pytest.approx(4e-6, abs=2e-9)


@pytest.mark.parametrize("values", [[3.0, 7.0], [7.0, 3.0]])
def test_worst_picks_in_either_order(values):
    assert waves.worst(values, max) == 7.0
    assert waves.worst(values, min) == 3.0


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(waves.WaveError):
        waves.worst([])
    with pytest.raises(waves.WaveError):
        waves.worst([1.0, float("nan")])


# ---- waveform files -------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    return path


def test_read_wrdata_pairs_columns(tmp_path):
    path = write(tmp_path, "0 1 0 5\n1e-9 2 1e-9 6\n2e-9 3 2e-9 7\n")
    data = waves.read_wrdata(path, ["a", "b"])
    assert list(data["a"]) == [1, 2, 3] and list(data["b"]) == [5, 6, 7]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(waves.WaveError, match="no such"):
        waves.read_wrdata(tmp_path / "absent.txt", ["a"])


@pytest.mark.parametrize("text", [
    "0 1\n1e-9 x\n2e-9 3\n",            # not a number
    "0 1\n1e-9 2 7\n2e-9 3\n",          # wrong column count
    "0 1\n",                            # too short
    "0 1\n2e-9 2\n1e-9 3\n",            # time backwards
    "0 1\n1e-9 nan\n2e-9 3\n",          # not finite
])
def test_read_wrdata_garbled(tmp_path, text):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(write(tmp_path, text), ["a"])
