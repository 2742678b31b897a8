import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, equations, noise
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
    assert result["jitter_s"]["ring_white"] == pytest.approx(expected, rel=1e-4, abs=0)
    assert expected == pytest.approx(15.91e-12, rel=1e-3, abs=0)
    assert result["jitter_s"]["ring_flicker"] == 0.0


def test_free_running_flicker_ring_under_a_weak_loop(params):
    """S_phi = b / f^3 with b = 1e8 integrates to b / 2 (1/f1^2 - 1/f2^2) = 0.5 rad^2: 112.5 ps."""
    params = quiet(params, ring_flicker=lambda f: 1e8 / f ** 3)
    result = noise.budget(params, loop=weak_loop(params))
    assert result["jitter_s"]["ring_flicker"] == pytest.approx(math.sqrt(0.5) / (2 * math.pi * 1e9), rel=1e-4, abs=0)


def test_loop_takes_the_ring_noise_away_in_band(params):
    params = quiet(params, ring_white=lambda f: 100.0 / f ** 2)
    free = noise.budget(params, loop=weak_loop(params))["jitter_s"]["ring_white"]
    locked = noise.budget(params)["jitter_s"]["ring_white"]
    assert locked < 0.5 * free


def test_pump_noise_is_scaled_by_the_conduction_share(params):
    """UP and DN conduct together for 160 ps of 20 ns, D = 0.8 %: the white 1e-24 A^2/Hz
    becomes 8e-27 and the flicker 1e-18 / f takes D^2 = 6.4e-5, so 6.4e-27 at 10 kHz and
    6.4e-29 at 1 MHz."""
    density = noise.pump_density(params, np.array([1e4, 1e6]))
    assert density == pytest.approx([8e-27 + 6.4e-27, 8e-27 + 6.4e-29], rel=1e-9, abs=0)


def pump_alone(params, white, flicker):
    """The handmade params with a 250 ps least pulse at 40 MHz, D = 1 %."""
    params["pfd"]["min_pulse_s"] = 250e-12
    params["fref_hz"] = 40e6
    params["pump"]["noise_a2_hz"] = white
    params["pump"]["flicker_a2"] = flicker
    return params


def test_white_pump_noise_takes_the_share_once(params):
    """White 1e-24 A^2/Hz at D = 1 % is 1e-26 at every offset (2e-26 if both pulses counted)."""
    density = noise.pump_density(pump_alone(params, 1e-24, 0.0), np.array([1e3, 1e5, 1e7]))
    assert density == pytest.approx([1e-26] * 3, rel=1e-9, abs=0)


def test_flicker_pump_noise_takes_the_share_squared(params):
    """Flicker 1e-18 / f at D = 1 % keeps D^2 = 1e-4: 1e-25 at 1 kHz and 1e-27 at 100 kHz
    (1e-23 and 1e-25 with D in place of D^2)."""
    density = noise.pump_density(pump_alone(params, 0.0, 1e-18), np.array([1e3, 1e5]))
    assert density == pytest.approx([1e-25, 1e-27], rel=1e-9, abs=0)


@pytest.mark.parametrize("garble", ["no_pulse", "zero_pulse", "pulse_over_period", "text"])
def test_pump_share_must_be_a_share(params, garble):
    if garble == "no_pulse":
        del params["pfd"]["min_pulse_s"]
    elif garble == "zero_pulse":
        params["pfd"]["min_pulse_s"] = 0.0
    elif garble == "pulse_over_period":
        params["pfd"]["min_pulse_s"] = 25e-9
    else:
        params["pfd"]["min_pulse_s"] = "160p"
    with pytest.raises(ParamsError):
        noise.pump_density(params, np.array([1e4]))


def test_doubled_pump_current_quarters_the_pump_line_in_band(params):
    """Far inside the loop a pump noise current reaches the output as S_i (2 pi N / Icp)^2:
    at 10 kHz, 1.44e-26 x (2 pi 20 / 6 uA)^2 = 6.32e-12 rad^2/Hz, and a quarter of
    that with 12 uA, because the noise stays and the gain doubles."""
    loop, _ = equations.loop_at(params, 20, wide=False)
    single = noise.budget(params, loop=loop)
    double = noise.budget(params, loop=dict(loop, icp=2 * loop["icp"]))
    expected = (0.008 * 1e-24 + 0.008 ** 2 * 1e-18 / 1e4) * (2 * math.pi * 20 / 6e-6) ** 2
    assert single["spectra"]["pump"][0] == pytest.approx(expected, rel=0.01, abs=0)
    assert expected == pytest.approx(6.32e-12, rel=0.01, abs=0)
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
    rss = math.sqrt(sum(value ** 2 for value in result["jitter_s"].values()))
    assert result["total_s"] == pytest.approx(rss, abs=0)
    assert sum(result["share_pct"].values()) == pytest.approx(100.0)
    assert result["loop"]["r"] == params["filter"]["r_ohm"]


