import copy
import io
import json
import math
from pathlib import Path

import pytest

from model import equations, figures, noise, plant
from model.params import ParamsError

HANDMADE = Path(__file__).parent / "cases" / "params_handmade.json"
PERIOD = 20e-9


@pytest.fixture(scope="module")
def handmade_figures():
    return figures.model_figures(json.loads(HANDMADE.read_text()))


@pytest.fixture
def params():
    return json.loads(HANDMADE.read_text())


def lock_volts(ratio):
    """Lock VCTRL of band 23 with its frequencies times ratio: f = 970.55 MHz (1 + 0.275 (V - 0.45))."""
    return 0.45 + (1e9 / (ratio * 970.55e6) - 1) / 0.275


# ---- worst cases ------------------------------------------------------------------------

def case(gear, pm, fc):
    return {"gear": gear, "n": 20, "end": "low", "band": 23, "vctrl": 0.4, "kvco": 2.7e8, "icp": 6e-6,
            "fc": fc, "pm": pm}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_least_margin_and_widest_loop_in_either_order(order):
    cases = [case("narrow", 64.0, 0.5e6), case("wide", 52.0, 2.1e6), case("wide", 58.0, 2.6e6)][::order]
    least, widest = figures.worst(cases)
    assert least["pm"] == 52.0
    assert widest["fc"] == 2.6e6


def test_worst_of_nothing_fails():
    with pytest.raises(figures.ModelError):
        figures.worst([])


def test_case_table_has_a_row_a_case(params):
    cases = figures.loop_cases(params)
    assert len(cases) == 2 * 6 * 2
    assert {(row["gear"], row["n"], row["end"]) for row in cases} == {
        (gear, n, end) for gear in ("narrow", "wide") for n in (10, 12, 14, 16, 18, 20) for end in ("low", "high")}
    text = io.StringIO()
    figures.print_cases(cases, file=text)
    assert len(text.getvalue().splitlines()) == 25


def test_window_ends_take_their_own_pump_current(params):
    """A main UP current halved above 0.7 V lowers Icp at the high end only: the mean of
    3 and 6 uA there, 6 uA at the low end."""
    volts = params["pump"]["v"]
    params["pump"]["main_up_a"] = [value * (0.5 if v > 0.7 else 1.0) for v, value in zip(volts, params["pump"]["main_up_a"])]
    rows = {(row["gear"], row["n"], row["end"]): row for row in figures.loop_cases(params)}
    assert rows["narrow", 20, "low"]["icp"] == pytest.approx(6e-6)
    assert rows["narrow", 20, "high"]["icp"] == pytest.approx(4.5e-6)
    assert rows["narrow", 20, "high"]["fc"] < rows["narrow", 20, "low"]["fc"]


# ---- figures of the handmade params --------------------------------------------------------

def test_gain_ratio_of_the_handmade_ring(handmade_figures):
    """Kvco = 0.275/V x 41.3 MHz x (band + 0.5): bands 11 and 23 give
    (11.5 / 10) / (23.5 / 20) = 0.97872 at equal pump currents."""
    assert handmade_figures["gain_ratio"] == pytest.approx(1.15 / 1.175, rel=1e-4)


def test_margins_and_bandwidths_are_picked_from_the_cases(handmade_figures, params):
    least, widest = figures.worst(figures.loop_cases(params))
    assert handmade_figures["pm_min_deg"] == least["pm"]
    assert handmade_figures["bw_max_mhz"] == widest["fc"] / 1e6
    assert least["gear"] == "wide"
    assert handmade_figures["bw_wide_mhz"] > 3.5 * handmade_figures["bw_narrow_mhz"]


def test_jitter_sources_and_shares(handmade_figures):
    names = ("ring_white", "ring_flicker", "bias_path", "fine_path", "bias_block", "pump", "resistor")
    total = math.sqrt(sum(handmade_figures[f"jitter_{name}_ps"] ** 2 for name in names))
    assert handmade_figures["jitter_ps"] == pytest.approx(total)
    assert sum(handmade_figures[f"share_{name}_pct"] for name in names) == pytest.approx(100.0)


