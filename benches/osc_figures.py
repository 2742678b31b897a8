#!/usr/bin/env python3
"""Figures and tuning-curve plot of the vco from the osc bench's table."""

import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy

TABLE = "osc_tuning.txt"
PLOT = "tuning_curves.png"
BANDS = 32
TARGETS = (0.5e9, 1.0e9)
# bias block levels written at the head of the table, lowest first
LEVELS = ("vwlo_v", "vhold_v", "vwhi_v")
PLAUSIBLE = (0.2, 1.0)
# 1 where the deck found a mismatch draw and ran the window ends alone
DRAW = "mismatch_draw"


class TableError(ValueError):
    """A tuning table that is missing, garbled or short of points."""


class Window(NamedTuple):
    """VCTRL window ends and VHOLD as the bias block gives them at the run's supply."""

    low: float
    hold: float
    high: float


def read_table(path):
    """Tuning curves as {band: {vctrl: (freq_hz, power_w)}}, the Window, and
    whether the run was a mismatch draw.

    Every band needs points at both window ends. The VHOLD point may be left
    out only where no figure can use it: on a band that runs at 1.0 GHz or
    more at the window bottom, when the band below it does too (or it is band 0),
    and on every band of a mismatch draw."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no tuning table (did the osc deck run to the end?)")
    curves = {}
    levels = {}
    draw = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == DRAW:
            if draw is not None or len(words) != 2 or words[1] not in ("0", "1"):
                raise TableError(f"{path}:{number}: expected one line '{DRAW} 0' or '{DRAW} 1', got {line!r}")
            draw = words[1] == "1"
            continue
        if words[0] in LEVELS:
            if words[0] in levels or len(words) != 2:
                raise TableError(f"{path}:{number}: expected one line '{words[0]} VALUE', got {line!r}")
            try:
                value = round(float(words[1]), 4)
            except ValueError:
                raise TableError(f"{path}:{number}: {words[0]} is not a number: {line!r}") from None
            if not PLAUSIBLE[0] < value < PLAUSIBLE[1]:
                raise TableError(f"{path}:{number}: {words[0]} {value} V is not a bias level")
            levels[words[0]] = value
            continue
        if len(words) != 4:
            raise TableError(f"{path}:{number}: expected band, VCTRL, frequency and power, got {line!r}")
        try:
            band = float(words[0])
            vctrl, freq, power = (float(word) for word in words[1:])
        except ValueError:
            raise TableError(f"{path}:{number}: not a row of numbers: {line!r}") from None
        if band != int(band) or not 0 <= band < BANDS:
            raise TableError(f"{path}:{number}: band {words[0]} out of range")
        if not all(math.isfinite(x) for x in (vctrl, freq, power)):
            raise TableError(f"{path}:{number}: a value is not finite: {line!r}")
        if freq <= 0 or power <= 0:
            raise TableError(f"{path}:{number}: band {int(band)} at {vctrl:.2f} V did not oscillate")
        points = curves.setdefault(int(band), {})
        key = round(vctrl, 4)
        if key in points:
            raise TableError(f"{path}:{number}: band {int(band)} at {vctrl:.2f} V appears twice")
        points[key] = (freq, power)
    missing = [name for name in LEVELS if name not in levels] + [DRAW] * (draw is None)
    if missing:
        raise TableError(f"{path}: no {' or '.join(missing)} line")
    window = Window(*(levels[name] for name in LEVELS))
    if not window.low < window.hold < window.high:
        raise TableError(f"{path}: VWLO, VHOLD and VWHI are not in order: {window}")
    for band in range(BANDS):
        for vctrl in (window.low, window.high):
            if vctrl not in curves.get(band, {}):
                raise TableError(f"{path}: band {band} has no point at {vctrl:.4f} V")
    for band in range(BANDS):
        if window.hold not in curves[band] and not draw:
            fast = [b for b in (band - 1, band) if b >= 0]
            if any(curves[b][window.low][0] < TARGETS[1] for b in fast):
                raise TableError(f"{path}: band {band} has no point at VHOLD ({window.hold} V)")
    return curves, window, draw


def freq(curves, band, vctrl):
    return curves[band][vctrl][0]


def held(curves, band, vhold):
    """Frequency at VHOLD, or None where the table leaves the point out (above 1.0 GHz)."""
    point = curves[band].get(vhold)
    return None if point is None else point[0]


def overlap_pct(curves, window):
    """Least overlap of adjacent bands over the window, in % of the lower band's span."""
    low, high = window.low, window.high
    worst = math.inf
    for band in range(BANDS - 1):
        span = freq(curves, band, high) - freq(curves, band, low)
        if span <= 0:
            raise TableError(f"band {band} does not tune up over the window")
        share = 100 * (freq(curves, band, high) - freq(curves, band + 1, low)) / span
        worst = min(worst, share)
    return worst


