"""Decks of the block measurements that give the model its parameters at the corner."""

import re

from model.decks import (BIAS_LOADS, FILTER_BAND, FILTER_HZ, FILTER_VCTRL, band_bits, deck_head, logic_sources,
                         vctrl_loads)
from model.sim import LEAF_INCLUDE, ROOT, BenchError

# pump sweeps, ground to VDD in equal steps, and noise
PUMP_STEPS = 24
PUMP_VCTRL = 0.6
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e7
NOISE_WHITE_HZ = 1e6

# PFD edges, the third pair measured
PFD_FIRST_NS = 5.0
PFD_CYCLES = 3

# indicator run
LSI_CLEAR_NS = 20.0
LSI_UP_NS = (30.0, 230.0)
LSI_STOP_US = 6.0
LSI_AC_HZ = 1e6
LSI_HOLD_V = 0.6
LSI_SWEEP = (0.10, 1.15, 0.001)

# window comparators, swept both ways
WINDOW_SWEEP = (0.30, 0.90, 0.0005)

# gear switch
GEAR_SWITCH_NS = 20.0
GEAR_STOP_NS = 60.0


def diode(node):
    return f"XMld_{node[3:]} {node} {node} 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u"


def bias_block(taken):
    """The bias block, each output that no block of the deck takes into its own diode."""
    lines = ["xbias vdd 0 ib_cp ib_lsi ib_vco ib_dcc ib_win vhold vwlo vwhi bias"]
    for line in BIAS_LOADS.splitlines():
        words = line.split()
        if words and words[0].startswith("XM") and words[1] not in taken:
            lines.append(line)
    lines += [diode(node) for node in ("ib_vco", "ib_dcc") if node not in taken]
    return "\n".join(lines)


def sweep(start, stop, step):
    return f"{start:g} {stop:g} {step:g}"


def pulse_source(name, vdd, start_ns, stop_ns, level=1):
    """A logic input behind 1 kOhm and 20 fF that is high from start_ns to stop_ns, or
    low then with level 0. Its dc value is the idle level, for the dc analyses."""
    idle, active = (0.0, vdd) if level else (vdd, 0.0)
    points = [(0.0, idle)] + ([(start_ns, idle)] if start_ns > 0 else [])
    points += [(start_ns + 0.05, active), (stop_ns, active), (stop_ns + 0.05, idle)]
    wave = " ".join(f"{time:g}n {volts:g}" for time, volts in points)
    return f"""V{name} {name}_src 0 dc {idle:g} pwl({wave})
R{name} {name}_src {name} 1k
Cw_{name} {name} 0 20f"""


# ---- pumps ------------------------------------------------------------------

