"""Decks of the model and loop benches, built around the netlist that signoff judges."""

import numpy as np

from model.sim import ROOT, BenchError

FREF = 50e6
PERIOD = 1 / FREF
VHOLD = 0.45

# N and its output frequency; the whole deck runs at N = 20 (M = 10)
TARGETS = {20: 1.0e9, 10: 0.5e9}
M_CODE = 10

# ring tuning: ten periods after four of start-up
TUNE_POINTS = [round(0.30 + 0.10 * step, 2) for step in range(9)]
TUNE_SKIP = 4
TUNE_CYCLES = 10
SEARCH_CYCLES = 6

# settling runs, in reference cycles
# The zero's time constant is 1.1 to 1.3 us and the step's tail lasts about five of
# them, so the 50 cycles that the lock and phase rows read end 6.4 us after the step.
STEP_NS = 1.0
SETTLE_CYCLES = 320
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
CORRECTOR_CYCLES = 150
# the corrector's averaging node sits at a third of VDD in balance, with CLK_SER's
# mean at 49.7 % of VDD
CORRECTOR_BALANCE = {"avg": 1 / 3}


# ---- deck pieces ------------------------------------------------------------

def deck_head(settings, title, klu=False, top="top.spice"):
    options = "method=trap klu" if klu else "method=trap"
    return f"""* {title}
.include {settings['SIGNOFF_HEADER']}
.include {settings['SIGNOFF_NETLIST']}
.include {top}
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
# The ring's input capacitance at tt changes by under 1 fF between bands and by under
# 4 % from the window bottom to 0.74 V, so one point with the middle band serves the
# loop's cases. Only at the window top does it rise, by a fifth.
FILTER_VCTRL = 0.6
FILTER_BAND = 16

VCTRL_LOADS = """* every block on VCTRL as in robgear, the pumps off as between pulses in lock
xbias vdd 0 ib_cp ib_lsi ib_vco ib_dcc ib_win vhold vwlo vwhi bias
XMld_lsi ib_lsi ib_lsi 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMld_dcc ib_dcc ib_dcc 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcp_main vdd 0 up upb dn dnb ib_cp vctrl cp_main
xcp_wide vdd 0 up upb dn dnb ib_cp gear gearb vctrl cp_wide
xlf vdd 0 vctrl gear gearb hold vhold lf
xvwin vdd 0 vctrl vwlo vwhi ib_win lo hi vwin
xvco vdd 0 vctrl b0 b1 b2 b3 b4 ib_vco p1 p2 p3 vco
"""


def vctrl_loads(settings):
    """The filter, both pumps, vwin and the ring on VCTRL with their logic inputs, in the
    narrow gear with HOLD low."""
    levels = {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "gear": 0, "gearb": 1, "hold": 0} | band_bits(FILTER_BAND)
    return f"{logic_sources(settings, levels)}\n{VCTRL_LOADS}"


# ---- tuning: the ring's own curve at this corner ------------------------------

def tuning_deck(settings, name, band, points, target, cycles, temp=None):
    """One transient a VCTRL point, the buffer output written to a file each, at the
    corner's temperature or at `temp`."""
    head = deck_head(settings, "ring tuning")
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
    if temp is not None:
        runs.insert(0, f"option temp={temp:g}")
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


# ---- settling runs: behavioural ring and dividers ---------------------------

def behavioural_ring(settings, curve, ndiv, vctrl, first_ns, delay, ring_input):
    """The stand-in for ring and dividers, its first divided edge at first_ns, and the
    transistor ring's input on VCTRL: ring_input holds its capacitance and the dc
    current that it draws from VCTRL."""
    c_input, i_input = ring_input
    if not (np.isfinite(c_input) and c_input > 0):
        raise BenchError(f"the ring's input capacitance {c_input!r} F is not a capacitance")
    if not (np.isfinite(i_input) and abs(i_input) < 1e-6):
        raise BenchError(f"the ring's input current {i_input!r} A is not a gate's leakage")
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
            "{phase}": f"{(360 * (0.5 - lead)) % 360:.4f}", "{delay}": f"{buffer:.4e}", "{vdd}": str(settings["vdd"]),
            "{c_input}": f"{c_input:.4e}", "{i_input}": f"{i_input:.4e}"}
    for key, value in fill.items():
        if key not in text:
            raise BenchError(f"benches/vco_div_behav.spice has no {key} to fill")
        text = text.replace(key, value)
    return text


def settling_deck(settings, name, case, vctrl, late_ns, cycles, delay, ring_input, narrow_cycles=None):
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
    behav = behavioural_ring(settings, case["curve"], case["ndiv"], vctrl, REF_START_NS + late_ns, delay,
                             ring_input)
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


def whole_timing(first_fb, ref_lag, offset_ps, cycles):
    """The reference source's first edge and the stop (ns) of a whole-deck run that starts
    with FB offset_ps late at the PFD and lasts `cycles` reference cycles from there."""
    if not abs(offset_ps) * 1e-12 < PERIOD / 2:
        raise BenchError(f"a phase offset of {offset_ps:g} ps is not within half a reference period")
    if not (isinstance(cycles, int) and cycles >= 1):
        raise BenchError(f"{cycles!r} reference cycles is not a run length")
    reference = first_fb - offset_ps * 1e-12 - ref_lag
    if not reference > RSTB_NS * 1e-9:
        raise BenchError(f"the first reference edge at {reference * 1e9:.3f} ns comes before RSTB's release")
    return reference, (first_fb + (cycles - 0.5) * PERIOD) * 1e9 + 1.0


def whole_deck(settings, name, band, vctrl, stop_ns, reference, saves, presets=None, repeat=PERIOD,
               top="top.spice", only_saves=False):
    """The whole PLL from robgear's top (or its metered copy), its reference edges from
    `reference` on.

    With only_saves ngspice keeps just the saved vectors, which a run of some
    microseconds needs, because every node of the deck would take gigabytes."""
    vdd = settings["vdd"]
    levels = m_bits() | band_bits(band) | {"hold": 0, "frc": 0, "frcv": 0, "clr": 0}
    source = (f"Vref ref_src 0 pulse(0 {vdd} {reference * 1e9:.5f}n 100p 100p 9.9n {repeat * 1e9:.6g}n)\n"
              "Rref ref_src ref_in 50")
    initial = f"v(vctrl)={vctrl:.5f} v(xpll.xcore.xlf.n1)={vctrl:.5f} v(xpll.p1)=0"
    # FB is high while RSTB holds the dividers. Left to itself the operating point sets
    # the PFD's FB flip-flop as if FB had just risen, so DN pumps from the start, or
    # finds no solution at all, so the flip-flop starts cleared and waiting for FB's
    # next edge, as HOLD leaves it.
    waiting = {"n1": 0.0, "n2": vdd, "n3": 0.0, "n4": vdd}
    initial += "".join(f" v(xpll.xcore.xpfd.xffb.{node})={volts:g}" for node, volts in waiting.items())
    for node, volts in (presets or {}).items():
        initial += f" v(xpll.xdcc.{node})={volts:.5f}"
    step = f"{WHOLE_STEP_PS}p"
    keep = f"save {' '.join(saves)}\n" if only_saves else ""
    return deck_head(settings, f"loop bench: {name} run, whole transistor deck", klu=True, top=top) + f"""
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
{keep}tran 2p {stop_ns:.4f}n 0 {step}
wrdata {name}.txt {' '.join(saves)}
.endc
.end
"""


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
