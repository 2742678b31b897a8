"""The model bench's figures from a params dict, and lock time from the logic harness's trace."""

import math
import sys

from model import equations, noise
from model.params import ParamsError, check
from model.plant import DIVIDERS, Plant, Pumps, Ring, Table, checked_band, checked_n

GEARS = (("narrow", False), ("wide", True))
GAIN_DIVIDERS = (10, 20)
N_MAIN = 20
CALIBRATION_C = 27.0

# the gear step run: locked in the wide gear, then watched for 5 us in the narrow one
GEAR_SETTLE_PERIODS = 150
GEAR_WATCH_S = 5e-6

LOCK_LIMIT_PPM = 100.0
LOCK_STAY_S = 10e-6


class ModelError(ValueError):
    """A run or trace from which a figure can't be taken."""


# ---- loop cases ----------------------------------------------------------------------

def loop_cases(params):
    """Crossover and phase margin in both gears, every N, at both window ends.

    Kvco is the kept band's slope just inside the window end and Icp the pumps'
    mean there. The sampling lag and the divider delay are included.
    """
    check(params)
    low, high = params["window_v"]
    cases = []
    for gear, wide in GEARS:
        for ndiv in DIVIDERS:
            for end, vctrl, side in (("low", low, +1), ("high", high, -1)):
                loop, where = equations.loop_at(params, ndiv, wide, vctrl, side)
                cases.append({"gear": gear, "n": ndiv, "end": end, "band": where["band"], "vctrl": vctrl,
                              "kvco": loop["kvco"], "icp": loop["icp"],
                              "fc": equations.crossover_hz(**loop), "pm": equations.phase_margin_deg(**loop)})
    return cases


def worst(cases):
    """(least phase margin, largest crossover), each with its case."""
    if not cases:
        raise ModelError("no loop cases to judge")
    least = min(cases, key=lambda case: case["pm"])
    widest = max(cases, key=lambda case: case["fc"])
    return least, widest


def print_cases(cases, file=sys.stdout):
    print(f"{'gear':6s} {'N':>3s} {'end':4s} {'band':>4s} {'VCTRL V':>8s} {'Kvco MHz/V':>10s} {'Icp uA':>7s} "
          f"{'fc MHz':>7s} {'PM deg':>7s}", file=file)
    for case in cases:
        print(f"{case['gear']:6s} {case['n']:3d} {case['end']:4s} {case['band']:4d} {case['vctrl']:8.3f} "
              f"{case['kvco'] / 1e6:10.1f} {case['icp'] * 1e6:7.2f} {case['fc'] / 1e6:7.3f} {case['pm']:7.2f}",
              file=file)


def print_window(params, file=sys.stdout):
    """The narrow loop and its jitter at N = 20 at the lock point and both window ends."""
    budgets = noise.window_budgets(params)
    print(f"{'point':5s} {'VCTRL V':>8s} {'Kvco MHz/V':>10s} {'Icp uA':>7s} {'fc MHz':>7s} {'PM deg':>7s} "
          f"{'ring ps':>8s} {'jitter ps':>9s}", file=file)
    for point, result in budgets.items():
        loop = result["loop"]
        ring = math.sqrt(sum(result["jitter_s"][name] ** 2 for name in ("ring_white", "ring_flicker")))
        print(f"{point:5s} {result['vctrl']:8.3f} {loop['kvco'] / 1e6:10.1f} {loop['icp'] * 1e6:7.2f} "
              f"{equations.crossover_hz(**loop) / 1e6:7.3f} {equations.phase_margin_deg(**loop):7.2f} "
              f"{ring * 1e12:8.2f} {result['total_s'] * 1e12:9.2f}", file=file)


def gain_ratio(params):
    """Icp Kvco / N at the N = 10 lock point over the same at the N = 20 lock point, narrow gear."""
    gains = []
    for ndiv in GAIN_DIVIDERS:
        loop, _ = equations.loop_at(params, ndiv, wide=False)
        gains.append(loop["icp"] * loop["kvco"] / ndiv)
    return gains[0] / gains[1]


# ---- gear step ---------------------------------------------------------------------------