def test_interpolation_is_log_log():
    freq = np.array([1e4, 1e6])
    assert noise.loglog(freq, [1e-6, 1e-10], np.array([1e5]))[0] == pytest.approx(1e-8, rel=1e-9, abs=0)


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


def ring_result(params):
    """The vco_noise arithmetic's result for the handmade noise table, one device a source."""
    grid = np.array(params["noise"]["f_hz"])
    spectra = {name: np.array(params["noise"][name]) for name in noise.RING_SOURCES}
    zero = np.zeros(len(grid))
    devices = {"n.xring.xst1.xmn": ("ring", spectra["ring_white"], spectra["ring_flicker"], zero),
               "n.xring.xmd": ("bias", spectra["bias_path"], zero, spectra["bias_path"]),
               "n.xring.xf1": ("fine", spectra["fine_path"], zero, spectra["fine_path"]),
               "n.xbias_r.xm1": ("bias_block", spectra["bias_block"], zero, zero)}
    nets = {"xst1": ["p2", "p1", "vdd", "vss"], "xmd": ["nd", "nd", "vss", "vss"],
            "xf1": ["nf", "vctrl", "sf", "vss"]}
    return {"figures": {"isf_linearity_pct": 1.5}, "grid": grid, "f0": 1e9, "devices": devices, "sources": spectra,
            "nets": nets}


def test_ring_lines_and_devices_under_the_corner_s_loop(params):
    """The rows' lines come from the budget under the narrow loop at N = 20 at the window
    point where the ring line is worst, and the device table is worked under that same
    loop; the nominal loop (330 MHz/V, no divider delay) is printed apart."""
    figures, rows, loop = bench.ring_noise_lines(params, ring_result(params))
    budgets = noise.window_budgets(params)
    point, _ = noise.worst_point(budgets, ("ring_white", "ring_flicker"))
    assert loop == budgets[point]["loop"]
    jitter = {name: value * 1e12 for name, value in budgets[point]["jitter_s"].items()}
    assert figures["ring_jitter_ps"] == pytest.approx(math.hypot(jitter["ring_white"], jitter["ring_flicker"]),
                                                      rel=1e-12)
    assert figures["bias_jitter_ps"] == pytest.approx(math.hypot(jitter["bias_path"], jitter["fine_path"]), rel=1e-12)
    assert figures["bias_block_jitter_ps"] == pytest.approx(jitter["bias_block"], rel=1e-12)
    by_device = {row[1]: row[0] for row in rows}
    assert by_device["n.xring.xst1.xmn"] == pytest.approx(figures["ring_jitter_ps"], rel=2e-3)
    assert math.hypot(by_device["n.xring.xmd"], by_device["n.xring.xf1"]) == \
        pytest.approx(figures["bias_jitter_ps"], rel=2e-3)
    assert [row[0] for row in rows] == sorted(by_device.values(), reverse=True)
    assert figures["nominal_ring_jitter_ps"] < 0.98 * figures["ring_jitter_ps"]
    assert figures["isf_linearity_pct"] == 1.5


def test_ring_lines_fail_on_a_silent_vco(params):
    result = ring_result(params)
    result["devices"] = {name: (group, *(0 * part for part in parts))
                         for name, (group, *parts) in result["devices"].items()}
    with pytest.raises(bench.BenchError):
        bench.ring_noise_lines(params, result)


def test_plot_is_written(params, tmp_path):
    path = tmp_path / "phase_noise.png"
    noise.plot_phase_noise(noise.budget(params), path, "tt corner (model, from .noise and the ISF)")
    assert path.stat().st_size > 10_000


def test_worst_point_takes_the_largest_in_both_orders():
    budgets = {"low": {"jitter_s": {"ring_white": 3e-12, "ring_flicker": 4e-12}},
               "high": {"jitter_s": {"ring_white": 1e-12, "ring_flicker": 2e-12}}}
    for order in (budgets, dict(reversed(list(budgets.items())))):
        point, value = noise.worst_point(order, ("ring_white", "ring_flicker"))
        assert point == "low" and abs(value - 5e-12) < 1e-18


def test_worst_point_without_points_fails():
    with pytest.raises(ParamsError):
        noise.worst_point({})
