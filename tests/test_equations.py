import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import equations
from model.params import ParamsError

HANDMADE = Path(__file__).parent / "cases" / "params_handmade.json"

# zero at 100 kHz, pole at 900 kHz: C1 = 8 C2, so R C1 C2 / (C1 + C2) = R C1 / 9
C2 = 1e-12
C1 = 8e-12
R = 1 / (2 * math.pi * 100e3 * C1)
N = 20
ICP = 1e-6
FREF = 50e6
FC = 300e3
# Icp Kvco / N = omega_c^2 (C1 + C2) / 3 puts the crossover at 300 kHz (see below)
KVCO = (2 * math.pi * FC) ** 2 * (C1 + C2) / 3 * N / ICP


def loop(**changes):
    values = {"icp": ICP, "kvco": KVCO, "n": N, "r": R, "c1": C1, "c2": C2, "fref": FREF, "delay": 0.0}
    values.update(changes)
    return values


def test_crossover_and_margin_of_a_hand_loop():
    """fz = 100 kHz and fp = 900 kHz, so at 300 kHz = sqrt(fz fp):

    |Z| = sqrt(1 + 3^2) / (omega Ct sqrt(1 + (1/3)^2)) = 3 / (omega Ct)
    |G| = Icp Kvco / N * 3 / (omega^2 Ct) = 1 with Icp Kvco / N = omega^2 Ct / 3
    (Kvco = 213.2 MHz/V at 1 uA, N = 20, Ct = 9 pF), and
    PM = atan(3) - atan(1/3) = 71.565 - 18.435 = 53.130 deg.
    The 50 MHz sampling lag takes pi fc / fref = 0.01885 rad = 1.080 deg more, and
    leaves fc alone because it is a pure delay.
    """
    assert equations.crossover_hz(**loop(fref=math.inf)) == pytest.approx(300e3, rel=1e-6)
    continuous = equations.phase_margin_deg(**loop(fref=math.inf))
    assert continuous == pytest.approx(53.130, abs=1e-3)

    sampled = equations.phase_margin_deg(**loop())
    assert equations.crossover_hz(**loop()) == pytest.approx(300e3, rel=1e-6)
    assert continuous - sampled == pytest.approx(180 * FC / FREF, abs=1e-6)
    assert continuous - sampled == pytest.approx(1.080, abs=1e-3)


def test_divider_delay_costs_its_own_phase():
    """A 1.5 ns delay at 300 kHz is 360 x 300e3 x 1.5e-9 = 0.162 deg."""
    lagged = equations.phase_margin_deg(**loop(delay=1.5e-9))
    assert equations.phase_margin_deg(**loop()) - lagged == pytest.approx(0.162, abs=1e-6)


def test_doubled_pump_current_moves_crossover_and_margin():
    """With 2 Icp, |G| = 1 where, for y = (f / fz)^2,

    4 x 9 (1 + y) / (1 + y / 81) = y^2, that is y^3 + 81 y^2 - 2916 y - 2916 = 0,
    whose positive root is y = 27.77: fc = 100 kHz x sqrt(y) = 527.0 kHz and
    PM = atan(5.270) - atan(5.270 / 9) = 79.26 - 30.36 = 48.90 deg (no sampling lag).
    """
    roots = np.roots([1, 81, -2916, -2916])
    y = max(root.real for root in roots if abs(root.imag) < 1e-9)
    assert y == pytest.approx(27.77, abs=0.01)
    fc = 100e3 * math.sqrt(y)
    margin = math.degrees(math.atan(math.sqrt(y)) - math.atan(math.sqrt(y) / 9))
    assert equations.crossover_hz(**loop(icp=2 * ICP, fref=math.inf)) == pytest.approx(fc, rel=1e-6)
    assert equations.phase_margin_deg(**loop(icp=2 * ICP, fref=math.inf)) == pytest.approx(margin, abs=1e-4)
    assert margin == pytest.approx(48.90, abs=0.01)


