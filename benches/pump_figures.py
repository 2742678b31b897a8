#!/usr/bin/env python3
"""Judged figures of the pump bench, from the tables that benches/pump.sp writes."""

import cmath
import math
import os
import sys
from pathlib import Path

SWEEP = "pump_sweep.txt"
RIPPLE = "pump_ripple.txt"
KVCO = "pump_kvco.txt"
BALANCE = "pump_balance.txt"

CENTRE = 0.60
WINDOW = (0.40, 0.75)
CURRENT_SPREAD = 0.10
MATCH_LIMIT = 0.05
COMPLIANCE_SHARE = 0.90
FREF = 50e6
RIPPLE_CYCLES = 2
BALANCE_TOLERANCE = 1e-6
GEAR_HIGH = 0.5
DRIFT_SHARE = 0.5
DRIFT_FLOOR = 30e-6
GRID_TOLERANCE = 1e-4


class TableError(ValueError):
    """A table that is missing, garbled or can't give its figure."""


def read_table(path, columns):
    """Rows of floats from a whitespace table, after its header line."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no table (did the pump deck run to the end?)")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#") or number == 1 and not _is_number(words[0]):
            continue
        if len(words) != columns:
            raise TableError(f"{path}:{number}: expected {columns} columns, got {line!r}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise TableError(f"{path}:{number}: not a row of numbers: {line!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise TableError(f"{path}:{number}: a value is not finite: {line!r}")
        rows.append(row)
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _index(volts, target):
    for index, value in enumerate(volts):
        if abs(value - target) < GRID_TOLERANCE:
            return index
    raise TableError(f"the sweep has no point at {target} V")


def window(volts, up, down):
    """VCTRL span around 0.6 V where both currents stay within 10 % of their own
    0.6 V value and UP and DN match within 5 % of their mean."""
    centre = _index(volts, CENTRE)

    def good(k):
        mean = (up[k] + down[k]) / 2
        return (abs(up[k] - up[centre]) <= CURRENT_SPREAD * up[centre]
                and abs(down[k] - down[centre]) <= CURRENT_SPREAD * down[centre]
                and abs(up[k] - down[k]) <= MATCH_LIMIT * mean)

    if up[centre] <= 0 or down[centre] <= 0 or not good(centre):
        return CENTRE, CENTRE
    low = high = centre
    while low > 0 and good(low - 1):
        low -= 1
    while high < len(volts) - 1 and good(high + 1):
        high += 1
    return volts[low], volts[high]


def match_pct(volts, up, down):
    """Largest |UP - DN| over the window, in % of the mean of the two at that point."""
    worst = None
    for v, a, b in zip(volts, up, down):
        if WINDOW[0] - GRID_TOLERANCE <= v <= WINDOW[1] + GRID_TOLERANCE:
            mean = (a + b) / 2
            share = math.inf if mean <= 0 else 100 * abs(a - b) / mean
            worst = share if worst is None else max(worst, share)
    if worst is None:
        raise TableError("the sweep has no point inside the window")
    return worst


def leakage_na(volts, *leaks):
    """Largest |leakage| over the window in any of the given sweeps, in nA."""
    inside = [k for k, v in enumerate(volts) if WINDOW[0] - GRID_TOLERANCE <= v <= WINDOW[1] + GRID_TOLERANCE]
    if not inside:
        raise TableError("the sweep has no point inside the window")
    return max(abs(leak[k]) for leak in leaks for k in inside) * 1e9


def compliance_top(volts, current):
    """Highest VCTRL, walking up from 0.6 V, where a current holds 90 % of its 0.6 V value."""
    k = _index(volts, CENTRE)
    reference = current[k]
    if reference <= 0:
        return CENTRE
    while k < len(volts) - 1 and current[k + 1] >= COMPLIANCE_SHARE * reference:
        k += 1
    return volts[k]


def sweep_figures(rows):
    """Figures of the dc sweeps: (name, value) pairs, a name repeated where each value is judged."""
    volts = [row[0] for row in rows]
    if any(b <= a for a, b in zip(volts, volts[1:])):
        raise TableError("the sweep's VCTRL is not rising")
    if volts[0] > WINDOW[0] + GRID_TOLERANCE or volts[-1] < WINDOW[1] - GRID_TOLERANCE:
        raise TableError("the sweep does not cover the window")
    main_up, main_down, wide_up, wide_down, leak_up, leak_down = ([row[k] for row in rows] for k in range(1, 7))
    centre = _index(volts, CENTRE)
    low, high = window(volts, main_up, main_down)
    figures = [
        ("i_up_ua", main_up[centre] * 1e6),
        ("i_dn_ua", main_down[centre] * 1e6),
        ("current_ua", main_up[centre] * 1e6),
        ("current_ua", main_down[centre] * 1e6),
        ("window_lo_v", low),
        ("window_hi_v", high),
        ("match_pct", match_pct(volts, main_up, main_down)),
        ("wide_up_ua", wide_up[centre] * 1e6),
        ("wide_dn_ua", wide_down[centre] * 1e6),
    ]
    for wide, main in ((wide_up, main_up), (wide_down, main_down)):
        figures.append(("wide_ratio", wide[centre] / main[centre] if main[centre] > 0 else 0.0))
    figures += [
        ("wide_match_pct", match_pct(volts, wide_up, wide_down)),
        ("wide_leak_na", leakage_na(volts, leak_up, leak_down)),
        ("wide_top_v", compliance_top(volts, wide_up)),
    ]
    if abs(volts[-1] - 1.1) < GRID_TOLERANCE and wide_up[centre] > 0:
        figures.append(("wide_up_1v1_pct", 100 * wide_up[-1] / wide_up[centre]))
    return figures


def ripple_window(ripple_rows, balance_rows, fref=FREF, cycles=RIPPLE_CYCLES):
    """The free-running stretch of the ripple run: whole reference cycles from the
    moment the deck let VCTRL go, as (time, VCTRL, C1 node, GEAR) rows with the
    ends interpolated onto the cycle edges."""
    if len(balance_rows) != 1:
        raise TableError(f"the balance table has {len(balance_rows)} rows, expected 1")
    start = balance_rows[0][0]
    stop = start + cycles / fref
    times = [row[0] for row in ripple_rows]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise TableError("the ripple table's time is not rising")
    if times[0] > start or times[-1] < stop:
        raise TableError(f"the ripple table does not cover {start:g} to {stop:g} s")
    inside = [row for row in ripple_rows if start < row[0] < stop]
    if len(inside) < 20 * cycles:
        raise TableError("the ripple table has too few points in its span")
    return [_interpolate(ripple_rows, start), *inside, _interpolate(ripple_rows, stop)]


def _interpolate(rows, time):
    for before, after in zip(rows, rows[1:]):
        if before[0] <= time <= after[0]:
            share = (time - before[0]) / (after[0] - before[0])
            return [time] + [a + (b - a) * share for a, b in zip(before[1:], after[1:])]
    raise TableError(f"no ripple point around {time:g} s")


def _weights(times):
    """Trapezoid weights, so that unequal time steps count by their length."""
    weights = [0.0] * len(times)
    for k in range(len(times) - 1):
        step = times[k + 1] - times[k]
        weights[k] += step / 2
        weights[k + 1] += step / 2
    return weights


def harmonics(times, volts, fref=FREF, count=3):
    """Amplitudes (V) of the first harmonics of fref over whole cycles, nothing removed.

    The waveform is taken as straight lines between the simulator's points, and each
    line's product with the harmonic is integrated exactly. A sum of samples would
    leak the 0.5 V level into the harmonics by a few uV wherever the steps are
    uneven, which is as large as a balanced ripple."""
    total = times[-1] - times[0]
    cycles = total * fref
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise TableError(f"the ripple span is {cycles:.4f} reference cycles, not a whole number")
    amplitudes = []
    for harmonic in range(1, count + 1):
        rate = -2j * math.pi * fref * harmonic
        turns = [cmath.exp(rate * t) for t in times]
        coefficient = (turns[-1] * volts[-1] - turns[0] * volts[0]) / rate
        for k in range(len(times) - 1):
            slope = (volts[k + 1] - volts[k]) / (times[k + 1] - times[k])
            coefficient += slope * (turns[k] - turns[k + 1]) / rate ** 2
        amplitudes.append(2 * abs(coefficient) / total)
    return amplitudes


def cycle_means(times, volts, fref=FREF):
    """Mean of each whole reference cycle in the span, by the trapezoid rule."""
    period = 1 / fref
    count = round((times[-1] - times[0]) * fref)
    rows = [[t, v] for t, v in zip(times, volts)]
    means = []
    for k in range(count):
        start, stop = times[0] + k * period, times[0] + (k + 1) * period
        part = [_interpolate(rows, start)] + [r for r in rows if start < r[0] < stop] + [_interpolate(rows, stop)]
        part_times = [r[0] for r in part]
        means.append(sum(w * r[1] for w, r in zip(_weights(part_times), part)) / period)
    return means


def drift_per_cycle(times, volts, fref=FREF):
    """How far a node moves from one cycle to the next, from the cycles' means, so
    that the ring's own ripple at 1 GHz does not count."""
    means = cycle_means(times, volts, fref)
    if len(means) < 2:
        raise TableError("the ripple span needs two cycles to show its drift")
    return (means[-1] - means[0]) / (len(means) - 1)


