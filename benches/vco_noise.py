#!/usr/bin/env python3
"""Phase noise and jitter of the ring at 1.0 GHz from the vco_noise deck's kicks and .noise runs."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

LOCK_FILE = "vco_noise_lock.txt"
POINTS_FILE = "vco_noise_points.txt"
ISF_FILE = "vco_noise_isf.raw"
NODE_FILE = "vco_noise_{node}_{index}.raw"
DEVICE_TABLE = "vco_noise_devices.txt"
PLOT = "phase_noise.png"

NODES = ("p1", "p2", "p3")
RING_INSTANCE = "xring"
BIAS_INSTANCE = "xbias_r"
BAND = (10e3, 25e6)
OFFSETS = {"100k": 100e3, "1m": 1e6}

# nominal narrow loop at 1.0 GHz, without the divider's delay
LOOP = {"icp": 6.0e-6, "r": 38e3, "c1": 28e-12, "c2": 0.95e-12,
        "kvco": 330e6, "n": 20, "fref": 50e6, "delay": 0.0}
LOOP_KEYS = tuple(LOOP)

SOURCES = ("ring_white", "ring_flicker", "bias_path", "fine_path")
FLICKER = re.compile(r"flicker|1overf|1/f", re.I)

# edges are read from SETTLE periods after a kick to GUARD periods before the next
SETTLE = 0.8
GUARD = 0.1
LINEARITY_LIMIT_PCT = 10.0


class BenchError(Exception):
    """A result file that is missing, short or does not make sense."""


# ---- files ---------------------------------------------------------------------

def read_raw(path):
    """Vector names and a (points, vectors) array from an ngspice binary raw file of real data."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing (did the deck run to the end?)")
    blob = path.read_bytes()
    head, marker, body = blob.partition(b"Binary:\n")
    if not marker:
        raise BenchError(f"{path}: not an ngspice binary raw file")
    lines = head.decode("latin-1").split("\n")
    fields = {}
    names = []
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key in ("Flags", "No. Variables", "No. Points"):
            fields[key] = value.strip()
        if key == "Variables":
            try:
                count = int(fields["No. Variables"])
                names = [lines[number + 1 + index].split("\t")[2] for index in range(count)]
            except (KeyError, IndexError, ValueError):
                raise BenchError(f"{path}: garbled variable list") from None
            break
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: no variable or point count") from None
    if fields.get("Flags") != "real":
        raise BenchError(f"{path}: expected real data, flags {fields.get('Flags')!r}")
    if len(names) != count or points < 1:
        raise BenchError(f"{path}: {len(names)} names for {count} variables, {points} points")
    if len(body) < 8 * count * points:
        raise BenchError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    data = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: data not finite")
    return names, data


def read_table(path, columns):
    """Rows of numbers from a text table, each with exactly this many columns."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing (did the deck run to the end?)")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a row of numbers: {line!r}") from None
        if len(row) != columns or not all(map(math.isfinite, row)):
            raise BenchError(f"{path}:{number}: expected {columns} finite numbers, got {line!r}")
        rows.append(row)
    if not rows:
        raise BenchError(f"{path}: no rows")
    return np.array(rows)


def read_settings(path, keys):
    """The deck's 'name value' lines; every key must be there, once, with a finite number."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing (did the deck run to the end?)")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2 or words[0] in found:
            raise BenchError(f"{path}:{number}: expected one 'name value' pair, got {line!r}")
        try:
            found[words[0]] = float(words[1])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number: {line!r}") from None
    missing = [key for key in keys if key not in found or not math.isfinite(found[key])]
    if missing:
        raise BenchError(f"{path}: no value for {', '.join(missing)}")
    return found


# ---- device groups from the netlist ----------------------------------------------

def vco_instances(netlist):
    """{instance name in lower case: (subcircuit or model, [its nets in lower case])} of
    subckt vco in a SPICE netlist."""
    instances = {}
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "vco":
            inside = True
            continue
        if inside and keyword.startswith(".ends"):
            return instances
        if inside and keyword[0] in "xmrcqdlj":
            positional = [word.lower() for word in words if "=" not in word]
            instances[keyword] = (positional[-1], positional[1:-1])
    raise BenchError("no complete subckt vco in the netlist")


