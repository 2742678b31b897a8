"""Edge and lock measurements on ngspice waveforms."""

import math
import re
from pathlib import Path

import numpy as np

from model.decks import FILTER_HZ, LOCKED_CYCLES, PERIOD
from model.sim import BenchError, Unreachable


class WaveError(ValueError):
    """A waveform file or signal that can't be measured."""


def read_columns(path, columns, least):
    """The rows of an ngspice wrdata file as an array of `columns` finite columns."""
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
        if len(values) != columns:
            raise WaveError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < least:
        raise WaveError(f"{path}: {len(rows)} rows, too short to measure")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: a value is not finite")
    return table


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, as {name: array} with 'time' first.

    wrdata writes a time column before every vector, so a file of n vectors has 2n
    columns whose time columns must agree.
    """
    table = read_columns(path, 2 * len(names), 3)
    time = table[:, 0]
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


def settled_window(reference, divided, period, cycles=50):
    """The signed phase errors at the last `cycles` reference edges, each edge paired.

    A window with an unpaired reference edge in it (a lost or extra divided edge)
    fails, because the mean offset is only defined over consecutive cycles.
    """
    reference = np.asarray(reference, dtype=float)
    if len(reference) < cycles:
        raise WaveError(f"{len(reference)} reference edges, need {cycles}")
    times, errors = phase_errors(reference, divided, period)
    last = reference[-cycles:]
    if len(times) < cycles or not np.array_equal(times[-cycles:], last):
        raise WaveError(f"a reference edge of the last {cycles} has no divided edge beside it")
    return last, errors[-cycles:]


def offset_and_drift(times, errors):
    """Mean of the signed errors, and their drift across the span: the slope of a
    straight line fitted to them times the span."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(times) < 3 or len(times) != len(errors):
        raise WaveError("an offset and its drift need three errors or more, one a time")
    slope = np.polyfit(times - times[0], errors, 1)[0]
    return float(np.mean(errors)), float(slope * (times[-1] - times[0]))


def window_frequency_ppm(times, errors, period):
    """Mean frequency error of the divided clock from the first to the last edge of a
    window of paired edges, in ppm, positive when it runs fast."""
    times = np.asarray(times, dtype=float)
    divided = times + np.asarray(errors, dtype=float)
    cycles = len(times) - 1
    if cycles < 1:
        raise WaveError("a frequency needs two edges")
    return (cycles * period / (divided[-1] - divided[0]) - 1.0) * 1e6


def count_window(reference, cycles, period):
    """A counting window of `cycles` periods centred on the reference edges.

    It opens half a period before the first reference edge, so each end lies half a
    period from the nearest edge and a divided clock a few % off gains or loses an edge.
    """
    reference = np.asarray(reference, dtype=float)
    if len(reference) < cycles:
        raise WaveError(f"{len(reference)} reference edges, need {cycles}")
    steps = np.diff(reference[:cycles])
    if cycles > 1 and np.any(np.abs(steps - period) > 0.01 * period):
        raise WaveError("reference edges are not one period apart")
    start = reference[0] - period / 2
    return start, start + cycles * period


def count_error(reference, divided, start, stop):
    """Divided edges minus reference edges inside [start, stop)."""
    if not stop > start:
        raise WaveError("empty counting window")
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    inside = lambda edges: int(np.count_nonzero((edges >= start) & (edges < stop)))
    return inside(divided) - inside(reference)


def net_charge(time, vctrl, n1, start, stop, c_vctrl, c_n1):
    """Charge that left the pumps between start and stop, from both filter nodes.

    Every coulomb that the pumps deliver ends on the filter's shunt capacitor (at VCTRL)
    or its series capacitor (at n1), so the change of their charge is the net pump charge.
    """
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"charge window {start:.4g}..{stop:.4g} s lies outside the run")
    if not (c_vctrl > 0 and c_n1 > 0):
        raise WaveError("filter capacitances must be positive")
    at = lambda wave, when: float(np.interp(when, time, wave))
    return c_n1 * (at(n1, stop) - at(n1, start)) + c_vctrl * (at(vctrl, stop) - at(vctrl, start))