def phase_errors(edges, period):
    """FB edge minus its nearest REF edge for the edges of one period (s, FB late positive)."""
    return [edge if edge < period / 2 else edge - period for edge in edges]


def gear_step_ps(params):
    """Largest phase error change in the 5 us after GEAR goes from forced wide to narrow.

    The plant applies filter.gear_step_v to VCTRL at the switch.
    """
    plant = Plant(params, n=N_MAIN)
    band = plant.band
    m = N_MAIN // 2
    before = []
    for _ in range(GEAR_SETTLE_PERIODS):
        result = plant.step(False, False, True, True, band, m, True)
        before = phase_errors(result["fb_edges"], plant.period) or before
    if not before or not result["gear"]:
        raise ModelError("the plant did not run locked in the wide gear")
    start = before[-1]
    change = None
    for _ in range(round(GEAR_WATCH_S / plant.period)):
        result = plant.step(False, False, True, False, band, m, True)
        for error in phase_errors(result["fb_edges"], plant.period):
            change = max(change or 0.0, abs(error - start))
    if change is None or result["gear"]:
        raise ModelError("no FB edge in the narrow gear after the switch")
    return change * 1e12


# ---- release from HOLD -------------------------------------------------------------------------

RELEASE_PERIODS = 4


def release_error_s(params, n):
    """FB edge less REF edge at the PFD's first comparison after a release from HOLD,
    with the ring on N's kept band at VHOLD and the divider's mean first edge.

    HOLD and RSTB fall together a clock-to-output after a REF edge, so the PFD misses
    that edge and first pairs the next one with the divider's first FB edge."""
    n = checked_n(n)
    band = params["ring"]["lock_bands"].get(str(n))
    if band is None:
        raise ParamsError(f"ring.lock_bands has no band for N = {n}")
    band = checked_band(band)
    vhold = params["vhold_v"]
    plant = Plant(params, n=n, band=band, vctrl=vhold)
    plant.step(True, True, False, False, band, n // 2, False)
    elapsed = 0.0
    for _ in range(RELEASE_PERIODS):
        result = plant.step(False, False, False, False, band, n // 2, True)
        if result["fb_edges"]:
            return elapsed + result["fb_edges"][0] - plant.period
        elapsed += plant.period
    raise ModelError(f"N = {n}: no FB edge within {RELEASE_PERIODS} periods of the release")


# ---- temperature span ------------------------------------------------------------------------

def lock_vctrl_by_temperature(params):
    """{temperature: lock VCTRL} of the N = 20 kept band from ring.f_temp, and at the
    corner's own temperature from the kept band's tuning curve where f_temp has no point.

    A temperature with points at two voltages or more uses them (straight past the
    ends); one with a single point takes the kept band's shape through it.
    """
    target = N_MAIN * float(params["fref_hz"])
    ring = Ring(params)
    band = params["ring"]["lock_bands"][str(N_MAIN)]
    by_temp = {}
    for index, point in enumerate(params["ring"].get("f_temp") or []):
        if not isinstance(point, list) or len(point) != 3 or not all(
                isinstance(value, (int, float)) and math.isfinite(value) for value in point):
            raise ParamsError(f"ring.f_temp[{index}] is not [temp_c, vctrl_v, f_hz]")
        by_temp.setdefault(float(point[0]), []).append((float(point[1]), float(point[2])))
    locks = {}
    for temp, pairs in sorted(by_temp.items()):
        pairs.sort()
        if len(pairs) == 1:
            volts, hertz = pairs[0]
            scale = hertz / ring.frequency(band, volts)
            vctrl = ring.lock_point(band, target / scale)
        else:
            curve = Table([v for v, _ in pairs], [f for _, f in pairs], False, f"ring.f_temp at {temp:g} C")
            if any(later <= earlier for earlier, later in zip(curve.ys, curve.ys[1:])):
                raise ParamsError(f"ring.f_temp at {temp:g} C does not rise with VCTRL")
            inverse = Table(curve.ys, curve.xs, False, f"ring.f_temp at {temp:g} C")
            vctrl = inverse(target)
        if vctrl is None:
            raise ModelError(f"band {band} has no lock point at {temp:g} C")
        locks[temp] = vctrl
    # the lock VCTRL is not straight in temperature, so the corner's own point counts
    own = float(params["temp"])
    if locks and own not in locks:
        vctrl = ring.lock_point(band, target)
        if vctrl is None:
            raise ModelError(f"band {band} has no lock point at {own:g} C")
        locks[own] = vctrl
    return dict(sorted(locks.items()))


def temperature_span(params):
    """(low, high) temperature to which a 27 C calibration holds, or None without f_temp.

    The lock VCTRL is taken as straight between the measured temperatures, and the span
    ends where it leaves the window or at the last measured temperature.
    """
    locks = lock_vctrl_by_temperature(params)
    if not locks:
        return None
    temps = sorted(locks)
    if not temps[0] <= CALIBRATION_C <= temps[-1]:
        raise ModelError(f"ring.f_temp spans {temps[0]:g}..{temps[-1]:g} C, without {CALIBRATION_C:g} C")
    low, high = params["window_v"]
    lock = Table(temps, [locks[temp] for temp in temps], True, "lock VCTRL") if len(temps) > 1 else None
    at_calibration = lock(CALIBRATION_C) if lock else locks[temps[0]]
    if not low <= at_calibration <= high:
        raise ModelError(f"the lock VCTRL at {CALIBRATION_C:g} C, {at_calibration:.3f} V, lies outside the window")

    def edge(direction):
        inside = [temp for temp in temps if (temp - CALIBRATION_C) * direction > 0]
        inside.sort(key=lambda temp: abs(temp - CALIBRATION_C))
        last = CALIBRATION_C
        for temp in inside:
            volts = lock(temp)
            if not low <= volts <= high:
                bound = low if volts < low else high
                start = lock(last)
                return last + (temp - last) * (bound - start) / (volts - start)
            last = temp
        return last

    return edge(-1), edge(+1)


# ---- all figures --------------------------------------------------------------------------

def phase_noise_title(params, run="model bench"):
    """The plot's title: corner, the worst window point's VCTRL, the source and the run."""
    budgets = noise.window_budgets(params)
    vctrl = budgets[noise.worst_point(budgets)[0]]["vctrl"]
    return (f"robgear phase noise by source, {params['corner']} corner, 1.0 GHz, narrow gear\n"
            f"VCTRL {vctrl:.3f} V (worst in the window); model, from .noise and the ISF\n"
            f"{params.get('netlist', 'schematic')}; {run}")


def plot_phase_noise(result, path, title):
    """The closed-loop phase noise by source, from noise.budget's result or from params
    (then at the window point where the jitter is worst)."""
    if "spectra" not in result:
        budgets = noise.window_budgets(result)
        result = budgets[noise.worst_point(budgets)[0]]
    noise.plot_phase_noise(result, path, title)


def main(argv):
    """python3 -m model.figures phase-noise PARAMS PNG: the phase-noise plot from a
    committed parameter file, its title naming the run that wrote the file."""
    from model.params import load
    if len(argv) != 3 or argv[0] != "phase-noise":
        print("usage: python3 -m model.figures phase-noise PARAMS PNG", file=sys.stderr)
        return 2
    try:
        params = load(argv[1])
    except ParamsError as error:
        print(f"model figures: {error}", file=sys.stderr)
        return 1
    run = params.get("generated_by", "run not recorded").split(";")[0].split(" (")[0]
    plot_phase_noise(params, argv[2], phase_noise_title(params, run))
    print(f"model figures: phase noise at the worst window point in {argv[2]} ({run})")
    return 0


def model_figures(params):
    check(params)
    Ring(params)
    Pumps(params)
    figures = {}

    least, widest = worst(loop_cases(params))
    figures["pm_min_deg"] = least["pm"]
    figures["bw_max_mhz"] = widest["fc"] / 1e6
    for gear, wide in GEARS:
        loop, _ = equations.loop_at(params, N_MAIN, wide)
        figures[f"bw_{gear}_mhz"] = equations.crossover_hz(**loop) / 1e6
        figures[f"pm_{gear}_deg"] = equations.phase_margin_deg(**loop)
    figures["gain_ratio"] = gain_ratio(params)

    # jitter where the loop can sit: the lock point and both window ends
    budgets = noise.window_budgets(params)
    worst_at, _ = noise.worst_point(budgets)
    budget = budgets[worst_at]
    figures["jitter_ps"] = budget["total_s"] * 1e12
    figures["jitter_worst_vctrl_v"] = budget["vctrl"]
    for name in noise.SOURCES:
        figures[f"jitter_{name}_ps"] = budget["jitter_s"][name] * 1e12
        figures[f"share_{name}_pct"] = budget["share_pct"][name]
    for point, result in budgets.items():
        figures[f"jitter_{point}_ps"] = result["total_s"] * 1e12
        figures[f"bw_narrow_{point}_mhz"] = equations.crossover_hz(**result["loop"]) / 1e6
    figures["bw_narrow_window_mhz"] = min(figures[f"bw_narrow_{point}_mhz"] for point in budgets)

    for ndiv in DIVIDERS:
        figures[f"release_error_n{ndiv}_ns"] = release_error_s(params, ndiv) * 1e9

    figures["gear_step_ps"] = gear_step_ps(params)
    span = temperature_span(params)
    if span is not None:
        figures["temp_span_low_c"], figures["temp_span_high_c"] = span
    return figures


def print_figures(figures, file=sys.stdout):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=file)
    if "temp_span_low_c" not in figures:
        print("temp_span_low_c and temp_span_high_c not printed: ring.f_temp is empty", file=file)


# ---- lock time from the harness's trace ----------------------------------------------------

def lock_trace_figures(trace, target_hz, write_time):
    """lock_us and gear_changes of a lock-time run, from the per-period trace.

    lock_us runs from the M write to the start of the last stretch of periods whose
    mean ring frequency lies within 100 ppm of the target. That stretch must reach
    the end of the trace, last 10 us or more and end with the lock flag set.
    gear_changes counts GEAR transitions after the write.
    """
    if isinstance(trace, dict):
        lengths = {len(values) for values in trace.values()}
        if len(lengths) != 1:
            raise ModelError("trace columns differ in length")
        trace = [dict(zip(trace, row)) for row in zip(*trace.values())]
    if len(trace) < 2:
        raise ModelError("the trace holds fewer than two periods")
    for index, row in enumerate(trace):
        for key in ("time", "gear", "f_vco", "lock"):
            if key not in row:
                raise ModelError(f"trace period {index} has no {key}")
        if not (math.isfinite(row["time"]) and math.isfinite(row["f_vco"])):
            raise ModelError(f"trace period {index} holds a value that is not finite")
    if any(later["time"] <= earlier["time"] for earlier, later in zip(trace, trace[1:])):
        raise ModelError("trace times do not rise")
    period = trace[-1]["time"] - trace[-2]["time"]

    after = [index for index, row in enumerate(trace) if row["time"] >= write_time]
    if not after:
        raise ModelError("the trace ends before the M write")
    first = after[0]

    start = len(trace)
    while start > first and abs(trace[start - 1]["f_vco"] / target_hz - 1) * 1e6 <= LOCK_LIMIT_PPM:
        start -= 1
    if start == len(trace):
        raise ModelError(f"the ring ends more than {LOCK_LIMIT_PPM:g} ppm off {target_hz / 1e9:.4g} GHz")
    stay = trace[-1]["time"] + period - trace[start]["time"]
    if stay < LOCK_STAY_S * (1 - 1e-9):
        raise ModelError(f"the ring stays within {LOCK_LIMIT_PPM:g} ppm for only {stay * 1e6:.2f} us at the end")
    if not trace[-1]["lock"]:
        raise ModelError("the lock flag is not set at the end of the trace")

    gears = [bool(row["gear"]) for row in trace[max(first - 1, 0):]]
    changes = sum(1 for earlier, later in zip(gears, gears[1:]) if earlier != later)
    return {"lock_us": (trace[start]["time"] - write_time) * 1e6, "gear_changes": changes}


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