RING_NETS = ("p1", "p2", "p3")
FINE_NETS = ("nf", "sf", "sd", "vctrl")


def group_map(instances):
    """Each vco instance's group: ring, fine or bias (the rest).

    In the schematic the ring is the vco_stage instances and the fine path the
    instances named XF... The extracted ring is flat, with Magic's device names, so
    there the ring is every device on a ring node or inside a stage (nets xst1_...,
    the stage's own nets), and the fine path every device on the fine path's nets
    (NF, its source nodes SF and SD, and VCTRL): the same devices.
    """
    groups = {}
    flat = not any(kind == "vco_stage" for kind, _ in instances.values())
    for name, (kind, nets) in instances.items():
        if not flat:
            ring, fine = kind == "vco_stage", name.startswith("xf")
        else:
            ring = any(net in RING_NETS or net.startswith("xst") for net in nets)
            fine = any(net in FINE_NETS for net in nets)
        groups[name] = "ring" if ring else "fine" if fine else "bias"
    if "ring" not in groups.values():
        raise BenchError("subckt vco has no vco_stage instance and no device on the ring "
                         "nodes, so no device is the ring")
    return groups


def device_group(device, groups):
    """Group of a noise source's device path (n.xring.xst1.xmn.nsg13_lv_nmos); None outside the measured vco."""
    parts = device.split(".")
    if len(parts) >= 3 and parts[1] == RING_INSTANCE:
        if parts[2] not in groups:
            raise BenchError(f"device {device} is not an instance of subckt vco in the netlist")
        return groups[parts[2]]
    if len(parts) >= 3 and parts[1] == BIAS_INSTANCE:
        return "bias_block"
    return None


# ---- .noise output ----------------------------------------------------------------

def device_spectra(names, data, keep=lambda device: True):
    """Frequencies and {device: (white, flicker)} output densities squared (unit^2/Hz) of the kept devices."""
    if not names or names[0] != "frequency":
        raise BenchError("noise file does not start with its frequency vector")
    # names can repeat (PSP lists two sources as flicker), so go by column
    parts = [(name[len("onoise_"):], index) for index, name in enumerate(names)
             if name.startswith("onoise_") and name != "onoise_spectrum"]
    columns = {part: index for part, index in parts}
    owner = []
    for part, index in parts:
        cuts = [place for place, letter in enumerate(part) if letter == "_"]
        owner.append(next((part[:place] for place in reversed(cuts) if part[:place] in columns), None))
    totals = {device for device in owner if device is not None and keep(device)}
    alone = [part for (part, index), device in zip(parts, owner)
             if device is None and part not in totals and keep(part)]
    if alone:
        raise BenchError(f"noise of {alone[0]} is not split into its sources")
    if not totals:
        raise BenchError("noise file holds no device of the measured vco")
    spectra = {device: [np.zeros(len(data)), np.zeros(len(data))] for device in totals}
    for (part, index), device in zip(parts, owner):
        if device in totals:
            spectra[device][bool(FLICKER.search(part[len(device) + 1:]))] += data[:, index] ** 2
    for device, (white, flicker) in spectra.items():
        if not np.allclose(white + flicker, data[:, columns[device]] ** 2, rtol=1e-3, atol=1e-40):
            raise BenchError(f"noise sources of {device} do not add up to its total")
    return data[:, 0], spectra


# ---- ISF from the kicks ---------------------------------------------------------------

def crossings(time, volts, level, rising):
    """Interpolated times at which a waveform crosses a level in one direction."""
    above = volts >= level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    before, after = volts[index] - level, volts[index + 1] - level
    return time[index] - before * (time[index + 1] - time[index]) / (after - before)


