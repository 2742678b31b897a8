"""The logic bench's cases: the RTL in closed loop with the plant."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time

from model import cosim
from model import params as model_params
from model.plant import ring_frequency

COLD_LIMIT_S = 40e-6
HOLD_AFTER_LOCK_S = 4e-6
FINAL_SPAN_S = 1e-6
FINAL_PPM = 100
# the search, its hold and the lock wait end in cal_fail within about 25 us
FAIL_LIMIT_S = 60e-6

# acq driven at the end of period k drops lock from period k + 3 on (two synchroniser
# flops and the lock flop)
ACQ_TO_LOCK_PERIODS = 3

DRIFT_RAMP_S = 80e-6

# ring step in the forced-gear case
RING_STEP = 0.97

# slowed and railed rings
TOP_V = 1.1
RAIL_SHORT = 0.998
RAIL_SHORT_MAX_PPM = 10000


# ---- parameters and records ------------------------------------------------------

def corner_files():
    """(corner, params file) pairs that run.py chose for this run."""
    return [tuple(pair) for pair in json.loads(os.environ["LOGIC_PARAMS"])]


def typical():
    corner, path = corner_files()[0]
    return corner, model_params.load(path)


def corner_or_typical(wanted):
    for corner, path in corner_files():
        if corner == wanted:
            return corner, model_params.load(path)
    return typical()


def rule_breaks(trace, since=0):
    """Periods that break the rules holding at every period: lock follows ACQ, no band step in lock."""
    lock, acq, band, hold = trace["lock"], trace["acq"], trace["band"], trace["hold"]
    late = sum(1 for k in range(since, len(acq) - ACQ_TO_LOCK_PERIODS) if acq[k] and lock[k + ACQ_TO_LOCK_PERIODS])
    steps = sum(1 for k in range(max(since, 1), len(band)) if lock[k - 1] and lock[k] and band[k] != band[k - 1])
    held = sum(1 for k in range(since, len(lock)) if lock[k] and hold[k])
    return {"late_lock": late, "band_steps": steps, "held_lock": held}


class Case:
    """Checks of one run; a failed check is counted, logged and the run goes on."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.failures = 0
        self.notes = []
        self.extra = {}
        self.start_s = get_sim_time("ps") * 1e-12

    def check(self, condition, what):
        if not condition:
            self.failures += 1
            self.dut._log.error("%s: %s", self.name, what)
        return bool(condition)

    def note(self, text):
        self.notes.append(text)
        self.dut._log.info("%s: %s", self.name, text)

    def check_rules(self, harness, since=0):
        breaks = rule_breaks(harness.trace, since)
        self.check(not breaks["late_lock"],
                   f"lock set {ACQ_TO_LOCK_PERIODS} periods after ACQ high at {breaks['late_lock']} periods")
        self.check(not breaks["band_steps"], f"band stepped while locked at {breaks['band_steps']} periods")
        self.check(not breaks["held_lock"], f"lock and HOLD both set at {breaks['held_lock']} periods")

    def finish(self):
        record = {"name": self.name, "failures": self.failures,
                  "sim_us": (get_sim_time("ps") * 1e-12 - self.start_s) * 1e6, "notes": self.notes}
        record |= self.extra
        with open(os.environ["LOGIC_RECORD"], "a") as file:
            file.write(json.dumps(record) + "\n")


# ---- helpers ----------------------------------------------------------------------

def target_hz(params, n):
    return n * params["fref_hz"]


def mean_frequency(harness, seconds):
    count = round(seconds * harness.fref)
    values = harness.trace["f_vco"][-count:]
    return sum(values) / len(values)


def error_ppm(frequency, target):
    return (frequency / target - 1) * 1e6


