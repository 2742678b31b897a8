"""The type-II third-order charge-pump loop: open loop, crossover, phase margin and noise transfers."""

import math

import numpy as np

from model.params import ParamsError
from model.plant import Pumps, Ring, checked_n

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
KVCO_STEP_V = 0.01


def impedance(s, r, c1, c2):
    """Z(s) of R in series with C1, both across C2."""
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(f, icp, kvco, n, r, c1, c2, fref, delay=0.0):
    """G(f) = Icp Kvco Z / (N s) with the PFD's sampling lag T/2 and the divider delay.

    Phase is in radians and Kvco in Hz/V, so the PFD's 1/(2 pi) and the ring's 2 pi cancel.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * kvco * impedance(s, r, c1, c2) / (n * s) * np.exp(-s * (0.5 / fref + delay))


def crossover_hz(icp, kvco, n, r, c1, c2, fref, delay=0.0):
    """The frequency at which |G| = 1, by bisection in log f (|G| falls steadily)."""
    def gain(f):
        return abs(open_loop(f, icp, kvco, n, r, c1, c2, fref, delay))

    low, high = 1.0, 1e12
    if not gain(low) > 1 > gain(high):
        raise ValueError("the loop gain does not cross 1 between 1 Hz and 1 THz")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if gain(middle) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin_deg(icp, kvco, n, r, c1, c2, fref, delay=0.0):
    """180 deg plus the phase of G at crossover, worked out term by term to avoid wrapping."""
    fc = crossover_hz(icp, kvco, n, r, c1, c2, fref, delay)
    omega = 2 * math.pi * fc
    pole = r * c1 * c2 / (c1 + c2)
    lead = math.atan(omega * r * c1) - math.atan(omega * pole)
    return math.degrees(lead - omega * (0.5 / fref + delay))


# ---- closed-loop transfers to the output phase ------------------------------------

def ring_to_output(f, loop):
    """|1 / (1 + G)|^2: what the loop leaves of the ring's own phase noise."""
    return np.abs(1 / (1 + open_loop(f, **loop))) ** 2


def pump_to_output(f, loop):
    """|2 pi Kvco Z / s / (1 + G)|^2, rad^2 per A^2, for a current noise at VCTRL."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    forward = 2 * np.pi * loop["kvco"] * impedance(s, loop["r"], loop["c1"], loop["c2"]) / s
    return np.abs(forward / (1 + open_loop(f, **loop))) ** 2


def resistor_to_output(f, loop):
    """|H|^2, rad^2 per V^2, for a noise voltage in series with R.

    The R-C1 branch and C2 divide it onto VCTRL as C1 / (C1 + C2) / (1 + s R C1 C2 / (C1 + C2)).
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    r, c1, c2 = loop["r"], loop["c1"], loop["c2"]
    divider = c1 / (c1 + c2) / (1 + s * r * c1 * c2 / (c1 + c2))
    forward = 2 * np.pi * loop["kvco"] * divider / s
    return np.abs(forward / (1 + open_loop(f, **loop))) ** 2


def resistor_noise(r, temp_c):
    """4kTR in V^2/Hz at a temperature in C."""
    return 4 * BOLTZMANN * (temp_c + KELVIN) * r


# ---- loops from a params dict ----------------------------------------------------------

def gear_loop(params, wide, vctrl):
    """(Icp, R) of a gear at VCTRL: the mean of UP and DN, main plus wide pump in the wide gear."""
    up, down = Pumps(params).currents(float(vctrl), wide)
    icp = 0.5 * (up + down)
    if not icp > 0:
        raise ParamsError(f"the pumps give no current at {vctrl:.3f} V")
    resistance = params["filter"]["r_wide_ohm" if wide else "r_ohm"]
    return icp, float(resistance)


def kvco_hz_per_v(ring, band, vctrl, side=0):
    """Slope of the ring's f(V) at VCTRL: centred, or on one side (+1 above, -1 below)."""
    low = vctrl - (KVCO_STEP_V if side <= 0 else 0.0)
    high = vctrl + (KVCO_STEP_V if side >= 0 else 0.0)
    slope = (ring.frequency(band, high) - ring.frequency(band, low)) / (high - low)
    if not slope > 0:
        raise ParamsError(f"the ring's band {band} does not tune up at {vctrl:.3f} V")
    return slope


def loop_at(params, n, wide, vctrl=None, side=0):
    """The loop for N, a gear and a VCTRL (the lock point by default).

    Returns the keywords of open_loop and where the loop sits ({"band", "vctrl"}).
    """
    n = checked_n(n)
    ring = Ring(params)
    band = params["ring"]["lock_bands"].get(str(n))
    if band is None:
        raise ParamsError(f"ring.lock_bands has no band for N = {n}")
    fref = float(params["fref_hz"])
    if vctrl is None:
        vctrl = ring.lock_point(band, n * fref)
        if vctrl is None:
            raise ParamsError(f"band {band} does not reach {n * fref / 1e9:.3g} GHz")
    icp, r = gear_loop(params, wide, vctrl)
    return {"icp": icp, "kvco": kvco_hz_per_v(ring, band, vctrl, side), "n": n, "r": r,
            "c1": float(params["filter"]["c1_f"]), "c2": float(params["filter"]["c2_f"]), "fref": fref,
            "delay": float(params["divider"]["delay_s"])}, {"band": band, "vctrl": vctrl}