def test_open_loop_has_the_sampling_lag_as_phase_only():
    f = np.array([1e5, 1e6, 1e7])
    plain = equations.open_loop(f, **loop(fref=math.inf))
    lagged = equations.open_loop(f, **loop())
    assert np.allclose(np.abs(lagged), np.abs(plain))
    assert np.allclose(np.angle(lagged / plain), -math.pi * f / FREF)


def test_transfers_in_band_and_out_of_band():
    """Far inside the loop the ring is suppressed as |1/G|^2 and a pump current noise
    reaches the output as (2 pi N / Icp)^2; far outside, the ring passes unchanged."""
    values = loop()
    low = 1e3
    g = abs(equations.open_loop(low, **values))
    assert equations.ring_to_output(low, values) == pytest.approx(1 / g ** 2, rel=2e-3)
    assert equations.pump_to_output(low, values) == pytest.approx((2 * math.pi * N / ICP) ** 2, rel=2e-3)
    assert equations.ring_to_output(20e6, values) == pytest.approx(1.0, rel=2e-3)
    # out of band the filter's C2 alone carries the pump's current: 2 pi Kvco / (s^2 C2)
    s = 2 * math.pi * 20e6
    assert equations.pump_to_output(20e6, values) == pytest.approx((2 * math.pi * KVCO / (s ** 2 * C2)) ** 2,
                                                                  rel=0.02)


def test_resistor_noise_reaches_vctrl_through_the_capacitive_divider():
    """Out of band a voltage in series with R reaches VCTRL as C1/(C1+C2)/(s R C1 C2/(C1+C2)),
    that is 1 / (s R C2), and the ring turns it into 2 pi Kvco / s of phase."""
    f = 50e6
    s = 2 * math.pi * f
    expected = (2 * math.pi * KVCO / s / (s * R * C2)) ** 2
    assert equations.resistor_to_output(f, loop()) == pytest.approx(expected, rel=0.02)
    assert equations.resistor_noise(38e3, 27.0) == pytest.approx(4 * 1.380649e-23 * 300.15 * 38e3)


def test_gear_loop_takes_the_mean_pump_and_the_gear_resistor():
    params = json.loads(HANDMADE.read_text())
    params["pump"]["main_dn_a"] = [value * 0.5 for value in params["pump"]["main_dn_a"]]
    icp, r = equations.gear_loop(params, False, 0.6)
    assert icp == pytest.approx(0.75 * 6e-6)
    assert r == 38e3
    icp, r = equations.gear_loop(params, True, 0.6)
    assert icp == pytest.approx(0.5 * (16 * 6e-6 + (0.5 + 15) * 6e-6))
    assert r == params["filter"]["r_wide_ohm"]


def test_gear_loop_refuses_a_dead_pump():
    params = json.loads(HANDMADE.read_text())
    for name in ("main_up_a", "main_dn_a"):
        params["pump"][name] = [0.0] * len(params["pump"]["v"])
    with pytest.raises(ParamsError):
        equations.gear_loop(params, False, 0.6)


def test_loop_at_the_lock_point_of_the_handmade_ring():
    """Band 23 is 41.3 MHz x 23.5 = 970.55 MHz at VHOLD, so 1.0 GHz lies at
    0.45 + (1e9 / 970.55e6 - 1) / 0.275 = 0.5603 V, where Kvco = 0.275 x 970.55 MHz = 266.9 MHz/V."""
    params = json.loads(HANDMADE.read_text())
    values, where = equations.loop_at(params, 20, wide=False)
    assert where["band"] == 23
    assert where["vctrl"] == pytest.approx(0.5603, abs=2e-4)
    assert values["kvco"] == pytest.approx(266.9e6, rel=1e-3)
    assert values["icp"] == pytest.approx(6e-6)
    assert values["delay"] == 5e-10