def balance_figures(balance_rows, window):
    """The balance that the deck reached, with the checks that it held."""
    _, offset, wanted = balance_rows[0]
    if abs(wanted - offset) > BALANCE_TOLERANCE * max(abs(wanted), 1e-12):
        raise TableError(f"the balance needs FB {wanted * 1e9:+.3f} ns from REF, beyond the "
                         f"{abs(offset) * 1e9:.1f} ns that the bench retimes: the pumps cannot balance VCTRL")
    times = [row[0] for row in window]
    if max(row[3] for row in window) > GEAR_HIGH:
        raise TableError("GEAR went wide during the ripple, so the narrow gear's spur was not measured")
    drifts = [drift_per_cycle(times, [row[column] for row in window]) for column in (1, 2)]
    return offset, drifts


def check_settled(ripple_h1, drifts):
    """A residual drift adds up to drift / pi to the first harmonic, so that share
    may be half the ripple's. At tt a run at one fixed FB offset gave event charges
    of -9, -10, +64, +6 and +64 aC at 30 ps steps, which moves VCTRL by up to 45 uV a
    cycle, so a drift whose share is under DRIFT_FLOOR passes whatever the ripple."""
    worst = max(abs(drift) for drift in drifts)
    if worst / math.pi > max(DRIFT_SHARE * ripple_h1, DRIFT_FLOOR):
        raise TableError(f"VCTRL or C1 still moves {worst * 1e6:.3g} uV a cycle against a first harmonic of "
                         f"{ripple_h1 * 1e6:.3g} uV: the ripple run did not balance")


