"""The model and loop benches: blocks measured at the corner, the model, and the loop runs."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import agreement, cosim, measure, noise, waves
from model import figures as model_figures
from model import params as model_params
from model.decks import (CORRECTOR_CYCLES, GEAR_CYCLES, GEAR_NARROW_CYCLES, GEAR_STEP_NS, LOCKED_CYCLES,
    LOCKED_OFFSETS_PS, PERIOD, REF_START_NS, RSTB_NS, SEARCH_CYCLES, SETTLE_CYCLES, STEP_NS, TARGETS,
    TUNE_CYCLES, TUNE_POINTS, TUNE_SKIP, corrector_deck, settling_deck, tuning_deck, whole_deck, whole_timing)
from model.plant import DIVIDERS, race_fast
from model.sim import (BenchError, Simulator, Unreachable, capacitor_nodes, environment, instance_cells,
                       netlist_label, prepare, provenance)
from model.waves import (CHAIN_NAMES, LOCK_LIMIT_PPM, SETTLE_NAMES, WHOLE_NAMES, chain_figures, edges,
    final_values, gear_figures, lock_point, locked_figures, ring_frequency, settle_figures)



def tune(sim, settings, name, band, points, target):
    sim.run(name, tuning_deck(settings, name, band, points, target, TUNE_CYCLES))
    curve = []
    for index, volts in enumerate(points):
        data = waves.read_wrdata(settings["dir"] / f"{name}_{index}.txt", ["out"])
        try:
            curve.append((volts, ring_frequency(data["time"], data["out"], settings["vdd"], TUNE_SKIP,
                                                TUNE_CYCLES)))
        except waves.WaveError as error:
            raise BenchError(f"{name}: band {band} at {volts} V: {error}") from None
    return curve


def band_search(sim, settings, ndiv, divider, tag, vhold):
    """The logic's search: the fastest band still slow at VHOLD, by halves.

    Each trial band's ring frequency is judged by the RTL's race with the divider's
    first edge as measured (at the mean RSTB phase). A band too slow to give its
    periods within the run counts as slow. Returns the band and the (band, VHOLD,
    frequency) points that the search measured.
    """
    target = ndiv / PERIOD
    timing = {"fref_hz": 1 / PERIOD, "divider": divider}
    band, points = 0, []
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        name = f"search_{tag}_{trial}"
        sim.run(name, tuning_deck(settings, name, trial, [vhold], target, SEARCH_CYCLES))
        data = waves.read_wrdata(settings["dir"] / f"{name}_0.txt", ["out"])
        rising = waves.crossings(data["time"], data["out"], settings["vdd"] / 2)
        if len(rising) < TUNE_SKIP + SEARCH_CYCLES + 1:
            band = trial
            continue
        frequency = ring_frequency(data["time"], data["out"], settings["vdd"], TUNE_SKIP, SEARCH_CYCLES)
        points.append((trial, vhold, frequency))
        if not race_fast(timing, ndiv, frequency):
            band = trial
    return band, points


def loop_gain(case):
    """Kvco / N at the lock point, from the tuning curve's neighbouring points."""
    volts, freqs = np.array(case["curve"], dtype=float).T
    index = int(np.clip(np.searchsorted(volts, case["vctrl"]), 1, len(volts) - 1))
    slope = (freqs[index] - freqs[index - 1]) / (volts[index] - volts[index - 1])
    if not slope > 0:
        raise BenchError(f"tuning curve does not rise at {case['vctrl']:.3f} V")
    return slope / case["ndiv"]


def prepare_case(sim, settings, ndiv, vhold, divider):
    target = ndiv / PERIOD
    band, points = band_search(sim, settings, ndiv, divider.result()["divider"], f"n{ndiv}", vhold)
    curve = tune(sim, settings, f"tuning_n{ndiv}", band, TUNE_POINTS, target)
    case = {"ndiv": ndiv, "target": target, "band": band, "curve": curve, "search": points}
    try:
        case["vctrl"] = lock_point(curve, target)
    except Unreachable as error:
        case["unreachable"] = str(error)
    return case


