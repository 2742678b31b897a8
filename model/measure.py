"""Block measurements at the corner, each returning its part of the model's parameters."""

import functools
import importlib.util
import math
import re
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from model import block_decks as decks
from model import waves
from model.waves import NUMBER, log_values
from model.sim import ROOT, BenchError, provenance


# ---- files and log lines ------------------------------------------------------------

def read_sweep(path, count=1):
    """Sweep values and `count` vectors from an ngspice wrdata file, in the file's order.

    Each vector comes with its own copy of the sweep, which must agree, and the sweep
    must run one way, up or down."""
    path = Path(path)
    try:
        table = waves.read_columns(path, 2 * count, 2)
    except waves.WaveError as error:
        raise BenchError(str(error)) from None
    scale = table[:, 0]
    for column in range(2, 2 * count, 2):
        if not np.allclose(table[:, column], scale, rtol=1e-9, atol=1e-15):
            raise BenchError(f"{path.name}: sweep columns disagree")
    steps = np.diff(scale)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise BenchError(f"{path.name}: the sweep does not run one way")
    return scale, [table[:, column + 1] for column in range(0, 2 * count, 2)]


def pump_table(path, grid):
    """One pump current on the VCTRL grid, whichever way the sweep ran."""
    volts, (current,) = read_sweep(path)
    order = np.argsort(volts)
    volts, current = volts[order], current[order]
    if len(volts) != len(grid) or not np.allclose(volts, grid, atol=1e-6):
        raise BenchError(f"{Path(path).name}: sweep {volts[0]:.3f}..{volts[-1]:.3f} V in {len(volts)} points "
                         f"is not the grid {grid[0]:.2f}..{grid[-1]:.2f} V in {len(grid)}")
    return current


# ---- pumps ----------------------------------------------------------------------------

def pump_grid(vdd):
    """The pump sweep's VCTRL points, ground to VDD."""
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not (vdd > 0 and math.isfinite(vdd)):
        raise BenchError(f"VDD {vdd!r} is no supply voltage for the pump sweep")
    return np.round(np.linspace(0.0, vdd, decks.PUMP_STEPS + 1), 6)


def magnitude(current, name):
    """A pump current in its own direction, floored at zero past compliance.

    More than a few nA the wrong way is a swapped meter or switch, not a pump out of
    compliance, so it fails. At the rails the off switch leaks up to 4 nA (the wide
    pump at slow)."""
    current = np.asarray(current, dtype=float)
    if current.size == 0 or not np.all(np.isfinite(current)):
        raise BenchError(f"{name}: no current or one that is not finite")
    if current.min() < -1e-8 or not current.max() > 0:
        raise BenchError(f"{name}: current runs the wrong way ({current.min():.3g} to {current.max():.3g} A)")
    return np.maximum(current, 0.0)