def kvco_hz_per_v(rows):
    """Kvco from the ring's two points about its lock point."""
    if len(rows) != 2:
        raise TableError(f"the Kvco table has {len(rows)} points, expected 2")
    (v1, f1), (v2, f2) = rows
    if f1 <= 0 or f2 <= 0:
        raise TableError("the ring did not run at one of its Kvco points")
    if abs(v2 - v1) < 1e-3:
        raise TableError("the two Kvco points are at the same VCTRL")
    kvco = (f2 - f1) / (v2 - v1)
    if kvco <= 0:
        raise TableError(f"Kvco is {kvco:g} Hz/V: the ring does not speed up with VCTRL")
    return kvco


def spur_dbc(kvco, amplitude, harmonic=1, fref=FREF):
    """Narrowband FM sideband of a VCTRL tone at harmonic x fref."""
    if amplitude <= 0:
        raise TableError("the ripple has no component at the reference, which a pulsed pump can not give")
    return 20 * math.log10(kvco * amplitude / (2 * harmonic * fref))


def spur_figures(ripple_rows, kvco_rows, balance_rows):
    kvco = kvco_hz_per_v(kvco_rows)
    window = ripple_window(ripple_rows, balance_rows)
    offset, drifts = balance_figures(balance_rows, window)
    amplitudes = harmonics([row[0] for row in window], [row[1] for row in window])
    check_settled(amplitudes[0], drifts)
    figures = [("kvco_mhz_per_v", kvco / 1e6), ("ring_lock_ghz", (kvco_rows[0][1] + kvco_rows[1][1]) / 2e9),
               ("fb_offset_ps", offset * 1e12), ("ripple_drift_uv", drifts[0] * 1e6),
               ("c1_drift_uv", drifts[1] * 1e6)]
    for harmonic, amplitude in enumerate(amplitudes, 1):
        figures.append((f"ripple_h{harmonic}_uv", amplitude * 1e6))
    figures.append(("spur_dbc", spur_dbc(kvco, amplitudes[0])))
    for harmonic, amplitude in enumerate(amplitudes[1:], 2):
        figures.append((f"spur_h{harmonic}_dbc", spur_dbc(kvco, amplitude, harmonic)))
    return figures


def main(folder):
    folder = Path(folder)
    figures = sweep_figures(read_table(folder / SWEEP, 7))
    figures += spur_figures(read_table(folder / RIPPLE, 4), read_table(folder / KVCO, 2),
                            read_table(folder / BALANCE, 3))
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (TableError, KeyError) as error:
        print(f"error: {error}")
        sys.exit(1)