def test_temperature_span_of_the_handmade_ring(handmade_figures):
    """The ring is 3 % fast at -40 C and 5 % slow at 125 C. The lock VCTRL is 0.5603 V at
    27 C, 0.4512 V at -40 C (inside) and 0.7576 V at 125 C, which crosses 0.75 V at
    27 + 98 x (0.75 - 0.5603) / (0.7576 - 0.5603) = 121.2 C."""
    middle, hot = lock_volts(1.0), lock_volts(0.95)
    assert handmade_figures["temp_span_low_c"] == -40.0
    assert handmade_figures["temp_span_high_c"] == pytest.approx(27 + 98 * (0.75 - middle) / (hot - middle), abs=0.01)


def test_temperature_span_cold_end_leaves_the_window(params):
    params["ring"]["f_temp"] = [[temp, volts, hertz * (1.06 / 1.03 if temp < 0 else 1.0)]
                                for temp, volts, hertz in params["ring"]["f_temp"]]
    cold, middle = lock_volts(1.06), lock_volts(1.0)
    low, _ = figures.temperature_span(params)
    assert low == pytest.approx(27 - 67 * (middle - 0.40) / (middle - cold), abs=0.01)


def test_single_point_temperatures_use_the_kept_band_shape(params):
    params["ring"]["f_temp"] = [[temp, 0.6, hertz] for temp, volts, hertz in params["ring"]["f_temp"] if volts == 0.75]
    params["ring"]["f_temp"] = [[temp, 0.6, hertz * (1 + 0.275 * 0.15) / (1 + 0.275 * 0.30)]
                                for temp, _, hertz in params["ring"]["f_temp"]]
    assert figures.lock_vctrl_by_temperature(params)[125.0] == pytest.approx(lock_volts(0.95), abs=1e-6)


def test_empty_f_temp_is_said_and_not_printed(params):
    params["ring"]["f_temp"] = []
    assert figures.temperature_span(params) is None
    text = io.StringIO()
    figures.print_figures({"jitter_ps": 7.0}, file=text)
    assert "temp_span_low_c and temp_span_high_c not printed" in text.getvalue()


def test_gear_step_of_a_switch_charge(params):
    """5 mV on C2 relaxes into C1 with tau = 34.9 ns and leaves C1 / Ct of itself on the
    ring for about that long: 266.9 MHz/V x 5 mV x 0.967 x 34.9 ns = 0.045 cycle, 45 ps at
    1.0 GHz, of which the loop takes back a little while it lasts."""
    params["filter"]["gear_step_v"] = 0.005
    rising = figures.gear_step_ps(params)
    params["filter"]["gear_step_v"] = -0.005
    falling = figures.gear_step_ps(params)
    assert 36.0 < rising < 46.0
    assert falling == pytest.approx(rising, rel=0.05)


def test_gear_step_without_switch_charge_is_small(handmade_figures):
    assert handmade_figures["gear_step_ps"] < 1.0


# ---- garbled params ---------------------------------------------------------------------------

@pytest.mark.parametrize("garble", ["missing", "pump_grid", "nan", "short_curve", "no_lock_band"])
def test_garbled_params_are_refused(params, garble):
    if garble == "missing":
        del params["lsi"]["leak_a"]
    elif garble == "pump_grid":
        params["pump"]["v"][5] = params["pump"]["v"][2]
    elif garble == "nan":
        params["pump"]["main_dn_a"][8] = float("nan")
    elif garble == "short_curve":
        params["pump"]["wide_up_a"] = params["pump"]["wide_up_a"][:-1]
    else:
        params["ring"]["lock_bands"] = {"20": 23}
    with pytest.raises(ParamsError):
        figures.model_figures(params)


# ---- lock time from a trace --------------------------------------------------------------------

def trace(write=10e-6, settle=14e-6, end=30e-6, wander=(12e-6, 13e-6), gears=((11e-6, True), (13.5e-6, False))):
    """Per-period rows: 500 MHz before the write, then 1.0 GHz minus a shrinking error,
    inside 100 ppm from `settle` and for a while during `wander`."""
    rows = []
    for index in range(round(end / PERIOD)):
        time = index * PERIOD
        if time < write:
            f = 0.5e9
        elif time >= settle or wander[0] <= time < wander[1]:
            f = 1e9 * (1 - 50e-6)
        else:
            f = 1e9 * (1 - 500e-6)
        gear = False
        for moment, value in gears:
            if time >= moment:
                gear = value
        rows.append({"time": time, "band": 23, "m": 10, "hold": False, "gear": gear, "acq": gear,
                     "vctrl": 0.56, "f_vco": f, "lock": time > 20e-6, "cal_fail": False})
    return rows


