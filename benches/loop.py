#!/usr/bin/env python3
"""Loop bench: the PLL at one corner, in the specification's two-run form."""

import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FREF = 50e6
PERIOD = 1 / FREF
VHOLD = 0.45
LOCK_CYCLES = 50
LOCK_LIMIT_PPM = 100.0
PARALLEL = 3

# N and its output frequency; the whole deck runs at N = 20 (M = 10)
TARGETS = {20: 1.0e9, 10: 0.5e9}
M_CODE = 10

# ring tuning: ten periods after four of start-up
TUNE_POINTS = [round(0.30 + 0.10 * step, 2) for step in range(9)]
TUNE_SKIP = 4
TUNE_CYCLES = 10
SEARCH_CYCLES = 6

# settling runs, in reference cycles
STEP_NS = 1.0
SETTLE_CYCLES = 150
SETTLE_CYCLES_LEAST = 100
GEAR_STEP_NS = 8.0
# the gear run stops this many cycles after GEAR last returns narrow, or at the cap
GEAR_NARROW_CYCLES = 90
GEAR_CYCLES = 400
LEVEL_LAG_NS = 0.025
# d_osc drops its first rising edge when that falls within about 3 ns of the start,
# so the first reference edge comes 5 ns into the settling runs
REF_START_NS = 5.0
FIRST_EDGE_NS = 4.0

# locked runs on the whole transistor deck
LOCKED_CYCLES = 10
LOCKED_OFFSETS_PS = (300.0, -300.0)
RSTB_NS = 10.0
# The whole deck's largest step at 1 GHz, 33 a ring period. The tuning runs use the
# same share of a period, so that the ring's small numerical frequency error (0.06 %
# against 20 ps) is the same in the fit and in the locked runs.
WHOLE_STEP_PS = 30
CHARGE_FLOOR = 5e-15
CORRECTOR_CYCLES = 150
# the corrector's averaging node sits at a third of VDD when the duty is 50 %
CORRECTOR_BALANCE = {"avg": 1 / 3}

OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
LEAF_INCLUDE = re.compile(r"^\s*\.include\s+\S+\.spice\s*$", re.IGNORECASE)
FAILED = re.compile(r"^\s*Error|simulation\(s\) aborted|doAnalyses: TRAN", re.MULTILINE)


class BenchError(RuntimeError):
    pass


class Unreachable(BenchError):
    """The band that the search keeps does not reach the target frequency."""


class Simulator:
    """ngspice runs in the bench's folder, at most PARALLEL of them at once."""

    def __init__(self, folder):
        self.folder = folder
        self.slots = threading.Semaphore(PARALLEL)
        self.lock = threading.Lock()
        self.running = {}
        self.cpu = {}
        self.stopped = False

    def run(self, name, deck):
        (self.folder / f"{name}.sp").write_text(deck)
        with self.slots:
            with self.lock:
                if self.stopped:
                    raise BenchError(f"{name}: not started, the bench is stopping")
                log = open(self.folder / f"{name}.log", "w")
                process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                           stdout=log, stderr=subprocess.STDOUT)
                self.running[name] = process
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            log.close()
            with self.lock:
                del self.running[name]
                self.cpu[name] = usage.ru_utime + usage.ru_stime
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        if process.returncode != 0 or FAILED.search(text):
            raise BenchError(f"{name}: ngspice failed (exit {process.returncode}); see {name}.log")
        return text

    def stop(self):
        with self.lock:
            self.stopped = True
            for process in self.running.values():
                process.kill()


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    settings = {name: os.environ[name] for name in names}
    settings["vdd"] = float(settings["SIGNOFF_VDD"])
    settings["dir"] = Path(settings["SIGNOFF_DIR"])
    settings["corner"] = os.environ.get("SIGNOFF_CORNER", "unnamed")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(settings[name]).is_file():
            raise BenchError(f"{name} names no file: {settings[name]}")
    return settings


