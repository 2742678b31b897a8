import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pump_figures  # noqa: E402

VOLTS = [round(0.1 + 0.01 * k, 2) for k in range(101)]


def sweep_rows(up=None, down=None, wide_up=None, wide_down=None, leak_up=None, leak_down=None):
    """A flat 6 uA pump (90 uA wide, 10 pA leakage) unless a column is given as a function of VCTRL."""
    columns = [up or (lambda v: 6e-6), down or (lambda v: 6e-6), wide_up or (lambda v: 90e-6),
               wide_down or (lambda v: 90e-6), leak_up or (lambda v: 1e-11), leak_down or (lambda v: 1e-11)]
    return [[v] + [column(v) for column in columns] for v in VOLTS]


def figures(rows):
    found = {}
    for name, value in pump_figures.sweep_figures(rows):
        found.setdefault(name, []).append(value)
    return found


def write(path, header, rows):
    path.write_text(header + "\n" + "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    return path


# ---- the dc sweeps ---------------------------------------------------------

def test_flat_pump_gives_the_whole_sweep():
    found = figures(sweep_rows())
    assert found["window_lo_v"] == [0.1] and found["window_hi_v"] == [1.1]
    assert found["current_ua"] == pytest.approx([6.0, 6.0])
    assert found["match_pct"] == [pytest.approx(0.0)]
    assert found["wide_ratio"] == pytest.approx([15.0, 15.0])
    assert found["wide_leak_na"] == [pytest.approx(0.01)]


def test_known_sweep_gives_hand_computed_window_match_and_ratio():
    # UP loses 1 % of itself every 10 mV above 0.80 V, DN every 10 mV below 0.30 V,
    # and DN is 6.12 uA against UP's 6.00 elsewhere (1.980 % of their mean).
    def up(v):
        return 6e-6 * (1 - max(0.0, round(v - 0.80, 2)))

    def down(v):
        return 6.12e-6 * (1 - max(0.0, round(0.30 - v, 2)))

    found = figures(sweep_rows(up=up, down=down, wide_up=lambda v: 93e-6, wide_down=lambda v: 88.74e-6))
    # top: 0.83 V gives 6.12 - 5.82 = 0.30 against 5 % of 5.97 = 0.2985, so 0.82 V is the last
    # bottom: 0.23 V gives 6.00 - 5.6916 = 0.3084 against 5 % of 5.8458 = 0.2923, so 0.24 V is
    # the last, well before DN's own 10 % bound at 0.20 V
    assert found["window_hi_v"] == [pytest.approx(0.82)]
    assert found["window_lo_v"] == [pytest.approx(0.24)]
    assert found["match_pct"] == [pytest.approx(100 * 0.12 / 6.06, rel=1e-6)]
    assert found["wide_ratio"] == pytest.approx([93 / 6.0, 88.74 / 6.12])
    assert found["current_ua"] == pytest.approx([6.0, 6.12])


def test_dead_up_side_shows_in_the_current_and_closes_the_window():
    found = figures(sweep_rows(up=lambda v: 3e-10))
    assert min(found["current_ua"]) == pytest.approx(3e-4)
    assert found["window_lo_v"] == found["window_hi_v"] == [0.6]
    assert found["match_pct"][0] > 100


@pytest.mark.parametrize("at_045, at_070", [(1.04, 1.02), (1.02, 1.04)])
def test_match_picks_the_worst_point_in_either_order(at_045, at_070):
    scale = {0.45: at_045, 0.70: at_070}
    found = figures(sweep_rows(down=lambda v: 6e-6 * scale.get(v, 1.0)))
    # 0.24 uA apart, against their mean of 6.12 uA
    assert found["match_pct"] == [pytest.approx(100 * 0.24 / 6.12, rel=1e-6)]


def test_match_ignores_points_outside_the_window():
    found = figures(sweep_rows(down=lambda v: 9e-6 if v < 0.39 or v > 0.76 else 6e-6))
    assert found["match_pct"] == [pytest.approx(0.0)]


@pytest.mark.parametrize("order", ["up side worse", "down side worse"])
def test_leakage_picks_the_worst_of_both_sweeps(order):
    big, small = 0.8e-9, -0.3e-9
    leak_up, leak_down = (big, small) if order == "up side worse" else (small, -big)
    found = figures(sweep_rows(leak_up=lambda v: leak_up if v == 0.5 else 0.0,
                               leak_down=lambda v: leak_down if v == 0.7 else 0.0))
    assert found["wide_leak_na"] == [pytest.approx(0.8)]


def test_leakage_outside_the_window_is_not_judged():
    found = figures(sweep_rows(leak_up=lambda v: 5e-9 if v > 0.8 else 0.0, leak_down=lambda v: 0.0))
    assert found["wide_leak_na"] == [pytest.approx(0.0)]


def test_wide_ratio_judges_each_side():
    found = figures(sweep_rows(wide_down=lambda v: 45e-6))
    assert sorted(found["wide_ratio"]) == pytest.approx([7.5, 15.0])


def test_wide_compliance_top():
    found = figures(sweep_rows(wide_up=lambda v: 90e-6 if v <= 0.9 else 80e-6))
    assert found["wide_top_v"] == [pytest.approx(0.9)]
    assert found["wide_up_1v1_pct"] == [pytest.approx(100 * 80 / 90)]


# ---- ripple, Kvco and spur -------------------------------------------------

PERIOD = 20e-9
START = 52e-9
KVCO_ROWS = [[0.55, 0.985e9], [0.65, 1.015e9]]   # 300 MHz/V


def ripple_rows(vctrl, c1=lambda t: 0.5, gear=lambda t: 0.0, points_per_cycle=400, start=40e-9, stop=100e-9):
    """Four columns as the deck writes them, VCTRL and the C1 node as functions of time."""
    count = int(round((stop - start) / PERIOD * points_per_cycle))
    times = [start + (stop - start) * k / count for k in range(count + 1)]
    return [[t, vctrl(t), c1(t), gear(t)] for t in times]


def tones(first, second=0.0, level=0.5, drift=0.0):
    """A balanced ripple: a tone at 50 MHz and one at 100 MHz, plus a drift in V a cycle."""
    return lambda t: (level + first * math.cos(2 * math.pi * 50e6 * t + 0.3)
                      + second * math.sin(2 * math.pi * 100e6 * t) + drift * (t - START) / PERIOD)


def sawtooth(leak, c2, level=0.5, edge=42e-9):
    """VCTRL under a leak that the pulse at each reference edge puts back: it falls at
    leak / c2 and steps up by leak x period / c2, the step 1 ps long."""
    drop = leak * PERIOD / c2

    def volts(t):
        phase = (t - edge) % PERIOD
        if phase < 1e-12:
            return level - drop / 2 + drop * phase / 1e-12
        return level + drop / 2 - drop * (phase - 1e-12) / (PERIOD - 1e-12)
    return volts


def balance(offset=-25e-12, wanted=None, start=START):
    return [[start, offset, offset if wanted is None else wanted]]


def spur(rows, balance_rows=None):
    return dict(pump_figures.spur_figures(rows, KVCO_ROWS, balance_rows or balance()))


def test_known_ripple_and_kvco_give_the_hand_computed_spur():
    # 30 uV at 50 MHz and 300 MHz/V: 300e6 x 30e-6 / 100e6 = 9e-5, -80.92 dBc
    found = spur(ripple_rows(tones(30e-6, 15e-6)))
    assert found["kvco_mhz_per_v"] == pytest.approx(300.0)
    assert found["ripple_h1_uv"] == pytest.approx(30.0, rel=1e-3)
    assert found["ripple_h2_uv"] == pytest.approx(15.0, rel=1e-3)
    assert found["spur_dbc"] == pytest.approx(20 * math.log10(9e-5), abs=0.01)
    assert found["spur_h2_dbc"] == pytest.approx(20 * math.log10(300e6 * 15e-6 / 200e6), abs=0.01)
    assert found["fb_offset_ps"] == pytest.approx(-25.0)


def test_a_leak_sawtooth_gives_its_own_spur():
    # 1 uA on 1.5 pF: 13.33 mV steps, a first harmonic of 13.33 / pi = 4.244 mV,
    # and 300e6 x 4.244e-3 / 100e6 = 0.01273, -37.90 dBc
    found = spur(ripple_rows(sawtooth(1e-6, 1.5e-12), points_per_cycle=2000))
    assert found["ripple_h1_uv"] == pytest.approx(1e-6 * PERIOD / 1.5e-12 / math.pi * 1e6, rel=2e-3)
    assert found["ripple_h2_uv"] == pytest.approx(found["ripple_h1_uv"] / 2, rel=5e-3)
    assert found["spur_dbc"] == pytest.approx(-37.90, abs=0.02)
    assert found["ripple_drift_uv"] == pytest.approx(0.0, abs=0.1)


def test_a_ramp_is_not_removed():
    # VCTRL rising 30 uV a cycle and nothing else: over whole cycles its first
    # harmonic is 30 / pi uV, which a line through the ends would have hidden
    volts = tones(0.0, drift=30e-6)
    times = [START + k * 2 * PERIOD / 800 for k in range(801)]
    amplitude = pump_figures.harmonics(times, [volts(t) for t in times])[0]
    assert amplitude == pytest.approx(30e-6 / math.pi, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_keeps_its_sign(sign):
    found = spur(ripple_rows(tones(300e-6, drift=sign * 8e-6), c1=lambda t: 0.5 + sign * 0.5e-6 * (t - START) / PERIOD))
    assert found["ripple_drift_uv"] == pytest.approx(sign * 8.0, rel=1e-3)
    assert found["c1_drift_uv"] == pytest.approx(sign * 0.5, rel=1e-3)


@pytest.mark.parametrize("vctrl_drift, c1_drift", [(150e-6, 1e-6), (1e-6, 150e-6)])
def test_unsettled_ripple_fails_whichever_node_drifts(vctrl_drift, c1_drift):
    # 150 uV a cycle is 47.7 uV of first harmonic, over the 30 uV floor and over
    # half of the ripple, which is at most 20 + 47.7 uV
    rows = ripple_rows(tones(20e-6, drift=vctrl_drift), c1=lambda t: 0.5 + c1_drift * (t - START) / PERIOD)
    with pytest.raises(pump_figures.TableError, match="did not balance"):
        spur(rows)


@pytest.mark.parametrize("vctrl_drift, c1_drift", [(80e-6, 1e-6), (1e-6, 80e-6)])
def test_drift_within_the_floor_passes(vctrl_drift, c1_drift):
    # 80 uV a cycle is 25.5 uV of first harmonic, under the 30 uV floor though far
    # over half of the 2 uV ripple
    rows = ripple_rows(tones(2e-6, drift=vctrl_drift), c1=lambda t: 0.5 + c1_drift * (t - START) / PERIOD)
    found = spur(rows)
    assert max(abs(found["ripple_drift_uv"]), abs(found["c1_drift_uv"])) == pytest.approx(80.0, rel=1e-3)


@pytest.mark.parametrize("vctrl_drift, c1_drift", [(200e-6, 1e-6), (1e-6, 200e-6)])
def test_drift_within_half_the_ripple_passes(vctrl_drift, c1_drift):
    # 200 uV a cycle is 63.7 uV of first harmonic, over the floor but under half of
    # the ripple, which is 200 uV give or take the drift's own share
    rows = ripple_rows(tones(200e-6, drift=vctrl_drift), c1=lambda t: 0.5 + c1_drift * (t - START) / PERIOD)
    found = spur(rows)
    assert max(abs(found["ripple_drift_uv"]), abs(found["c1_drift_uv"])) == pytest.approx(200.0, rel=1e-3)
    assert 200 - 63.7 < found["ripple_h1_uv"] < 200 + 63.7


def test_offset_beyond_the_bench_reach_fails():
    with pytest.raises(pump_figures.TableError, match="cannot balance"):
        spur(ripple_rows(tones(30e-6)), balance(offset=4.5e-9, wanted=6.2e-9))


def test_wide_gear_during_the_ripple_fails():
    with pytest.raises(pump_figures.TableError, match="GEAR"):
        spur(ripple_rows(tones(30e-6), gear=lambda t: 1.2 if t > 80e-9 else 0.0))


def test_unequal_steps_do_not_bias_the_ripple():
    rows = ripple_rows(tones(30e-6), points_per_cycle=40)
    dense = ripple_rows(tones(30e-6), points_per_cycle=4000, start=69.9e-9, stop=70.5e-9)
    merged = sorted({row[0]: row for row in rows + dense}.values())
    assert spur(merged)["ripple_h1_uv"] == pytest.approx(30.0, rel=2e-3)


def test_ripple_that_misses_its_span_fails():
    with pytest.raises(pump_figures.TableError, match="does not cover"):
        spur(ripple_rows(tones(30e-6), stop=90e-9))


def test_part_cycle_span_fails():
    times = [START + k * 1.5 * PERIOD / 600 for k in range(601)]
    with pytest.raises(pump_figures.TableError, match="whole number"):
        pump_figures.harmonics(times, [0.5] * len(times))


def test_kvco_points_in_either_order_give_the_same_gain():
    forward = pump_figures.kvco_hz_per_v([[0.55, 0.985e9], [0.65, 1.015e9]])
    backward = pump_figures.kvco_hz_per_v([[0.65, 1.015e9], [0.55, 0.985e9]])
    assert forward == pytest.approx(backward) == pytest.approx(300e6)


@pytest.mark.parametrize("rows", [
    [[0.55, 0.0], [0.65, 1.015e9]],          # ring did not run
    [[0.55, 1.015e9], [0.65, 0.985e9]],      # gain of the wrong sign
    [[0.60, 1.0e9], [0.60, 1.0e9]],          # one point twice
    [[0.55, 0.985e9]],                       # a point short
])
def test_bad_kvco_points_fail(rows):
    with pytest.raises(pump_figures.TableError):
        pump_figures.kvco_hz_per_v(rows)


# ---- missing and garbled tables --------------------------------------------

def write_folder(folder):
    write(folder / pump_figures.SWEEP, "v-sweep main_up main_dn wide_up wide_dn leak_up leak_dn", sweep_rows())
    write(folder / pump_figures.RIPPLE, "time v(vctrl) v(xcore.xlf.n1) v(gear_core)", ripple_rows(tones(30e-6)))
    write(folder / pump_figures.KVCO, "# vctrl_v f_hz", KVCO_ROWS)
    write(folder / pump_figures.BALANCE, "# start_s offset_s wanted_s", balance())


def test_whole_folder_prints_every_judged_figure(tmp_path, capsys):
    write_folder(tmp_path)
    pump_figures.main(tmp_path)
    printed = capsys.readouterr().out
    for name in ("window_lo_v", "window_hi_v", "match_pct", "current_ua", "wide_ratio", "wide_leak_na", "spur_dbc",
                 "fb_offset_ps", "ripple_drift_uv"):
        assert f"\n{name} = " in "\n" + printed


@pytest.mark.parametrize("missing", [pump_figures.SWEEP, pump_figures.RIPPLE, pump_figures.KVCO,
                                     pump_figures.BALANCE])
def test_missing_table_fails(tmp_path, missing):
    write_folder(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(pump_figures.TableError):
        pump_figures.main(tmp_path)


@pytest.mark.parametrize("table, damage", [
    (pump_figures.RIPPLE, lambda lines: lines[:300] + ["6.1e-08 0.5 x 0"] + lines[301:]),      # garbled number
    (pump_figures.RIPPLE, lambda lines: [line.rsplit(" ", 2)[0] for line in lines]),         # the old two columns
    (pump_figures.RIPPLE, lambda lines: lines[:1] + lines[1:300] + lines[299:]),            # time goes back
    (pump_figures.BALANCE, lambda lines: lines + lines[1:]),                                  # two rows
    (pump_figures.BALANCE, lambda lines: lines[:1]),                                          # header only
    (pump_figures.BALANCE, lambda lines: lines[:1] + ["5.2e-08 -2.5e-11"]),                   # a column short
])
def test_damaged_spur_table_fails(tmp_path, table, damage):
    write_folder(tmp_path)
    path = tmp_path / table
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(pump_figures.TableError):
        pump_figures.main(tmp_path)


@pytest.mark.parametrize("damage", [
    lambda lines: lines[:30] + ["0.39 6e-6 6e-6 9e-5 x 0 0"] + lines[31:],       # garbled number
    lambda lines: lines[:30] + ["0.39 6e-6 6e-6 9e-5 0 0"] + lines[31:],         # a column short
    lambda lines: lines[:30] + ["0.39 6e-6 nan 9e-5 9e-5 0 0"] + lines[31:],     # not finite
    lambda lines: lines[:1] + lines[1:50] + lines[52:],                          # 0.6 V missing
    lambda lines: lines[:1] + lines[40:],                                        # window not covered
    lambda lines: lines[:1],                                                     # header only
])
def test_damaged_sweep_fails(tmp_path, damage):
    path = write(tmp_path / pump_figures.SWEEP, "v-sweep main_up main_dn wide_up wide_dn leak_up leak_dn", sweep_rows())
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(pump_figures.TableError):
        pump_figures.sweep_figures(pump_figures.read_table(path, 7))


def test_script_exits_non_zero_on_a_missing_table(tmp_path):
    import subprocess

    script = Path(pump_figures.__file__)
    done = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout.startswith("error:")