def kicks(time, current):
    """(centre time, charge) of each pulse of an injected current."""
    on = np.abs(current) > 1e-3 * np.max(np.abs(current))
    if on[0]:
        raise BenchError("kick current is on at the start of the run")
    change = np.flatnonzero(np.diff(on.astype(int)))
    if on[-1]:
        change = change[:-1]
    found = []
    for start, stop in zip(change[0::2], change[1::2]):
        span = slice(start, stop + 2)
        charge = np.trapezoid(current[span], time[span])
        found.append((np.trapezoid(current[span] * time[span], time[span]) / charge, charge))
    return np.array(found)


def edge_offsets(time, reference, kicked, level):
    """(time, kicked minus reference) of every matched edge of the ring nodes, in time order."""
    rows = []
    for ref_volts, kick_volts in zip(reference, kicked):
        for rising in (True, False):
            ref_edges = crossings(time, ref_volts, level, rising)
            kick_edges = crossings(time, kick_volts, level, rising)
            count = min(len(ref_edges), len(kick_edges))
            rows.append(np.c_[ref_edges[:count], kick_edges[:count] - ref_edges[:count]])
    rows = np.concatenate(rows)
    return rows[np.argsort(rows[:, 0])]


def isf_from_kicks(time, reference, kicked, current, level):
    """Phase (cycle share, from the kicked P1's rising edge) and phase shift per charge (rad/C) of each kick."""
    period = np.mean(np.diff(crossings(time, reference[0], level, True)[3:]))
    pulses = kicks(time, current)
    if len(pulses) < 8:
        raise BenchError(f"{len(pulses)} kicks found, expected at least 8")
    offsets = edge_offsets(time, reference, kicked, level)
    ends = np.r_[pulses[:, 0], time[-1]]
    if np.min(np.diff(ends)) < (SETTLE + GUARD + 0.3) * period:
        raise BenchError("kicks too close together to read the phase between them")

    def window(start, stop):
        mask = (offsets[:, 0] > start) & (offsets[:, 0] < stop)
        if mask.sum() < 3:
            raise BenchError(f"fewer than 3 edges between {start:.4g} and {stop:.4g} s")
        return offsets[mask, 1]

    before = window(pulses[0, 0] - 2 * period, pulses[0, 0] - GUARD * period)
    shifts = [np.mean(before)]
    spread = []
    for index in range(len(pulses)):
        edges = window(ends[index] + SETTLE * period, ends[index + 1] - GUARD * period)
        shifts.append(np.mean(edges))
        spread.append(np.ptp(edges))
    phase_steps = -2 * np.pi * np.diff(shifts) / period
    rising = crossings(time, kicked[0], level, True)
    phases = np.array([((centre - rising[rising <= centre][-1]) / period) % 1.0 for centre in pulses[:, 0]])
    return {"period": period, "phase": phases, "g": phase_steps / pulses[:, 1], "charge": pulses[:, 1],
            "baseline": shifts[0], "spread": np.array(spread)}


def periodic(phase, values, at):
    """Periodic linear interpolation of samples over one cycle (phases in cycle shares)."""
    order = np.argsort(phase)
    return np.interp(np.asarray(at) % 1.0, phase[order], values[order], period=1.0)


def cycle_mean(phase, values):
    """Mean over one cycle of samples at scattered phases (periodic trapezoids)."""
    order = np.argsort(phase)
    x = np.r_[phase[order], phase[order][0] + 1.0]
    y = np.r_[values[order], values[order][0]]
    return np.trapezoid(y, x)


def node_delays(time, reference, level):
    """Rising-edge delay of each ring node after P1, in cycle shares."""
    first = crossings(time, reference[0], level, True)
    if len(first) < 6:
        raise BenchError("the reference ring has fewer than 6 rising edges")
    period = np.mean(np.diff(first[3:]))
    delays = []
    for volts in reference:
        edges = crossings(time, volts, level, True)
        late = edges[edges > first[3] - 0.01 * period]
        delays.append(((late[0] - first[3]) / period) % 1.0)
    return np.array(delays)


def linearity_pct(small, large):
    """Disagreement of two kick sizes: the larger of the rms and the dc differences, in % of the rms."""
    return 100 * max(abs(large["rms"] - small["rms"]), abs(large["dc"] - small["dc"])) / small["rms"]


# ---- phase noise ------------------------------------------------------------------