def prepare(settings):
    """Simulator start-up file and the top level without its leaf includes."""
    run = settings["dir"]
    osdi = Path(settings["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    (run / ".spiceinit").write_text("\n".join(lines) + "\n")

    # The leaves come from the netlist that signoff judges, so the top's own
    # .include lines are dropped here.
    top = (ROOT / "circuits/robgear.spice").read_text().splitlines()
    settings["top"] = "\n".join(line for line in top if not LEAF_INCLUDE.match(line)) + "\n"
    (run / "top.spice").write_text(settings["top"])


# ---- netlist reading --------------------------------------------------------

def subckt_lines(text, name):
    """Element lines of one subcircuit, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    body, inside = [], False
    for line in joined:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
            ports = [word.lower() for word in words[2:] if "=" not in word]
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(line)
    raise BenchError(f"no subcircuit {name} in the netlist")


def instance_cells(text, name):
    """Cells instantiated in a subcircuit, in order."""
    _, body = subckt_lines(text, name)
    cells = []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words[0].lower().startswith("x") and words[-1] not in cells:
            cells.append(words[-1])
    return cells


def capacitor_nodes(text, name):
    """Inner nodes of a subcircuit that carry a MIM capacitor (its slow nodes)."""
    ports, body = subckt_lines(text, name)
    nodes = []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if len(words) >= 4 and words[0].lower().startswith("x") and words[-1].lower() == "cap_cmim":
            for node in words[1:3]:
                node = node.lower()
                if node not in ports and node not in nodes and node != "0":
                    nodes.append(node)
    if not nodes:
        raise BenchError(f"{name} has no inner capacitor node to preset")
    return nodes


# ---- deck pieces ------------------------------------------------------------

def deck_head(settings, title, klu=False):
    options = "method=trap klu" if klu else "method=trap"
    return f"""* {title}
.include {settings['SIGNOFF_HEADER']}
.include {settings['SIGNOFF_NETLIST']}
.include top.spice
.option {options}
Vdd vdd 0 {settings['vdd']}

* receiver for clocks from outside: two inverters behind the source impedance
.subckt rx VDD VSS IN OUT
XMn1 mid IN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp1 mid IN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn2 OUT mid VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp2 OUT mid VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends rx
"""


def logic_sources(settings, levels):
    """Static logic inputs as sources behind 1 kOhm and 20 fF, as the logic's drivers.

    Without the wire's capacitance the gear run at fast stopped on a time step too
    small at the HOLD input, which then had only gate charge on it.
    """
    lines = []
    for name, level in levels.items():
        volts = settings["vdd"] if level else 0.0
        lines.append(f"V{name} {name}_src 0 {volts}")
        lines.append(f"R{name} {name}_src {name} 1k")
        lines.append(f"Cw_{name} {name} 0 20f")
    return "\n".join(lines)


def m_bits():
    return {f"m{bit}": (M_CODE >> bit) & 1 for bit in range(4)}


def band_bits(band):
    return {f"b{bit}": (band >> bit) & 1 for bit in range(5)}


BIAS_LOADS = """* the other blocks' bias inputs, as their own diodes
XMld_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMld_lsi ib_lsi ib_lsi 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMld_win ib_win ib_win 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
"""

SERIALIZER_LOAD = """* serializer clock load: four flip-flop clocks and a multiplexer select, 100 fF of wire
xff1 q1 qn1 clk_ser 0 fix fix 0 sg13g2_dfrbp_2
xff2 q2 qn2 clk_ser 0 fix fix 0 sg13g2_dfrbp_2
xff3 q3 qn3 clk_ser 0 fix fix 0 sg13g2_dfrbp_2
xff4 q4 qn4 clk_ser 0 fix fix 0 sg13g2_dfrbp_2
xmux mx 0 fix clk_ser fix 0 sg13g2_mux2_2
Cw_clk_ser clk_ser 0 100f
"""


def stdcells(settings):
    return f".include {settings['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# ---- filter capacitances ------------------------------------------------------

FILTER_HZ = 150e3


def filter_deck(settings):
    """The filter alone, driven at VCTRL by a small signal near its zero."""
    head = deck_head(settings, "loop bench: filter capacitances")
    return head + f"""
{logic_sources(settings, {"gear": 0, "gearb": 1, "hold": 0})}
Vvhold vhold 0 {VHOLD}
Vac vctrl 0 dc 0.6 ac 1
xlf vdd 0 vctrl gear gearb hold vhold lf
.control
ac lin 1 {FILTER_HZ} {FILTER_HZ}
let current = -i(vac)
let ireal = real(current)
let iimag = imag(current)
let nreal = real(v(xlf.n1))
let nimag = imag(v(xlf.n1))
echo "filter $&ireal $&iimag $&nreal $&nimag"
.endc
.end
"""


def filter_capacitances(text, frequency=FILTER_HZ):
    """Shunt capacitance at VCTRL and series capacitance at n1 from one AC point.

    The source drives 1 V into VCTRL. All of its current reaches either the shunt
    side (j w C_v) or, through the zero resistor, the series side (j w C_n V(n1)),
    so the real and imaginary parts give the two capacitances.
    """
    match = re.search(r"^filter (\S+) (\S+) (\S+) (\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError("filter run: no result line")
    ireal, iimag, nreal, nimag = (float(value) for value in match.groups())
    omega = 2 * np.pi * frequency
    if not nimag < 0:
        raise BenchError(f"filter run: n1 does not lag VCTRL (imaginary part {nimag:.3g})")
    c_n1 = -ireal / (omega * nimag)
    c_vctrl = iimag / omega - c_n1 * nreal
    if not (c_n1 > 0 and c_vctrl > 0):
        raise BenchError(f"filter run: capacitances {c_vctrl:.3g} and {c_n1:.3g} F make no sense")
    return c_vctrl, c_n1


# ---- tuning: the ring's own curve at this corner ------------------------------

def tuning_deck(settings, name, band, points, target, cycles):
    """One transient a VCTRL point, the buffer output written to a file each."""
    head = deck_head(settings, "loop bench: ring tuning for the behavioural stand-in")
    period = 1 / target
    step = WHOLE_STEP_PS * 1e-12 * TARGETS[20] / target
    runs = []
    for index, volts in enumerate(points):
        # room for every period of a point a quarter below the target, or half below
        # it under VHOLD, where the band that the search keeps may run slower still
        share = 0.5 if volts < VHOLD else 0.75
        stop = (TUNE_SKIP + cycles + 1) * period / share
        runs.append(f"""alter vvctrl dc={volts}
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata {name}_{index}.txt v(vco_out)
destroy all""")
    return head + f"""
{logic_sources(settings, band_bits(band))}
Vvctrl vctrl_src 0 0.6
Rvctrl vctrl_src vctrl 1k
xbias vdd 0 ib_cp ib_lsi ib_vco ib_dcc ib_win vhold vwlo vwhi bias
{BIAS_LOADS}XMld_dcc ib_dcc ib_dcc 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xvco vdd 0 vctrl b0 b1 b2 b3 b4 ib_vco p1 p2 p3 vco
xbuf vdd 0 p3 vco_out vco_buf
* next stages: divider and corrector inputs
XMl1 l1 vco_out 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl2 l1 vco_out vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cw_vco_out vco_out 0 10f
.ic v(p1)=0
.control
{chr(10).join(runs)}
.endc
.end
"""


def ring_frequency(time, value, vdd, skip, cycles):
    """Mean frequency over `cycles` periods, after `skip` rising edges of start-up."""
    rising = waves.crossings(time, value, vdd / 2)
    if len(rising) < skip + cycles + 1:
        raise waves.WaveError(f"{len(rising)} rising edges, need {skip + cycles + 1}")
    return cycles / (rising[skip + cycles] - rising[skip])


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


def band_search(sim, settings, target, tag):
    """The logic's search: the fastest band still slow at VHOLD, by halves.

    A band too slow to give its periods within the run counts as slow.
    """
    band = 0
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        name = f"search_{tag}_{trial}"
        sim.run(name, tuning_deck(settings, name, trial, [VHOLD], target, SEARCH_CYCLES))
        data = waves.read_wrdata(settings["dir"] / f"{name}_0.txt", ["out"])
        rising = waves.crossings(data["time"], data["out"], settings["vdd"] / 2)
        if len(rising) < TUNE_SKIP + SEARCH_CYCLES + 1:
            band = trial
        elif ring_frequency(data["time"], data["out"], settings["vdd"], TUNE_SKIP, SEARCH_CYCLES) < target:
            band = trial
    return band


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


def loop_gain(case):
    """Kvco / N at the lock point, from the tuning curve's neighbouring points."""
    volts, freqs = np.array(case["curve"], dtype=float).T
    index = int(np.clip(np.searchsorted(volts, case["vctrl"]), 1, len(volts) - 1))
    slope = (freqs[index] - freqs[index - 1]) / (volts[index] - volts[index - 1])
    if not slope > 0:
        raise BenchError(f"tuning curve does not rise at {case['vctrl']:.3f} V")
    return slope / case["ndiv"]


def settle_cycles(case, reference_case):
    """Cycles for a settling run: SETTLE_CYCLES at the reference case's loop gain, fewer
    for a hotter loop, which settles sooner, but never under SETTLE_CYCLES_LEAST."""
    share = loop_gain(reference_case) / loop_gain(case)
    return int(np.clip(round(SETTLE_CYCLES * share), SETTLE_CYCLES_LEAST, SETTLE_CYCLES))


def prepare_case(sim, settings, ndiv):
    target = TARGETS[ndiv]
    band = band_search(sim, settings, target, f"n{ndiv}")
    curve = tune(sim, settings, f"tuning_n{ndiv}", band, TUNE_POINTS, target)
    return {"ndiv": ndiv, "target": target, "band": band, "curve": curve, "vctrl": lock_point(curve, target)}


# ---- settling runs: behavioural ring and dividers ---------------------------

def behavioural_ring(settings, curve, ndiv, vctrl, first_ns, delay):
    """The stand-in for ring and dividers, its first divided edge at first_ns."""
    volts, freqs = np.array(curve, dtype=float).T
    divided = freqs / ndiv
    # d_osc rises at half a cycle; its edge then passes the delay buffer and half the
    # level bridge's 50 ps edge
    buffer = max(delay - LEVEL_LAG_NS * 1e-9, 1e-12)
    rise = first_ns * 1e-9 - buffer - LEVEL_LAG_NS * 1e-9
    lead = rise * float(np.interp(vctrl, volts, divided))
    if not (rise >= FIRST_EDGE_NS * 1e-9 and lead < 1):
        raise BenchError(f"d_osc's first edge at {rise * 1e9:.2f} ns for a divided edge at {first_ns} ns "
                         f"is not between {FIRST_EDGE_NS} ns and one period")
    text = (ROOT / "benches/vco_div_behav.spice").read_text()
    fill = {"{volts}": " ".join(f"{v:.4f}" for v in volts), "{freqs}": " ".join(f"{f:.6e}" for f in divided),
            "{phase}": f"{(360 * (0.5 - lead)) % 360:.4f}", "{delay}": f"{buffer:.4e}", "{vdd}": str(settings["vdd"])}
    for key, value in fill.items():
        text = text.replace(key, value)
    return text


def settling_deck(settings, name, case, vctrl, late_ns, cycles, delay, narrow_cycles=None):
    """A settling run of `cycles` reference cycles, or one that stops narrow_cycles after
    GEAR last returns narrow."""
    vdd = settings["vdd"]
    monitor = stop = ""
    if narrow_cycles is not None:
        monitor = f"""* run length: microseconds spent wide, and narrow since the last wide spell
Bwide 0 wide_time I = (v(gear) > {vdd / 2} ? 1m : 0)
Cwide wide_time 0 1n
Rwide wide_time 0 1e12
Bnarrow 0 narrow_time I = (v(gear) > {vdd / 2} ? -v(narrow_time) : (v(wide_time) > 1m ? 1m : 0))
Cnarrow narrow_time 0 1n
Rnarrow narrow_time 0 1e12
"""
        stop = f"stop when v(narrow_time) > {narrow_cycles * PERIOD * 1e6:.4f}\n"
    behav = behavioural_ring(settings, case["curve"], case["ndiv"], vctrl, REF_START_NS + late_ns, delay)
    return deck_head(settings, f"loop bench: {name} run, behavioural ring and dividers") + behav + f"""
{logic_sources(settings, {"hold": 0, "frc": 0, "frcv": 0})}
Vfix fix 0 {vdd}
* reference: 100 ps edges behind 50 ohm, the first rising at {REF_START_NS} ns
Vref ref_src 0 pulse(0 {vdd} {REF_START_NS - 0.05:.3f}n 100p 100p 9.9n 20n)
Rref ref_src ref_in 50
xrx_ref fix 0 ref_in ref rx
* CLR empties the indicator's capacitor until the loop starts
Vclr clr_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
Rclr clr_src clr 1k
xcore vdd 0 ref fb hold clr frc frcv vctrl gear gearb acq va lo hi
+ ib_vco ib_dcc robgear_core
* the ring's and corrector's bias inputs, as their own diodes
XMld_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMld_dcc ib_dcc ib_dcc 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xvco vdd 0 vctrl fb vco_div_behav
{monitor}.ic v(vctrl)={vctrl:.5f} v(xcore.xlf.n1)={vctrl:.5f}
.control
{stop}tran 5p {REF_START_NS * 1e-9 + cycles * PERIOD:.6g} 0 1n
wrdata {name}.txt v(ref) v(fb) v(vctrl) v(va) v(gear)
.endc
.end
"""


SETTLE_NAMES = ["ref", "fb", "vctrl", "va", "gear"]


def edges(data, vdd):
    return (waves.crossings(data["time"], data["ref"], vdd / 2),
            waves.crossings(data["time"], data["fb"], vdd / 2))


def settle_figures(data, vdd):
    """Frequency and phase error over the last LOCK_CYCLES, and when the loop settled."""
    reference, divided = edges(data, vdd)
    settled = waves.settle_time(divided, PERIOD, LOCK_CYCLES, LOCK_LIMIT_PPM)
    _, errors = waves.phase_errors(reference, divided, PERIOD)
    return {
        "lock_ppm": abs(waves.frequency_error_ppm(divided, PERIOD, LOCK_CYCLES)),
        "spe_ps": waves.static_phase_error(reference, divided, PERIOD, LOCK_CYCLES) * 1e12,
        "settled_us": settled * 1e6 if settled is not None else float("nan"),
        "step_ns": errors[0] * 1e9,
    }


def gear_figures(data, vdd):
    """GEAR must go wide by itself, shrink the error there, and come back narrow."""
    reference, divided = edges(data, vdd)
    times, errors = waves.phase_errors(reference, divided, PERIOD)
    switched, states = waves.transitions(data["time"], data["gear"], vdd / 2)
    figures = {"gear_changes": len(switched),
               "gear_lock_ppm": abs(waves.frequency_error_ppm(divided, PERIOD, LOCK_CYCLES)),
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


def plot_gear(data, vdd, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    reference, divided = edges(data, vdd)
    times, errors = waves.phase_errors(reference, divided, PERIOD)
    time_us = data["time"] * 1e6
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 7))
    axes[0].plot(times * 1e6, errors * 1e9, ".", markersize=2)
    axes[0].set_ylabel("phase error (ns)")
    axes[1].plot(time_us, data["vctrl"])
    axes[1].axhspan(0.40, 0.75, color="0.9")
    axes[1].set_ylabel("VCTRL (V)")
    axes[2].plot(time_us, data["va"])
    axes[2].set_ylabel("VA (V)")
    axes[3].plot(time_us, data["gear"])
    axes[3].set_ylabel("GEAR (V)")
    axes[3].set_xlabel("time (us)")
    axes[0].set_title(f"robgear lock transient, {corner} corner, 1.0 GHz, gear run\n"
                      "transistor PFD, pumps, filter, indicator; behavioural ring and dividers",
                      fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# ---- whole transistor deck ----------------------------------------------------

WHOLE_NAMES = ["ref", "fb", "vctrl", "n1", "idd"]
CHAIN_NAMES = ["vco", "half", "fb", "ref"]


def whole_deck(settings, name, band, vctrl, stop_ns, reference, saves, presets=None, repeat=PERIOD):
    """The whole PLL from robgear's top, its reference edges from `reference` on."""
    vdd = settings["vdd"]
    levels = m_bits() | band_bits(band) | {"hold": 0, "frc": 0, "frcv": 0, "clr": 0}
    source = (f"Vref ref_src 0 pulse(0 {vdd} {reference * 1e9:.5f}n 100p 100p 9.9n {repeat * 1e9:.6g}n)\n"
              "Rref ref_src ref_in 50")
    initial = f"v(vctrl)={vctrl:.5f} v(xpll.xcore.xlf.n1)={vctrl:.5f} v(xpll.p1)=0"
    for node, volts in (presets or {}).items():
        initial += f" v(xpll.xdcc.{node})={volts:.5f}"
    step = f"{WHOLE_STEP_PS}p"
    return deck_head(settings, f"loop bench: {name} run, whole transistor deck", klu=True) + f"""
{stdcells(settings)}
{logic_sources(settings, levels)}
Vfix fix 0 {vdd}
{source}
xrx_ref fix 0 ref_in ref rx
Vrstb rstb_src 0 pwl(0 0 {RSTB_NS}n 0 {RSTB_NS + 0.05}n {vdd})
Rrstb rstb_src rstb 1k
xpll vdd 0 ref b0 b1 b2 b3 b4 m0 m1 m2 m3 hold clr frc frcv rstb
+ fb vctrl gear acq va lo hi clk_ser robgear
{SERIALIZER_LOAD}.ic {initial}
.control
tran 2p {stop_ns:.4f}n 0 {step}
wrdata {name}.txt {' '.join(saves)}
.endc
.end
"""


def chain_figures(data, vdd, reference):
    """Divider delay, first divided edge, the ring's duty and the reference's lag.

    The delay runs from the ring buffer's rising edge that the divide-by-2 takes to the
    divided clock's rising edge: vco_out to half, then half to FB. The run's one
    reference edge starts at `reference` and reaches the PFD `lag` later.
    """
    level = vdd / 2
    ring_rise = waves.crossings(data["time"], data["vco"], level)
    ring_fall = waves.crossings(data["time"], data["vco"], level, rising=False)
    half = waves.crossings(data["time"], data["half"], level)
    divided = waves.crossings(data["time"], data["fb"], level)
    if len(divided) == 0:
        raise waves.WaveError("the dividers gave no edge")
    first = divided[0]
    half_before = half[half < first]
    if len(half_before) == 0:
        raise waves.WaveError("no divide-by-2 edge before the divided edge")
    delay = waves.latency(half_before, [first])[0] + waves.latency(ring_rise, [half_before[-1]])[0]
    running = ring_rise[ring_rise < first][-5:]
    if len(running) < 5:
        raise waves.WaveError("under four ring periods before the divided edge")
    arrivals = waves.crossings(data["time"], data["ref"], level)
    if len(arrivals) != 1 or arrivals[0] < reference:
        raise waves.WaveError(f"{len(arrivals)} reference edges after the dividers' start, expected one")
    return {"first_fb": first, "delay": float(delay),
            "ring_hz": 4 / float(running[-1] - running[0]),
            "ring_duty": waves.duty(running, ring_fall),
            "ref_lag": float(arrivals[0] - reference)}


def corrector_deck(settings, name, ring_hz, duty, nodes, cycles):
    """Corrector, clock buffer and their loads, fed at the ring's rate and duty.

    The averaging node starts where it ends at 50 % duty, so the integrator starts near
    balance instead of at a rail.
    """
    vdd = settings["vdd"]
    missing = [node for node in CORRECTOR_BALANCE if node not in nodes]
    if missing:
        raise BenchError(f"the corrector has no capacitor node {', '.join(missing)} to start balanced")
    balance = " ".join(f"v(xdcc.{node})={share * vdd:.5f}" for node, share in CORRECTOR_BALANCE.items())
    period = 1 / ring_hz
    edge = period / 20
    high = duty * period - edge
    step = 2 * WHOLE_STEP_PS * 1e-12
    saves = " ".join(f"v(xdcc.{node})" for node in nodes)
    return deck_head(settings, f"loop bench: {name} run, corrector preset") + f"""
{stdcells(settings)}
Vfix fix 0 {vdd}
xbias vdd 0 ib_cp ib_lsi ib_vco ib_dcc ib_win vhold vwlo vwhi bias
{BIAS_LOADS}XMld_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the ring node's swing into the ring buffer
Vring ring_src 0 pulse(0 {vdd} 0 {edge:.4g} {edge:.4g} {high:.4g} {period:.4g})
Rring ring_src ring 100
xbuf vdd 0 ring vco_out vco_buf
Vrstb rstb 0 {vdd}
xdiv2 vdd 0 vco_out rstb half half_b div2_tspc
xdcc vdd 0 vco_out clk_ser dcc_out ib_dcc dcc
xclkbuf vdd 0 dcc_out clk_ser clkbuf
{SERIALIZER_LOAD}.ic {balance}
.control
tran {step:.4g} {cycles * period:.6g} 0 {step:.4g}
wrdata {name}.txt {saves}
.endc
.end
"""


def final_values(data, names):
    """Each node's mean over the run's last tenth, and the largest shift of that mean
    from the tenth before, which is what the preset still lacks of settling."""
    time = data["time"]
    span = 0.1 * (time[-1] - time[0])
    values = {name: waves.window_mean(time, data[name], time[-1] - span, time[-1]) for name in names}
    shift = max(waves.mean_shift(time, data[name], time[-1] - 2 * span, time[-1], span) for name in names)
    return values, shift


def locked_figures(runs, curve, ndiv, c_vctrl, c_n1, vdd):
    """Count, correction sign, fit and power of the locked runs.

    runs holds (offset in ps, waveforms) for each run; the offset is positive when the
    reference leads, so the divided clock is late.
    """
    figures, charges, counts, fits, powers = {}, [], [], [], []
    for offset, data in runs:
        reference, divided = edges(data, vdd)
        start, stop = waves.count_window(reference, LOCKED_CYCLES, PERIOD)
        counts.append(abs(waves.count_error(reference, divided, start, stop)))
        charge = waves.net_charge(data["time"], data["vctrl"], data["n1"], start, stop, c_vctrl, c_n1)
        charges.append((offset, charge))
        fits.append(waves.fit_error_pct(divided, data["time"], data["vctrl"], curve, ndiv, start, stop))
        powers.append(waves.mean_power(data["time"], data["idd"], vdd, start, stop))
        tag = f"{'p' if offset > 0 else 'm'}{abs(offset):.0f}"
        _, errors = waves.phase_errors(reference, divided, PERIOD)
        figures[f"offset_{tag}_ps"] = errors[0] * 1e12
        figures[f"net_charge_{tag}_fc"] = charge * 1e15
        figures[f"fb_fit_{tag}_pct"] = fits[-1]
        figures[f"power_{tag}_mw"] = powers[-1] * 1e3
    figures["count_error"] = waves.worst(counts, max)
    figures["correction_sign"] = waves.correction_sign(charges, CHARGE_FLOOR)
    figures["fb_fit_pct"] = waves.worst([abs(fit) for fit in fits], max)
    figures["power_mw"] = waves.worst(powers, max) * 1e3
    return figures


# ---- provenance ---------------------------------------------------------------

def provenance(settings, run, what):
    print(f"run {run}: {what}; corner {settings['corner']}")


def behavioural_provenance(settings, run, case, delay, start):
    core = ", ".join(instance_cells(settings["top"], "robgear_core"))
    volts = [volts for volts, _ in case["curve"]]
    provenance(settings, run,
               f"transistor {core} (robgear_core); behavioural ring and dividers fitted to the "
               f"ring's band {case['band']} tuning curve ({len(volts)} points, {volts[0]:.2f} to "
               f"{volts[-1]:.2f} V, transistor ring, this corner), N {case['ndiv']}, divider delay "
               f"{delay * 1e9:.3f} ns from the chain run; {start}")


# ---- the bench ----------------------------------------------------------------

def main():
    settings = environment()
    prepare(settings)
    run = settings["dir"]
    vdd = settings["vdd"]
    sim = Simulator(run)
    figures = {}
    with ThreadPoolExecutor(max_workers=8) as pool:
        try:
            filter_run = pool.submit(sim.run, "filter", filter_deck(settings))
            cases = {ndiv: pool.submit(prepare_case, sim, settings, ndiv) for ndiv in TARGETS}
            main_case = cases[20].result()
            for name in ["band", "vctrl"]:
                figures[f"{name}_n20"] = main_case[name]

            # ring and dividers alone: divider delay, ring duty and the first FB edge, with
            # one reference edge at the end for the receiver's lag
            chain_stop = RSTB_NS + 8e9 / main_case["target"] + 2.0
            late_edge = (chain_stop - 1.5) * 1e-9
            sim.run("chain", whole_deck(settings, "chain", main_case["band"], main_case["vctrl"], chain_stop,
                                        late_edge, ["v(xpll.vco_out)", "v(xpll.half)", "v(fb)", "v(ref)"],
                                        repeat=1e-6))
            chain = chain_figures(waves.read_wrdata(run / "chain.txt", CHAIN_NAMES), vdd, late_edge)
            figures["divider_delay_ns"] = chain["delay"] * 1e9
            figures["ring_duty_pct"] = chain["ring_duty"] * 100
            provenance(settings, "chain", f"whole transistor deck from robgear, one late REF edge, band "
                       f"{main_case['band']}, N 20, VCTRL {main_case['vctrl']:.4f} V, RSTB released at {RSTB_NS} ns")

            # corrector alone, for the locked runs' preset
            nodes = capacitor_nodes(Path(settings["SIGNOFF_NETLIST"]).read_text(), "dcc")

            def corrector():
                sim.run("corrector", corrector_deck(settings, "corrector", chain["ring_hz"], chain["ring_duty"],
                                                    nodes, CORRECTOR_CYCLES))
                data = waves.read_wrdata(run / "corrector.txt", nodes)
                return final_values(data, nodes)

            def locked(offset):
                presets, _ = preset.result()
                reference = chain["first_fb"] - offset * 1e-12 - chain["ref_lag"]
                stop_ns = (chain["first_fb"] + (LOCKED_CYCLES - 0.5) * PERIOD) * 1e9 + 1.0
                name = f"locked_{'p' if offset > 0 else 'm'}{abs(offset):.0f}"
                saves = ["v(ref)", "v(fb)", "v(vctrl)", "v(xpll.xcore.xlf.n1)", "i(vdd)"]
                saves += [f"v(xpll.xdcc.{node})" for node in nodes]
                sim.run(name, whole_deck(settings, name, main_case["band"], main_case["vctrl"], stop_ns,
                                         reference, saves, presets))
                return name, waves.read_wrdata(run / f"{name}.txt", WHOLE_NAMES + [f"dcc_{node}" for node in nodes])

            def settle(name, case, vctrl, late_ns, cycles, narrow_cycles=None):
                text = sim.run(name, settling_deck(settings, name, case, vctrl, late_ns, cycles, chain["delay"],
                                                   narrow_cycles))
                data = waves.read_wrdata(run / f"{name}.txt", SETTLE_NAMES)
                # ngspice reports a stop condition as an interrupted run, so a short run
                # must show the condition
                full = data["time"][-1] >= (REF_START_NS * 1e-9 + cycles * PERIOD) * (1 - 1e-6)
                if not full and "condition met" not in text:
                    raise BenchError(f"{name}: ended at {data['time'][-1] * 1e6:.3f} us without its stop condition")
                return data

            preset = pool.submit(corrector)
            gear = pool.submit(settle, "gear", main_case, VHOLD, GEAR_STEP_NS, GEAR_CYCLES, GEAR_NARROW_CYCLES)
            locked_runs = [pool.submit(locked, offset) for offset in LOCKED_OFFSETS_PS]
            settle_main = pool.submit(settle, "settle_n20", main_case, main_case["vctrl"], STEP_NS,
                                      SETTLE_CYCLES)
            try:
                low_case = cases[10].result()
            except Unreachable as error:
                low_case = None
                print(f"settle_n10: not run, so lock_n10_ppm is not measured: {error}")
            if low_case is not None:
                figures["band_n10"] = low_case["band"]
                figures["vctrl_n10"] = low_case["vctrl"]
                figures["gain_ratio_n10"] = loop_gain(low_case) / loop_gain(main_case)
                settle_low = pool.submit(settle, "settle_n10", low_case, low_case["vctrl"], STEP_NS,
                                         settle_cycles(low_case, main_case))

            # filter, then the locked runs
            c_vctrl, c_n1 = filter_capacitances(filter_run.result())
            figures["filter_c2_pf"] = c_vctrl * 1e12
            figures["filter_c1_pf"] = c_n1 * 1e12
            presets, corrector_drift = preset.result()
            figures["corrector_drift_mv"] = corrector_drift * 1e3
            provenance(settings, "corrector", f"transistor bias, vco_buf, div2_tspc, dcc, clkbuf and the "
                       f"serializer load, fed at {chain['ring_hz'] / 1e9:.4f} GHz and the ring's "
                       f"{chain['ring_duty'] * 100:.1f} % duty; presets {', '.join(nodes)} for the locked runs")
            locked_data = [(offset, future.result()) for offset, future in zip(LOCKED_OFFSETS_PS, locked_runs)]
            figures |= locked_figures([(offset, data) for offset, (_, data) in locked_data],
                                      main_case["curve"], 20, c_vctrl, c_n1, vdd)
            for offset, (name, data) in locked_data:
                start, stop = waves.count_window(edges(data, vdd)[0], LOCKED_CYCLES, PERIOD)
                shift = max(waves.mean_shift(data["time"], data[f"dcc_{node}"], start, stop, PERIOD)
                            for node in nodes)
                figures[f"corrector_move_{name[7:]}_mv"] = shift * 1e3
                provenance(settings, name, f"whole transistor deck from robgear, every block on transistors, "
                           f"reference set {offset:+.0f} ps ahead of the first FB edge "
                           f"({figures[f'offset_{name[7:]}_ps']:+.0f} ps at the PFD), band {main_case['band']}, "
                           f"N 20, VCTRL {main_case['vctrl']:.4f} V, corrector preset from the corrector run")

            def record_settle(name, case, result, lock, spe):
                measured = settle_figures(result, vdd)
                figures[lock] = measured["lock_ppm"]
                figures[spe] = measured["spe_ps"]
                figures[f"settled_{name[7:]}_us"] = measured["settled_us"]
                behavioural_provenance(settings, name, case, chain["delay"],
                                       f"{measured['step_ns']:.3f} ns phase step at the PFD from VCTRL "
                                       f"{case['vctrl']:.4f} V, narrow gear")

            record_settle("settle_n20", main_case, settle_main.result(), "lock_error_ppm", "spe_ps")
            if low_case is not None:
                record_settle("settle_n10", low_case, settle_low.result(), "lock_n10_ppm", "spe_n10_ps")
            gear_data = gear.result()
            figures |= gear_figures(gear_data, vdd)
            plot_gear(gear_data, vdd, settings["corner"], run / "lock_transient.png")
            behavioural_provenance(settings, "gear", main_case, chain["delay"],
                                   f"released at VHOLD with an {GEAR_STEP_NS} ns phase error in the narrow gear, "
                                   f"stopped at {gear_data['time'][-1] * 1e6:.2f} us, {GEAR_NARROW_CYCLES} "
                                   f"cycles after GEAR last returned narrow or at the {GEAR_CYCLES}-cycle cap")
        except BaseException:
            sim.stop()
            raise

    for name, seconds in sorted(sim.cpu.items()):
        figures[f"{name}_cpu_s"] = seconds
    figures["cpu_s"] = sum(sim.cpu.values())
    for name, value in figures.items():
        if np.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name} not printed: the run never stayed within {LOCK_LIMIT_PPM:g} ppm")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, waves.WaveError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
