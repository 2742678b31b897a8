"""The logic's RTL in closed loop with the plant, under cocotb and Icarus."""

import argparse
import json
import math
import os
import sys
import tempfile
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.simtime import get_sim_time

from model import params as model_params
from model import plant as model_plant
from model.sim import BenchError

ROOT = Path(__file__).resolve().parents[1]
TOP = "robgear_logic"
TIMESCALE = ("1ps", "1ps")

# register map
ADDR_M = 0x0
ADDR_OVERRIDE = 0x1
ADDR_GEAR = 0x2
ADDR_STATUS = 0x3
ADDR_BAND = 0x4
ADDR_RELOCK = 0x5
STATUS_ERROR = 0x04

CONTROLS = ("hold", "clr", "frc", "frcv", "band", "m", "rstb")
TRACE_NAMES = ("time", "band", "m", "hold", "rstb", "frc", "frcv", "gear", "acq", "lo", "hi", "vctrl",
               "f_vco", "lock", "cal_fail")

FB_HIGH_MAX_S = 2e-9
# The plant's state at the end of a period is driven this long before the REF edge
# that ends it, so the logic samples it on that edge.
INPUT_LEAD_S = 1e-9

# the search's first trial band, where a cold start presets the plant's ring
START_BAND = 16

# lock-time run: a cold start at N = 10, then M writes that step N to 20 and back,
# then up and down through every N by one step
COLD_LIMIT_S = 40e-6
RELOCK_LIMIT_S = 60e-6
STAY_PPM = 100
STAY_S = 10e-6
N_STEPS = (20, 10, 12, 14, 16, 18, 20, 18, 16, 14, 12, 10)

# search decision: the ring's share of the target bisected over this span
DECISION_SPAN = (0.9, 1.1)
DECISION_STEPS = 16
DECISION_PERIODS = 200


class CosimError(BenchError):
    """The RTL and the plant could not be simulated together."""


# ---- the harness ----------------------------------------------------------------

def start_clock(dut, params):
    period_ps = round(1e12 / params["fref_hz"])
    dut.clk_ref.value = 0
    Clock(dut.clk_ref, period_ps, unit="ps").start(start_high=False)


