"""Jitter at 1.0 GHz in the narrow gear, by source."""

import math

import numpy as np

from model import equations
from model.params import ParamsError

BAND_HZ = (10e3, 25e6)
N_BUDGET = 20
RING_SOURCES = ("ring_white", "ring_flicker", "bias_path", "fine_path", "bias_block")
SOURCES = RING_SOURCES + ("pump", "resistor")
GRID_POINTS = 4000


def loglog(freq, values, at):
    """Log-log interpolation of a density, zero where the density is zero throughout."""
    values = np.asarray(values, dtype=float)
    if np.all(values == 0):
        return np.zeros(len(at))
    if np.any(values <= 0):
        raise ParamsError("a noise density is zero or negative at some offsets and not at others")
    return np.exp(np.interp(np.log(at), np.log(freq), np.log(values)))


def integrated_jitter_s(freq, s_phi, f_out):
    """Rms jitter (s) of a one-sided S_phi (rad^2/Hz) sampled on a grid."""
    return math.sqrt(np.trapezoid(s_phi, freq)) / (2 * math.pi * f_out)


def ring_spectra(params):
    """The offset grid and the free-running ring's four spectra from params["noise"]."""
    noise = params.get("noise")
    if not isinstance(noise, dict):
        raise ParamsError("params hold no noise table")
    missing = [name for name in ("f_hz",) + RING_SOURCES if name not in noise]
    if missing:
        raise ParamsError(f"noise has no {', '.join(missing)}")
    freq = np.asarray(noise["f_hz"], dtype=float)
    if freq.ndim != 1 or len(freq) < 2 or not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0) \
            or freq[0] <= 0:
        raise ParamsError("noise.f_hz is not a rising grid of positive offsets")
    if freq[0] > BAND_HZ[0] * 1.0001 or freq[-1] < BAND_HZ[1] * 0.9999:
        raise ParamsError(f"noise.f_hz covers {freq[0]:.3g}..{freq[-1]:.3g} Hz, short of "
                          f"{BAND_HZ[0]:.3g}..{BAND_HZ[1]:.3g} Hz")
    spectra = {}
    for name in RING_SOURCES:
        values = np.asarray(noise[name], dtype=float)
        if values.shape != freq.shape or not np.all(np.isfinite(values)):
            raise ParamsError(f"noise.{name} is not a finite density on the offset grid")
        spectra[name] = values
    return freq, spectra


def pump_density(params, freq):
    """The main pump's current noise as the filter sees it, in A^2/Hz.

    noise_a2_hz and flicker_a2 are measured with UP and DN on together, and at lock
    both conduct at once for the least pulse, so the pump is on for a share
    D = min_pulse_s / T of the period. The white part scales by D. A switched flicker
    source keeps D^2 of its content at low offsets, so the flicker part scales by D^2.
    """
    pump = params["pump"]
    white = float(pump.get("noise_a2_hz", float("nan")))
    flicker = float(pump.get("flicker_a2", 0.0))
    if not (math.isfinite(white) and math.isfinite(flicker)) or white < 0 or flicker < 0:
        raise ParamsError("pump.noise_a2_hz and pump.flicker_a2 must be finite and not negative")
    try:
        duty = float(params["pfd"]["min_pulse_s"]) * float(params["fref_hz"])
    except (KeyError, TypeError, ValueError):
        raise ParamsError("params need pfd.min_pulse_s and fref_hz as numbers") from None
    if not 0 < duty < 1:
        raise ParamsError(f"the least pulse is {duty:.3g} of the reference period, not a share between 0 and 1")
    return duty * white + duty ** 2 * flicker / np.asarray(freq, dtype=float)


def window_loops(params, n=N_BUDGET):
    """The narrow loop at N's lock point and just inside both window ends.

    After calibration the band never steps in lock, so drift may leave VCTRL anywhere
    in the window. Kvco is the kept band's slope just inside an end, as the loop cases
    take it. The ring's free-running spectra stay those measured at the lock point,
    because at a window end the ring still runs at N times the reference.
    Returns {"low": loop, "lock": loop, "high": loop}, each with its VCTRL."""
    low, high = params["window_v"]
    loops = {}
    for point, vctrl, side in (("low", low, +1), ("lock", None, 0), ("high", high, -1)):
        loop, where = equations.loop_at(params, n, wide=False, vctrl=vctrl, side=side)
        loops[point] = (loop, where["vctrl"])
    return loops


def window_budgets(params, points=GRID_POINTS):
    """noise.budget at each of window_loops' points, with "vctrl" added to each."""
    budgets = {}
    for point, (loop, vctrl) in window_loops(params).items():
        budgets[point] = budget(params, loop, points) | {"vctrl": vctrl}
    return budgets


def worst_point(budgets, sources=SOURCES):
    """(point, rss jitter in s) of the largest rss of these sources over the points."""
    if not budgets:
        raise ParamsError("no window points to judge")
    rss = {point: math.sqrt(sum(result["jitter_s"][name] ** 2 for name in sources))
           for point, result in budgets.items()}
    point = max(rss, key=rss.get)
    return point, rss[point]


def budget(params, loop=None, points=GRID_POINTS):
    """Each source's closed-loop S_phi, jitter and share, and their rss total.

    The loop defaults to the narrow gear at the N = 20 kept band's lock point.
    """
    freq, free = ring_spectra(params)
    if loop is None:
        loop, _ = equations.loop_at(params, N_BUDGET, wide=False)
    f_out = loop["n"] * loop["fref"]
    grid = np.geomspace(BAND_HZ[0], BAND_HZ[1], points)

    highpass = equations.ring_to_output(grid, loop)
    spectra = {name: loglog(freq, free[name], grid) * highpass for name in RING_SOURCES}
    spectra["pump"] = pump_density(params, grid) * equations.pump_to_output(grid, loop)
    spectra["resistor"] = equations.resistor_noise(loop["r"], float(params["temp"])) * \
        equations.resistor_to_output(grid, loop)

    jitter = {name: integrated_jitter_s(grid, spectra[name], f_out) for name in SOURCES}
    total = math.sqrt(sum(value ** 2 for value in jitter.values()))
    if not total > 0:
        raise ParamsError("every noise source is zero")
    return {"freq": grid, "spectra": spectra, "free": {name: loglog(freq, free[name], grid) for name in RING_SOURCES},
            "jitter_s": jitter, "share_pct": {name: 100 * (value / total) ** 2 for name, value in jitter.items()},
            "total_s": total, "loop": loop, "f_out": f_out}


def plot_phase_noise(result, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    labels = {"ring_white": "ring, white", "ring_flicker": "ring, flicker", "bias_path": "bias path",
              "fine_path": "fine path", "bias_block": "bias block", "pump": "main pump", "resistor": "filter R"}
    freq = result["freq"]
    figure, axes = plt.subplots(figsize=(7, 5))
    for name, label in labels.items():
        density = result["spectra"][name]
        if np.any(density > 0):
            share = result["share_pct"][name]
            axes.semilogx(freq, 10 * np.log10(density / 2), label=f"{label} ({share:.0f} %)")
    total = sum(result["spectra"].values())
    axes.semilogx(freq, 10 * np.log10(total / 2), color="black", linewidth=2,
                  label=f"total, {result['total_s'] * 1e12:.2f} ps rms")
    axes.set_ylim(float(np.max(10 * np.log10(total / 2))) - 70, float(np.max(10 * np.log10(total / 2))) + 5)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz), closed loop")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