def test_lock_time_starts_at_the_last_stretch():
    result = figures.lock_trace_figures(trace(), 1e9, 10e-6)
    assert result["lock_us"] == pytest.approx(4.0, abs=1e-6)
    assert result["gear_changes"] == 2


def test_gear_changes_before_the_write_do_not_count():
    rows = trace(gears=((5e-6, True), (8e-6, False), (11e-6, True), (13.5e-6, False)))
    assert figures.lock_trace_figures(rows, 1e9, 10e-6)["gear_changes"] == 2
    rows = trace(gears=((5e-6, True), (12e-6, False)))
    assert figures.lock_trace_figures(rows, 1e9, 10e-6)["gear_changes"] == 1


def test_lock_time_takes_a_table_of_columns():
    rows = trace()
    columns = {key: [row[key] for row in rows] for key in rows[0]}
    assert figures.lock_trace_figures(columns, 1e9, 10e-6)["lock_us"] == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("fault", ["short_stay", "off_at_end", "no_lock", "missing_key", "nan", "before_write"])
def test_lock_time_refuses_a_run_that_did_not_lock(fault):
    rows = trace()
    if fault == "short_stay":
        rows = trace(settle=21e-6)
    elif fault == "off_at_end":
        rows[-1]["f_vco"] = 1.001e9
    elif fault == "no_lock":
        rows[-1]["lock"] = False
    elif fault == "missing_key":
        del rows[40]["f_vco"]
    elif fault == "nan":
        rows[40]["time"] = float("nan")
    else:
        rows = rows[:400]
    with pytest.raises(figures.ModelError):
        figures.lock_trace_figures(rows, 1e9, 10e-6)


def test_phase_noise_plot_from_params(params, tmp_path):
    path = tmp_path / "phase_noise.png"
    figures.plot_phase_noise(params, path, figures.phase_noise_title(params))
    assert path.stat().st_size > 10_000


def test_phase_noise_title_names_the_worst_point_and_the_run(params):
    title = figures.phase_noise_title(params, "make model-params of 2026-01-01")
    budgets = noise.window_budgets(params)
    vctrl = budgets[noise.worst_point(budgets)[0]]["vctrl"]
    assert f"VCTRL {vctrl:.3f} V" in title
    assert title.endswith("make model-params of 2026-01-01")


def test_phase_noise_command_draws_from_a_params_file(params, tmp_path):
    source = tmp_path / "slow.json"
    source.write_text(json.dumps({"generated_by": "make model-params of 2026-01-01 (x); y"} | params))
    path = tmp_path / "phase_noise.png"
    assert figures.main(["phase-noise", str(source), str(path)]) == 0
    assert path.stat().st_size > 10_000


@pytest.mark.parametrize("content", [None, "{not json", "{}"])
def test_phase_noise_command_refuses_a_missing_or_garbled_file(tmp_path, content):
    source = tmp_path / "slow.json"
    if content is not None:
        source.write_text(content)
    path = tmp_path / "phase_noise.png"
    assert figures.main(["phase-noise", str(source), str(path)]) == 1
    assert not path.exists()


def test_phase_noise_command_usage():
    assert figures.main(["phase", "a"]) == 2


# ---- every N, the search's race and the release from HOLD ------------------------------

@pytest.mark.parametrize("n", [9, 11, 8, 22, 0, -10, 10.5, "ten", True])
def test_bad_n_is_refused_everywhere(params, n):
    with pytest.raises((ValueError, TypeError)):
        plant.checked_n(n)
    with pytest.raises((ValueError, TypeError)):
        plant.Plant(params, n=n)
    with pytest.raises((ValueError, TypeError)):
        equations.loop_at(params, n, wide=False)
    with pytest.raises((ValueError, TypeError)):
        plant.first_cycles(params, n)
    with pytest.raises((ValueError, TypeError)):
        plant.race_fast(params, n, 1e9)
    with pytest.raises((ValueError, TypeError)):
        figures.release_error_s(params, n)


