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

def ripple_rows(amplitude, drift=0.0, points_per_cycle=400, start=90e-9, stop=190e-9):
    count = int(round((stop - start) * 50e6 * points_per_cycle))
    rows = []
    for k in range(count + 1):
        t = start + (stop - start) * k / count
        rows.append([t, 0.6 + drift * t + amplitude * math.cos(2 * math.pi * 50e6 * t + 0.3)
                     + 0.5 * amplitude * math.sin(2 * math.pi * 100e6 * t)])
    return rows


def test_known_ripple_and_kvco_give_the_hand_computed_spur():
    # 30 uV at 50 MHz and 300 MHz/V: 300e6 x 30e-6 / 100e6 = 9e-5, -80.92 dBc
    rows = ripple_rows(30e-6, drift=2e2)
    found = dict(pump_figures.spur_figures(rows, [[0.55, 0.985e9], [0.65, 1.015e9]]))
    assert found["kvco_mhz_per_v"] == pytest.approx(300.0)
    assert found["ripple_h1_uv"] == pytest.approx(30.0, rel=1e-3)
    assert found["ripple_h2_uv"] == pytest.approx(15.0, rel=1e-3)
    assert found["spur_dbc"] == pytest.approx(20 * math.log10(9e-5), abs=0.01)
    assert found["spur_h2_dbc"] == pytest.approx(20 * math.log10(300e6 * 15e-6 / 200e6), abs=0.01)


def test_unequal_steps_do_not_bias_the_ripple():
    rows = ripple_rows(30e-6, points_per_cycle=40)
    dense = ripple_rows(30e-6, points_per_cycle=4000, start=139.9e-9, stop=140.5e-9)
    merged = sorted({row[0]: row for row in rows + dense}.values())
    assert pump_figures.harmonics(merged)[0] == pytest.approx(30e-6, rel=2e-3)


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


def test_ripple_that_misses_its_span_fails():
    with pytest.raises(pump_figures.TableError):
        pump_figures.harmonics(ripple_rows(30e-6, start=120e-9))


# ---- missing and garbled tables --------------------------------------------

def test_whole_folder_prints_every_judged_figure(tmp_path, capsys):
    write(tmp_path / pump_figures.SWEEP, "v-sweep main_up main_dn wide_up wide_dn leak_up leak_dn", sweep_rows())
    write(tmp_path / pump_figures.RIPPLE, "time v(vctrl)", ripple_rows(30e-6))
    write(tmp_path / pump_figures.KVCO, "# vctrl_v f_hz", [[0.55, 0.985e9], [0.65, 1.015e9]])
    pump_figures.main(tmp_path)
    printed = capsys.readouterr().out
    for name in ("window_lo_v", "window_hi_v", "match_pct", "current_ua", "wide_ratio", "wide_leak_na", "spur_dbc"):
        assert f"\n{name} = " in "\n" + printed


@pytest.mark.parametrize("missing", [pump_figures.SWEEP, pump_figures.RIPPLE, pump_figures.KVCO])
def test_missing_table_fails(tmp_path, missing):
    write(tmp_path / pump_figures.SWEEP, "v-sweep main_up main_dn wide_up wide_dn leak_up leak_dn", sweep_rows())
    write(tmp_path / pump_figures.RIPPLE, "time v(vctrl)", ripple_rows(30e-6))
    write(tmp_path / pump_figures.KVCO, "# vctrl_v f_hz", [[0.55, 0.985e9], [0.65, 1.015e9]])
    (tmp_path / missing).unlink()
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