def bands_used(curves, vhold, targets=TARGETS):
    """Bands the one-sided search can keep for a target between the two targets."""
    used = []
    for band in range(BANDS):
        here = held(curves, band, vhold)
        above = held(curves, band + 1, vhold) if band < BANDS - 1 else None
        below_top = here is not None and here < targets[1]
        above_bottom = band == BANDS - 1 or above is None or above > targets[0]
        if below_top and above_bottom:
            used.append(band)
    return used


def reach_steps(curves, band, window):
    """Tuning from VHOLD to the window top, in steps to the next band at VHOLD."""
    vhold = window.hold
    upper, lower = (band + 1, band) if band < BANDS - 1 else (band, band - 1)
    high, low = held(curves, upper, vhold), held(curves, lower, vhold)
    if high is None or low is None:
        raise TableError(f"bands {lower} and {upper} are not both measured at VHOLD")
    if high <= low:
        raise TableError(f"bands {lower} and {upper} are not in order at VHOLD")
    return (freq(curves, band, window.high) - held(curves, band, vhold)) / (high - low)


def reach_min(curves, window):
    used = bands_used(curves, window.hold)
    if not used:
        raise TableError("no band is kept for any target from 0.5 to 1.0 GHz")
    return min(reach_steps(curves, band, window) for band in used)


def kept_band(curves, target, vhold):
    """The fastest band still at or below the target at VHOLD (band 0 if none)."""
    kept = 0
    for band in range(BANDS):
        here = held(curves, band, vhold)
        if here is not None and here <= target:
            kept = band
    return kept


def parabola_slope(volts, freqs, at):
    """Slope at one voltage of the least-squares parabola through the points."""
    if len(set(volts)) < 3:
        raise TableError("a slope needs three distinct points")
    # centred on the lock point, the linear coefficient is the slope there
    return float(numpy.polyfit(numpy.asarray(volts) - at, freqs, 2)[1])


def lock_point(curves, band, target):
    """VCTRL, Kvco (Hz/V) and power (W) where the band's curve crosses the target."""
    points = sorted(curves[band].items())
    if len(points) < 6:
        raise TableError(f"band {band} is kept for {target / 1e9:g} GHz but has no VCTRL sweep")
    volts = [v for v, _ in points]
    freqs = [f for _, (f, _) in points]
    powers = [p for _, (_, p) in points]
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise TableError(f"band {band} does not tune up monotonically")
    if not freqs[0] <= target <= freqs[-1]:
        raise TableError(f"band {band} does not reach {target / 1e9:g} GHz from "
                         f"{volts[0]:.2f} to {volts[-1]:.2f} V")
    seg = next(i for i in range(len(freqs) - 1) if freqs[i] <= target <= freqs[i + 1])
    where = (target - freqs[seg]) / (freqs[seg + 1] - freqs[seg])
    vctrl = volts[seg] + where * (volts[seg + 1] - volts[seg])
    power = powers[seg] + where * (powers[seg + 1] - powers[seg])
    # Slope of the least-squares parabola through the five points nearest the
    # lock point. Three points 0.1 V apart turn the 0.05 % scatter of a single
    # frequency into about 5 % of Kvco.
    near = sorted(range(len(volts)), key=lambda i: abs(volts[i] - vctrl))[:5]
    slope = parabola_slope([volts[i] for i in near], [freqs[i] for i in near], vctrl)
    if slope <= 0:
        raise TableError(f"band {band} has no positive Kvco at {vctrl:.3f} V")
    return vctrl, slope, power