def plot_transient(data, vdd, title, path, window=None, panels=(), marks=None):
    """Phase error and VCTRL over time, then each (signal, label) of panels, with the
    (volts, label) levels of marks[signal] drawn across its panel."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    reference, divided = edges(data, vdd)
    times, errors = waves.phase_errors(reference, divided, PERIOD)
    time_us = data["time"] * 1e6
    rows = 2 + len(panels)
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=(7, 1.75 * rows))
    axes[0].plot(times * 1e6, errors * 1e9, ".", markersize=2)
    axes[0].set_ylabel("phase error (ns)")
    axes[1].plot(time_us, data["vctrl"])
    if window is not None:
        axes[1].axhspan(*window, color="0.9")
    axes[1].set_ylabel("VCTRL (V)")
    for axis, (signal, label) in zip(axes[2:], panels):
        axis.plot(time_us, data[signal])
        axis.set_ylabel(label)
        for volts, name in (marks or {}).get(signal, []):
            axis.axhline(volts, color="0.4", linestyle="--", linewidth=1)
            axis.annotate(f"{name} {volts:.3f} V", (time_us[-1], volts), xytext=(-4, 3),
                          textcoords="offset points", ha="right", fontsize=7)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_gear(data, vdd, corner, window, path, trips=None):
    """The gear run, with the indicator's trip levels (upper, lower) on VA."""
    marks = {"va": [(trips[0], "wide above"), (trips[1], "narrow below")]} if trips else None
    plot_transient(data, vdd, f"robgear lock transient, {corner} corner, 1.0 GHz, gear run\n"
                   "transistor PFD, pumps, filter, indicator; behavioural ring and dividers; "
                   f"{os.environ.get('ROBGEAR_RUN', 'loop bench')}", path, window,
                   [("va", "VA (V)"), ("gear", "GEAR (V)")], marks)


def behavioural_provenance(settings, run, case, delay, start):
    core = ", ".join(instance_cells(settings["top"], "robgear_core"))
    volts = [volts for volts, _ in case["curve"]]
    provenance(settings, run,
               f"transistor {core} (robgear_core); behavioural ring and dividers fitted to the "
               f"ring's band {case['band']} tuning curve ({len(volts)} points, {volts[0]:.2f} to "
               f"{volts[-1]:.2f} V, transistor ring, this corner), N {case['ndiv']}, divider delay "
               f"{delay * 1e9:.3f} ns from the chain run; {start}")


# ---- ring points for the model --------------------------------------------------

# the ends of the band range, at VHOLD, for the logic's band 0 and band 31 rules
END_BANDS = (0, 31)
# the N = 20 band at the ends of the temperature range, for the calibration's span
SPAN_TEMPS = (-40.0, 125.0)
SPAN_POINTS = [0.40, 0.60, 0.75]


def ring_points(cases):
    """Every ring point measured at this corner, as (band, VCTRL, frequency)."""
    points = []
    for case in cases.values():
        points += case["search"]
        points += [(case["band"], volts, frequency) for volts, frequency in case["curve"]]
    return points


def end_band_points(sim, settings, vhold):
    points = []
    for band in END_BANDS:
        name = f"ends_{band}"
        points += [(band, volts, frequency) for volts, frequency in
                   tune(sim, settings, name, band, [vhold], TARGETS[20] if band else TARGETS[10])]
    return points


def temperature_points(sim, settings, band):
    points = []
    for temp in SPAN_TEMPS:
        name = f"span_{'m' if temp < 0 else 'p'}{abs(temp):.0f}"
        sim.run(name, tuning_deck(settings, name, band, SPAN_POINTS, TARGETS[20], TUNE_CYCLES, temp=temp))
        for index, volts in enumerate(SPAN_POINTS):
            data = waves.read_wrdata(settings["dir"] / f"{name}_{index}.txt", ["out"])
            try:
                frequency = ring_frequency(data["time"], data["out"], settings["vdd"], TUNE_SKIP, TUNE_CYCLES)
            except waves.WaveError as error:
                raise BenchError(f"{name}: band {band} at {volts} V, {temp:g} C: {error}") from None
            points.append((temp, volts, frequency))
    return points