def ring_white(g, white):
    """Coefficient W of S_phi = W/(2 pi f)^2 for one device's white noise.

    g and white are (points, nodes): the ISF (rad/C) of each node and the device's
    noise current density into it (A^2/Hz) at evenly spaced points of the cycle."""
    amplitude = np.sum(np.abs(g) * np.sqrt(white), axis=1)
    return np.mean(amplitude ** 2)


def ring_flicker(g, flicker):
    """The same for flicker noise: the square of the cycle mean of ISF times noise amplitude."""
    return np.sum(np.abs(np.mean(g * np.sqrt(flicker), axis=0))) ** 2


def nsum_phase(dfdv, density, freq):
    """S_phi (rad^2/Hz) from a voltage density on NSUM (V^2/Hz) through df/dV (Hz/V)."""
    return dfdv ** 2 * density / freq ** 2


def check_loop(loop):
    """The loop itself, once it is known to hold exactly LOOP's keys, each a finite number."""
    if not isinstance(loop, dict) or set(loop) != set(LOOP_KEYS):
        raise BenchError(f"a loop needs exactly {', '.join(LOOP_KEYS)}")
    bad = [key for key in LOOP_KEYS if isinstance(loop[key], bool) or not isinstance(loop[key], (int, float))
           or not math.isfinite(loop[key])]
    if bad:
        raise BenchError(f"loop {', '.join(bad)} not a finite number")
    return loop


def loop_gain(freq, loop=LOOP):
    """Open-loop gain of the charge-pump loop, with the PFD's half-period sampling lag and the divider delay."""
    check_loop(loop)
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    c1, c2, r = loop["c1"], loop["c2"], loop["r"]
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    lag = np.exp(-s * (0.5 / loop["fref"] + loop["delay"]))
    return loop["icp"] * loop["kvco"] * impedance * lag / (loop["n"] * s)


def highpass(freq, loop=LOOP):
    """|1 - H(f)|^2, how much of the VCO's own phase noise the loop leaves."""
    return np.abs(1 / (1 + loop_gain(freq, loop))) ** 2


def ssb_dbc(s_phi):
    """L(f) in dBc/Hz from the one-sided phase density S_phi."""
    return 10 * np.log10(np.asarray(s_phi) / 2)


def loglog(freq, values, at):
    """Log-log interpolation of a positive density; zero where it is zero."""
    values = np.asarray(values, dtype=float)
    if np.all(values == 0):
        return np.zeros_like(np.asarray(at, dtype=float))
    if np.any(values <= 0):
        raise BenchError("a density is zero at some frequencies and not at others")
    return np.exp(np.interp(np.log(at), np.log(freq), np.log(values)))


def jitter_ps(freq, s_phi, f0, loop=LOOP, band=BAND, points=4000):
    """Rms jitter (ps) of S_phi under the loop's high-pass, integrated over the band."""
    if freq[0] > band[0] * 1.0001 or freq[-1] < band[1] * 0.9999:
        raise BenchError(f"noise grid {freq[0]:.3g}-{freq[-1]:.3g} Hz does not cover the band")
    grid = np.geomspace(band[0], band[1], points)
    density = loglog(freq, s_phi, grid) * highpass(grid, loop)
    return math.sqrt(np.trapezoid(density, grid)) / (2 * np.pi * f0) * 1e12


# ---- the bench ------------------------------------------------------------------------

def columns(names, data, wanted, path):
    found = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"{path}: no vector {', '.join(missing)}")
    return found


def measure_isf(folder, level):
    """Both kicked rings against the reference: ISF samples, node delays and P1's swing."""
    path = folder / ISF_FILE
    wanted = ["time"] + [f"v({node}_{ring})" for ring in ("r", "k1", "k2") for node in NODES] + ["i(vkm1)", "i(vkm2)"]
    names, data = read_raw(path)
    vectors = columns(names, data, wanted, path)
    time = vectors["time"]
    reference = [vectors[f"v({node}_r)"] for node in NODES]
    small, large = (isf_from_kicks(time, reference, [vectors[f"v({node}_{ring})"] for node in NODES],
                                   vectors[current], level)
                    for ring, current in (("k1", "i(vkm1)"), ("k2", "i(vkm2)")))
    late = time > time[-1] - 3 * small["period"]
    swing = np.ptp(reference[0][late])
    return time, reference, small, large, node_delays(time, reference, level), swing


