"""The loop's analog side in the time domain, one reference period a call."""

import bisect
import math

from model.params import ParamsError, check

BANDS = 32
M_RANGE = (5, 10)
DIVIDERS = tuple(range(2 * M_RANGE[0], 2 * M_RANGE[1] + 1, 2))
RELEASES = ("mean", "early", "late")

# the band search's race: 16 FB edges against 16 REF cycles after RSTB
WINDOW_CYCLES = 16

PUMP_CURVES = ("main_up_a", "main_dn_a", "wide_up_a", "wide_dn_a")

# a band with points at this many voltages or more is a full tuning curve
CURVE_POINTS = 3
SAME_VOLTS = 1e-4

# Sub-steps of the ring's phase integral. Simpson's rule over 2 ns places an FB edge
# within a few fs while the filter relaxes. With a pump on, the current is taken at
# the sub-step's middle, and 0.5 ns keeps the edge within 0.5 ps a period even while
# the wide pump runs VCTRL into its compliance.
SUBSTEP_S = 2e-9
PUMP_SUBSTEP_S = 0.5e-9


# ---- tables -----------------------------------------------------------------

class Table:
    """Piecewise-linear y(x) on a rising grid, linear past both ends, held there, or
    `outside` past them where that is given."""

    def __init__(self, xs, ys, hold_ends, name, outside=None):
        if len(xs) != len(ys) or len(xs) < 2:
            raise ParamsError(f"{name}: {len(xs)} grid points for {len(ys)} values, need two or more alike")
        if any(later <= earlier for earlier, later in zip(xs, xs[1:])):
            raise ParamsError(f"{name}: the voltage grid does not rise strictly")
        self.xs = [float(x) for x in xs]
        self.ys = [float(y) for y in ys]
        self.slopes = [(self.ys[k + 1] - self.ys[k]) / (self.xs[k + 1] - self.xs[k]) for k in range(len(xs) - 1)]
        self.hold_ends = hold_ends
        self.outside = None if outside is None else float(outside)

    def __call__(self, x):
        xs = self.xs
        if self.outside is not None and not xs[0] <= x <= xs[-1]:
            return self.outside
        if self.hold_ends:
            if x <= xs[0]:
                return self.ys[0]
            if x >= xs[-1]:
                return self.ys[-1]
        index = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
        return self.ys[index] + self.slopes[index] * (x - xs[index])


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{name} is not a finite number: {value!r}")
    return float(value)


def positive(value, name):
    value = number(value, name)
    if value <= 0:
        raise ParamsError(f"{name} must be positive, is {value:g}")
    return value


