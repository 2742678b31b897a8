"""Known answers for the logic bench's own judging code."""

import pytest

from model import cosim
from model import params as model_params
from tests.logic import cases, run

PERIODS = 20


def quiet_trace(**changes):
    trace = {name: [0] * PERIODS for name in ("lock", "acq", "band", "hold")}
    trace["band"] = [23] * PERIODS
    for name, values in changes.items():
        for index, value in values.items():
            trace[name][index] = value
    return trace


# ---- rules at every period ---------------------------------------------------------

def test_lock_three_periods_after_acq_breaks_the_rule():
    trace = quiet_trace(acq={5: 1}, lock={8: 1})
    assert cases.rule_breaks(trace)["late_lock"] == 1


def test_lock_before_acq_reaches_it_is_allowed():
    trace = quiet_trace(acq={5: 1}, lock={5: 1, 6: 1, 7: 1})
    assert cases.rule_breaks(trace)["late_lock"] == 0


def test_lock_then_acq_three_periods_later_is_allowed():
    trace = quiet_trace(acq={8: 1}, lock={5: 1})
    assert cases.rule_breaks(trace)["late_lock"] == 0


def test_band_step_in_lock_counts_either_way():
    up = quiet_trace(lock={k: 1 for k in range(4, 10)}, band={k: 24 for k in range(7, PERIODS)})
    down = quiet_trace(lock={k: 1 for k in range(4, 10)}, band={k: 22 for k in range(7, PERIODS)})
    assert cases.rule_breaks(up)["band_steps"] == 1
    assert cases.rule_breaks(down)["band_steps"] == 1


def test_band_step_outside_lock_is_allowed():
    trace = quiet_trace(lock={k: 1 for k in range(4, 7)}, band={k: 24 for k in range(7, PERIODS)})
    assert cases.rule_breaks(trace)["band_steps"] == 0


def test_lock_during_hold_counts():
    trace = quiet_trace(lock={3: 1}, hold={3: 1, 4: 1})
    assert cases.rule_breaks(trace)["held_lock"] == 1


def test_rules_start_at_since():
    trace = quiet_trace(acq={2: 1}, lock={5: 1})
    assert cases.rule_breaks(trace, since=3)["late_lock"] == 0


# ---- figures and premises --------------------------------------------------------------

def test_error_ppm_sign():
    assert cases.error_ppm(1.0001e9, 1e9) == pytest.approx(100)
    assert cases.error_ppm(0.9999e9, 1e9) == pytest.approx(-100)


def test_pump_rail_is_the_first_dead_voltage_above_vhold():
    params = {"vhold_v": 0.45, "pump": {"v": [0.1, 0.5, 1.0, 1.05, 1.1],
                                        "main_up_a": [0.0, 6e-6, 2e-6, 0.0, 0.0],
                                        "wide_up_a": [0.0, 9e-5, 3e-5, 0.0, 0.0]}}
    assert cases.pump_rail(params) == 1.05


def test_pump_rail_needs_both_pumps_dead():
    params = {"vhold_v": 0.45, "pump": {"v": [0.5, 1.05, 1.1],
                                        "main_up_a": [6e-6, 0.0, 0.0],
                                        "wide_up_a": [9e-5, 1e-5, 0.0]}}
    assert cases.pump_rail(params) == 1.1


def test_pump_rail_without_a_dead_voltage_is_the_sweep_end():
    params = {"vhold_v": 0.45, "pump": {"v": [0.5, 1.1], "main_up_a": [6e-6, 1e-6], "wide_up_a": [9e-5, 1e-5]}}
    assert cases.pump_rail(params) == 1.1


class FakeHarness:
    def __init__(self):
        self.trace = {"f_vco": [], "lock": []}

    def latest(self, name):
        return self.trace[name][-1]

    def add(self, frequency, lock):
        self.trace["f_vco"].append(frequency)
        self.trace["lock"].append(lock)


def test_stay_needs_the_whole_stretch_and_lock():
    stay = cosim.Stay(1e9, 50e6)
    harness = FakeHarness()
    answers = []
    for index in range(stay.needed):
        harness.add(1e9 * (1 + 50e-6), 1)
        answers.append(stay(harness))
    assert answers[-1] and not any(answers[:-1])
    harness.add(1e9 * (1 + 150e-6), 1)
    assert not stay(harness)


