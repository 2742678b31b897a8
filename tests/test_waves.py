import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import waves  # noqa: E402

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


def test_static_phase_error_is_the_mean_magnitude():
    reference = np.arange(80) * PERIOD
    divided = reference + np.where(np.arange(80) % 2, 100e-12, -300e-12)
    assert waves.static_phase_error(reference, divided, PERIOD, 50) == pytest.approx(200e-12, rel=1e-6)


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


@pytest.mark.parametrize("offset, charge, sign", [(300.0, 40e-15, 1), (300.0, -40e-15, -1),
                                                  (-300.0, -40e-15, 1), (-300.0, 40e-15, -1)])
def test_correction_sign(offset, charge, sign):
    assert waves.correction_sign(offset, charge, floor=5e-15) == sign


def test_correction_sign_refuses_a_charge_in_the_noise():
    with pytest.raises(waves.WaveError):
        waves.correction_sign(300.0, 1e-15, floor=5e-15)
    with pytest.raises(waves.WaveError):
        waves.correction_sign(0.0, 40e-15, floor=5e-15)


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


# ---- loop bench helpers ----------------------------------------------------

def test_lock_point_interpolates_the_curve():
    curve = [(0.40, 0.95e9), (0.50, 0.99e9), (0.60, 1.03e9)]
    assert loop.lock_point(curve) == pytest.approx(0.525, abs=1e-6)


def test_lock_point_refuses_a_band_that_misses_the_target():
    with pytest.raises(loop.BenchError):
        loop.lock_point([(0.40, 0.80e9), (0.60, 0.90e9)])
    with pytest.raises(loop.BenchError):
        loop.lock_point([(0.40, 1.05e9), (0.60, 0.95e9)])


def test_loop_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(loop.BenchError, match="not run by signoff"):
        loop.environment()


def test_codes_are_binary_lsb_first():
    assert loop.band_bits(19) == {"b0": 1, "b1": 1, "b2": 0, "b3": 0, "b4": 1}
    assert loop.m_bits() == {"m0": 0, "m1": 1, "m2": 0, "m3": 1}
