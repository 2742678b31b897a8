import copy
import json
from pathlib import Path

import numpy as np
import pytest

from model import agreement, waves
from model.plant import Plant
from model.sim import BenchError

HANDMADE = Path(__file__).parent / "cases" / "params_handmade.json"
VDD = 1.2
STEP_S = 1e-9
CYCLES = 60
EDGE_S = 20e-12


@pytest.fixture
def params():
    return json.loads(HANDMADE.read_text())


def waveform(time, rising, high):
    """A 0..VDD clock with straight edges, rising at the given times."""
    rising = np.asarray(rising)
    index = np.searchsorted(rising, time, side="right") - 1
    since = np.where(index >= 0, time - rising[np.clip(index, 0, None)], np.inf)
    level = np.clip(since / EDGE_S, 0, 1) - np.clip((since - high) / EDGE_S, 0, 1)
    return VDD * np.where(np.isfinite(since), level, 0.0)


def run_from_plant(params, vctrl, start_s=5e-9):
    """A settling run's waveforms, made by the plant itself from a 1 ns step."""
    plant = Plant(params, n=20, band=23, vctrl=vctrl, phase_s=STEP_S)
    period = 1 / params["fref_hz"]
    reference, divided = [], []
    for cycle in range(CYCLES):
        reference.append(start_s + cycle * period)
        out = plant.step(False, False, False, False, 23, 10, True)
        divided += [start_s + cycle * period + edge for edge in out["fb_edges"]]
    time = np.arange(0, start_s + CYCLES * period, 5e-12)
    return {"time": time, "ref": waveform(time, reference, period / 2),
            "fb": waveform(time, divided, period / 2)}


def test_the_plant_agrees_with_itself(params):
    lock = Plant(params, n=20, band=23).vctrl
    data = run_from_plant(params, lock + 2e-3)
    figures = agreement.compare(params, data, VDD, {"band": 23, "ndiv": 20, "vctrl": lock})
    assert figures["model_step_ns"] == pytest.approx(1.0, abs=0.01)
    # the start found from the first FB periods is the run's own preset
    assert figures["model_start_offset_mv"] == pytest.approx(2.0, abs=0.3)
    assert figures["model_error_pct"] < 2


def test_a_doubled_pump_in_the_model_disagrees(params):
    """Twice the pump current moves the response by far more than the row's 20 %."""
    lock = Plant(params, n=20, band=23).vctrl
    data = run_from_plant(params, lock)
    doubled = copy.deepcopy(params)
    for name in ("main_up_a", "main_dn_a"):
        doubled["pump"][name] = [2 * value for value in doubled["pump"][name]]
    figures = agreement.compare(doubled, data, VDD, {"band": 23, "ndiv": 20, "vctrl": lock})
    assert figures["model_error_pct"] > 20


def test_a_run_with_no_divided_edges_fails(params):
    lock = Plant(params, n=20, band=23).vctrl
    data = run_from_plant(params, lock)
    data["fb"] = np.zeros_like(data["time"])
    with pytest.raises(waves.WaveError, match="no edges"):
        agreement.compare(params, data, VDD, {"band": 23, "ndiv": 20, "vctrl": lock})


def test_a_start_out_of_reach_fails(params):
    """A run whose first periods no VCTRL near the lock point can give is refused."""
    lock = Plant(params, n=20, band=23).vctrl
    data = run_from_plant(params, lock + 0.3)
    with pytest.raises(BenchError, match="bracket"):
        agreement.compare(params, data, VDD, {"band": 23, "ndiv": 20, "vctrl": lock})


def test_the_comparison_plot_is_drawn(params, tmp_path, monkeypatch):
    monkeypatch.setenv("ROBGEAR_RUN", "make loop of 2026-01-01")
    lock = Plant(params, n=20, band=23).vctrl
    data = run_from_plant(params, lock + 2e-3)
    agreement.compare(params, data, VDD, {"band": 23, "ndiv": 20, "vctrl": lock}, tmp_path / "agreement.png")
    assert (tmp_path / "agreement.png").stat().st_size > 10_000
