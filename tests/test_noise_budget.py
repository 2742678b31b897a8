import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import equations, noise
from model.params import ParamsError

HANDMADE = Path(__file__).parent / "cases" / "params_handmade.json"
F1, F2 = 10e3, 25e6


@pytest.fixture
def params():
    return json.loads(HANDMADE.read_text())


def quiet(params, **spectra):
    """The handmade params with only the given ring spectra (functions of f) left."""
    params = copy.deepcopy(params)
    grid = np.array(params["noise"]["f_hz"])
    for name in noise.RING_SOURCES:
        params["noise"][name] = list(spectra[name](grid)) if name in spectra else [0.0] * len(grid)
    return params


def weak_loop(params):
    loop, _ = equations.loop_at(params, 20, wide=False)
    return dict(loop, icp=1e-15)


def test_free_running_white_ring_under_a_weak_loop(params):
    """S_phi = a / f^2 with a = 100 rad^2 Hz integrates to a (1/f1 - 1/f2) = 9.996e-3 rad^2,
    0.09998 rad, or 15.91 ps at 1.0 GHz."""
    params = quiet(params, ring_white=lambda f: 100.0 / f ** 2)
    result = noise.budget(params, loop=weak_loop(params))
    expected = math.sqrt(100.0 * (1 / F1 - 1 / F2)) / (2 * math.pi * 1e9)
    assert result["jitter_s"]["ring_white"] == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(15.91e-12, rel=1e-3)
    assert result["jitter_s"]["ring_flicker"] == 0.0


def test_free_running_flicker_ring_under_a_weak_loop(params):
    """S_phi = b / f^3 with b = 1e8 integrates to b / 2 (1/f1^2 - 1/f2^2) = 0.5 rad^2: 112.5 ps."""
    params = quiet(params, ring_flicker=lambda f: 1e8 / f ** 3)
    result = noise.budget(params, loop=weak_loop(params))
    assert result["jitter_s"]["ring_flicker"] == pytest.approx(math.sqrt(0.5) / (2 * math.pi * 1e9), rel=1e-4)


def test_loop_takes_the_ring_noise_away_in_band(params):
    params = quiet(params, ring_white=lambda f: 100.0 / f ** 2)
    free = noise.budget(params, loop=weak_loop(params))["jitter_s"]["ring_white"]
    locked = noise.budget(params)["jitter_s"]["ring_white"]
    assert locked < 0.5 * free


def test_pump_noise_is_scaled_by_the_conduction_share(params):
    """UP and DN each conduct 160 ps of 20 ns: 2 x 160 ps x 50 MHz = 1.6 % of the white
    1e-24 A^2/Hz plus the flicker 1e-18 / f."""
    density = noise.pump_density(params, np.array([1e4, 1e6]))
    assert density == pytest.approx([0.016 * (1e-24 + 1e-22), 0.016 * (1e-24 + 1e-24)], rel=1e-9)


def test_doubled_pump_current_quarters_the_pump_line_in_band(params):
    """Far inside the loop a pump noise current reaches the output as S_i (2 pi N / Icp)^2:
    at 10 kHz, 0.016 x 1.01e-22 x (2 pi 20 / 6 uA)^2 = 7.08e-10 rad^2/Hz, and a quarter of
    that with 12 uA, because the noise stays and the gain doubles."""
    loop, _ = equations.loop_at(params, 20, wide=False)
    single = noise.budget(params, loop=loop)
    double = noise.budget(params, loop=dict(loop, icp=2 * loop["icp"]))
    expected = 0.016 * (1e-24 + 1e-18 / 1e4) * (2 * math.pi * 20 / 6e-6) ** 2
    assert single["spectra"]["pump"][0] == pytest.approx(expected, rel=0.01)
    assert expected == pytest.approx(7.08e-10, rel=0.01)
    assert double["spectra"]["pump"][0] / single["spectra"]["pump"][0] == pytest.approx(0.25, rel=0.01)
    assert double["jitter_s"]["pump"] < single["jitter_s"]["pump"]


def test_resistor_noise_follows_the_corner_temperature(params):
    cool = noise.budget(params)["jitter_s"]["resistor"]
    params["temp"] = 125.0
    hot = noise.budget(params)["jitter_s"]["resistor"]
    assert (hot / cool) ** 2 == pytest.approx(398.15 / 300.15, rel=1e-9)


def test_total_is_the_rss_and_shares_add_up(params):
    result = noise.budget(params)
    assert set(result["jitter_s"]) == set(noise.SOURCES)
    assert result["total_s"] == pytest.approx(math.sqrt(sum(value ** 2 for value in result["jitter_s"].values())))
    assert sum(result["share_pct"].values()) == pytest.approx(100.0)
    assert result["loop"]["r"] == params["filter"]["r_ohm"]


def test_interpolation_is_log_log():
    freq = np.array([1e4, 1e6])
    assert noise.loglog(freq, [1e-6, 1e-10], np.array([1e5]))[0] == pytest.approx(1e-8, rel=1e-9)


@pytest.mark.parametrize("garble", ["missing", "short", "nan", "negative", "no_table"])
def test_garbled_noise_table_is_refused(params, garble):
    if garble == "missing":
        del params["noise"]["bias_path"]
    elif garble == "short":
        params["noise"]["f_hz"] = [value for value in params["noise"]["f_hz"] if value < 20e6]
        for name in noise.RING_SOURCES:
            params["noise"][name] = params["noise"][name][:len(params["noise"]["f_hz"])]
    elif garble == "nan":
        params["noise"]["ring_white"][4] = float("nan")
    elif garble == "negative":
        params["noise"]["fine_path"][4] = -1e-12
    else:
        del params["noise"]
    with pytest.raises(ParamsError):
        noise.budget(params)


def test_plot_is_written(params, tmp_path):
    path = tmp_path / "phase_noise.png"
    noise.plot_phase_noise(noise.budget(params), path, "tt corner (model, from .noise and the ISF)")
    assert path.stat().st_size > 10_000