def correction_sign(runs, floor):
    """+1 when every run's net pump charge opposes its own phase offset.

    runs holds (phase_offset, charge) pairs, and at least one offset of each sign: a late
    divided clock (positive offset) needs charge into the control node, an early one
    charge out of it. A run whose charge helps its offset gives -1, one whose charge is
    under `floor` in size gives 0, and the worst run sets the answer.
    """
    runs = list(runs)
    offsets = [offset for offset, _ in runs]
    if not any(offset > 0 for offset in offsets) or not any(offset < 0 for offset in offsets):
        raise WaveError("the runs need phase offsets of both signs")
    signs = []
    for offset, charge in runs:
        if not math.isfinite(charge):
            raise WaveError(f"net charge {charge} is not finite")
        if abs(charge) < floor:
            signs.append(0)
        else:
            signs.append(1 if (charge > 0) == (offset > 0) else -1)
    return min(signs)


def fit_error_pct(divided, time, vctrl, curve, ndiv, start, stop):
    """Divided clock's mean frequency against the tuning curve's at the same control.

    curve holds (VCTRL, ring frequency) points. The expected frequency is the curve's
    value along the run's own VCTRL, averaged over the span between the first and last
    divided edges in [start, stop), divided by ndiv. Positive means the divided clock is
    faster than the fit.
    """
    divided = np.asarray(divided, dtype=float)
    inside = divided[(divided >= start) & (divided < stop)]
    if len(inside) < 3:
        raise WaveError(f"{len(inside)} divided edges in the window, need 3")
    volts, freqs = np.asarray(curve, dtype=float).T
    if len(volts) < 2 or np.any(np.diff(volts) <= 0):
        raise WaveError("tuning curve must rise in VCTRL")
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if vctrl.min() < volts[0] or vctrl.max() > volts[-1]:
        raise WaveError(f"VCTRL {vctrl.min():.3f}..{vctrl.max():.3f} V leaves the tuning curve")
    span = (time >= inside[0]) & (time <= inside[-1])
    grid = np.concatenate(([inside[0]], time[span], [inside[-1]]))
    expected = np.interp(np.interp(grid, time, vctrl), volts, freqs)
    cycles_expected = np.trapezoid(expected, grid) / ndiv
    return ((len(inside) - 1) / cycles_expected - 1.0) * 100


def window_mean(time, value, first, last):
    """Time average of a waveform over [first, last], linearly interpolated."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= first < last <= time[-1]:
        raise WaveError(f"window {first:.4g}..{last:.4g} s lies outside the run")
    grid = np.concatenate(([first], time[(time > first) & (time < last)], [last]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (last - first))


def mean_power(time, current, vdd, start, stop):
    """Mean supply power over [start, stop) from the supply source's branch current.

    ngspice gives a source's current flowing into its positive node, so a supply that
    delivers power reads negative.
    """
    return -window_mean(time, current, start, stop) * vdd


def latency(causes, effects):
    """For each effect edge, the time since the latest cause edge before it."""
    causes = np.sort(np.asarray(causes, dtype=float))
    effects = np.asarray(effects, dtype=float)
    if len(effects) == 0:
        raise WaveError("no edges to time")
    index = np.searchsorted(causes, effects) - 1
    if np.any(index < 0):
        raise WaveError("an edge has no earlier edge to time it from")
    return effects - causes[index]


def duty(rising, falling):
    """High time over period, averaged over the whole cycles between rising edges."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if len(rising) < 2:
        raise WaveError("need two rising edges for a duty cycle")
    shares = []
    for first, second in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > first) & (falling < second)]
        if len(fall) != 1:
            raise WaveError("a cycle without exactly one falling edge")
        shares.append((fall[0] - first) / (second - first))
    return float(np.mean(shares))


def settle_time(divided, period, cycles, limit_ppm):
    """Earliest divided edge after which every `cycles`-long span stays within limit_ppm.

    Returns None when the last span is still outside the limit.
    """
    divided = np.asarray(divided, dtype=float)
    if len(divided) < cycles + 1:
        raise WaveError(f"{len(divided)} divided edges, need {cycles + 1}")
    spans = divided[cycles:] - divided[:-cycles]
    errors = np.abs(cycles * period / spans - 1.0) * 1e6
    outside = np.nonzero(errors > limit_ppm)[0]
    if len(outside) == 0:
        return float(divided[0])
    if outside[-1] == len(errors) - 1:
        return None
    return float(divided[outside[-1] + 1])


