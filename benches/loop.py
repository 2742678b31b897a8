#!/usr/bin/env python3
"""Loop bench: the PLL at one corner, settling and locked runs."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FREF = 50e6
PERIOD = 1 / FREF
TARGET = 1.0e9
NDIV = 20
M_CODE = 10
VHOLD = 0.45
STEP_NS = 1.0
LOCK_CYCLES = 50

# settling run: 1 ns phase step from the lock point
SETTLE_US = 6.0
# gear run: the search's release, VCTRL at VHOLD, with a large phase error in the
# narrow gear
GEAR_US = 10.0
GEAR_STEP_NS = 8.0
# locked run: ten reference cycles on the whole transistor deck
LOCKED_CYCLES = 10
LOCKED_OFFSET_PS = 300.0

OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
LEAF_INCLUDE = re.compile(r"^\s*\.include\s+\S+\.spice\s*$", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# simulations still running, stopped if the bench fails
RUNNING = {}


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    settings = {name: os.environ[name] for name in names}
    settings["vdd"] = float(settings["SIGNOFF_VDD"])
    settings["dir"] = Path(settings["SIGNOFF_DIR"])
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
    (run / "top.spice").write_text("\n".join(l for l in top if not LEAF_INCLUDE.match(l)) + "\n")


def deck_head(settings, title):
    return f"""* {title}
.include {settings['SIGNOFF_HEADER']}
.include {settings['SIGNOFF_NETLIST']}
.include top.spice
.option method=trap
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
    """Static logic inputs as sources behind 1 kOhm, as the logic's drivers."""
    lines = []
    for name, level in levels.items():
        volts = settings["vdd"] if level else 0.0
        lines.append(f"V{name} {name}_src 0 {volts}")
        lines.append(f"R{name} {name}_src {name} 1k")
    return "\n".join(lines)


def m_bits():
    return {f"m{bit}": (M_CODE >> bit) & 1 for bit in range(4)}


def band_bits(band):
    return {f"b{bit}": (band >> bit) & 1 for bit in range(5)}


def run_ngspice(settings, name, deck):
    run = settings["dir"]
    (run / f"{name}.sp").write_text(deck)
    log = open(run / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)


def finish(settings, name, process):
    """Wait for a run; its log text, with the run's CPU seconds in CPU_SECONDS."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    text = (settings["dir"] / f"{name}.log").read_text(errors="replace")
    if process.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses: TRAN", text,
                                            re.MULTILINE):
        raise BenchError(f"{name}: ngspice failed (exit {process.returncode}); see {name}.log")
    return text


CPU_SECONDS = {}


# ---- tuning: the ring's own curve at this corner ------------------------------

def tuning_deck(settings, band, points):
    """One transient per VCTRL point, frequency at the buffer output."""
    head = deck_head(settings, "loop bench: ring tuning for the behavioural stand-in")
    bits = band_bits(band)
    measures = []
    for index, volts in enumerate(points):
        measures.append(f"""alter vvctrl dc={volts}
tran 2p 24n 0 20p
meas tran t_a when v(vco_out)={settings['vdd'] / 2} rise=8
meas tran t_b when v(vco_out)={settings['vdd'] / 2} rise=18
if t_b gt t_a
  let f_hz = 10/(t_b - t_a)
  echo "tune {index} {volts} $&f_hz"
else
  echo "tune {index} {volts} failed"
end
destroy all""")
    return head + f"""
{logic_sources(settings, bits)}
Vvctrl vctrl_src 0 0.6
Rvctrl vctrl_src vctrl 1k
xbias vdd 0 ib_cp ib_lsi ib_vco ib_dcc ib_win vhold vwlo vwhi bias
* the other blocks' bias inputs, as their own diodes
XMld_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMld_lsi ib_lsi ib_lsi 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMld_dcc ib_dcc ib_dcc 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMld_win ib_win ib_win 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xvco vdd 0 vctrl b0 b1 b2 b3 b4 ib_vco p1 p2 p3 vco
xbuf vdd 0 p3 vco_out vco_buf
* next stages: divider and corrector inputs
XMl1 l1 vco_out 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl2 l1 vco_out vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cw_vco_out vco_out 0 10f
.ic v(p1)=0
.control
{chr(10).join(measures)}
.endc
.end
"""


def tune(settings, band, points, name):
    text = finish(settings, name, run_ngspice(settings, name, tuning_deck(settings, band, points)))
    curve = []
    for match in re.finditer(r"^tune (\d+) (\S+) (\S+)", text, re.MULTILINE):
        if match.group(3) == "failed":
            raise BenchError(f"{name}: ring did not oscillate at band {band}, VCTRL {match.group(2)} V")
        curve.append((float(match.group(2)), float(match.group(3))))
    if len(curve) != len(points):
        raise BenchError(f"{name}: {len(curve)} of {len(points)} tuning points read")
    return curve


def band_search(settings):
    """The logic's search: the fastest band still slow at VHOLD, by halves."""
    band = 0
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        (_, freq), = tune(settings, trial, [VHOLD], f"search_{trial}")
        if freq < TARGET:
            band = trial
    return band