def source_densities(folder, points, isf, delays, groups):
    """Each kept device's noise into the held ring nodes and on NSUM, and the ISF at the bias points."""
    def keep(device):
        return device_group(device, groups) is not None

    count = len(points)
    ring_g = np.array([[periodic(isf["phase"], isf["g"], phase - delay) for delay in delays]
                       for phase in points[:, 0]])

    # node currents, NSUM held: the ISF route
    node_freq = None
    white = {}
    flicker = {}
    for index in range(count):
        for node_index, node in enumerate(NODES):
            path = folder / NODE_FILE.format(node=node, index=index)
            freq, spectra = device_spectra(*read_raw(path), keep=keep)
            if node_freq is None:
                node_freq = freq
            elif not np.allclose(freq, node_freq):
                raise BenchError(f"{path}: frequency grid differs from the first file's")
            for device, (white_part, flicker_part) in spectra.items():
                white.setdefault(device, np.zeros((count, len(NODES), len(freq))))[index, node_index] = white_part
                flicker.setdefault(device, np.zeros((count, len(NODES), len(freq))))[index, node_index] = flicker_part

    # NSUM free: the bias route
    nsum_files = sorted(folder.glob(NODE_FILE.format(node="nsum", index="*")))
    if not nsum_files:
        raise BenchError(f"{folder}: no NSUM noise file")
    grid = None
    nsum = {}
    for path in nsum_files:
        freq, spectra = device_spectra(*read_raw(path), keep=keep)
        if grid is None:
            grid = freq
        elif not np.allclose(freq, grid):
            raise BenchError(f"{path}: frequency grid differs from the first NSUM file's")
        for device, parts in spectra.items():
            nsum.setdefault(device, []).append(parts)
    return node_freq, white, flicker, ring_g, grid, {device: np.mean(parts, axis=0) for device, parts in nsum.items()}


LOCK_KEYS = ("band", "vctrl", "f_lock", "ring_current", "dfdv_nsum", "nsum_step", "vhalf", "nsum_hold")


