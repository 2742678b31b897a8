#!/usr/bin/env python3
"""Tuning curves of the vco from the osc bench's table, drawn as tuning_curves.png."""

import math
import os
import sys
from pathlib import Path

TABLE = "osc_tuning.txt"
PLOT = "tuning_curves.png"
BANDS = 32
VCTRL = (0.40, 0.45, 0.75)
WINDOW = (0.40, 0.75)


class TableError(ValueError):
    """A tuning table that is missing or can't be read."""


def read_table(path):
    """Rows of (band, f at each VCTRL point in Hz), checked for shape and sense."""
    if not path.is_file():
        raise TableError(f"{path}: no tuning table (did the osc deck run to the end?)")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 1 + len(VCTRL):
            raise TableError(f"{path}:{number}: expected band and {len(VCTRL)} frequencies, got {line!r}")
        try:
            band = int(float(words[0]))
            freqs = [float(word) for word in words[1:]]
        except ValueError:
            raise TableError(f"{path}:{number}: not a row of numbers: {line!r}") from None
        if not 0 <= band < BANDS or band in rows:
            raise TableError(f"{path}:{number}: band {words[0]} out of range or repeated")
        if not all(math.isfinite(f) and f > 0 for f in freqs):
            raise TableError(f"{path}:{number}: band {band} has a point that did not oscillate")
        rows[band] = freqs
    if len(rows) != BANDS:
        raise TableError(f"{path}: {len(rows)} bands, expected {BANDS}")
    return [rows[band] for band in range(BANDS)]


def plot(curves, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 5))
    axes.axvspan(*WINDOW, color="0.92", label="VCTRL window")
    colours = plt.cm.viridis
    for band, freqs in enumerate(curves):
        axes.plot(VCTRL, [f / 1e9 for f in freqs], marker=".", linewidth=1,
                  color=colours(band / (BANDS - 1)))
    for band in (0, BANDS - 1):
        axes.annotate(f"band {band}", (VCTRL[-1], curves[band][-1] / 1e9),
                      xytext=(4, 0), textcoords="offset points", va="center", fontsize=8)
    axes.axhline(0.5, color="0.4", linestyle=":", linewidth=1)
    axes.axhline(1.0, color="0.4", linestyle=":", linewidth=1)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    axes.set_title(f"vco tuning curves, bands 0 to {BANDS - 1} {corner}".strip())
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(0.35, 0.82)
    axes.legend(loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        curves = read_table(folder / TABLE)
    except TableError as error:
        print(f"osc_plot: {error}", file=sys.stderr)
        return 1
    plot(curves, folder / PLOT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