def pump_deck(settings):
    """Both pumps on a held VCTRL, each behind its own meter, fed by the bias block."""
    vdd = settings["vdd"]
    levels = {"up": 1, "upb": 0, "dn": 0, "dnb": 1, "gear": 0, "gearb": 1}
    # The step goes at full precision so that the sweep's last point lands on VDD.
    grid = f"0 {float(vdd)!r} {float(vdd) / PUMP_STEPS!r}"

    def switches(up, dn, gear):
        return "\n".join(f"alter v{name} dc={vdd if level else 0}" for name, level in
                         {"up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn, "gear": gear, "gearb": 1 - gear}.items())

    return deck_head(settings, "model bench: pump currents and noise") + f"""
{logic_sources(settings, levels)}
{bias_block({"ib_cp"})}
Vctl vctrl 0 dc {PUMP_VCTRL} ac 1
Vmain vctrl vctrl_main 0
Vwide vctrl vctrl_wide 0
xcp_main vdd 0 up upb dn dnb ib_cp vctrl_main cp_main
xcp_wide vdd 0 up upb dn dnb ib_cp gear gearb vctrl_wide cp_wide
* the main pump's current as a voltage for .noise
Hsense sense 0 Vmain 1
.control
dc vctl {grid}
wrdata pump_main_up.txt i(vmain)
{switches(0, 1, 0)}
dc vctl {grid}
wrdata pump_main_dn.txt i(vmain)
{switches(1, 0, 1)}
dc vctl {grid}
wrdata pump_wide_up.txt i(vwide)
{switches(0, 1, 1)}
dc vctl {grid}
wrdata pump_wide_dn.txt i(vwide)
{switches(1, 1, 0)}
alter vctl dc={PUMP_VCTRL}
noise v(sense) vctl dec 10 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}
setplot previous
wrdata pump_noise.txt onoise_spectrum
.endc
.end
"""


# ---- PFD ------------------------------------------------------------------------

def pfd_deck(settings):
    """Reference and FB with equal edges through the receivers, the PFD loaded by the
    pumps and the indicator, HOLD released before the first edge."""
    vdd = settings["vdd"]
    stop = PFD_FIRST_NS + PFD_CYCLES * 20 - 5
    clock = f"pulse(0 {vdd} {PFD_FIRST_NS - 0.05:.3f}n 100p 100p 9.9n 20n)"
    return deck_head(settings, "model bench: PFD least pulse") + f"""
{logic_sources(settings, {"clr": 1, "frc": 0, "frcv": 0})}
{pulse_source("hold", vdd, 0.0, 1.0)}
Vfix fix 0 {vdd}
Vref ref_src 0 {clock}
Rref ref_src ref_in 50
xrx_ref fix 0 ref_in ref rx
Vfb fb_src 0 {clock}
Rfb fb_src fb_in 50
xrx_fb fix 0 fb_in fb rx
{bias_block({"ib_cp", "ib_lsi"})}
Vctl vctrl 0 {PUMP_VCTRL}
xpfd vdd 0 ref fb hold up upb dn dnb pfd
xcp_main vdd 0 up upb dn dnb ib_cp vctrl cp_main
xcp_wide vdd 0 up upb dn dnb ib_cp gear gearb vctrl cp_wide
xlsi vdd 0 up dn ib_lsi clr frc frcv gear gearb va acq lsi
.control
tran 2p {stop:g}n 0 20p
wrdata block_pfd.txt v(up) v(dn)
.endc
.end
"""


# ---- indicator ----------------------------------------------------------------------

def lsi_deck(settings):
    """The indicator with the pumps and filter on GEAR, UP held on and then released.

    VA hangs on a 1 TOhm holder, which drops to 1 mOhm after the transient for the
    capacitance and the slow threshold sweeps."""
    vdd = settings["vdd"]
    start, stop = LSI_UP_NS
    half = vdd / 2
    return deck_head(settings, "model bench: indicator currents, thresholds and clamp") + f"""
{logic_sources(settings, {"dn": 0, "dnb": 1, "frc": 0, "frcv": 0, "hold": 0})}
{pulse_source("up", vdd, start, stop)}
{pulse_source("upb", vdd, start, stop, level=0)}
{pulse_source("clr", vdd, 0.0, LSI_CLEAR_NS)}
{bias_block({"ib_cp", "ib_lsi"})}
Vctl vctrl 0 {PUMP_VCTRL}
xcp_main vdd 0 up upb dn dnb ib_cp vctrl cp_main
xcp_wide vdd 0 up upb dn dnb ib_cp gear gearb vctrl cp_wide
xlf vdd 0 vctrl gear gearb hold vhold lf
xlsi vdd 0 up dn ib_lsi clr frc frcv gear gearb va acq lsi
Vva va_src 0 dc {LSI_HOLD_V} ac 1
Rva va_src va 1e12
.control
stop when time > {stop + 20:g}n when v(acq) < {half:g}
tran 0.5n {LSI_STOP_US:g}u 0 2n
wrdata block_lsi_tran.txt v(va) v(acq) v(up)
delete all
destroy all
alter rva resistance=1e-3
ac lin 1 {LSI_AC_HZ:g} {LSI_AC_HZ:g}
let current = -i(vva)
let ireal = real(current)
let iimag = imag(current)
echo "lsi_ac $&ireal $&iimag"
destroy all
dc vva {sweep(*LSI_SWEEP)}
wrdata block_lsi_up.txt v(acq) i(vva)
dc vva {sweep(LSI_SWEEP[1], LSI_SWEEP[0], -LSI_SWEEP[2])}
wrdata block_lsi_down.txt v(acq) i(vva)
.endc
.end
"""


# ---- bias taps and window ---------------------------------------------------------

def taps_deck(settings):
    """VHOLD with the filter's hold switches on it, and the window comparators on a
    VCTRL swept up and back down."""
    up = sweep(*WINDOW_SWEEP)
    down = sweep(WINDOW_SWEEP[1], WINDOW_SWEEP[0], -WINDOW_SWEEP[2])
    return deck_head(settings, "model bench: VHOLD and window trip points") + f"""
{logic_sources(settings, {"gear": 0, "gearb": 1, "hold": 0})}
{bias_block({"ib_win"})}
Vvctrl vctrl 0 {FILTER_VCTRL}
xlf vdd 0 vctrl gear gearb hold vhold lf
xvwin vdd 0 vctrl vwlo vwhi ib_win lo hi vwin
* lock logic inputs on LO and HI
XMlo lob lo 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlop lob lo vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhi hib hi 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhip hib hi vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.control
op
let hold = v(vhold)
let low = v(vwlo)
let high = v(vwhi)
echo "taps $&hold $&low $&high"
destroy all
dc vvctrl {up}
wrdata block_taps_up.txt v(lo) v(hi)
dc vvctrl {down}
wrdata block_taps_down.txt v(lo) v(hi)
.endc
.end
"""


# ---- filter ----------------------------------------------------------------------

def filter_deck(settings):
    """The filter with every block on VCTRL, driven at VCTRL by a small signal at each
    gear's zero."""
    vdd = settings["vdd"]
    runs = []
    for gear, frequency in (("narrow", FILTER_HZ), ("wide", 4 * FILTER_HZ)):
        level = vdd if gear == "wide" else 0
        runs.append(f"""alter vgear dc={level}
alter vgearb dc={vdd - level}
ac lin 1 {frequency:g} {frequency:g}
let current = -i(vac)
let ireal = real(current)
let iimag = imag(current)
let nreal = real(v(xlf.n1))
let nimag = imag(v(xlf.n1))
echo "filter {gear} {frequency:g} $&ireal $&iimag $&nreal $&nimag"
destroy all""")
    return deck_head(settings, "model bench: filter with the VCTRL loads in both gears") + f"""
{vctrl_loads(settings)}Vac vctrl 0 dc {FILTER_VCTRL} ac 1
.control
{chr(10).join(runs)}
.endc
.end
"""


def ring_input_deck(settings):
    """The ring alone with its bias, at the band and VCTRL of the filter decks: the dc
    current that it draws from VCTRL, and its input at the filter's zero."""
    return deck_head(settings, "the ring's input capacitance") + f"""
{logic_sources(settings, band_bits(FILTER_BAND))}
{bias_block({"ib_vco"})}
Vac vctrl 0 dc {FILTER_VCTRL} ac 1
xvco vdd 0 vctrl b0 b1 b2 b3 b4 ib_vco p1 p2 p3 vco
.control
op
let leak = -i(vac)
echo "ring_leak $&leak"
ac lin 1 {FILTER_HZ:g} {FILTER_HZ:g}
let current = -i(vac)
let ireal = real(current)
let iimag = imag(current)
echo "ring_input $&ireal $&iimag"
.endc
.end
"""


def gear_step_deck(settings, ring_input_f):
    """The filter on a free VCTRL, with both pumps off, vwin and the ring's measured input
    capacitance on it, while the indicator's own drivers, forced, take GEAR from wide
    to narrow.

    The ring stands in as its capacitance, because a running ring puts its own ripple
    on VCTRL, larger than the step at some corners."""
    vdd = settings["vdd"]
    if not (isinstance(ring_input_f, float) and 0 < ring_input_f < 1e-11):
        raise BenchError(f"the ring's input capacitance {ring_input_f!r} F is not a capacitance")
    return deck_head(settings, "model bench: VCTRL step on the gear switch") + f"""
{logic_sources(settings, {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "hold": 0, "clr": 1, "frc": 1})}
{pulse_source("frcv", vdd, GEAR_SWITCH_NS, 1e6, level=0)}
{bias_block({"ib_cp", "ib_lsi", "ib_win"})}
xcp_main vdd 0 up upb dn dnb ib_cp vctrl cp_main
xcp_wide vdd 0 up upb dn dnb ib_cp gear gearb vctrl cp_wide
xlsi vdd 0 up dn ib_lsi clr frc frcv gear gearb va acq lsi
xlf vdd 0 vctrl gear gearb hold vhold lf
xvwin vdd 0 vctrl vwlo vwhi ib_win lo hi vwin
Cring vctrl 0 {ring_input_f:.5e}
.ic v(vctrl)={FILTER_VCTRL} v(xlf.n1)={FILTER_VCTRL}
.control
tran 2p {GEAR_STOP_NS:g}n 0 20p
wrdata block_gear_step.txt v(vctrl) v(xlf.n1) v(gear) v(gearb)
.endc
.end
"""


# ---- ring noise ------------------------------------------------------------------

NOISE_DECK = ROOT / "benches/vco_noise.sp"


def vco_noise_deck(settings):
    """The vco_noise bench on the judged netlist: its leaf includes dropped, the corner's
    header and netlist included under its title line."""
    lines = NOISE_DECK.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{NOISE_DECK}: no title line")
    body = [line for line in lines[1:] if not LEAF_INCLUDE.match(line)]
    if any(re.match(r"\s*\.(include|lib)\b", line, re.IGNORECASE) for line in body):
        raise BenchError(f"{NOISE_DECK}: an include other than a leaf's is left")
    head = [lines[0], f".include {settings['SIGNOFF_HEADER']}", f".include {settings['SIGNOFF_NETLIST']}"]
    return "\n".join(head + body) + "\n"


# ---- divider's first edge --------------------------------------------------------

# N of the model and the RSTB phases run at each: every phase step at the two ends of
# the range, where the search's decision rows are judged, and two opposite phases
# elsewhere, which give the mean of the first edge's sawtooth over the phase. The
# loop bench needs only the mean at N = 10 and 20.
DIVIDERS = (10, 12, 14, 16, 18, 20)
FIRST_PHASES = {10: 16, 20: 16}
FIRST_PHASES_OTHER = 2
BRIEF_DIVIDERS = (10, 20)
BRIEF_PHASES = 2


def first_phases(ndiv, brief=False):
    if brief:
        return BRIEF_PHASES
    return FIRST_PHASES.get(ndiv, FIRST_PHASES_OTHER)


def divider_deck(settings, brief=False):
    """div2_tspc and div5to10 fed at each N's target frequency, RSTB released at
    evenly spread phases of the input cycle, the first FB edge timed from RSTB."""
    vdd = settings["vdd"]
    runs = []
    for ndiv in BRIEF_DIVIDERS if brief else DIVIDERS:
        m = ndiv // 2
        period = 1 / (ndiv * 50e6)
        bits = "\n".join(f"alter vm{bit} dc={vdd if (m >> bit) & 1 else 0}" for bit in range(4))
        runs.append(f"{bits}\nalter @vclk[pulse] = [ 0 {vdd} 0 40p 40p {period / 2 - 40e-12:.6g} {period:.6g} ]")
        count = first_phases(ndiv, brief)
        for phase in range(count):
            release = period * (2 + phase / count)
            stop = release + period * (ndiv + 3)
            runs.append(f"""alter @vrst[pulse] = [ 0 {vdd} {release:.6g} 40p 40p 1u 2u ]
tran {period / 20:.6g} {stop:.6g} 0 {period / 20:.6g}
meas tran trstb when v(rstb)={vdd / 2} rise=1
meas tran tfirst when v(fb)={vdd / 2} rise=1 from={release:.6g}
let cycles = (tfirst - trstb)*{1 / period:.6g}
echo "first {ndiv} {phase} $&cycles"
destroy all""")
    return deck_head(settings, "model bench: the divider's first edge after RSTB") + f"""
.option klu noopiter
Vclk clk_src 0 pulse(0 {vdd} 0 40p 40p 960p 2n)
Rclk clk_src clk_in 100
XMip ck clk_in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMin ck clk_in 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vrst rst_src 0 pulse(0 {vdd} 5n 40p 40p 1u 2u)
Rrst rst_src rstb 200
{chr(10).join(f"Vm{bit} m{bit} 0 0" for bit in range(4))}
xdiv2 vdd 0 ck rstb half half_b div2_tspc
xdiv vdd 0 half half_b m0 m1 m2 m3 rstb fb div5to10
* the PFD's input on FB
Cload_fb fb 0 10f
.control
{chr(10).join(runs)}
.endc
.end
"""