def spectra(folder, netlist):
    """The deck's results as free-running S_phi(f) of each source and of each device.

    Returns the lock settings, the device groups, the ISF figures, the offset grid,
    the ring's frequency, each device's (group, white, flicker, NSUM route) and the
    sources, the bias block included.
    """
    folder = Path(folder)
    lock = read_settings(folder / LOCK_FILE, LOCK_KEYS)
    points = read_table(folder / POINTS_FILE, 7)
    instances = vco_instances(netlist)
    groups = group_map(instances)

    # ISF
    time, reference, small, large, delays, swing = measure_isf(folder, lock["vhalf"])
    period = small["period"]
    f0 = 1 / period
    rising = crossings(time, reference[0], lock["vhalf"], True)
    if points[0, 1] < rising[0] or points[-1, 1] > time[-1]:
        raise BenchError("bias points lie outside the kick run")
    for column, volts in zip((2, 3, 4), reference):
        if np.max(np.abs(np.interp(points[:, 1], time, volts) - points[:, column])) > 5e-3:
            raise BenchError("held node voltages differ from the waveform at their times")
    starts = np.array([rising[rising <= moment][-1] for moment in points[:, 1]])
    points = np.c_[((points[:, 1] - starts) / period) % 1.0, points[:, 1:]]
    q_max = np.mean(points[:, 6]) * swing
    figures = {"f_ring_ghz": f0 / 1e9, "q_max_fc": q_max * 1e15, "kick_fc": np.mean(small["charge"]) * 1e15}
    for name, isf in (("", small), ("_large", large)):
        gamma = isf["g"] * q_max
        isf["rms"] = figures[f"isf_rms{name}"] = math.sqrt(cycle_mean(isf["phase"], gamma ** 2))
        isf["dc"] = figures[f"isf_dc{name}"] = cycle_mean(isf["phase"], gamma)
    figures["isf_linearity_pct"] = linearity_pct(small, large)
    if figures["isf_linearity_pct"] > LINEARITY_LIMIT_PCT:
        raise BenchError(f"the two kick sizes disagree by {figures['isf_linearity_pct']:.1f} % of the ISF's rms")
    figures["dfdv_nsum_mhz_per_mv"] = lock["dfdv_nsum"] / 1e9

    # device noise by route
    node_freq, white, flicker, ring_g, grid, nsum = source_densities(folder, points, small, delays, groups)
    omega2 = (2 * np.pi * grid) ** 2
    devices = {}
    for device in set(white) | set(nsum):
        group = device_group(device, groups)
        isf_white = isf_flicker = np.zeros(len(grid))
        if device in white:
            isf_white = loglog(node_freq, [ring_white(ring_g, white[device][:, :, at]) for at in range(len(node_freq))], grid)
            isf_flicker = loglog(node_freq, [ring_flicker(ring_g, flicker[device][:, :, at])
                                             for at in range(len(node_freq))], grid)
        nsum_white, nsum_flicker = nsum.get(device, np.zeros((2, len(grid))))
        devices[device] = (group, isf_white / omega2 + nsum_phase(lock["dfdv_nsum"], nsum_white, grid),
                           isf_flicker / omega2 + nsum_phase(lock["dfdv_nsum"], nsum_flicker, grid),
                           nsum_phase(lock["dfdv_nsum"], nsum_white + nsum_flicker, grid))

    if not any(np.any(bias_route > 0) for group, _, _, bias_route in devices.values() if group == "bias"):
        raise BenchError("no bias device's noise reaches NSUM")
    if not any(np.any(white_part > 0) for group, white_part, _, _ in devices.values() if group == "ring"):
        raise BenchError("no ring device's noise reaches the ring nodes")

    sources = {name: np.zeros(len(grid)) for name in SOURCES + ("bias_block",)}
    for group, white_part, flicker_part, _ in devices.values():
        if group == "ring":
            sources["ring_white"] += white_part
            sources["ring_flicker"] += flicker_part
        else:
            sources[{"bias": "bias_path", "fine": "fine_path", "bias_block": "bias_block"}[group]] += \
                white_part + flicker_part
    return {"lock": lock, "groups": groups, "figures": figures, "grid": grid, "f0": f0, "devices": devices,
            "sources": sources, "nets": {name: nets for name, (_, nets) in instances.items()}}


def loop_figures(result, loop=LOOP):
    """Free-running phase noise by source, jitter by source under a narrow loop (the
    nominal one unless given), and the ISF's figures."""
    figures, grid, f0, sources = dict(result["figures"]), result["grid"], result["f0"], result["sources"]
    vco_total = sum(sources[name] for name in SOURCES)
    for label, offset in OFFSETS.items():
        figures[f"pn_{label}_dbc"] = float(ssb_dbc(loglog(grid, vco_total, [offset]))[0])
        for name in SOURCES + ("bias_block",):
            if np.any(sources[name] > 0):
                figures[f"pn_{label}_{name}_dbc"] = float(ssb_dbc(loglog(grid, sources[name], [offset]))[0])
    for name in SOURCES + ("bias_block",):
        figures[f"{name}_jitter_ps"] = jitter_ps(grid, sources[name], f0, loop)
    figures["ring_jitter_ps"] = jitter_ps(grid, sources["ring_white"] + sources["ring_flicker"], f0, loop)
    figures["bias_jitter_ps"] = jitter_ps(grid, sources["bias_path"] + sources["fine_path"], f0, loop)
    figures["total_jitter_ps"] = jitter_ps(grid, vco_total, f0, loop)
    for name in SOURCES:
        figures[f"share_{name}_pct"] = 100 * figures[f"{name}_jitter_ps"] ** 2 / figures["total_jitter_ps"] ** 2
    return figures