def figures(curves, window, draw=False):
    """Judged figures, and the reasons for any that could not be measured.

    A mismatch draw gives the range and overlap alone, from the window ends."""
    vhold = window.hold
    values = {
        "f_low_ghz": freq(curves, 0, window.low) / 1e9,
        "f_high_ghz": freq(curves, BANDS - 1, window.high) / 1e9,
        "vwlo_v": window.low,
        "vhold_v": vhold,
        "vwhi_v": window.high,
    }
    problems = []
    judges = [("overlap_min_pct", lambda: overlap_pct(curves, window)),
              ("reach_steps_min", lambda: reach_min(curves, window))]
    for name, judge in judges[:1] if draw else judges:
        try:
            values[name] = judge()
        except TableError as error:
            problems.append(f"{error}, so {name} is not measured")
    if draw:
        return values, problems
    low_band = kept_band(curves, TARGETS[0], vhold)
    high_band = kept_band(curves, TARGETS[1], vhold)
    values["band_lo"] = low_band
    values["band_hi"] = high_band
    try:
        v_lo, kvco_lo, _ = lock_point(curves, low_band, TARGETS[0])
        v_hi, kvco_hi, power = lock_point(curves, high_band, TARGETS[1])
    except TableError as error:
        problems.append(f"{error}, so Kvco, gain ratio and power are not measured")
    else:
        values.update({
            "vctrl_lo_v": v_lo,
            "vctrl_hi_v": v_hi,
            "kvco_lo_mhz_per_v": kvco_lo / 1e6,
            "kvco_hi_mhz_per_v": kvco_hi / 1e6,
            "gain_ratio": 2 * kvco_lo / kvco_hi,
            "power_mw": power * 1e3,
        })
    return values, problems


def ring_source(folder):
    """Which ring the run simulated, from the cells file that signoff writes beside it."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        return "ring source not recorded"
    head = cells.read_text(errors="replace").splitlines()[:3]
    return "extracted ring" if any("vco, extracted" in line for line in head) else "schematic ring"


def plot(curves, window, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 5))
    axes.axvspan(window.low, window.high, color="0.92",
                 label=f"VCTRL window {window.low:.3f} to {window.high:.3f} V")
    axes.axvline(window.hold, color="0.5", linestyle="--", linewidth=1, label=f"VHOLD {window.hold:.4f} V")
    colours = plt.cm.viridis
    for band in range(BANDS):
        points = sorted(curves[band].items())
        axes.plot([v for v, _ in points], [f / 1e9 for _, (f, _) in points], marker=".",
                  linewidth=1, color=colours(band / (BANDS - 1)))
    for band in (0, BANDS - 1):
        axes.annotate(f"band {band}", (window.high, freq(curves, band, window.high) / 1e9),
                      xytext=(4, 0), textcoords="offset points", va="center", fontsize=8)
    for target in TARGETS:
        axes.axhline(target / 1e9, color="0.4", linestyle=":", linewidth=1)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    axes.set_title(f"vco tuning curves, bands 0 to {BANDS - 1} {corner}".strip() +
                   f"\n{ring_source(Path(path).parent)}; {os.environ.get('ROBGEAR_RUN', 'osc bench')}",
                   fontsize=10)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(0.35, 1.15)
    axes.legend(loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def check_draw(draw, seed):
    """The deck's finding of a mismatch draw must agree with signoff's seed, where signoff gives one."""
    if seed is None or bool(seed) == draw:
        return
    if draw:
        raise TableError("the deck found a mismatch draw in a corner run and left out all but the window ends")
    raise TableError(f"the deck found no mismatch draw in sample {seed}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        curves, window, draw = read_table(folder / TABLE)
        check_draw(draw, os.environ.get("SIGNOFF_SEED"))
        values, problems = figures(curves, window, draw)
    except TableError as error:
        print(f"osc_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    plot(curves, window, folder / PLOT)
    for problem in problems:
        print(f"osc_figures: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