class Harness:
    """One plant and the RTL, advanced together a reference period at a time.

    After each REF rising edge the logic's outputs are read, the plant is stepped
    over the period, FB edges are scheduled at the times it returns, and the
    indicator and window outputs are driven before the next edge. Every method
    returns just before a REF edge, so a register write lands on that edge.
    """

    def __init__(self, dut, params, n=20, band=None, vctrl=None, ring_scale=1.0, release="mean"):
        self.dut = dut
        self.params = params
        self.plant = model_plant.Plant(params, n=n, band=band, vctrl=vctrl, ring_scale=ring_scale, release=release)
        self.fref = params["fref_hz"]
        self.period_ps = round(1e12 / self.fref)
        self.lead_ps = round(INPUT_LEAD_S * 1e12)
        self.trace = {name: [] for name in TRACE_NAMES}
        self.start_s = get_sim_time("ps") * 1e-12

    @property
    def ring_scale(self):
        return self.plant.scale

    @ring_scale.setter
    def ring_scale(self, value):
        self.plant.scale = value

    def latest(self, name):
        return self.trace[name][-1]

    def elapsed(self):
        return get_sim_time("ps") * 1e-12 - self.start_s

    async def reset(self, cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("fb", "acq", "gear", "lo", "hi", "reg_addr", "reg_wdata", "reg_we"):
            getattr(dut, name).value = 0
        for _ in range(cycles):
            await self.period()
        dut.rst_n.value = 1

    async def period(self):
        dut = self.dut
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        now = get_sim_time("ps") * 1e-12
        controls = {name: int(getattr(dut, name).value) for name in CONTROLS}
        status = {name: int(getattr(dut, name).value) for name in ("lock", "cal_fail")}
        result = self.plant.step(**controls)

        edges = result["fb_edges"]
        if edges:
            fb_period = 2 * controls["m"] / result["f_vco"] if result["f_vco"] > 0 else 1 / self.fref
            cocotb.start_soon(self._drive_fb(edges, min(fb_period / 2, FB_HIGH_MAX_S)))

        row = {"time": now, "vctrl": result["vctrl"], "f_vco": result["f_vco"]}
        row |= {name: controls[name] for name in ("band", "m", "hold", "rstb", "frc", "frcv")}
        row |= {name: int(result[name]) for name in ("gear", "acq", "lo", "hi")}
        row |= status
        for name in TRACE_NAMES:
            self.trace[name].append(row[name])

        await Timer(self.period_ps - self.lead_ps, "ps")
        for name in ("acq", "gear", "lo", "hi"):
            getattr(dut, name).value = int(result[name])

    async def _drive_fb(self, edges, high_s):
        rises = []
        for edge in edges:
            rise = round(edge * 1e12)
            rises.append(max(rise, rises[-1] + 2 if rises else 1))
        now = 0
        for index, rise in enumerate(rises):
            width = round(high_s * 1e12)
            if index + 1 < len(rises):
                width = min(width, (rises[index + 1] - rise) // 2)
            await Timer(rise - now, "ps")
            self.dut.fb.value = 1
            await Timer(max(width, 1), "ps")
            self.dut.fb.value = 0
            now = rise + max(width, 1)

    async def run(self, seconds, until=None):
        """Run for up to seconds; with until, stop once until(self) holds and return True."""
        for _ in range(math.ceil(seconds * self.fref)):
            await self.period()
            if until is not None and until(self):
                return True
        return False

    async def write(self, address, data):
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await self.period()
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        dut.reg_addr.value = address
        await Timer(1, "ps")
        await ReadOnly()
        value = int(dut.reg_rdata.value)
        await Timer(1, "ps")
        return value


# ---- the lock-time run ----------------------------------------------------------

class Stay:
    """True once lock is set and the per-period frequency has stayed within STAY_PPM for STAY_S."""

    def __init__(self, target_hz, fref):
        self.target = target_hz
        self.needed = math.ceil(STAY_S * fref)
        self.streak = 0

    def __call__(self, harness):
        inside = abs(harness.latest("f_vco") / self.target - 1) * 1e6 <= STAY_PPM
        self.streak = self.streak + 1 if inside else 0
        return bool(harness.latest("lock")) and self.streak >= self.needed


@cocotb.test()
async def lock_time_case(dut):
    """Cold start at N = 10, then each step of N_STEPS by an M write, each run until settled."""
    params = model_params.load(os.environ["COSIM_PARAMS"])
    out = Path(os.environ["COSIM_OUT"])
    start_clock(dut, params)
    harness = Harness(dut, params, n=10, band=START_BAND, vctrl=params["vhold_v"])
    await harness.reset()
    await harness.write(ADDR_M, 5)
    cold_locked = await harness.run(COLD_LIMIT_S, until=lambda h: h.latest("lock"))

    steps = []
    previous = 10
    for n in N_STEPS if cold_locked else ():
        write_s = get_sim_time("ps") * 1e-12 + INPUT_LEAD_S
        first = len(harness.trace["time"])
        await harness.write(ADDR_M, n // 2)
        settled = await harness.run(RELOCK_LIMIT_S, until=Stay(n * params["fref_hz"], harness.fref))
        steps.append({"from": previous, "to": n, "write_time": write_s, "first": first,
                      "last": len(harness.trace["time"]), "settled": settled})
        previous = n
        if not settled:
            break

    record = {"cold_locked": cold_locked, "steps": steps, "trace": harness.trace}
    (out / "lock_time_trace.json").write_text(json.dumps(record))


async def first_verdict(dut, params, n, share, release):
    """Whether the search's first trial (band 16 at VHOLD, the ring at share x the
    target) is called fast, from the band the RTL sets after its first window."""
    level = model_plant.ring_frequency(params, START_BAND, params["vhold_v"])
    scale = share * n * params["fref_hz"] / level
    harness = Harness(dut, params, n=n, band=START_BAND, vctrl=params["vhold_v"], ring_scale=scale,
                      release=release)
    await harness.reset()
    if n != 20:
        await harness.write(ADDR_M, n // 2)
    moved = await harness.run(DECISION_PERIODS / harness.fref, until=lambda h: h.latest("band") != START_BAND)
    if not moved:
        raise CosimError(f"N = {n}: the search's first trial never ended")
    return harness.latest("band") < START_BAND


@cocotb.test()
async def decision_case(dut):
    """The ring frequency at which the search's race turns fast, for the earliest and
    latest first FB edge that the divider gives, at N = 10 and 20."""
    params = model_params.load(os.environ["COSIM_PARAMS"])
    out = Path(os.environ["COSIM_OUT"])
    start_clock(dut, params)
    found = {}
    for n in (10, 20):
        for release in ("early", "late"):
            low, high = DECISION_SPAN
            if await first_verdict(dut, params, n, low, release) or \
                    not await first_verdict(dut, params, n, high, release):
                found[f"{n}_{release}"] = None
                continue
            for _ in range(DECISION_STEPS):
                middle = 0.5 * (low + high)
                if await first_verdict(dut, params, n, middle, release):
                    high = middle
                else:
                    low = middle
            found[f"{n}_{release}"] = 0.5 * (low + high)
    (out / "decision.json").write_text(json.dumps(found))


# ---- running the RTL --------------------------------------------------------------

def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise CosimError(f"no SystemVerilog sources in {ROOT / 'rtl'}")
    return sources


def simulate(test_module, build_dir, testcase=None, env=None):
    """Build the RTL with Icarus and run test_module's cocotb tests; returns the results file."""
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)

    # the runner hands sys.path to the simulator's Python, which starts in build_dir
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    try:
        runner = get_runner("icarus")
        runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=build_dir, timescale=TIMESCALE,
                     always=True, log_file=build_dir / "build.log")
        results = runner.test(test_module=test_module, hdl_toplevel=TOP, build_dir=build_dir,
                              test_dir=build_dir, testcase=testcase, extra_env=env or {},
                              timescale=TIMESCALE, log_file=build_dir / "sim.log")
    except (RuntimeError, SystemExit) as error:
        raise CosimError(f"{test_module}: the simulation failed ({error}); see {build_dir}") from None
    if not Path(results).is_file():
        raise CosimError(f"{test_module}: no results file in {build_dir}")
    return Path(results)


def lock_time(params, out_dir):
    """Lock time of every step in N_STEPS with the RTL: lock_us and gear_changes the
    worst of them, and each step's own figures."""
    from model import figures as model_figures

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    model_params.save(params, out_dir / "params.json")
    trace_file = out_dir / "lock_time_trace.json"
    if trace_file.exists():
        trace_file.unlink()
    simulate("model.cosim", out_dir / "build", testcase="lock_time_case",
             env={"COSIM_PARAMS": str(out_dir / "params.json"), "COSIM_OUT": str(out_dir)})
    if not trace_file.is_file():
        raise CosimError(f"the lock-time run left no trace; see {out_dir / 'build' / 'sim.log'}")
    record = json.loads(trace_file.read_text())
    if not record["cold_locked"]:
        raise CosimError(f"the cold start at N = 10 did not lock within {COLD_LIMIT_S * 1e6:.0f} us")
    trace = record["trace"]
    figures = {}
    for step in record["steps"]:
        name = f"{step['from']}_to_{step['to']}"
        if not step["settled"]:
            raise CosimError(f"N {step['from']} to {step['to']}: not within {STAY_PPM} ppm for "
                             f"{STAY_S * 1e6:.0f} us with lock set {RELOCK_LIMIT_S * 1e6:.0f} us after the M write")
        part = {key: values[step["first"]:step["last"]] for key, values in trace.items()}
        found = model_figures.lock_trace_figures(part, step["to"] * params["fref_hz"], step["write_time"])
        figures[f"lock_{name}_us"] = found["lock_us"]
        figures[f"gear_changes_{name}"] = found["gear_changes"]
    if len(record["steps"]) != len(N_STEPS):
        raise CosimError(f"{len(record['steps'])} of {len(N_STEPS)} N steps ran")
    worst = max(record["steps"], key=lambda step: figures[f"lock_{step['from']}_to_{step['to']}_us"])
    figures["lock_us"] = figures[f"lock_{worst['from']}_to_{worst['to']}_us"]
    figures["lock_worst_from"] = worst["from"]
    figures["lock_worst_to"] = worst["to"]
    figures["gear_changes"] = max(value for name, value in figures.items() if name.startswith("gear_changes_"))
    return figures


def search_decision(params, out_dir):
    """Decision points of the RTL's race (ring over target, less one, in %) at N = 10
    and 20 for the earliest and latest first FB edge; each N's figure is the one
    further from the target."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    model_params.save(params, out_dir / "params.json")
    result = out_dir / "decision.json"
    result.unlink(missing_ok=True)
    simulate("model.cosim", out_dir / "build", testcase="decision_case",
             env={"COSIM_PARAMS": str(out_dir / "params.json"), "COSIM_OUT": str(out_dir)})
    if not result.is_file():
        raise CosimError(f"the decision run left no result; see {out_dir / 'build' / 'sim.log'}")
    found = json.loads(result.read_text())
    figures = {}
    for n in (10, 20):
        shares = []
        for release in ("early", "late"):
            share = found.get(f"{n}_{release}")
            if share is None:
                low, high = DECISION_SPAN
                raise CosimError(f"N = {n}, {release} first edge: the race does not turn fast between "
                                 f"{low} and {high} of the target")
            figures[f"decision_n{n}_{release}_pct"] = 100 * (share - 1)
            shares.append(100 * (share - 1))
        figures[f"decision_n{n}_pct"] = max(shares, key=abs)
    return figures


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.cosim")
    parser.add_argument("--params", required=True)
    parser.add_argument("--case", required=True, choices=["lock_time", "decision"])
    parser.add_argument("--out")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="cosim_"))
    run = {"lock_time": lock_time, "decision": search_decision}[arguments.case]
    figures = run(model_params.load(arguments.params), out)
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    from model.figures import ModelError

    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, ModelError, model_params.ParamsError) as error:
        print(f"cosim: {error}", file=sys.stderr)
        sys.exit(1)