def lock_point(curve):
    volts, freqs = np.array(curve).T
    if not np.all(np.diff(freqs) > 0):
        raise BenchError("tuning curve is not monotonic")
    if not freqs[0] < TARGET < freqs[-1]:
        raise BenchError(f"band spans {freqs[0] / 1e9:.3f}-{freqs[-1] / 1e9:.3f} GHz, not {TARGET / 1e9} GHz")
    return float(np.interp(TARGET, freqs, volts))


# ---- settling runs: behavioural ring and dividers ---------------------------

def settling_deck(settings, name, curve, vctrl, late_ns, stop_us):
    """The loop core on transistors around the behavioural ring and dividers.

    The first reference edge is at 0 and the divided clock starts late_ns behind it.
    """
    phase_deg = 360 * (0.5 - late_ns * 1e-9 * FREF)
    behav = (ROOT / "benches/vco_div_behav.spice").read_text()
    for key, value in {"{volts}": " ".join(f"{volts:.4f}" for volts, _ in curve),
                       "{freqs}": " ".join(f"{freq / NDIV:.6e}" for _, freq in curve),
                       "{phase}": f"{phase_deg:.4f}", "{vdd}": str(settings["vdd"])}.items():
        behav = behav.replace(key, value)
    vdd = settings["vdd"]
    return deck_head(settings, f"loop bench: {name} run, behavioural ring and dividers") + behav + f"""
{logic_sources(settings, {"hold": 0, "frc": 0, "frcv": 0})}
Vfix fix 0 {vdd}
* reference: 100 ps edges behind 50 ohm
Vref ref_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
Rref ref_src ref_in 50
xrx_ref fix 0 ref_in ref rx
xrx_fb fix 0 fb_raw fb rx
* CLR empties the indicator's capacitor until the loop starts
Vclr clr_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
Rclr clr_src clr 1k
xcore vdd 0 ref fb hold clr frc frcv vctrl gear gearb acq va lo hi
+ ib_vco ib_dcc robgear_core
* the ring's and corrector's bias inputs, as their own diodes
XMld_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMld_dcc ib_dcc ib_dcc 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xvco vdd 0 vctrl fb_raw vco_div_behav
.ic v(vctrl)={vctrl:.5f} v(xcore.xlf.n1)={vctrl:.5f}
.control
tran 5p {stop_us}u 0 1n
wrdata {name}.txt v(ref) v(fb) v(vctrl) v(va) v(gear)
.endc
.end
"""


SETTLE_NAMES = ["ref", "fb", "vctrl", "va", "gear"]


def edges(settings, data):
    level = settings["vdd"] / 2
    return (waves.crossings(data["time"], data["ref"], level),
            waves.crossings(data["time"], data["fb"], level))


def settle_figures(settings, data):
    reference, divided = edges(settings, data)
    return {
        "lock_error_ppm": abs(waves.frequency_error_ppm(divided, PERIOD, LOCK_CYCLES)),
        "spe_ps": waves.static_phase_error(reference, divided, PERIOD, LOCK_CYCLES) * 1e12,
    }


def gear_figures(settings, data):
    """GEAR must go wide by itself, shrink the error there, and come back narrow."""
    reference, divided = edges(settings, data)
    times, errors = waves.phase_errors(reference, divided, PERIOD)
    switched, states = waves.transitions(data["time"], data["gear"], settings["vdd"] / 2)
    figures = {"gear_changes": len(switched),
               "gear_lock_ppm": abs(waves.frequency_error_ppm(divided, PERIOD, LOCK_CYCLES))}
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