def test_stay_waits_for_lock():
    stay = cosim.Stay(1e9, 50e6)
    harness = FakeHarness()
    for _ in range(stay.needed + 5):
        harness.add(1e9, 0)
        assert not stay(harness)


# ---- the runner's reading of results ----------------------------------------------------

def test_reset_count_read():
    assert run.reset_count("in reset: 0\nreset_unknowns = 3\n") == 3


@pytest.mark.parametrize("output", ["", "reset_unknowns = x\n", "reset_unknowns = 1\nreset_unknowns = 2\n"])
def test_reset_count_missing_or_garbled_fails(output):
    with pytest.raises(run.LogicBenchError):
        run.reset_count(output)


RESULTS = """<testsuites><testsuite name="all">
<testcase name="a" classname="tests.logic.cases"/>
{extra}
</testsuite></testsuites>"""


def test_results_all_passed(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS.format(extra='<testcase name="b" classname="tests.logic.cases"/>'))
    run.crashed_or_missing(path, 2)


def test_results_with_a_crash_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS.format(extra='<testcase name="b"><failure message="boom"/></testcase>'))
    with pytest.raises(run.LogicBenchError, match="crashed"):
        run.crashed_or_missing(path, 2)


def test_results_short_of_cases_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS.format(extra=""))
    with pytest.raises(run.LogicBenchError, match="1 of 2"):
        run.crashed_or_missing(path, 2)


def test_results_garbled_or_missing_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite>")
    with pytest.raises(run.LogicBenchError):
        run.crashed_or_missing(path, 1)
    with pytest.raises(run.LogicBenchError):
        run.crashed_or_missing(tmp_path / "absent.xml", 1)


def test_some_corner_files_missing_fail(tmp_path, monkeypatch):
    files = {corner: tmp_path / f"{corner}.json" for corner in ("tt", "slow", "fast")}
    files["tt"].write_text("{}")
    monkeypatch.setattr(run, "CORNER_FILES", files)
    with pytest.raises(run.LogicBenchError, match="slow, fast"):
        run.chosen_params()


def test_no_corner_files_fail(tmp_path, monkeypatch):
    files = {corner: tmp_path / f"{corner}.json" for corner in ("tt", "slow", "fast")}
    monkeypatch.setattr(run, "CORNER_FILES", files)
    with pytest.raises(run.LogicBenchError, match="tt, slow, fast"):
        run.chosen_params()


def test_garbled_corner_file_fails(tmp_path, monkeypatch):
    files = {corner: tmp_path / f"{corner}.json" for corner in ("tt", "slow", "fast")}
    for path in files.values():
        path.write_text('{"corner": "tt", "vdd": ')
    monkeypatch.setattr(run, "CORNER_FILES", files)
    with pytest.raises(model_params.ParamsError, match="not JSON"):
        run.chosen_params()


# ---- the RTL's race and the N steps, run in Icarus around the plant ----------------------

HANDMADE = "tests/cases/params_handmade.json"


def test_rtl_race_turns_fast_where_the_model_says(tmp_path):
    from model import plant

    params = model_params.load(HANDMADE)
    figures = cosim.search_decision(params, tmp_path)
    for n in (10, 20):
        for release in ("early", "late"):
            expected = 100 * (plant.decision_share(params, n, release) - 1)
            assert figures[f"decision_n{n}_{release}_pct"] == pytest.approx(expected, abs=0.01)
        assert figures[f"decision_n{n}_pct"] == max(
            (figures[f"decision_n{n}_early_pct"], figures[f"decision_n{n}_late_pct"]), key=abs)


def test_lock_time_covers_every_n_step(tmp_path):
    figures = cosim.lock_time(model_params.load(HANDMADE), tmp_path)
    steps = [f"lock_{a}_to_{b}_us" for a, b in zip((10,) + cosim.N_STEPS[:-1], cosim.N_STEPS)]
    assert all(name in figures for name in steps)
    assert figures["lock_us"] == max(figures[name] for name in steps)
    assert figures["lock_us"] == figures[f"lock_{figures['lock_worst_from']:.0f}_to_{figures['lock_worst_to']:.0f}_us"]