def flicker_fit(freq, density, low, high):
    """White level and flicker coefficient of S(f) = white + flicker / f through the
    spectrum's values at two frequencies."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if not (freq.min() <= low < high <= freq.max()):
        raise BenchError(f"noise spectrum {freq.min():.3g}..{freq.max():.3g} Hz does not hold {low:g} and {high:g} Hz")
    if np.any(density <= 0):
        raise BenchError("noise density is not positive")
    at = lambda f: float(np.exp(np.interp(np.log(f), np.log(freq), np.log(density))))
    s_low, s_high = at(low), at(high)
    flicker = (s_low - s_high) / (1 / low - 1 / high)
    white = s_high - flicker / high
    if not (flicker >= 0 and white > 0):
        raise BenchError(f"noise {s_low:.3g} at {low:g} Hz and {s_high:.3g} at {high:g} Hz fit no white "
                         "level with a flicker part")
    return white, flicker


def measure_pumps(sim, settings):
    folder = settings["dir"]
    grid = pump_grid(settings["vdd"])
    sim.run("block_pump", decks.pump_deck(settings))
    signs = {"main_up": -1, "main_dn": 1, "wide_up": -1, "wide_dn": 1}
    pump = {"v": [float(volts) for volts in grid]}
    for name, sign in signs.items():
        current = sign * pump_table(folder / f"pump_{name}.txt", grid)
        pump[f"{name}_a"] = [float(value) for value in magnitude(current, name)]
    freq, (amplitude,) = read_sweep(folder / "pump_noise.txt")
    white, flicker = flicker_fit(freq, amplitude ** 2, decks.NOISE_START_HZ, decks.NOISE_WHITE_HZ)
    pump["noise_a2_hz"] = white
    pump["flicker_a2"] = flicker
    provenance(settings, "block_pump", "transistor bias, cp_main and cp_wide on a held VCTRL, dc sweeps "
               f"{grid[0]:.2f} to {grid[-1]:.2f} V, main pump noise with UP and DN on at {decks.PUMP_VCTRL} V")
    return {"pump": pump}


# ---- PFD ------------------------------------------------------------------------------

def pulse_widths(time, value, level):
    """Width of every whole high pulse: each rising edge to the falling edge after it."""
    rising = waves.crossings(time, value, level, rising=True)
    falling = waves.crossings(time, value, level, rising=False)
    widths = []
    for edge in rising:
        later = falling[falling > edge]
        if len(later):
            widths.append(later[0] - edge)
    return np.array(widths)


def least_pulse(time, up, dn, level, cycles):
    """Mean of UP's and DN's last widths, when each has one pulse every cycle."""
    last = []
    for name, value in (("UP", up), ("DN", dn)):
        widths = pulse_widths(time, value, level)
        if len(widths) != cycles:
            raise BenchError(f"{name}: {len(widths)} pulses in {cycles} reference cycles")
        last.append(widths[-1])
    return float(np.mean(last))


def measure_pfd(sim, settings):
    vdd = settings["vdd"]
    sim.run("block_pfd", decks.pfd_deck(settings))
    data = waves.read_wrdata(settings["dir"] / "block_pfd.txt", ["up", "dn"])
    width = least_pulse(data["time"], data["up"], data["dn"], vdd / 2, decks.PFD_CYCLES)
    provenance(settings, "block_pfd", "transistor receivers, pfd, cp_main, cp_wide and lsi, reference and FB "
               f"edges together, pulse {decks.PFD_CYCLES} of {decks.PFD_CYCLES}")
    return {"pfd": {"min_pulse_s": width}}


# ---- indicator ------------------------------------------------------------------------

def trip_point(scale, logic, level, rising):
    """Sweep value at which a logic output crosses `level` in one direction, once."""
    found = waves.crossings(scale, logic, level, rising=rising)
    if len(found) != 1:
        raise BenchError(f"{len(found)} {'rising' if rising else 'falling'} crossings in the sweep, expected one")
    return float(found[0])


def ramp(time, value, low, high, start, stop):
    """Least-squares line (slope, value at time zero) through the samples between low
    and high volts and between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (value >= low) & (value <= high) & (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 5:
        raise BenchError(f"{np.count_nonzero(inside)} samples between {low:.3f} and {high:.3f} V, need 5")
    slope, offset = np.polyfit(time[inside], value[inside], 1)
    return float(slope), float(offset)


def indicator_currents(capacitance, rise, fall):
    """Charge and leak currents that give the ramps seen on a capacitance.

    VA climbs at (charge - leak) / C_A while UP is high and falls at leak / C_A."""
    if not (capacitance > 0 and rise > 0 and fall < 0):
        raise BenchError(f"C_A {capacitance:.3g} F, slopes {rise:.3g} and {fall:.3g} V/s make no indicator")
    leak = -fall * capacitance
    return rise * capacitance + leak, leak


def measure_lsi(sim, settings):
    folder = settings["dir"]
    half = settings["vdd"] / 2
    text = sim.run("block_lsi", decks.lsi_deck(settings))

    # thresholds from the slow sweeps
    volts, (acq, _) = read_sweep(folder / "block_lsi_up.txt", 2)
    v_high = trip_point(volts, acq, half, rising=True)
    volts, (acq, _) = read_sweep(folder / "block_lsi_down.txt", 2)
    v_low = trip_point(volts, acq, half, rising=False)

    # ramps from the transient
    # The clamp keeps sinking for a few ns after UP falls, so VA's clamp level for the
    # model is the leak ramp extrapolated back to that edge, not the level held under
    # the full charge current.
    data = waves.read_wrdata(folder / "block_lsi_tran.txt", ["va", "acq", "up"])
    start, stop = (edge * 1e-9 for edge in decks.LSI_UP_NS)
    time, va = data["time"], data["va"]
    if trip_point(time, data["acq"], half, rising=True) > stop:
        raise BenchError("ACQ did not rise while UP was held on")
    after = time > stop
    if trip_point(time[after], data["acq"][after], half, rising=False) <= stop:
        raise BenchError("ACQ did not fall after UP was released")
    held = float(np.mean(va[(time > stop - 20e-9) & (time < stop)]))
    rise, _ = ramp(time, va, 0.1, v_high - 0.05, start, stop)
    fall, offset = ramp(time, va, v_low + 0.05, min(v_high, held) - 0.05, stop, time[-1])
    v_clamp = offset + fall * stop
    if not v_high < v_clamp <= held + 1e-3:
        raise BenchError(f"VA's leak ramp starts at {v_clamp:.3f} V, not between V_H {v_high:.3f} V and the "
                         f"held level {held:.3f} V")

    _, iimag = log_values(text, "lsi_ac", 2)
    capacitance = iimag / (2 * np.pi * decks.LSI_AC_HZ)
    charge, leak = indicator_currents(capacitance, rise, fall)
    provenance(settings, "block_lsi", "transistor bias, lsi, cp_main, cp_wide and lf, UP held on "
               f"{decks.LSI_UP_NS[1] - decks.LSI_UP_NS[0]:g} ns then released, C_A at "
               f"{decks.LSI_HOLD_V} V, thresholds from dc sweeps of VA both ways, VA held at {held:.4f} V "
               "under the full charge current")
    return {"lsi": {"charge_a": charge, "leak_a": leak, "ca_f": capacitance,
                    "v_high": v_high, "v_low": v_low, "v_clamp": v_clamp}}


# ---- bias taps and window ----------------------------------------------------------------

def window_edges(up, down, level):
    """LO and HI trip points from sweeps of VCTRL up and down.

    Each sweep holds (VCTRL, LO, HI). LO is asserted on the way down and HI on the way
    up, and the releasing edges give the hysteresis."""
    up_volts, (up_lo, up_hi) = up
    down_volts, (down_lo, down_hi) = down
    return {"lo_assert": trip_point(down_volts, down_lo, level, rising=True),
            "lo_release": trip_point(up_volts, up_lo, level, rising=False),
            "hi_assert": trip_point(up_volts, up_hi, level, rising=True),
            "hi_release": trip_point(down_volts, down_hi, level, rising=False)}


def measure_taps(sim, settings):
    folder = settings["dir"]
    text = sim.run("block_taps", decks.taps_deck(settings))
    vhold, _, _ = log_values(text, "taps", 3)
    edges = window_edges(read_sweep(folder / "block_taps_up.txt", 2), read_sweep(folder / "block_taps_down.txt", 2),
                         settings["vdd"] / 2)
    if not edges["lo_assert"] < vhold < edges["hi_assert"]:
        raise BenchError(f"VHOLD {vhold:.4f} V lies outside the window {edges['lo_assert']:.4f}.."
                         f"{edges['hi_assert']:.4f} V")
    provenance(settings, "block_taps", "transistor bias with lf and vwin, VHOLD at the operating point, "
               f"trip points from dc sweeps of VCTRL both ways (hysteresis LO "
               f"{(edges['lo_release'] - edges['lo_assert']) * 1e3:.1f} mV, HI "
               f"{(edges['hi_assert'] - edges['hi_release']) * 1e3:.1f} mV)")
    return {"vhold_v": vhold, "window_v": [edges["lo_assert"], edges["hi_assert"]]}


# ---- filter ----------------------------------------------------------------------------------

def rc_network(current, n1, frequency):
    """R, C1 and C2 of the filter from one AC point with 1 V at VCTRL.

    current flows into VCTRL and n1 is the C1 node's voltage, both complex. The series
    branch carries j w C1 V(n1) through R, and the rest charges C2."""
    omega = 2 * np.pi * frequency
    if not n1.imag < 0:
        raise BenchError(f"filter: n1 does not lag VCTRL (imaginary part {n1.imag:.3g})")
    c1 = -current.real / (omega * n1.imag)
    series = 1j * omega * c1 * n1
    c2 = (current - series).imag / omega
    impedance = (1 - n1) / series
    if not (c1 > 0 and c2 > 0 and impedance.real > 0):
        raise BenchError(f"filter: R {impedance.real:.3g}, C1 {c1:.3g}, C2 {c2:.3g} make no sense")
    if abs(impedance.imag) > 0.05 * impedance.real:
        raise BenchError(f"filter: the zero resistor reads {impedance:.4g} ohm, not a resistance")
    return float(impedance.real), float(c1), float(c2)


def filter_point(text, gear):
    frequency, ireal, iimag, nreal, nimag = log_values(text, f"filter {gear}", 5)
    return rc_network(complex(ireal, iimag), complex(nreal, nimag), frequency)


def gear_step(time, vctrl, gear, level, settle):
    """VCTRL's change from just before GEAR falls to `settle` after it."""
    edge = trip_point(time, gear, level, rising=False)
    if not (time[0] < edge - 1e-9 and edge + settle <= time[-1]):
        raise BenchError("the gear edge leaves no room to measure the step")
    at = lambda when: float(np.interp(when, time, vctrl))
    return at(edge + settle) - at(edge - 1e-9)


GEAR_SETTLE_S = 1e-9


def measure_filter(sim, settings):
    folder = settings["dir"]
    text = sim.run("block_filter", decks.filter_deck(settings))
    r, c1, c2 = filter_point(text, "narrow")
    r_wide, c1_wide, _ = filter_point(text, "wide")
    if abs(c1_wide / c1 - 1) > 0.05:
        raise BenchError(f"filter: C1 reads {c1:.4g} F narrow and {c1_wide:.4g} F wide")
    text = sim.run("block_ring_input", decks.ring_input_deck(settings))
    ring_input = waves.ring_input_capacitance(text)
    ring_leak = waves.ring_input_current(text)
    sim.run("block_gear_step", decks.gear_step_deck(settings, ring_input))
    data = waves.read_wrdata(folder / "block_gear_step.txt", ["vctrl", "n1", "gear", "gearb"])
    step = gear_step(data["time"], data["vctrl"], data["gear"], settings["vdd"] / 2, GEAR_SETTLE_S)
    provenance(settings, "block_filter", f"transistor lf with every block on VCTRL (bias, cp_main and cp_wide "
               f"off, vwin, vco on band {decks.FILTER_BAND}), AC at VCTRL {decks.FILTER_VCTRL} V at each gear's "
               f"zero; gear step with the same loads, the ring as its input capacitance "
               f"({ring_input * 1e12:.3f} pF from block_ring_input, which also gives its dc input "
               f"current, {ring_leak * 1e12:.3g} pA), the lsi's drivers forced wide to narrow")
    return {"filter": {"r_ohm": r, "c1_f": c1, "c2_f": c2, "r_wide_ohm": r_wide, "gear_step_v": step,
                       "ring_input_f": ring_input, "ring_input_a": ring_leak}}


# ---- ring noise ---------------------------------------------------------------------------------

@functools.cache
def noise_bench():
    """benches/vco_noise.py, loaded once from its path."""
    spec = importlib.util.spec_from_file_location("vco_noise_bench", ROOT / "benches/vco_noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ring_sources(folder, netlist):
    """Free-running S_phi(f) of each source, from the vco_noise deck's files, by the
    vco_noise bench's own arithmetic."""
    result = noise_bench().spectra(folder, netlist)
    return result["lock"], result["grid"], result["sources"]


def measure_noise(sim, settings):
    folder = settings["dir"]
    text = sim.run("vco_noise", decks.vco_noise_deck(settings))
    if "vco_noise_band = " not in text or "steps failed" in text:
        raise BenchError("vco_noise: the deck did not reach its noise runs (see vco_noise.log)")
    bench = noise_bench()
    try:
        lock, grid, sources = ring_sources(folder, Path(settings["SIGNOFF_NETLIST"]).read_text())
    except bench.BenchError as error:
        raise BenchError(f"vco_noise: {error}") from None
    low, high = bench.BAND
    if grid[0] > low * 1.0001 or grid[-1] < high * 0.9999:
        raise BenchError(f"vco_noise: grid {grid[0]:.3g}..{grid[-1]:.3g} Hz does not cover {low:g}..{high:g} Hz")
    provenance(settings, "vco_noise", f"vco_noise deck on the judged netlist, band {lock['band']:.0f}, VCTRL "
               f"{lock['vctrl']:.4f} V, ring {lock['f_lock'] / 1e9:.4f} GHz free running")
    noise = {"f_hz": [float(f) for f in grid]}
    for name, density in sources.items():
        noise[name] = [float(value) for value in density]
    return {"noise": noise}


# ---- divider's first edge ----------------------------------------------------------------------

FIRST_LINE = re.compile(rf"^first (\d+) (\d+) (\S+)\s*$", re.MULTILINE)


def first_cycles(text, brief=False):
    """{N: [input cycles from RSTB to the first FB edge, one a phase]} from the deck's log."""
    found = {}
    for ndiv, phase, value in FIRST_LINE.findall(text):
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise BenchError(f"divider: N = {ndiv}, phase {phase} gives {value!r}, not a time")
        found.setdefault(int(ndiv), {})[int(phase)] = float(value)
    cycles = {}
    for ndiv in decks.BRIEF_DIVIDERS if brief else decks.DIVIDERS:
        wanted = decks.first_phases(ndiv, brief)
        phases = found.get(ndiv, {})
        if sorted(phases) != list(range(wanted)):
            raise BenchError(f"divider: N = {ndiv} has first edges at {len(phases)} of {wanted} phases")
        values = [phases[phase] for phase in range(wanted)]
        # a first edge more than an FB period late means a missed count, not timing
        if not all(0 < value < ndiv + 2 for value in values):
            raise BenchError(f"divider: N = {ndiv}, first FB edge {min(values):.3f} to {max(values):.3f} input "
                             f"cycles after RSTB, not within one FB period")
        cycles[str(ndiv)] = values
    return cycles


def measure_divider(sim, settings, brief=False):
    """The first FB edge after RSTB at every N, or with brief at N = 10 and 20 and two
    phases, which is all that the loop bench's search needs."""
    text = sim.run("block_divider", decks.divider_deck(settings, brief))
    cycles = first_cycles(text, brief)
    provenance(settings, "block_divider", f"transistor div2_tspc and div5to10 fed at "
               f"{'N = 10 and 20' if brief else 'each N'}'s target through an inverter, RSTB released at evenly "
               "spread phases of the input cycle, the first FB edge timed")
    return {"divider": {"first_cycles": cycles}}


# ---- all of them ------------------------------------------------------------------------------

def measure_blocks(sim, settings, noise=True, taps=None, divider=None):
    """Every block measurement at the corner, merged into the model's parameter pieces.

    The measurements run side by side, and the Simulator keeps ngspice to its own limit.
    The first failure is raised as soon as it happens. The bench measures the taps
    first, for the search's VHOLD, and the divider's first edge, for the search's
    race, and passes them in (the divider as a future)."""
    if "top" not in settings:
        raise BenchError("the run folder is not prepared (model.sim.prepare)")
    steps = [measure_pumps, measure_pfd, measure_lsi, measure_filter]
    if taps is None:
        steps.append(measure_taps)
    if divider is None:
        steps.append(measure_divider)
    if noise:
        steps.append(measure_noise)
    pool = ThreadPoolExecutor(max_workers=len(steps))
    futures = [pool.submit(step, sim, settings) for step in steps]
    done, _ = wait(futures, return_when=FIRST_EXCEPTION)
    failed = [future for future in futures if future in done and future.exception() is not None]
    if failed:
        pool.shutdown(wait=False, cancel_futures=True)
        raise failed[0].exception()
    pool.shutdown()
    params = dict(taps or {})
    if divider is not None:
        params |= divider.result()
    for future in futures:
        for key, value in future.result().items():
            if key in params:
                raise BenchError(f"two block measurements give {key}")
            params[key] = value
    return params