def corner_params(settings, cases, points, blocks, delay, span=()):
    """The model's parameters at this corner, from this run's measurements alone."""
    params = {"corner": settings["corner"], "vdd": settings["vdd"], "temp": settings["temp"],
              "netlist": netlist_label(settings), "fref_hz": 1 / PERIOD,
              "ring": {"points": [list(point) for point in points],
                       "lock_bands": {str(ndiv): case["band"] for ndiv, case in cases.items()},
                       "f_temp": [list(point) for point in span]},
              "divider": {"delay_s": delay}}
    for key, value in blocks.items():
        if key == "divider" and "delay_s" not in value:
            params[key] |= value
            continue
        if key in params:
            raise BenchError(f"block measurements and ring runs both give {key}")
        params[key] = value
    return params


def print_figures(figures, reasons=None):
    """Every finite figure as "name = value"; the others are named with their reason,
    so that a row that reads one fails as not measured."""
    reasons = reasons or {}
    for name, value in figures.items():
        if np.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            why = reasons.get(name, f"the run never stayed within {LOCK_LIMIT_PPM:g} ppm")
            print(f"{name} not printed: {why}")


def chain_run(sim, settings, case):
    """Ring and dividers alone: divider delay, ring duty and the first FB edge, with one
    reference edge at the end for the receiver's lag."""
    # the first FB edge comes about N + 1 ring cycles after RSTB
    chain_stop = RSTB_NS + (case["ndiv"] + 8) * 1e9 / case["target"] + 2.0
    late_edge = (chain_stop - 1.5) * 1e-9
    sim.run("chain", whole_deck(settings, "chain", case["band"], case["vctrl"], chain_stop,
                                late_edge, ["v(xpll.vco_out)", "v(xpll.half)", "v(fb)", "v(ref)"],
                                repeat=1e-6))
    chain = chain_figures(waves.read_wrdata(settings["dir"] / "chain.txt", CHAIN_NAMES), settings["vdd"],
                          late_edge)
    provenance(settings, "chain", f"whole transistor deck from robgear, one late REF edge, band "
               f"{case['band']}, N 20, VCTRL {case['vctrl']:.4f} V, RSTB released at {RSTB_NS} ns")
    return chain


def settle_names(measured, tag, lock, spe):
    """A settling run's figures, as settle_figures gives them, under the names that the
    rows read (lock, spe) and under the run's own tag."""
    missing = [key for key in ("lock_ppm", "spe_ps", "offset_ps", "drift_ps", "settled_us") if key not in measured]
    if missing:
        raise BenchError(f"settling figures without {', '.join(missing)}")
    return {lock: measured["lock_ppm"], spe: measured["spe_ps"], f"offset_{tag}_ps": measured["offset_ps"],
            f"drift_{tag}_ps": measured["drift_ps"], f"settled_{tag}_us": measured["settled_us"]}


def lock_case(case):
    if "unreachable" in case:
        raise BenchError(f"N = {case['ndiv']}: {case['unreachable']}")
    return case


# ---- the model bench ------------------------------------------------------------

RING_NOISE = ("isf_linearity_pct", "pn_100k_dbc", "pn_1m_dbc")
NOISE_LINES = {"ring_jitter_ps": ("ring_white", "ring_flicker"), "bias_jitter_ps": ("bias_path", "fine_path"),
               "bias_block_jitter_ps": ("bias_block",)}
LINE_GROUPS = {"ring": ("ring",), "bias and fine path": ("bias", "fine")}
TOP_DEVICES = 4


