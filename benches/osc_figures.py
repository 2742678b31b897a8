#!/usr/bin/env python3
"""Figures and tuning-curve plot of the vco from the osc bench's table."""

import math
import os
import sys
from pathlib import Path

TABLE = "osc_tuning.txt"
PLOT = "tuning_curves.png"
BANDS = 32
WINDOW = (0.40, 0.75)
VHOLD = 0.45
TARGETS = (0.5e9, 1.0e9)


class TableError(ValueError):
    """A tuning table that is missing, garbled or short of points."""


def read_table(path):
    """Tuning curves as {band: {vctrl: (freq_hz, power_w)}}."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no tuning table (did the osc deck run to the end?)")
    curves = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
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
    for band in range(BANDS):
        for vctrl in (WINDOW[0], VHOLD, WINDOW[1]):
            if vctrl not in curves.get(band, {}):
                raise TableError(f"{path}: band {band} has no point at {vctrl:.2f} V")
    return curves


def freq(curves, band, vctrl):
    return curves[band][vctrl][0]


def overlap_pct(curves):
    """Least overlap of adjacent bands over the window, in % of the lower band's span."""
    low, high = WINDOW
    worst = math.inf
    for band in range(BANDS - 1):
        span = freq(curves, band, high) - freq(curves, band, low)
        if span <= 0:
            raise TableError(f"band {band} does not tune up over the window")
        share = 100 * (freq(curves, band, high) - freq(curves, band + 1, low)) / span
        worst = min(worst, share)
    return worst


def bands_used(curves, targets=TARGETS):
    """Bands the one-sided search can keep for a target between the two targets."""
    used = []
    for band in range(BANDS):
        below_top = freq(curves, band, VHOLD) < targets[1]
        above_bottom = band == BANDS - 1 or freq(curves, band + 1, VHOLD) > targets[0]
        if below_top and above_bottom:
            used.append(band)
    return used


def reach_steps(curves, band):
    """Tuning from VHOLD to the window top, in steps to the next band at VHOLD."""
    upper, lower = (band + 1, band) if band < BANDS - 1 else (band, band - 1)
    step = freq(curves, upper, VHOLD) - freq(curves, lower, VHOLD)
    if step <= 0:
        raise TableError(f"bands {lower} and {upper} are not in order at VHOLD")
    return (freq(curves, band, WINDOW[1]) - freq(curves, band, VHOLD)) / step


def reach_min(curves):
    used = bands_used(curves)
    if not used:
        raise TableError("no band is kept for any target from 0.5 to 1.0 GHz")
    return min(reach_steps(curves, band) for band in used)


def kept_band(curves, target):
    """The fastest band still at or below the target at VHOLD (band 0 if none)."""
    kept = 0
    for band in range(BANDS):
        if freq(curves, band, VHOLD) <= target:
            kept = band
    return kept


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
    # slope of the parabola through the three points nearest the lock point
    near = sorted(range(len(volts)), key=lambda i: abs(volts[i] - vctrl))[:3]
    near.sort()
    (x0, x1, x2), (y0, y1, y2) = [volts[i] for i in near], [freqs[i] for i in near]
    slope = (y0 * (2 * vctrl - x1 - x2) / ((x0 - x1) * (x0 - x2))
             + y1 * (2 * vctrl - x0 - x2) / ((x1 - x0) * (x1 - x2))
             + y2 * (2 * vctrl - x0 - x1) / ((x2 - x0) * (x2 - x1)))
    if slope <= 0:
        raise TableError(f"band {band} has no positive Kvco at {vctrl:.3f} V")
    return vctrl, slope, power


def figures(curves):
    """Judged figures, and the reasons for any that could not be measured."""
    values = {
        "f_low_ghz": freq(curves, 0, WINDOW[0]) / 1e9,
        "f_high_ghz": freq(curves, BANDS - 1, WINDOW[1]) / 1e9,
    }
    problems = []
    for name, judge in (("overlap_min_pct", overlap_pct), ("reach_steps_min", reach_min)):
        try:
            values[name] = judge(curves)
        except TableError as error:
            problems.append(f"{error}, so {name} is not measured")
    low_band = kept_band(curves, TARGETS[0])
    high_band = kept_band(curves, TARGETS[1])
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


def plot(curves, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 5))
    axes.axvspan(*WINDOW, color="0.92", label="VCTRL window")
    colours = plt.cm.viridis
    for band in range(BANDS):
        points = sorted(curves[band].items())
        axes.plot([v for v, _ in points], [f / 1e9 for _, (f, _) in points], marker=".",
                  linewidth=1, color=colours(band / (BANDS - 1)))
    for band in (0, BANDS - 1):
        axes.annotate(f"band {band}", (WINDOW[1], freq(curves, band, WINDOW[1]) / 1e9),
                      xytext=(4, 0), textcoords="offset points", va="center", fontsize=8)
    for target in TARGETS:
        axes.axhline(target / 1e9, color="0.4", linestyle=":", linewidth=1)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    axes.set_title(f"vco tuning curves, bands 0 to {BANDS - 1} {corner}".strip())
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(0.35, 1.15)
    axes.legend(loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        curves = read_table(folder / TABLE)
        values, problems = figures(curves)
    except TableError as error:
        print(f"osc_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    plot(curves, folder / PLOT)
    for problem in problems:
        print(f"osc_figures: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