def plot_gear(settings, data, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    reference, divided = edges(settings, data)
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
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    axes[0].set_title(f"robgear lock transient, {corner} corner, 1.0 GHz "
                      "(transistor PFD, pumps, filter, indicator; behavioural ring and dividers)",
                      fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# ---- locked run: whole transistor deck ------------------------------------

def chain_deck(settings, name, band, vctrl, rstb_ns, stop_ns, ref_delay_ns):
    """The whole PLL from robgear's top. ref_delay_ns None: ring and dividers only."""
    vdd = settings["vdd"]
    levels = m_bits() | band_bits(band) | {"hold": 0, "frc": 0, "frcv": 0, "clr": 0}
    if ref_delay_ns is None:
        reference = "Vref ref_in 0 0"
    else:
        reference = (f"Vref ref_src 0 pulse(0 {vdd} {ref_delay_ns:.4f}n 100p 100p 9.9n 20n)\n"
                     "Rref ref_src ref_in 50")
    return deck_head(settings, f"loop bench: {name} run, whole transistor deck") + f"""
.include {settings['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
{logic_sources(settings, levels)}
Vfix fix 0 {vdd}
{reference}
xrx_ref fix 0 ref_in ref rx
Vrstb rstb_src 0 pwl(0 0 {rstb_ns}n 0 {rstb_ns + 0.05}n {vdd})
Rrstb rstb_src rstb 1k
xpll vdd 0 ref b0 b1 b2 b3 b4 m0 m1 m2 m3 hold clr frc frcv rstb
+ fb vctrl gear acq va lo hi clk_ser robgear
* serializer clock load: four flip-flop clocks and a multiplexer select, 100 fF of wire
xff1 q1 qn1 clk_ser 0 fix fix 0 sg13g2_dfrbp_2
xff2 q2 qn2 clk_ser 0 fix fix 0 sg13g2_dfrbp_2
xff3 q3 qn3 clk_ser 0 fix fix 0 sg13g2_dfrbp_2
xff4 q4 qn4 clk_ser 0 fix fix 0 sg13g2_dfrbp_2
xmux mx 0 fix clk_ser fix 0 sg13g2_mux2_2
Cw_clk_ser clk_ser 0 100f
.ic v(vctrl)={vctrl:.5f} v(xpll.xcore.xlf.n1)={vctrl:.5f} v(xpll.p1)=0
.control
tran 2p {stop_ns}n 0 20p
wrdata {name}.txt v(ref) v(fb) v(vctrl) v(xpll.xcore.xlf.n1) i(vdd)
.endc
.end
"""


LOCKED_NAMES = ["ref", "fb", "vctrl", "n1", "idd"]
RSTB_NS = 15.0
C1_F, C2_F = 28e-12, 1.9e-12


def locked_figures(settings, data, ref_delay):
    reference, divided = edges(settings, data)
    start = ref_delay - 5e-9
    stop = start + LOCKED_CYCLES * PERIOD
    figures = {"count_error": abs(waves.count_error(reference, divided, start, stop))}

    # net pump charge over the ten cycles, from the filter's two capacitors at quiet points
    time = data["time"]
    first = ref_delay - 1e-9
    last = ref_delay + (LOCKED_CYCLES - 1) * PERIOD - 1e-9
    at = lambda name, when: float(np.interp(when, time, data[name]))
    charge = C1_F * (at("n1", last) - at("n1", first)) + C2_F * (at("vctrl", last) - at("vctrl", first))
    figures["correction_sign"] = waves.correction_sign(LOCKED_OFFSET_PS, charge, floor=5e-15)
    figures["net_charge_fc"] = charge * 1e15

    window = (time >= start) & (time < stop)
    current = -np.trapezoid(data["idd"][window], time[window]) / (time[window][-1] - time[window][0])
    figures["power_mw"] = current * settings["vdd"] * 1e3
    return figures


def main():
    settings = environment()
    prepare(settings)
    run = settings["dir"]

    band = band_search(settings)
    points = [round(0.30 + 0.05 * step, 2) for step in range(12)]
    curve = tune(settings, band, points, "tuning")
    vctrl = lock_point(curve)
    print(f"band = {band}")
    print(f"vctrl_lock_v = {vctrl:.4f}")

    jobs = RUNNING
    jobs |= {
        "settle": run_ngspice(settings, "settle", settling_deck(settings, "settle", curve, vctrl, STEP_NS, SETTLE_US)),
        "gear": run_ngspice(settings, "gear", settling_deck(settings, "gear", curve, VHOLD,
                                                              GEAR_STEP_NS, GEAR_US)),
        "chain": run_ngspice(settings, "chain", chain_deck(settings, "chain", band, vctrl, RSTB_NS, 60, None)),
    }

    # the locked run starts where the chain alone puts its first divided edge
    finish(settings, "chain", jobs.pop("chain"))
    chain = waves.read_wrdata(run / "chain.txt", LOCKED_NAMES)
    first_fb = waves.crossings(chain["time"], chain["fb"], settings["vdd"] / 2)
    if len(first_fb) < 2:
        raise BenchError("chain run: the dividers gave under two edges")
    ref_delay = first_fb[0] - LOCKED_OFFSET_PS * 1e-12
    stop_ns = (ref_delay + LOCKED_CYCLES * PERIOD) * 1e9
    jobs["locked"] = run_ngspice(settings, "locked", chain_deck(settings, "locked", band, vctrl, RSTB_NS,
                                                                stop_ns, ref_delay * 1e9))

    figures = {}
    for name, process in jobs.items():
        finish(settings, name, process)
    jobs.clear()
    settle = waves.read_wrdata(run / "settle.txt", SETTLE_NAMES)
    figures |= settle_figures(settings, settle)
    gear = waves.read_wrdata(run / "gear.txt", SETTLE_NAMES)
    figures |= gear_figures(settings, gear)
    plot_gear(settings, gear, run / "lock_transient.png")
    locked = waves.read_wrdata(run / "locked.txt", LOCKED_NAMES)
    figures |= locked_figures(settings, locked, ref_delay)
    for name in ["settle", "gear", "chain", "locked"]:
        figures[f"{name}_cpu_s"] = CPU_SECONDS[name]

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, waves.WaveError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        for process in RUNNING.values():
            process.kill()