def ring_noise_lines(params, ring):
    """The ring's budget lines under the corner's narrow loop at N = 20, each at the worst
    of the lock point and both window ends, and under the nominal loop, and the vco's
    devices under the corner's loop where the ring line is worst, largest first.

    ring is the vco_noise arithmetic's result on this run's deck. Returns the figures,
    the device rows and the loop."""
    noise_bench = measure.noise_bench()
    budgets = noise.window_budgets(params)
    figures = {}
    for name, sources in NOISE_LINES.items():
        point, worst = noise.worst_point(budgets, sources)
        figures[name] = 1e12 * worst
        figures[name.replace("_ps", "_vctrl_v")] = budgets[point]["vctrl"]
    loop = budgets[noise.worst_point(budgets, NOISE_LINES["ring_jitter_ps"])[0]]["loop"]
    try:
        nominal = noise_bench.loop_figures(ring)
        rows = noise_bench.device_rows(ring, loop)
    except noise_bench.BenchError as error:
        raise BenchError(f"vco_noise: {error}") from None
    figures |= {name: nominal[name] for name in RING_NOISE}
    figures |= {f"nominal_{name}": nominal[name] for name in NOISE_LINES}
    return figures, rows, loop


def model_bench(settings, sim, pool):
    run = settings["dir"]
    divider = pool.submit(measure.measure_divider, sim, settings)
    taps = measure.measure_taps(sim, settings)
    blocks = pool.submit(measure.measure_blocks, sim, settings, noise=True, taps=taps, divider=divider)
    ends = pool.submit(end_band_points, sim, settings, taps["vhold_v"])
    cases = {ndiv: pool.submit(prepare_case, sim, settings, ndiv, taps["vhold_v"], divider) for ndiv in DIVIDERS}
    main_case = lock_case(cases[20].result())
    span = pool.submit(temperature_points, sim, settings, main_case["band"])
    chain = chain_run(sim, settings, main_case)
    cases = {ndiv: lock_case(future.result()) for ndiv, future in cases.items()}
    points = ring_points(cases) + ends.result()
    params = corner_params(settings, cases, points, blocks.result(), chain["delay"], span.result())
    model_params.save(params, run / "params.json")
    provenance(settings, "model", f"the model at this corner, its parameters from this run's block and ring "
               f"runs ({netlist_label(settings)}), written to params.json")

    figures = model_figures.model_figures(params)
    model_figures.print_cases(model_figures.loop_cases(params))
    model_figures.print_window(params)

    # the ring's budget lines and the devices that carry them
    noise_bench = measure.noise_bench()
    try:
        ring = noise_bench.spectra(run, Path(settings["SIGNOFF_NETLIST"]).read_text())
    except noise_bench.BenchError as error:
        raise BenchError(f"vco_noise: {error}") from None
    lines, rows, loop = ring_noise_lines(params, ring)
    figures |= lines
    noise_bench.write_device_table(run / noise_bench.DEVICE_TABLE, rows, loop)
    print(f"vco noise by device under the corner's narrow loop ({noise_bench.describe_loop(loop)}), "
          f"all in {noise_bench.DEVICE_TABLE}")
    for line, groups in LINE_GROUPS.items():
        for jitter, device, group, _, _, nets in [row for row in rows if row[2] in groups][:TOP_DEVICES]:
            print(f"  {line:18s} {device:32s} {nets:28s} {group:5s} {jitter:7.3f} ps")
    model_figures.plot_phase_noise(params, run / "phase_noise.png",
                                   model_figures.phase_noise_title(params, "signoff's model bench"))
    lock = pool.submit(cosim.lock_time, params, run / "cosim")
    decision = pool.submit(cosim.search_decision, params, run / "decision")
    figures |= lock.result()
    provenance(settings, "lock_time", "the RTL in Icarus under cocotb around the model's plant with this "
               "corner's parameters: cold start at N = 10, then M written to step N from 10 to 20, back to 10, "
               "and up and down through every N by one step, each step run until settled; lock_us, the worst "
               "step's, from its write until the ring stays within 100 ppm of the target")
    figures |= decision.result()
    provenance(settings, "decision", "the RTL in Icarus under cocotb around the model's plant with this "
               "corner's parameters: the search's first trial band with the ring scaled to a share of the "
               "target, bisected to the share at which the race turns fast, with the earliest and latest first "
               "FB edge that the divider run measured over the RSTB phases")
    return figures, {}


# ---- the loop bench ---------------------------------------------------------------

# "full" puts the whole transistor settling run in place of the two-run form
LOOP_RUNS = "ROBGEAR_LOOP_RUNS"