def mean_shift(time, value, start, stop, span):
    """How far the mean over the last `span` of [start, stop] lies from the first's."""
    # the tolerance lets a window of exactly two spans pass its own rounding
    if not (span > 0 and start + 2 * span <= stop + 1e-9 * span):
        raise WaveError("the two spans do not fit in the window")
    return abs(window_mean(time, value, stop - span, stop) - window_mean(time, value, start, start + span))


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


# ---- loop bench runs ----------------------------------------------------------

LOCK_CYCLES = 50
LOCK_LIMIT_PPM = 100.0
CHARGE_FLOOR = 5e-15


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def log_values(text, tag, count, run="the log"):
    """The `count` numbers of the one log line that starts with `tag`."""
    found = re.findall(rf"^{re.escape(tag)}((?:[ \t]+\S+)*)[ \t]*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{run}: {len(found)} lines '{tag} ...', expected one")
    words = found[0].split()
    if len(words) != count or not all(re.fullmatch(NUMBER, word) for word in words):
        raise BenchError(f"{run}: '{tag}' line holds {found[0].strip()!r}, expected {count} numbers")
    values = [float(word) for word in words]
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"{run}: '{tag}' line holds a value that is not finite")
    return values


def ring_input_capacitance(text, frequency=FILTER_HZ):
    """The ring's input capacitance on VCTRL from one AC point with 1 V at VCTRL.

    A conductance above a twentieth of the susceptance is a leak or a short, not the
    fine path's gate, so it fails.
    """
    ireal, iimag = log_values(text, "ring_input", 2, "ring_input run")
    if not (iimag > 0 and abs(ireal) <= 0.05 * iimag):
        raise BenchError(f"ring_input run: the ring's input reads {ireal:.3g} + j {iimag:.3g} S at "
                         f"{frequency:g} Hz, not a capacitance")
    return iimag / (2 * np.pi * frequency)


def ring_input_current(text):
    """The dc current that the ring draws from VCTRL, from the same run's operating point.

    Its input is a gate, so a microampere or more is a short, not leakage, and fails.
    """
    current, = log_values(text, "ring_leak", 1, "ring_input run")
    if abs(current) >= 1e-6:
        raise BenchError(f"ring_input run: the ring draws {current:.3g} A from VCTRL, not a gate's leakage")
    return current


def ring_frequency(time, value, vdd, skip, cycles):
    """Mean frequency over `cycles` periods, after `skip` rising edges of start-up."""
    rising = crossings(time, value, vdd / 2)
    if len(rising) < skip + cycles + 1:
        raise WaveError(f"{len(rising)} rising edges, need {skip + cycles + 1}")
    return cycles / (rising[skip + cycles] - rising[skip])


def lock_point(curve, target):
    """VCTRL at which the curve reaches the target, on its rising part."""
    volts, freqs = np.array(curve, dtype=float).T
    rising = np.concatenate(([True], np.diff(freqs) > 0))
    end = len(freqs) if rising.all() else int(np.argmin(rising))
    volts, freqs = volts[:end], freqs[:end]
    if len(freqs) < 2 or not freqs[0] < target < freqs[-1]:
        raise Unreachable(f"band spans {freqs.min() / 1e9:.3f}-{freqs.max() / 1e9:.3f} GHz where it rises, "
                          f"not {target / 1e9} GHz")
    return float(np.interp(target, freqs, volts))


SETTLE_NAMES = ["ref", "fb", "vctrl", "va", "gear"]


def edges(data, vdd):
    return (crossings(data["time"], data["ref"], vdd / 2),
            crossings(data["time"], data["fb"], vdd / 2))


def settle_figures(data, vdd):
    """The settled window's offset, its drift and frequency error, and when the loop settled.

    The window is the run's last LOCK_CYCLES reference cycles. The offset is the signed
    mean of FB's edge less REF's there (positive when FB is late), its drift the line
    fitted through them across the window, and the frequency error FB's mean over the
    same edges.
    """
    reference, divided = edges(data, vdd)
    settled = settle_time(divided, PERIOD, LOCK_CYCLES, LOCK_LIMIT_PPM)
    _, errors = phase_errors(reference, divided, PERIOD)
    times, window = settled_window(reference, divided, PERIOD, LOCK_CYCLES)
    offset, drift = offset_and_drift(times, window)
    return {
        "lock_ppm": abs(window_frequency_ppm(times, window, PERIOD)),
        "spe_ps": abs(offset) * 1e12,
        "offset_ps": offset * 1e12,
        "drift_ps": abs(drift) * 1e12,
        "settled_us": settled * 1e6 if settled is not None else float("nan"),
        "step_ns": errors[0] * 1e9,
    }


