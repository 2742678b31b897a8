"""Edge and lock measurements on ngspice waveforms."""

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file or signal that can't be measured."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, as {name: array} with 'time' first.

    wrdata writes a time column before every vector, so a file of n vectors has 2n
    columns whose time columns must agree.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != 2 * len(names):
            raise WaveError(f"{path}:{number}: {len(values)} columns, expected {2 * len(names)}")
        rows.append(values)
    if len(rows) < 3:
        raise WaveError(f"{path}: {len(rows)} rows, too short to measure")
    table = np.array(rows)
    time = table[:, 0]
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    for column in range(2, table.shape[1], 2):
        if not np.allclose(table[:, column], time, rtol=0, atol=1e-15):
            raise WaveError(f"{path}: time columns disagree")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = table[:, 2 * index + 1]
    return waves


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.ndim != 1:
        raise WaveError("time and value differ in shape")
    if rising:
        hits = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        hits = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    before, after = value[hits], value[hits + 1]
    share = before / (before - after)
    return time[hits] + share * (time[hits + 1] - time[hits])


def phase_errors(reference, divided, period):
    """Per reference edge: the nearest divided edge's time minus the reference edge's.

    Positive means the divided clock is late. Edges whose nearest partner is more than
    half a period away are skipped, so a missing edge shows as a gap, not as a shift.
    """
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    if len(reference) == 0 or len(divided) == 0:
        raise WaveError("no edges to pair")
    times, errors = [], []
    for edge in reference:
        nearest = divided[np.argmin(np.abs(divided - edge))]
        if abs(nearest - edge) < period / 2:
            times.append(edge)
            errors.append(nearest - edge)
    return np.array(times), np.array(errors)


def frequency_error_ppm(divided, period, cycles=50):
    """Mean frequency error of the divided clock over its last `cycles` periods, in ppm."""
    divided = np.asarray(divided, dtype=float)
    if len(divided) < cycles + 1:
        raise WaveError(f"{len(divided)} divided edges, need {cycles + 1}")
    span = divided[-1] - divided[-1 - cycles]
    return (cycles * period / span - 1.0) * 1e6


def static_phase_error(reference, divided, period, cycles=50):
    """Mean |divided edge - reference edge| over the last `cycles` reference edges."""
    _, errors = phase_errors(reference, divided, period)
    if len(errors) < cycles:
        raise WaveError(f"{len(errors)} paired edges, need {cycles}")
    return float(np.mean(np.abs(errors[-cycles:])))


def count_error(reference, divided, start, stop):
    """Divided edges minus reference edges inside [start, stop)."""
    if not stop > start:
        raise WaveError("empty counting window")
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    inside = lambda edges: int(np.count_nonzero((edges >= start) & (edges < stop)))
    return inside(divided) - inside(reference)


def correction_sign(phase_offset, charge, floor):
    """+1 when the pump charge opposes the phase offset, -1 when it helps it.

    A late divided clock (positive offset) needs charge into the control node.
    A charge under `floor` in size is no answer, so it raises.
    """
    if phase_offset == 0:
        raise WaveError("a zero phase offset has no correction to judge")
    if not math.isfinite(charge) or abs(charge) < floor:
        raise WaveError(f"net charge {charge:.3g} is under the floor {floor:.3g}")
    return 1 if (charge > 0) == (phase_offset > 0) else -1


def transitions(time, logic, level):
    """Times at which a logic signal changes, and its level after each change."""
    rising = crossings(time, logic, level, rising=True)
    falling = crossings(time, logic, level, rising=False)
    events = sorted([(edge, 1) for edge in rising] + [(edge, 0) for edge in falling])
    return [edge for edge, _ in events], [state for _, state in events]


def worst(values, key=max):
    """The worst of several figures (key picks it); an empty list is an error."""
    values = [value for value in values]
    if not values:
        raise WaveError("no values to choose from")
    if any(not math.isfinite(value) for value in values):
        raise WaveError("a value is not finite")
    return key(values)