def device_nets(device, nets):
    """The nets of a vco device's instance, comma-separated, or '-' for a device outside the vco."""
    parts = device.split(".")
    if len(parts) >= 3 and parts[1] == RING_INSTANCE:
        if parts[2] not in nets:
            raise BenchError(f"device {device} is not an instance of subckt vco in the netlist")
        return ",".join(nets[parts[2]])
    return "-"


def device_rows(result, loop=LOOP):
    """(jitter, device, group, ISF route, NSUM route, nets) of each noisy device under a loop, in ps,
    largest first."""
    grid, f0 = result["grid"], result["f0"]
    rows = []
    for device, (group, white_part, flicker_part, bias_route) in result["devices"].items():
        total = white_part + flicker_part
        if np.any(total > 0):
            rows.append((jitter_ps(grid, total, f0, loop), device, group,
                         jitter_ps(grid, total - bias_route, f0, loop), jitter_ps(grid, bias_route, f0, loop),
                         device_nets(device, result["nets"])))
    if not rows:
        raise BenchError("no device of the measured vco is noisy")
    return sorted(rows, reverse=True)


def describe_loop(loop):
    check_loop(loop)
    return (f"Icp {loop['icp'] * 1e6:.3f} uA, Kvco {loop['kvco'] / 1e6:.1f} MHz/V, N {loop['n']:g}, "
            f"R {loop['r'] / 1e3:.2f} kOhm, C1 {loop['c1'] * 1e12:.2f} pF, C2 {loop['c2'] * 1e12:.3f} pF, "
            f"fref {loop['fref'] / 1e6:g} MHz, divider delay {loop['delay'] * 1e9:.3f} ns")


def write_device_table(path, rows, loop):
    with open(path, "w") as table:
        table.write(f"# loop: {describe_loop(loop)}\n")
        table.write("# device group jitter_ps isf_route_ps nsum_route_ps nets\n")
        for jitter, device, group, isf_part, bias_part, nets in rows:
            table.write(f"{device} {group} {jitter:.4g} {isf_part:.4g} {bias_part:.4g} {nets}\n")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise BenchError(f"{netlist}: missing, so the device groups are unknown")
    result = spectra(folder, netlist.read_text())
    lock, groups, grid, f0, sources = (result[key] for key in ("lock", "groups", "grid", "f0", "sources"))
    figures = loop_figures(result)
    rows = device_rows(result)
    write_device_table(folder / DEVICE_TABLE, rows, LOOP)

    print(f"band {lock['band']:.0f}, VCTRL {lock['vctrl']:.4f} V, ring {f0 / 1e9:.4f} GHz, schematic")
    if "fine" not in groups.values():
        print("no XF instance in subckt vco: the fine path's devices count in the bias path")
    for jitter, device, group, _, _, nets in rows[:8]:
        print(f"  {device:45s} {nets:28s} {group:10s} {jitter:7.3f} ps")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    plot(grid, sources, folder / PLOT, f0)
    return 0


def plot(grid, sources, path, f0):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    labels = {"ring_white": "ring, white", "ring_flicker": "ring, flicker", "bias_path": "bias path",
              "fine_path": "fine path", "bias_block": "bias block (not in the rows)"}
    figure, axes = plt.subplots(figsize=(7, 5))
    total = sum(sources[name] for name in SOURCES)
    for name, label in labels.items():
        if np.any(sources[name] > 0):
            axes.semilogx(grid, ssb_dbc(sources[name]), label=label,
                          linestyle=":" if name == "bias_block" else "-")
    axes.semilogx(grid, ssb_dbc(total), color="black", linewidth=2, label="vco total")
    axes.semilogx(grid, ssb_dbc(total * highpass(grid)), color="black", linestyle="--",
                  label="vco total in the narrow loop")
    axes.axvspan(*BAND, color="0.93", zorder=0)
    top = float(np.max(ssb_dbc(total)))
    axes.set_ylim(float(ssb_dbc(total[-1])) - 30, top + 5)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    axes.set_title(f"vco phase noise at {f0 / 1e9:.3f} GHz, {corner} (schematic, estimate)")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"vco_noise: {error}", file=sys.stderr)
        sys.exit(1)