def gear_figures(data, vdd):
    """GEAR must go wide by itself, shrink the error there, and come back narrow."""
    reference, divided = edges(data, vdd)
    times, errors = phase_errors(reference, divided, PERIOD)
    switched, states = transitions(data["time"], data["gear"], vdd / 2)
    figures = {"gear_changes": len(switched),
               "gear_lock_ppm": abs(frequency_error_ppm(divided, PERIOD, LOCK_CYCLES)),
               "gear_peak_v": float(np.max(data["vctrl"]))}
    returns = len(states) >= 2 and states[0] == 1 and states[1] == 0
    figures["gear_returns"] = 1 if returns else 0
    if returns:
        wide = (times >= switched[0]) & (times < switched[1])
        in_wide = np.abs(errors[wide])
        if len(in_wide) < 10:
            raise BenchError("under ten reference cycles in the wide gear")
        figures["wide_error_ratio"] = float(np.mean(in_wide[-5:]) / np.max(in_wide))
        figures["wide_us"] = (switched[1] - switched[0]) * 1e6
    return figures


# ---- whole transistor deck ----------------------------------------------------

WHOLE_NAMES = ["ref", "fb", "vctrl", "n1", "idd", "clk_ser"]
CHAIN_NAMES = ["vco", "half", "fb", "ref"]


def chain_figures(data, vdd, reference):
    """Divider delay, first divided edge, the ring's duty and the reference's lag.

    The delay runs from the ring buffer's rising edge that the divide-by-2 takes to the
    divided clock's rising edge: vco_out to half, then half to FB. The run's one
    reference edge starts at `reference` and reaches the PFD `lag` later.
    """
    level = vdd / 2
    ring_rise = crossings(data["time"], data["vco"], level)
    ring_fall = crossings(data["time"], data["vco"], level, rising=False)
    half = crossings(data["time"], data["half"], level)
    divided = crossings(data["time"], data["fb"], level)
    if len(divided) == 0:
        raise WaveError("the dividers gave no edge")
    first = divided[0]
    half_before = half[half < first]
    if len(half_before) == 0:
        raise WaveError("no divide-by-2 edge before the divided edge")
    delay = latency(half_before, [first])[0] + latency(ring_rise, [half_before[-1]])[0]
    running = ring_rise[ring_rise < first][-5:]
    if len(running) < 5:
        raise WaveError("under four ring periods before the divided edge")
    arrivals = crossings(data["time"], data["ref"], level)
    if len(arrivals) != 1 or arrivals[0] < reference:
        raise WaveError(f"{len(arrivals)} reference edges after the dividers' start, expected one")
    return {"first_fb": first, "delay": float(delay),
            "ring_hz": 4 / float(running[-1] - running[0]),
            "ring_duty": duty(running, ring_fall),
            "ref_lag": float(arrivals[0] - reference)}


def final_values(data, names):
    """Each node's mean over the run's last tenth, and the largest shift of that mean
    from the tenth before, which is what the preset still lacks of settling."""
    time = data["time"]
    span = 0.1 * (time[-1] - time[0])
    values = {name: window_mean(time, data[name], time[-1] - span, time[-1]) for name in names}
    shift = max(mean_shift(time, data[name], time[-1] - 2 * span, time[-1], span) for name in names)
    return values, shift


# supply power by block, in the groups of the datasheet
POWER_GROUPS = {
    "ring_bias": ("bias", "vco", "vco_buf"),
    "pumps_filter": ("pfd", "cp_main", "cp_wide", "lf", "lsi", "vwin"),
    "dividers": ("div2_tspc", "div5to10"),
    "corrector_buffer": ("dcc", "clkbuf"),
}
# the blocks' powers must add up to the supply's
POWER_SUM_TOLERANCE = 0.01


def clock_figures(time, clock, vdd, start, stop):
    """Rising edges of a clock in [start, stop), and its duty over the whole cycles there
    (NaN under two edges)."""
    rising = crossings(time, clock, vdd / 2)
    falling = crossings(time, clock, vdd / 2, rising=False)
    inside = rising[(rising >= start) & (rising < stop)]
    share = duty(inside, falling) if len(inside) >= 2 else float("nan")
    return len(inside), share