class Ring:
    """f(band, VCTRL) from the measured ring points.

    Each band gets a level at VHOLD and a shape in VCTRL. The shape is the
    nearest full curve's f(V) / f(VHOLD), because Kvco is proportional to f_out by
    design. The level is the band's own point at VHOLD where there is one, else its
    points divided by that shape (geometric mean), else a straight line in band
    through the neighbouring levels. Past its measured VCTRL range a band's
    curve holds its end values.
    """

    def __init__(self, params):
        vhold = number(params["vhold_v"], "vhold_v")
        by_band = {}
        for index, point in enumerate(params["ring"]["points"]):
            if not isinstance(point, (list, tuple)) or len(point) != 3:
                raise ParamsError(f"ring.points[{index}] is not [band, vctrl_v, f_hz]")
            band = number(point[0], f"ring.points[{index}] band")
            if band != int(band) or not 0 <= band < BANDS:
                raise ParamsError(f"ring.points[{index}]: band {point[0]} outside 0..{BANDS - 1}")
            volts = number(point[1], f"ring.points[{index}] vctrl")
            hertz = positive(point[2], f"ring.points[{index}] f")
            by_band.setdefault(int(band), []).append((volts, hertz))

        # repeated voltages of a band are averaged
        measured = {}
        for band, pairs in by_band.items():
            pairs.sort()
            merged = []
            for volts, hertz in pairs:
                if merged and volts - merged[-1][0] < SAME_VOLTS:
                    merged[-1][1].append(hertz)
                else:
                    merged.append((volts, [hertz]))
            measured[band] = [(volts, sum(values) / len(values)) for volts, values in merged]

        curves = {}
        for band, pairs in measured.items():
            if len(pairs) >= CURVE_POINTS:
                curve = Table([v for v, _ in pairs], [f for _, f in pairs], True, f"ring curve of band {band}")
                at_hold = curve(vhold)
                if not at_hold > 0:
                    raise ParamsError(f"ring curve of band {band} gives no frequency at VHOLD")
                curves[band] = Table(curve.xs, [f / at_hold for f in curve.ys], True,
                                     f"ring curve of band {band}")
        lock_bands = params["ring"]["lock_bands"]
        if not isinstance(lock_bands, dict) or not lock_bands:
            raise ParamsError("ring.lock_bands is not a table of N to band")
        for ndiv, band in lock_bands.items():
            if band not in curves:
                raise ParamsError(f"ring: the kept band {band} of N = {ndiv} has no full curve "
                                  f"({CURVE_POINTS} or more voltages)")

        self.shape_of = [curves[min(curves, key=lambda kept: (abs(kept - band), kept))] for band in range(BANDS)]
        levels = {}
        for band, pairs in measured.items():
            if band in curves:
                levels[band] = Table([v for v, _ in pairs], [f for _, f in pairs], True, "")(vhold)
                continue
            exact = [f for v, f in pairs if abs(v - vhold) < SAME_VOLTS]
            if exact:
                levels[band] = exact[0]
                continue
            shape = self.shape_of[band]
            logs = []
            for volts, hertz in pairs:
                scale = shape(volts)
                if not scale > 0:
                    raise ParamsError(f"ring: band {band} at {volts} V lies where the shape of its curve is zero")
                logs.append(math.log(hertz / scale))
            levels[band] = math.exp(sum(logs) / len(logs))
        if len(levels) < 2:
            raise ParamsError("ring: points of two bands or more are needed")
        known = sorted(levels)
        across = Table(known, [levels[band] for band in known], False, "ring levels")
        self.level = [levels[band] if band in levels else across(band) for band in range(BANDS)]
        for band, level in enumerate(self.level):
            if not level > 0:
                raise ParamsError(f"ring: band {band} extrapolates to {level:.4g} Hz at VHOLD")

    def frequency(self, band, vctrl):
        return max(self.level[band] * self.shape_of[band](vctrl), 0.0)

    def lock_point(self, band, target, low=0.0, high=1.5):
        """VCTRL at which band runs at target, by bisection; None if it lies outside low..high."""
        below = self.frequency(band, low) - target
        above = self.frequency(band, high) - target
        if below > 0 or above < 0:
            return None
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(band, middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def ring_frequency(params, band, vctrl, scale=1.0):
    """Ring frequency (Hz) of band at VCTRL, the one interpolation the plant and the model use."""
    band = checked_band(band)
    return scale * Ring(params).frequency(band, float(vctrl))


def whole(value, low, high, name):
    """An integer control in low..high. The logic's bit vectors come as anything int() takes."""
    count = int(value)
    if isinstance(value, bool) or (isinstance(value, float) and value != count) or not low <= count <= high:
        raise ValueError(f"{name} {value!r} outside {low}..{high}")
    return count


def checked_band(band):
    return whole(band, 0, BANDS - 1, "band")


def checked_n(n):
    """N as a whole even number in 10..20, as the M register takes it."""
    count = whole(n, DIVIDERS[0], DIVIDERS[-1], "N")
    if count % 2:
        raise ValueError(f"N {n!r} is odd; the dividers give N = 2M with M in {M_RANGE[0]}..{M_RANGE[1]}")
    return count


def first_cycles(params, n, release="mean"):
    """Input cycles at the target from RSTB rising to the first FB edge (divider delay
    included), measured at evenly spread RSTB phases: their mean, least or most."""
    n = checked_n(n)
    if release not in RELEASES:
        raise ValueError(f"release {release!r} is not one of {', '.join(RELEASES)}")
    table = params["divider"]["first_cycles"]
    if not isinstance(table, dict) or str(n) not in table:
        raise ParamsError(f"divider.first_cycles has no N = {n}")
    values = table[str(n)]
    if not isinstance(values, list) or not values:
        raise ParamsError(f"divider.first_cycles of N = {n} is not a list of cycles")
    values = [number(value, f"divider.first_cycles[{n}]") for value in values]
    if not all(0 < value < n + 2 for value in values):
        raise ParamsError(f"divider.first_cycles of N = {n} lies {min(values):.3f} to {max(values):.3f}, "
                          f"not within one FB period after RSTB")
    return {"mean": sum(values) / len(values), "early": min(values), "late": max(values)}[release]


def race_fast(params, n, frequency, release="mean"):
    """The band search's verdict on a ring at `frequency`: FB's 16th edge before the
    16th REF edge after RSTB, with the divider's first edge as measured."""
    first = first_cycles(params, n, release)
    fref = positive(params["fref_hz"], "fref_hz")
    return (first + (WINDOW_CYCLES - 1) * n) / positive(frequency, "frequency") < WINDOW_CYCLES / fref


def decision_share(params, n, release="mean"):
    """Ring frequency over N x fref at which race_fast turns true."""
    return (first_cycles(params, n, release) + (WINDOW_CYCLES - 1) * n) / (WINDOW_CYCLES * n)


class Pumps:
    """The pumps' current magnitudes against VCTRL, zero past the ends of the sweep.

    The sweep runs from ground to VDD, where a pump has no headroom left, so a VCTRL
    past either end gets no current."""

    def __init__(self, params):
        pump = params["pump"]
        grid = pump["v"]
        for name in PUMP_CURVES:
            values = pump[name]
            if not isinstance(values, list) or len(values) != len(grid):
                raise ParamsError(f"pump.{name} has {len(values) if isinstance(values, list) else 'no'} values "
                                  f"for {len(grid)} voltages")
            for index, value in enumerate(values):
                if number(value, f"pump.{name}[{index}]") < 0:
                    raise ParamsError(f"pump.{name}[{index}] is negative: currents are magnitudes")
        self.curves = {name: Table(grid, pump[name], True, f"pump.{name}", outside=0.0) for name in PUMP_CURVES}

    def currents(self, vctrl, wide):
        """UP and DN magnitudes at VCTRL, the wide pump's added in the wide gear."""
        up = self.curves["main_up_a"](vctrl)
        down = self.curves["main_dn_a"](vctrl)
        if wide:
            up += self.curves["wide_up_a"](vctrl)
            down += self.curves["wide_dn_a"](vctrl)
        return up, down


def pump_currents(params, vctrl, wide=False):
    """(UP, DN) current magnitudes at VCTRL in one gear."""
    return Pumps(params).currents(float(vctrl), wide)


# ---- the plant --------------------------------------------------------------------

class Plant:
    """PFD, pumps, filter, ring, dividers, indicator and window comparators.

    Inside a period the plant runs from event to event (REF edge, FB edges, the
    PFD's reset one least pulse after the later edge). The filter is solved exactly
    for a constant pump current, the ring's phase is integrated by Simpson's rule on
    sub-steps, and the dividers count 2m ring cycles an FB edge. While RSTB holds
    them, the count is set so that the first FB edge after release comes as the
    model bench's divider run measured it, at the RSTB phase that `release` picks.
    """

    def __init__(self, params, n=20, band=None, vctrl=None, ring_scale=1.0, phase_s=0.0, release="mean"):
        check(params)
        self.period = 1.0 / positive(params["fref_hz"], "fref_hz")
        self.vdd = positive(params["vdd"], "vdd")
        self.vhold = number(params["vhold_v"], "vhold_v")
        window = params["window_v"]
        if not isinstance(window, list) or len(window) != 2 or not number(window[0], "window_v[0]") < \
                number(window[1], "window_v[1]"):
            raise ParamsError("window_v must be [low, high] with low < high")
        self.window = (float(window[0]), float(window[1]))
        self.min_pulse = positive(params["pfd"]["min_pulse_s"], "pfd.min_pulse_s")
        self.delay = number(params["divider"]["delay_s"], "divider.delay_s")
        if self.delay < 0:
            raise ParamsError("divider.delay_s is negative")

        filter_ = params["filter"]
        self.r_narrow = positive(filter_["r_ohm"], "filter.r_ohm")
        self.r_wide = positive(filter_["r_wide_ohm"], "filter.r_wide_ohm")
        self.c1 = positive(filter_["c1_f"], "filter.c1_f")
        self.c2 = positive(filter_["c2_f"], "filter.c2_f")
        self.gear_step = number(filter_.get("gear_step_v", 0.0), "filter.gear_step_v")

        lsi = params["lsi"]
        self.charge_rate = positive(lsi["charge_a"], "lsi.charge_a") / positive(lsi["ca_f"], "lsi.ca_f")
        self.leak_rate = number(lsi["leak_a"], "lsi.leak_a") / lsi["ca_f"]
        self.v_high = number(lsi["v_high"], "lsi.v_high")
        self.v_low = number(lsi["v_low"], "lsi.v_low")
        self.v_clamp = number(lsi["v_clamp"], "lsi.v_clamp")
        if not self.v_low < self.v_high or self.leak_rate < 0:
            raise ParamsError("lsi: needs v_low < v_high and a leak of zero or more")

        self.ring = Ring(params)
        self.pumps = Pumps(params)
        self.scale = positive(ring_scale, "ring_scale")

        n = checked_n(n)
        if release not in RELEASES:
            raise ValueError(f"release {release!r} is not one of {', '.join(RELEASES)}")
        self.params = params
        self.release = release
        self.launch = {}
        self.launch_cycles(n)
        if band is None:
            band = params["ring"]["lock_bands"].get(str(n))
            if band is None:
                raise ParamsError(f"ring.lock_bands has no band for N = {n}")
        band = checked_band(band)
        target = n / self.period
        if vctrl is None:
            vctrl = self.ring.lock_point(band, target / self.scale)
            if vctrl is None:
                raise ValueError(f"band {band} does not reach {target / 1e9:.4g} GHz, so give vctrl")
        if not 0.0 <= vctrl <= self.vdd:
            raise ValueError(f"vctrl {vctrl:.4g} V lies outside the supply, 0..{self.vdd:g} V")
        if not abs(phase_s) < self.period / 2:
            raise ValueError(f"phase_s {phase_s:.3g} s is more than half a period")

        self.time = 0.0
        self.vctrl = float(vctrl)
        self.vc1 = float(vctrl)
        self.va = 0.0
        self.acq = False
        self.gear = False
        self.up = False
        self.down = False
        self.reset_at = None
        self.held = False
        self.band = band

        # The dividers run as if they had counted up to an FB edge phase_s after this
        # REF edge. An edge already due before it leaves DN on, so the pulse's earlier
        # part is put on the filter here.
        frequency = self.scale * self.ring.frequency(band, self.vctrl)
        trigger = phase_s - self.delay
        self.pending = []
        if trigger >= 0:
            self.cycles = n - frequency * trigger
        else:
            self.cycles = -frequency * trigger
            if phase_s >= 0:
                self.pending.append(phase_s)
            else:
                self.down = True
                _, down = self.pumps.currents(self.vctrl, False)
                self.vctrl, self.vc1 = (min(max(volts, 0.0), self.vdd)
                                        for volts in self.filter_path(-down, self.r_narrow)(-phase_s))

    # ---- pieces -----------------------------------------------------------------

    def launch_cycles(self, n):
        """Ring cycles from RSTB to the edge that launches the first FB edge at N."""
        if n not in self.launch:
            self.launch[n] = first_cycles(self.params, n, self.release) - self.delay * n / self.period
        return self.launch[n]

    def filter_path(self, current, resistance):
        """VCTRL and C1 node against time under a constant pump current, exactly.

        The charge on C1 + C2 grows linearly and the voltage across R relaxes with
        tau = R C1 C2 / (C1 + C2).
        """
        c1, c2 = self.c1, self.c2
        total = c1 + c2
        charge = c1 * self.vc1 + c2 * self.vctrl
        tau = resistance * c1 * c2 / total
        final = current * resistance * c1 / total
        start = self.vctrl - self.vc1 - final

        def at(time):
            across = final + start * math.exp(-time / tau)
            held = charge + current * time
            return (held + c1 * across) / total, (held - c2 * across) / total

        return at

    def _clock_pfd(self, time, reference):
        if reference:
            self.up = True
        else:
            self.down = True
        if self.up and self.down and self.reset_at is None:
            self.reset_at = time + self.min_pulse

    def _set_gear(self, wide):
        if self.gear and not wide:
            self.vctrl += self.gear_step
        self.gear = wide

    # ---- one period ---------------------------------------------------------------

    def step(self, hold, clr, frc, frcv, band, m, rstb):
        """Advance one reference period, from this REF rising edge to the next.

        The controls are the logic's outputs just after this REF edge, constant over
        the period. Returns a dict:
          fb_edges: times (s, from this REF edge, 0 <= t < 1/fref) of FB rising edges in the period
          acq, gear, lo, hi: bools at the end of the period
          vctrl: V at the end; f_vco: mean ring frequency over the period (Hz)
          up_s, dn_s: UP and DN pulse widths in the period (s)
        """
        band = checked_band(band)
        modulus = 2 * whole(m, *M_RANGE, "m")
        period = self.period
        self.band = band

        if not rstb:
            self.cycles = modulus - self.launch_cycles(modulus)
            self.pending = []
        if clr:
            self.va = 0.0
            self.acq = False
        self._set_gear(bool(frcv) if frc else self.acq)
        self.vctrl = min(max(self.vctrl, 0.0), self.vdd)
        if hold:
            self.up = self.down = False
            self.reset_at = None
            self.vctrl = self.vc1 = self.vhold

        # HOLD is released a clock-to-output after this edge, so the PFD is still
        # reset when the edge arrives and misses it
        if not hold and not self.held:
            self._clock_pfd(0.0, True)

        level = self.scale * self.ring.level[band]
        shape = self.ring.shape_of[band]

        def ring(volts):
            hertz = level * shape(volts)
            return hertz if hertz > 0 else 0.0

        fb_edges = []
        up_time = down_time = ring_cycles = 0.0
        now = 0.0
        while now < period:
            stop = period
            for edge in self.pending:
                stop = min(stop, max(edge, now))
            if self.reset_at is not None:
                stop = min(stop, max(self.reset_at, now))
            pumping = self.up or self.down
            span = min(stop - now, PUMP_SUBSTEP_S if pumping else SUBSTEP_S)

            # pump current at the sub-step's middle, from a first half-step
            resistance = self.r_wide if self.gear else self.r_narrow
            current = 0.0
            if pumping and not hold:
                up, down = self.pumps.currents(self.vctrl, self.gear)
                guess = self.filter_path(self.up * up - self.down * down, resistance)(0.5 * span)[0]
                up, down = self.pumps.currents(min(max(guess, 0.0), self.vdd), self.gear)
                current = self.up * up - self.down * down
            path = self.filter_path(current, resistance)

            # ring phase, and the divider's edges inside the sub-step
            start_hz = ring(self.vctrl)

            def cycles_to(time):
                return time / 6 * (start_hz + 4 * ring(path(0.5 * time)[0]) + ring(path(time)[0]))

            end = span
            advance = cycles_to(end)
            edges_found = 0
            if rstb:
                need = modulus - self.cycles
                while need <= advance:
                    # an M lowered under the count gives its edge at once
                    crossing = 0.0
                    if need > 0:
                        guess = end * need / advance
                        crossing = guess + (need - cycles_to(guess)) / max(ring(path(guess)[0]), 1.0)
                        crossing = min(max(crossing, 0.0), end)
                    edge = now + crossing + self.delay
                    self.pending.append(edge)
                    edges_found += 1
                    if edge - now < end:
                        end = edge - now
                        advance = cycles_to(end)
                    need += modulus
            if rstb:
                self.cycles += advance - edges_found * modulus
            ring_cycles += advance

            # filter, indicator and gear at the sub-step's end
            if not hold:
                self.vctrl, self.vc1 = path(end)
            if self.up:
                up_time += end
            if self.down:
                down_time += end
            if clr:
                self.va = 0.0
            else:
                slope = (self.charge_rate if pumping else 0.0) - self.leak_rate
                self.va = min(max(self.va + slope * end, 0.0), self.v_clamp)
            if self.va > self.v_high:
                self.acq = True
            elif self.va < self.v_low:
                self.acq = False
            self._set_gear(bool(frcv) if frc else self.acq)
            if hold:
                self.vctrl = self.vc1 = self.vhold

            # A sub-step takes its pump current at the middle, so a pump that dies at
            # its rail can carry the filter nodes past it. We hold them to the supply.
            self.vctrl = min(max(self.vctrl, 0.0), self.vdd)
            self.vc1 = min(max(self.vc1, 0.0), self.vdd)
            now += end

            # events due now
            if self.reset_at is not None and self.reset_at <= now:
                self.up = self.down = False
                self.reset_at = None
            due = [edge for edge in self.pending if edge <= now and edge < period]
            if due:
                self.pending = [edge for edge in self.pending if edge not in due]
                for edge in sorted(due):
                    fb_edges.append(edge)
                    if not hold:
                        self._clock_pfd(edge, False)

        self.pending = [edge - period for edge in self.pending]
        if self.reset_at is not None:
            self.reset_at -= period
        self.held = bool(hold)
        self.time += period
        return {"fb_edges": fb_edges, "acq": self.acq, "gear": self.gear,
                "lo": self.vctrl < self.window[0], "hi": self.vctrl > self.window[1],
                "vctrl": self.vctrl, "f_vco": ring_cycles / period, "up_s": up_time, "dn_s": down_time}