def test_every_n_has_its_loop_and_release(params):
    found = figures.model_figures(params)
    for n in plant.DIVIDERS:
        assert f"release_error_n{n}_ns" in found
    assert {case["n"] for case in figures.loop_cases(params)} == set(plant.DIVIDERS)


def test_race_turns_fast_where_the_first_edge_puts_it(params):
    # first edge N + x input cycles after RSTB: the race is even at (16 N + x) / 16 N
    params = copy.deepcopy(params)
    params["divider"]["first_cycles"] = {str(n): [n + 0.8, n - 0.4] for n in plant.DIVIDERS}
    assert plant.decision_share(params, 10, "late") == pytest.approx((160 + 0.8) / 160)
    assert plant.decision_share(params, 10, "early") == pytest.approx((160 - 0.4) / 160)
    assert plant.decision_share(params, 20, "mean") == pytest.approx((320 + 0.2) / 320)
    target = 10 * params["fref_hz"]
    assert not plant.race_fast(params, 10, target * 1.004, "late")
    assert plant.race_fast(params, 10, target * 1.006, "late")
    assert plant.race_fast(params, 10, target * 0.999, "early")


def test_early_first_edge_moves_the_decision_by_five_percent(params):
    # the divider as it stood before: the first FB edge about 2.5 input cycles after RSTB
    params = copy.deepcopy(params)
    params["divider"]["first_cycles"] = {str(n): [2.5] for n in plant.DIVIDERS}
    assert plant.decision_share(params, 20) == pytest.approx((15 * 20 + 2.5) / 320)
    assert 100 * (plant.decision_share(params, 20) - 1) < -5


def test_first_cycles_refuse_a_garbled_table(params):
    for table in ({}, {"10": []}, {"10": "x"}, {"10": [10.2, float("nan")]}, {"10": [-0.5]}, {"10": [22.5]}):
        broken = copy.deepcopy(params)
        broken["divider"]["first_cycles"] = table
        with pytest.raises(ParamsError):
            plant.first_cycles(broken, 10)


def test_plant_first_edge_follows_the_measured_timing(params):
    # release at a REF edge with the ring held at the target: FB's first edge lands
    # first_cycles input cycles after RSTB
    for release in ("early", "late", "mean"):
        model = plant.Plant(params, n=20, band=23, vctrl=0.45, release=release)
        frequency = model.ring.frequency(23, 0.45)
        model.step(True, True, False, False, 23, 10, False)
        edges = []
        while not edges:
            edges = model.step(True, True, False, False, 23, 10, True)["fb_edges"]
        expected = (plant.first_cycles(params, 20, release) - model.delay * 20 * params["fref_hz"]) / frequency \
            + model.delay
        assert edges[0] + model.period * 0 == pytest.approx(expected % model.period, abs=1e-13)


def test_release_error_is_the_first_edge_against_the_next_ref_edge(params):
    band = params["ring"]["lock_bands"]["20"]
    model = plant.Plant(params, n=20, band=band, vctrl=params["vhold_v"])
    frequency = model.ring.frequency(band, params["vhold_v"])
    first = (plant.first_cycles(params, 20) - model.delay * 20 * params["fref_hz"]) / frequency + model.delay
    # UP is on from the REF edge to the FB edge and speeds the ring a little
    assert figures.release_error_s(params, 20) == pytest.approx(first - model.period, abs=2e-12)


def test_corner_temperature_without_f_temp_point_takes_the_tuning_curve(params):
    """tt's f_temp holds only -40 and 125 C; the 27 C lock point then comes from the kept
    band's own tuning at the corner, not from a straight line between the ends."""
    params["ring"]["f_temp"] = [point for point in params["ring"]["f_temp"] if point[0] != 27.0]
    locks = figures.lock_vctrl_by_temperature(params)
    assert list(locks) == [-40.0, 27.0, 125.0]
    assert locks[27.0] == pytest.approx(lock_volts(1.0), abs=1e-6)