def block_powers(data, vdd, start, stop, total):
    """Each block's mean supply power from its own meter (`idd_CELL`), and the groups'.

    Every block of POWER_GROUPS needs its meter, and together they must give the
    supply's own power, so that a meter left out or on the wrong net fails.
    """
    powers = {}
    for cells in POWER_GROUPS.values():
        for cell in cells:
            if f"idd_{cell}" not in data:
                raise WaveError(f"no supply meter for {cell}")
            powers[cell] = mean_power(data["time"], data[f"idd_{cell}"], vdd, start, stop)
    extra = sorted(name[4:] for name in data if name.startswith("idd_") and name[4:] not in powers)
    if extra:
        raise WaveError(f"supply meters of blocks in no power group: {', '.join(extra)}")
    if abs(sum(powers.values()) - total) > POWER_SUM_TOLERANCE * abs(total):
        raise WaveError(f"the blocks draw {sum(powers.values()) * 1e3:.4f} mW, the supply "
                        f"{total * 1e3:.4f} mW")
    groups = {group: sum(powers[cell] for cell in cells) for group, cells in POWER_GROUPS.items()}
    return powers, groups


def locked_figures(runs, curve, ndiv, c_vctrl, c_n1, vdd):
    """Count, correction sign, fit, the serializer clock and power of the locked runs.

    runs holds (offset in ps, waveforms) for each run; the offset is positive when the
    reference leads, so the divided clock is late. Power counts only while CLK_SER
    runs at the output frequency: in every run its rising edges in the window must be
    ndiv a reference cycle, within one. Otherwise power_mw is NaN. The second value
    returned maps each NaN figure to the reason it has no value.
    """
    figures, charges, counts, fits, powers, refused, reasons = {}, [], [], [], [], [], {}
    expected = ndiv * LOCKED_CYCLES
    by_block = None
    for offset, data in runs:
        reference, divided = edges(data, vdd)
        start, stop = count_window(reference, LOCKED_CYCLES, PERIOD)
        counts.append(abs(count_error(reference, divided, start, stop)))
        charge = net_charge(data["time"], data["vctrl"], data["n1"], start, stop, c_vctrl, c_n1)
        charges.append((offset, charge))
        fits.append(fit_error_pct(divided, data["time"], data["vctrl"], curve, ndiv, start, stop))
        powers.append(mean_power(data["time"], data["idd"], vdd, start, stop))
        tag = f"{'p' if offset > 0 else 'm'}{abs(offset):.0f}"
        _, errors = phase_errors(reference, divided, PERIOD)
        figures[f"offset_{tag}_ps"] = errors[0] * 1e12
        figures[f"net_charge_{tag}_fc"] = charge * 1e15
        figures[f"fb_fit_{tag}_pct"] = fits[-1]
        figures[f"power_{tag}_mw"] = powers[-1] * 1e3
        clock_edges, share = clock_figures(data["time"], data["clk_ser"], vdd, start, stop)
        figures[f"clk_ser_edges_{tag}"] = clock_edges
        figures[f"clk_ser_duty_{tag}_pct"] = share * 100
        if not math.isfinite(share):
            reasons[f"clk_ser_duty_{tag}_pct"] = f"CLK_SER gave {clock_edges} rising edges in the window"
        if abs(clock_edges - expected) > 1:
            refused.append(f"CLK_SER gave {clock_edges} rising edges in the {tag} run's window, not {expected}")
        blocks, groups = block_powers(data, vdd, start, stop, powers[-1])
        if powers[-1] >= max(powers):
            by_block = blocks, groups
    figures["count_error"] = worst(counts, max)
    figures["correction_sign"] = correction_sign(charges, CHARGE_FLOOR)
    figures["fb_fit_pct"] = worst([abs(fit) for fit in fits], max)
    blocks, groups = by_block
    figures |= {f"power_{cell}_mw": power * 1e3 for cell, power in blocks.items()}
    figures |= {f"power_group_{group}_mw": power * 1e3 for group, power in groups.items()}
    figures["power_mw"] = float("nan") if refused else worst(powers, max) * 1e3
    if refused:
        reasons["power_mw"] = "; ".join(refused)
    return figures, reasons