async def cold_start(dut, params, n, ring_scale=1.0):
    """Reset with the plant's ring at the search's first band and VHOLD, M set for N, run to lock."""
    harness = cosim.Harness(dut, params, n=n, band=cosim.START_BAND, vctrl=params["vhold_v"],
                            ring_scale=ring_scale)
    await harness.reset()
    if n != 20:
        await harness.write(cosim.ADDR_M, n // 2)
    locked = await harness.run(COLD_LIMIT_S, until=lambda h: h.latest("lock"))
    return harness, locked


async def relock(harness):
    return await harness.run(COLD_LIMIT_S, until=lambda h: h.latest("lock"))


def within_resolution(params, band, target, scale=1.0):
    """True when the band at VHOLD lies above the target by less than the search resolves."""
    share = scale * ring_frequency(params, band, params["vhold_v"]) / target - 1
    return 0 <= share < SEARCH_RESOLUTION


def check_band(case, params, band, kept, target, scale=1.0):
    """The band the RTL kept against the one expected. The next band up also passes
    when it lies within the search's resolution above the target at VHOLD, where the
    RTL's count (which carries the divider delay) and the transistor-level search's
    frequency comparison can fall either way."""
    if band == kept + 1 and within_resolution(params, band, target, scale):
        share = scale * ring_frequency(params, band, params["vhold_v"]) / target - 1
        case.note(f"band {band} kept where {kept} was expected: band {band} is {100 * share:.3f} % fast at "
                  f"VHOLD, inside the search's {100 * SEARCH_RESOLUTION:.1f} % resolution")
        return True
    return case.check(band == kept, f"band {band} kept, expected {kept}")


def check_locked_at(case, harness, params, n, since=0):
    """Lock held, the plant's band kept and the ring on target; no cal_fail from since on."""
    target = target_hz(params, n)
    kept = params["ring"]["lock_bands"][str(n)]
    band = harness.latest("band")
    case.check(harness.latest("lock"), f"lock not held for {HOLD_AFTER_LOCK_S * 1e6:.0f} us after it was set")
    check_band(case, params, band, kept, target)
    frequency = mean_frequency(harness, FINAL_SPAN_S)
    case.check(abs(error_ppm(frequency, target)) <= FINAL_PPM,
               f"final frequency {frequency / 1e6:.4f} MHz is {error_ppm(frequency, target):.0f} ppm off")
    case.check(not any(harness.trace["cal_fail"][since:]), "cal_fail raised")


async def check_lock_holds(case, harness, target, more=""):
    """Lock still set a while after it was set, and the ring within 100 ppm of the target."""
    await harness.run(HOLD_AFTER_LOCK_S)
    frequency = mean_frequency(harness, FINAL_SPAN_S)
    case.check(harness.latest("lock"), "lock not held")
    case.check(abs(error_ppm(frequency, target)) <= FINAL_PPM,
               f"final frequency {error_ppm(frequency, target):.0f} ppm off")
    case.note(f"VCTRL settles at {harness.latest('vctrl'):.3f} V{more}")


def first_index(values, since=0):
    for index in range(since, len(values)):
        if values[index]:
            return index
    return None


# ---- cases ------------------------------------------------------------------------

@cocotb.test()
async def cold_start_cases(dut):
    """Cold start at N = 20 and N = 10 with each corner's parameters."""
    _, params = typical()
    cosim.start_clock(dut, params)
    fref = params["fref_hz"]
    for corner, path in corner_files():
        params = model_params.load(path)
        if params["fref_hz"] != fref:
            raise cosim.CosimError(f"{path}: fref_hz {params['fref_hz']:g} differs from the running clock")
        for n in (20, 10):
            case = Case(dut, f"cold_start_{corner}_n{n}")
            harness, locked = await cold_start(dut, params, n)
            if case.check(locked, f"no lock within {COLD_LIMIT_S * 1e6:.0f} us"):
                case.note(f"lock at {harness.elapsed() * 1e6:.2f} us, band {harness.latest('band')}")
                await harness.run(HOLD_AFTER_LOCK_S)
                check_locked_at(case, harness, params, n)
            case.check_rules(harness)
            case.finish()


# The search counts 16 REF cycles against the 16th FB edge. The divider's first edge
# comes a whole FB period after RSTB plus its delay and up to a ring cycle for the
# release phase, so the race calls a band fast from about 0.2 % above the target
# (the model bench's decision rows). The plan gives the search about 0.3 % resolution.
SEARCH_RESOLUTION = 0.003

# share of a band step above the kept band at VHOLD where the reach case puts the target
REACH_STEP = 0.9


@cocotb.test()
async def reach_cases(dut):
    """The target 0.9 of a band step above the kept band at VHOLD, at N = 20 with each
    corner's parameters: the search keeps that band and the loop tunes up to lock."""
    _, params = typical()
    cosim.start_clock(dut, params)
    for corner, path in corner_files():
        params = model_params.load(path)
        case = Case(dut, f"reach_{corner}")
        kept = params["ring"]["lock_bands"]["20"]
        vhold = params["vhold_v"]
        level = ring_frequency(params, kept, vhold)
        step = ring_frequency(params, kept + 1, vhold) - level
        scale = target_hz(params, 20) / (level + REACH_STEP * step)
        case.note(f"ring_scale {scale:.4f}: 1.0 GHz lies {REACH_STEP} of a step above band {kept} at VHOLD")
        harness, locked = await cold_start(dut, params, 20, ring_scale=scale)
        check_band(case, params, harness.latest("band"), kept, target_hz(params, 20), scale)
        if case.check(locked, f"no lock within {COLD_LIMIT_S * 1e6:.0f} us"):
            await check_lock_holds(case, harness, target_hz(params, 20), f", window top {params['window_v'][1]:.3f} V")
        case.check(not any(harness.trace["cal_fail"]), "cal_fail raised")
        case.check_rules(harness)
        case.finish()


@cocotb.test()
async def n_steps(dut):
    """N 10 -> 20 and 20 -> 10, then up and down through every N by one step, by M
    writes while locked: the search reruns and lock returns at the kept band."""
    corner, params = typical()
    cosim.start_clock(dut, params)
    case = Case(dut, f"n_steps_{corner}")
    harness, locked = await cold_start(dut, params, 10)
    case.check(locked, "no lock at N = 10 after the cold start")

    for n in cosim.N_STEPS:
        m = n // 2
        since = len(harness.trace["hold"])
        await harness.write(cosim.ADDR_M, m)
        relocked = await relock(harness)
        trace = harness.trace
        searched = first_index(trace["hold"], since)
        rstb_rises = sum(1 for k in range(since + 1, len(trace["rstb"]))
                         if trace["rstb"][k] and not trace["rstb"][k - 1] and trace["hold"][k])
        case.check(searched is not None and searched - since <= 3, f"HOLD not raised by the write of M = {m}")
        case.check(rstb_rises == 5, f"{rstb_rises} search steps after the write of M = {m}, expected 5")
        if case.check(relocked, f"no lock at N = {n} within {COLD_LIMIT_S * 1e6:.0f} us of the write"):
            case.note(f"N {n}: lock {(len(trace['lock']) - since) / harness.fref * 1e6:.2f} us after the write")
            await harness.run(HOLD_AFTER_LOCK_S)
            check_locked_at(case, harness, params, n)
    case.check_rules(harness)
    case.finish()


@cocotb.test()
async def slow_ring(dut):
    """A ring that no band brings to 1.0 GHz: band 31 is kept and cal_fail rises."""
    corner, params = typical()
    cosim.start_clock(dut, params)
    case = Case(dut, f"slow_ring_{corner}")
    target = target_hz(params, 20)
    scale = 0.9 * target / ring_frequency(params, 31, TOP_V)
    case.note(f"ring_scale {scale:.4f}: band 31 at {TOP_V} V gives 90 % of 1.0 GHz")

    harness = cosim.Harness(dut, params, n=20, band=cosim.START_BAND, vctrl=params["vhold_v"], ring_scale=scale)
    await harness.reset()
    flagged = await harness.run(FAIL_LIMIT_S, until=lambda h: h.latest("cal_fail"))
    case.check(flagged, f"cal_fail not raised within {FAIL_LIMIT_S * 1e6:.0f} us")
    case.check(harness.latest("band") == 31, f"band {harness.latest('band')} kept, expected 31")
    case.check(not any(harness.trace["lock"]), "lock set on a ring that cannot reach the target")
    if flagged:
        case.note(f"cal_fail at {harness.elapsed() * 1e6:.2f} us")
    case.check_rules(harness)
    case.extra["calfail_flagged"] = int(flagged)
    case.finish()


@cocotb.test()
async def band0_fast(dut):
    """Band 0 already fast at VHOLD with N = 10: band 0 is kept, the loop tunes down and locks."""
    corner, params = corner_or_typical("fast")
    cosim.start_clock(dut, params)
    case = Case(dut, f"band0_fast_{corner}")
    target = target_hz(params, 10)
    low, vhold = params["window_v"][0], params["vhold_v"]
    scale = 1.0
    natural = ring_frequency(params, 0, vhold)
    if natural <= target:
        # target midway between the window bottom and VHOLD
        scale = target / ring_frequency(params, 0, 0.5 * (low + vhold))
        case.note(f"band 0 runs at {natural / 1e6:.1f} MHz at VHOLD, so ring_scale is raised to {scale:.4f}")
    else:
        case.note(f"band 0 runs at {natural / 1e6:.1f} MHz at VHOLD, ring_scale 1")

    harness, locked = await cold_start(dut, params, 10, ring_scale=scale)
    case.check(harness.latest("band") == 0, f"band {harness.latest('band')} kept, expected 0")
    if case.check(locked, f"no lock within {COLD_LIMIT_S * 1e6:.0f} us"):
        await check_lock_holds(case, harness, target)
    case.check(not any(harness.trace["cal_fail"]), "cal_fail raised")
    case.check_rules(harness)
    case.finish()


@cocotb.test()
async def forced_gear(dut):
    """FRC and FRCV follow the register, and lock is judged from ACQ alone."""
    corner, params = typical()
    cosim.start_clock(dut, params)
    case = Case(dut, f"forced_gear_{corner}")
    harness, locked = await cold_start(dut, params, 20)
    case.check(locked, "no lock after the cold start")
    trace = harness.trace

    # forced wide while locked, then a relock at N = 10 in the wide gear
    await harness.write(cosim.ADDR_GEAR, 0b11)
    await harness.run(3 / harness.fref)
    case.check(trace["frc"][-1] == 1 and trace["frcv"][-1] == 1, "FRC, FRCV not 1, 1 after the forced wide write")
    since = len(trace["lock"])
    await harness.run(2e-6)
    case.check(all(trace["gear"][since:]), "GEAR not wide while forced wide")
    case.check(all(trace["lock"][since:]), "lock dropped when the gear was forced wide")
    since = len(trace["lock"])
    await harness.write(cosim.ADDR_M, 5)
    relocked = await relock(harness)
    case.check(relocked, "no lock at N = 10 with the gear forced wide")
    case.check(all(trace["gear"][since + 2:]), "GEAR left wide during the forced wide relock")

    # forced narrow, then a relock at N = 20 in the narrow gear
    await harness.write(cosim.ADDR_GEAR, 0b10)
    await harness.run(3 / harness.fref)
    case.check(trace["frc"][-1] == 1 and trace["frcv"][-1] == 0, "FRC, FRCV not 1, 0 after the forced narrow write")
    since = len(trace["lock"])
    await harness.write(cosim.ADDR_M, 10)
    relocked = await relock(harness)
    case.check(relocked, "no lock at N = 20 with the gear forced narrow")
    case.check(not any(trace["gear"][since + 2:]), "GEAR went wide while forced narrow")
    if relocked:
        case.note(f"forced narrow relock took {(len(trace['lock']) - since) / harness.fref * 1e6:.2f} us")

    # A ring step while locked in the forced narrow gear. The loop may acquire the
    # search's release without the indicator tripping, so this step is what makes
    # ACQ rise while GEAR stays narrow: lock must drop and come back.
    since = len(trace["lock"])
    harness.ring_scale *= RING_STEP
    lost = await harness.run(FAIL_LIMIT_S, until=lambda h: not h.latest("lock"))
    case.check(lost, f"lock held through a {100 * (1 - RING_STEP):.0f} % ring step in the forced narrow gear")
    case.check(any(trace["acq"][since:]), "ACQ never rose after the ring step, so the case shows nothing")
    relocked = await relock(harness)
    case.check(relocked, "no relock after the ring step with the gear forced narrow")
    case.check(not any(trace["gear"][since:]), "GEAR went wide while forced narrow")
    if lost and relocked:
        case.note(f"ring step: lock lost and regained {harness.elapsed() * 1e6:.2f} us into the case")

    # force released
    await harness.write(cosim.ADDR_GEAR, 0b00)
    await harness.run(3 / harness.fref)
    case.check(trace["frc"][-1] == 0, "FRC still set after the force was cleared")
    case.check_rules(harness)
    case.finish()


@cocotb.test()
async def bad_m(dut):
    """An M of 4, 11 or 21 is refused: error bit set, M kept, no restart."""
    corner, params = typical()
    cosim.start_clock(dut, params)
    case = Case(dut, f"bad_m_{corner}")
    harness, locked = await cold_start(dut, params, 20)
    case.check(locked, "no lock after the cold start")
    dut_error = harness.dut.reg_error
    trace = harness.trace
    band = harness.latest("band")

    for value in (4, 11, 21):
        since = len(trace["lock"])
        await harness.write(cosim.ADDR_M, value)
        await harness.run(1e-6)
        status = await harness.read(cosim.ADDR_STATUS)
        m_read = await harness.read(cosim.ADDR_M)
        case.check(int(dut_error.value) == 1 and status & cosim.STATUS_ERROR, f"error bit not set by M = {value}")
        case.check(m_read == 10 and trace["m"][-1] == 10, f"M changed to {m_read} by the refused {value}")
        case.check(not any(trace["hold"][since:]), f"the refused M = {value} restarted the sequence")
        case.check(all(trace["lock"][since:]) and trace["band"][-1] == band, f"lock or band disturbed by M = {value}")
        await harness.write(cosim.ADDR_STATUS, cosim.STATUS_ERROR)
        case.check(int(dut_error.value) == 0, "error bit not cleared by writing 1 to it")
    case.check_rules(harness)
    case.finish()


@cocotb.test()
async def drift(dut):
    """The ring drifts slow while locked until VCTRL leaves the window; lock is lost and regained."""
    corner, params = typical()
    cosim.start_clock(dut, params)
    case = Case(dut, f"drift_{corner}")
    harness, locked = await cold_start(dut, params, 20)
    case.check(locked, "no lock after the cold start")
    await harness.run(1e-6)
    trace = harness.trace
    target = target_hz(params, 20)
    band = harness.latest("band")

    # A ramp much faster than this puts the narrow loop's phase error past the
    # indicator's threshold, so lock is lost through ACQ and not through the window.
    final = target / ring_frequency(params, band, params["window_v"][1] + 0.05)
    ramp_periods = round(DRIFT_RAMP_S * harness.fref)
    case.note(f"ring_scale ramped from 1 to {final:.4f} over {DRIFT_RAMP_S * 1e6:.0f} us at band {band}")
    since = len(trace["lock"])
    for index in range(ramp_periods):
        harness.ring_scale = 1 + (final - 1) * (index + 1) / ramp_periods
        await harness.period()
    if harness.latest("lock") and all(trace["lock"][since:]):
        await harness.run(COLD_LIMIT_S, until=lambda h: not h.latest("lock"))
    regained = await relock(harness)
    lost = first_index([not value for value in trace["lock"][since:]])
    case.check(lost is not None, "lock never lost while the ring drifted out of the window")
    if lost is not None:
        before = since + lost - 1
        case.note(f"lock lost {lost / harness.fref * 1e6:.2f} us into the ramp, VCTRL "
                  f"{trace['vctrl'][before]:.3f} V and ACQ {trace['acq'][before]} just before")
        case.check(not any(trace["acq"][since:since + lost]), "lock lost through ACQ, not through the window")
        case.check(any(trace["hold"][since + lost:]), "no new search after the loss of lock")
    if case.check(regained, "lock not regained"):
        await harness.run(HOLD_AFTER_LOCK_S)
        frequency = mean_frequency(harness, FINAL_SPAN_S)
        case.check(abs(error_ppm(frequency, target)) <= FINAL_PPM,
                   f"frequency after the relock {error_ppm(frequency, target):.0f} ppm off")
        case.note(f"relocked at band {harness.latest('band')}")
    relocks = await harness.read(cosim.ADDR_RELOCK)
    case.check(relocks == 1, f"relock count {relocks}, expected 1")
    case.check(not any(trace["cal_fail"]), "cal_fail raised")
    case.check_rules(harness)
    case.finish()


def pump_rail(params):
    """Lowest swept VCTRL above VHOLD at which neither UP current is left, else the sweep's end."""
    pump = params["pump"]
    for index, volts in enumerate(pump["v"]):
        if volts > params["vhold_v"] and pump["main_up_a"][index] <= 0 and pump["wide_up_a"][index] <= 0:
            return volts
    return pump["v"][-1]


@cocotb.test()
async def railed_ring(dut):
    """Band 31 topping out 0.2 % under 1.0 GHz must never read as locked, and ends in cal_fail."""
    corner, params = typical()
    cosim.start_clock(dut, params)
    case = Case(dut, f"railed_ring_{corner}")
    target = target_hz(params, 20)

    rail = pump_rail(params)
    scale = RAIL_SHORT * target / ring_frequency(params, 31, rail)
    case.note(f"band 31 at the pumps' rail of {rail:.3f} V gives 0.998 GHz with ring_scale {scale:.4f}")

    harness = cosim.Harness(dut, params, n=20, band=cosim.START_BAND, vctrl=params["vhold_v"], ring_scale=scale)
    await harness.reset()
    flagged = await harness.run(FAIL_LIMIT_S, until=lambda h: h.latest("cal_fail"))
    trace = harness.trace
    released = first_index([not value for value in trace["hold"]])
    kept = trace["band"][released] if released is not None else None
    case.check(kept == 31, f"the search kept band {kept}, expected 31")
    case.check(not any(trace["lock"]), "lock set on a ring railed short of the target")
    case.check(flagged, f"cal_fail not raised within {FAIL_LIMIT_S * 1e6:.0f} us")
    # The pumps' current fades before their rail, so the ring stops a little further
    # short than 0.2 %. Anything under 1 % is still a case that cycle counts miss.
    short = error_ppm(mean_frequency(harness, FINAL_SPAN_S), target)
    case.check(-RAIL_SHORT_MAX_PPM < short < 0, f"the ring ends {short:.0f} ppm off, not railed just short")
    case.note(f"the ring ends {short:.0f} ppm off with VCTRL at {harness.latest('vctrl'):.3f} V")
    case.check_rules(harness)
    case.finish()


@cocotb.test()
async def unreachable_override(dut):
    """An override to a band that cannot reach 1.0 GHz never locks; clearing it recovers."""
    corner, params = typical()
    cosim.start_clock(dut, params)
    case = Case(dut, f"unreachable_override_{corner}")
    harness, locked = await cold_start(dut, params, 20)
    case.check(locked, "no lock after the cold start")
    trace = harness.trace

    since = len(trace["lock"])
    await harness.write(cosim.ADDR_OVERRIDE, 0b100000)
    flagged = await harness.run(FAIL_LIMIT_S, until=lambda h: h.latest("cal_fail"))
    after = since + ACQ_TO_LOCK_PERIODS
    case.check(not any(trace["lock"][after:]), "lock set with the override at band 0")
    case.check(all(band == 0 for band in trace["band"][after:]), "band left the override value 0")
    case.check(flagged, "cal_fail not raised at the override's time-out")

    await harness.write(cosim.ADDR_OVERRIDE, 0)
    cleared = len(trace["lock"]) + ACQ_TO_LOCK_PERIODS
    relocked = await relock(harness)
    if case.check(relocked, "no lock after the override was cleared"):
        await harness.run(HOLD_AFTER_LOCK_S)
        check_locked_at(case, harness, params, 20, since=cleared)
    case.check_rules(harness)
    case.finish()