def full_loop(environ=None):
    text = (os.environ if environ is None else environ).get(LOOP_RUNS, "")
    if text not in ("", "full"):
        raise BenchError(f"{LOOP_RUNS} is {text!r}, not full (or unset for the two-run form)")
    return text == "full"


def full_run(settings, sim, case, chain, presets):
    """The whole transistor deck, started as the locked runs are but with the settling
    runs' phase step, for as many cycles as they last, and read as they are."""
    name = "full_n20"
    vdd = settings["vdd"]
    reference, stop_ns = whole_timing(chain["first_fb"], chain["ref_lag"], STEP_NS * 1e3, SETTLE_CYCLES)
    sim.run(name, whole_deck(settings, name, case["band"], case["vctrl"], stop_ns, reference,
                             ["v(ref)", "v(fb)", "v(vctrl)", "v(va)", "v(gear)"], presets,
                             top="top_metered.spice", only_saves=True))
    data = waves.read_wrdata(settings["dir"] / f"{name}.txt", SETTLE_NAMES)
    if data["time"][-1] < stop_ns * 1e-9 * (1 - 1e-6):
        raise BenchError(f"{name}: ended at {data['time'][-1] * 1e6:.3f} us, not at {stop_ns / 1e3:.3f} us")
    measured = settle_figures(data, vdd)
    label = netlist_label(settings)
    plot_transient(data, vdd, f"robgear settling, {settings['corner']} corner, 1.0 GHz, {STEP_NS:g} ns phase "
                   f"step, {SETTLE_CYCLES} reference cycles\nwhole transistor deck ({label}); "
                   f"{os.environ.get('ROBGEAR_RUN', 'loop bench')}", settings["dir"] / "full_loop.png")
    provenance(settings, name, f"whole transistor deck from robgear ({label}), every block on transistors, "
               f"reference set {STEP_NS * 1e3:.0f} ps ahead of the first FB edge ({measured['step_ns']:.3f} ns "
               f"at the PFD), band {case['band']}, N 20, VCTRL {case['vctrl']:.4f} V, corrector preset from "
               f"the corrector run, RSTB released at {RSTB_NS} ns, {SETTLE_CYCLES} cycles, read over the last "
               f"{waves.LOCK_CYCLES}")
    return settle_names(measured, "full", "lock_error_ppm", "spe_ps")


