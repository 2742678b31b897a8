"""The model against the loop bench's settling run, on the same phase step."""

import os

import numpy as np

from model import waves
from model.plant import Plant
from model.sim import BenchError

# the first FB periods that fix the model's starting frequency
START_PERIODS = 2
# VCTRL search around the tuning curve's lock point
SEARCH_V = 0.15
SEARCH_STEPS = 40


def model_edges(params, band, ndiv, vctrl, phase_s, cycles):
    """REF and FB edge times of the plant, free-running in the narrow gear from a REF edge at 0."""
    plant = Plant(params, n=ndiv, band=band, vctrl=vctrl, phase_s=phase_s)
    period = 1 / params["fref_hz"]
    reference, divided = [], []
    for cycle in range(cycles):
        reference.append(cycle * period)
        out = plant.step(hold=False, clr=False, frc=False, frcv=False, band=band, m=ndiv // 2, rstb=True)
        divided += [cycle * period + edge for edge in out["fb_edges"]]
    return np.array(reference), np.array(divided)


def start_periods(divided, start):
    later = divided[divided >= start]
    if len(later) < START_PERIODS + 1:
        raise BenchError(f"under {START_PERIODS + 1} FB edges after the first REF edge")
    return (later[START_PERIODS] - later[0]) / START_PERIODS


def starting_vctrl(params, band, ndiv, phase_s, measured, guess):
    """VCTRL at which the model's first FB periods match the run's (bisection; they
    shorten as VCTRL rises)."""
    def periods(vctrl):
        _, divided = model_edges(params, band, ndiv, vctrl, phase_s, START_PERIODS + 2)
        return start_periods(divided, 0.0)

    low, high = guess - SEARCH_V, guess + SEARCH_V
    if not periods(low) > measured > periods(high):
        raise BenchError(f"the model's first FB periods at {low:.3f} to {high:.3f} V do not bracket the run's "
                         f"{measured * 1e9:.4f} ns")
    for _ in range(SEARCH_STEPS):
        middle = 0.5 * (low + high)
        if periods(middle) > measured:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def compare(params, data, vdd, case, plot_path=None):
    """model_error_pct: the largest difference of the two phase-error trajectories, as a
    share of the step, with the model started from the run's first phase error and the
    frequency of its first FB periods."""
    period = 1 / params["fref_hz"]
    reference, divided = waves.crossings(data["time"], data["ref"], vdd / 2), \
        waves.crossings(data["time"], data["fb"], vdd / 2)
    times, errors = waves.phase_errors(reference, divided, period)
    if len(errors) < 10 or times[0] != reference[0]:
        raise BenchError("the settling run's first REF edge has no FB edge paired with it")
    step = errors[0]
    measured = start_periods(divided, reference[0])
    vctrl = starting_vctrl(params, case["band"], case["ndiv"], step, measured, case["vctrl"])

    model_reference, model_divided = model_edges(params, case["band"], case["ndiv"], vctrl, step, len(reference))
    model_times, model_errors = waves.phase_errors(model_reference, model_divided, period)
    paired = min(len(errors), len(model_errors))
    if paired < len(errors) - 1:
        raise BenchError(f"the model paired {len(model_errors)} edges against the run's {len(errors)}")
    difference = np.abs(model_errors[:paired] - errors[:paired])
    figures = {"model_error_pct": float(100 * np.max(difference) / abs(step)),
               "model_start_vctrl": vctrl, "model_start_offset_mv": (vctrl - case["vctrl"]) * 1e3,
               "model_step_ns": step * 1e9}
    if plot_path is not None:
        plot(times[:paired] - times[0], errors[:paired], model_errors[:paired], params["corner"], plot_path)
    return figures


def plot(times, errors, model_errors, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.plot(times * 1e6, errors * 1e12, ".", markersize=3, label="settling run (transistor PFD, pumps, filter)")
    axis.plot(times * 1e6, model_errors * 1e12, "-", linewidth=1, label="model")
    axis.set_xlabel("time after the step (us)")
    axis.set_ylabel("phase error at the PFD (ps)")
    axis.set_title(f"robgear phase-step response, {corner} corner, 1.0 GHz, narrow gear\n"
                   f"model against the settling run; {os.environ.get('ROBGEAR_RUN', 'loop bench')}", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