def loop_bench(settings, sim, pool):
    run = settings["dir"]
    vdd = settings["vdd"]
    full = full_loop()
    figures = {}
    taps = measure.measure_taps(sim, settings)
    vhold = taps["vhold_v"]
    figures["vhold_v"] = vhold
    divider = pool.submit(measure.measure_divider, sim, settings, brief=True)
    blocks = None if full else pool.submit(measure.measure_blocks, sim, settings, noise=False, taps=taps,
                                            divider=divider)
    cases = {ndiv: pool.submit(prepare_case, sim, settings, ndiv, vhold, divider)
             for ndiv in ((20,) if full else TARGETS)}
    main_case = lock_case(cases[20].result())
    for name in ["band", "vctrl"]:
        figures[f"{name}_n20"] = main_case[name]
    chain = chain_run(sim, settings, main_case)
    figures["divider_delay_ns"] = chain["delay"] * 1e9
    figures["ring_duty_pct"] = chain["ring_duty"] * 100

    # corrector alone, for the locked runs' preset
    nodes = capacitor_nodes(Path(settings["SIGNOFF_NETLIST"]).read_text(), "dcc")
    # each block's supply meter in the locked runs' top level
    meters = settings["meters"]

    def corrector():
        sim.run("corrector", corrector_deck(settings, "corrector", chain["ring_hz"], chain["ring_duty"],
                                            nodes, CORRECTOR_CYCLES))
        data = waves.read_wrdata(run / "corrector.txt", nodes)
        return final_values(data, nodes)

    def locked(offset):
        presets, _ = preset.result()
        reference, stop_ns = whole_timing(chain["first_fb"], chain["ref_lag"], offset, LOCKED_CYCLES)
        name = f"locked_{'p' if offset > 0 else 'm'}{abs(offset):.0f}"
        saves = ["v(ref)", "v(fb)", "v(vctrl)", "v(xpll.xcore.xlf.n1)", "i(vdd)", "v(clk_ser)"]
        saves += [f"i(v.xpll.{meter})" for meter in meters.values()]
        saves += [f"v(xpll.xdcc.{node})" for node in nodes]
        sim.run(name, whole_deck(settings, name, main_case["band"], main_case["vctrl"], stop_ns,
                                 reference, saves, presets, top="top_metered.spice"))
        names = WHOLE_NAMES + [f"idd_{cell}" for cell in meters] + [f"dcc_{node}" for node in nodes]
        return name, waves.read_wrdata(run / f"{name}.txt", names)

    def corrector_provenance(runs):
        provenance(settings, "corrector", f"transistor bias, vco_buf, div2_tspc, dcc, clkbuf and the "
                   f"serializer load, fed at {chain['ring_hz'] / 1e9:.4f} GHz and the ring's "
                   f"{chain['ring_duty'] * 100:.1f} % duty; presets {', '.join(nodes)} for {runs}")

    if full:
        presets, corrector_drift = corrector()
        figures["corrector_drift_mv"] = corrector_drift * 1e3
        corrector_provenance("the full run")
        return figures | full_run(settings, sim, main_case, chain, presets), {}

    # the filter with every load on VCTRL, and the ring's own input capacitance for the
    # settling runs' behavioural ring, from the block measurements
    filters = blocks.result()["filter"]
    ring_input = (filters["ring_input_f"], filters["ring_input_a"])
    figures["ring_input_pf"] = ring_input[0] * 1e12
    figures["ring_input_pa"] = ring_input[1] * 1e12

    def settle(name, case, vctrl, late_ns, cycles, narrow_cycles=None):
        text = sim.run(name, settling_deck(settings, name, case, vctrl, late_ns, cycles, chain["delay"],
                                           ring_input, narrow_cycles))
        data = waves.read_wrdata(run / f"{name}.txt", SETTLE_NAMES)
        # ngspice reports a stop condition as an interrupted run, so a short run
        # must show the condition
        full = data["time"][-1] >= (REF_START_NS * 1e-9 + cycles * PERIOD) * (1 - 1e-6)
        if not full and "condition met" not in text:
            raise BenchError(f"{name}: ended at {data['time'][-1] * 1e6:.3f} us without its stop condition")
        return data

    preset = pool.submit(corrector)
    gear = pool.submit(settle, "gear", main_case, vhold, GEAR_STEP_NS, GEAR_CYCLES, GEAR_NARROW_CYCLES)
    locked_runs = [pool.submit(locked, offset) for offset in LOCKED_OFFSETS_PS]
    settle_main = pool.submit(settle, "settle_n20", main_case, main_case["vctrl"], STEP_NS, SETTLE_CYCLES)
    low_case = cases[10].result()
    if "unreachable" in low_case:
        print(f"settle_n10: not run, so lock_n10_ppm is not measured: {low_case['unreachable']}")
        low_case = None
    else:
        figures["band_n10"] = low_case["band"]
        figures["vctrl_n10"] = low_case["vctrl"]
        figures["gain_ratio_n10"] = loop_gain(low_case) / loop_gain(main_case)
        settle_low = pool.submit(settle, "settle_n10", low_case, low_case["vctrl"], STEP_NS, SETTLE_CYCLES)

    # filter, then the locked runs
    c_vctrl, c_n1 = filters["c2_f"], filters["c1_f"]
    figures["filter_c2_pf"] = c_vctrl * 1e12
    figures["filter_c1_pf"] = c_n1 * 1e12
    presets, corrector_drift = preset.result()
    figures["corrector_drift_mv"] = corrector_drift * 1e3
    corrector_provenance("the locked runs")
    locked_data = [(offset, future.result()) for offset, future in zip(LOCKED_OFFSETS_PS, locked_runs)]
    measured, reasons = locked_figures([(offset, data) for offset, (_, data) in locked_data],
                                       main_case["curve"], 20, c_vctrl, c_n1, vdd)
    figures |= measured
    for offset, (name, data) in locked_data:
        start, stop = waves.count_window(edges(data, vdd)[0], LOCKED_CYCLES, PERIOD)
        shift = max(waves.mean_shift(data["time"], data[f"dcc_{node}"], start, stop, PERIOD)
                    for node in nodes)
        figures[f"corrector_move_{name[7:]}_mv"] = shift * 1e3
        provenance(settings, name, f"whole transistor deck from robgear, every block on transistors, "
                   f"reference set {offset:+.0f} ps ahead of the first FB edge "
                   f"({figures[f'offset_{name[7:]}_ps']:+.0f} ps at the PFD), band {main_case['band']}, "
                   f"N 20, VCTRL {main_case['vctrl']:.4f} V, corrector preset from the corrector run, "
                   f"a 0 V meter in each block's supply (top_metered.spice)")

    def record_settle(name, case, result, lock, spe):
        measured = settle_figures(result, vdd)
        figures.update(settle_names(measured, name[7:], lock, spe))
        behavioural_provenance(settings, name, case, chain["delay"],
                               f"{measured['step_ns']:.3f} ns phase step at the PFD from VCTRL "
                               f"{case['vctrl']:.4f} V, narrow gear, {SETTLE_CYCLES} cycles, read over "
                               f"the last {waves.LOCK_CYCLES}")
        return measured["drift_ps"]

    settle_data = settle_main.result()
    drifts = [record_settle("settle_n20", main_case, settle_data, "lock_error_ppm", "spe_ps")]
    if low_case is not None:
        drifts.append(record_settle("settle_n10", low_case, settle_low.result(), "lock_n10_ppm", "spe_n10_ps"))
    figures["spe_drift_ps"] = waves.worst(drifts, max)

    # the model on the same phase step
    cases = {ndiv: case for ndiv, case in ((20, main_case), (10, low_case)) if case is not None}
    params = corner_params(settings, cases, ring_points(cases), blocks.result(), chain["delay"])
    model_params.save(params, run / "params.json")
    figures |= agreement.compare(params, settle_data, vdd, main_case, run / "model_agreement.png")
    provenance(settings, "model_agreement", "the model's plant on the settle_n20 run's phase step, started "
               "from the phase and frequency offset of that run's first FB periods; parameters from this "
               "run's block and ring runs")

    gear_data = gear.result()
    figures |= gear_figures(gear_data, vdd)
    plot_gear(gear_data, vdd, settings["corner"], params["window_v"], run / "lock_transient.png",
              (params["lsi"]["v_high"], params["lsi"]["v_low"]))
    behavioural_provenance(settings, "gear", main_case, chain["delay"],
                           f"released at VHOLD ({vhold:.4f} V, the bias block's) with an {GEAR_STEP_NS} ns "
                           "phase error in the narrow gear, "
                           f"stopped at {gear_data['time'][-1] * 1e6:.2f} us, {GEAR_NARROW_CYCLES} "
                           f"cycles after GEAR last returned narrow or at the {GEAR_CYCLES}-cycle cap")
    return figures, reasons


BENCHES = {"model": model_bench, "loop": loop_bench}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise BenchError(f"usage: python3 -m model.bench {{{','.join(BENCHES)}}}")
    settings = environment()
    prepare(settings)
    sim = Simulator(settings["dir"])
    with ThreadPoolExecutor(max_workers=8) as pool:
        try:
            figures, reasons = BENCHES[argv[1]](settings, sim, pool)
        except BaseException:
            sim.stop()
            raise
    for name, seconds in sorted(sim.cpu.items()):
        figures[f"{name}_cpu_s"] = seconds
    figures["cpu_s"] = sum(sim.cpu.values())
    print_figures(figures, reasons)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, waves.WaveError, model_params.ParamsError, model_figures.ModelError,
            cosim.CosimError) as error:
        print(f"{' '.join(sys.argv[1:2]) or 'model'} bench: {error}", file=sys.stderr)
        sys.exit(1)
