import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import osc_figures  # noqa: E402

SWEEP = (0.50, 0.60, 0.70, 0.90, 1.10)
VHOLD = 0.45
WINDOW = osc_figures.Window(0.40, VHOLD, 0.75)


def curve(band, vctrl):
    """A ring whose frequency is 0.4 GHz x 1.04^band x (1 + 0.3 (VCTRL - 0.4))."""
    return 0.4e9 * 1.04 ** band * (1 + 0.3 * (vctrl - 0.40))


def power(band, vctrl):
    return 1e-3 * (1 + band / 10) * (1 + vctrl)


def rows(law=curve, swept=None, vhold=VHOLD, low=0.40, high=0.75):
    """Table rows: every band at the window ends and VHOLD, the kept bands swept."""
    table = {band: {v: law(band, v) for v in (low, vhold, high)} for band in range(32)}
    if swept is None:
        swept = []
        for target in (0.5e9, 1.0e9):
            kept = max([b for b in range(32) if table[b][vhold] <= target], default=0)
            swept.append(kept)
    for band in swept:
        for v in SWEEP:
            table[band][v] = law(band, v)
    return [f"{band} {v:.4f} {f:.9e} {power(band, v):.6e}"
            for band in sorted(table) for v, f in sorted(table[band].items())]


def write(tmp_path, lines, vhold=VHOLD, low=0.40, high=0.75, draw=False):
    path = tmp_path / "osc_tuning.txt"
    head = (f"# bias block levels at this supply\nvwlo_v {low}\nvhold_v {vhold}\nvwhi_v {high}\n"
            f"mismatch_draw {int(draw)}\n# band vctrl_v freq_hz power_w\n")
    path.write_text(head + "".join(f"{line}\n" for line in lines))
    return path


def measure(path):
    return osc_figures.figures(*osc_figures.read_table(path))


def test_known_curves(tmp_path):
    values, problems = measure(write(tmp_path, rows()))
    assert problems == []
    assert values["f_low_ghz"] == pytest.approx(0.4)
    assert values["f_high_ghz"] == pytest.approx(0.4 * 1.04 ** 31 * 1.105)
    # span 0.105 of f(0.40), step 0.04: overlap (1.105 - 1.04) / 0.105
    assert values["overlap_min_pct"] == pytest.approx(100 * 0.065 / 0.105)
    # reach (1.105 - 1.015) / (1.015 x 0.04) in steps
    assert values["reach_steps_min"] == pytest.approx(0.09 / (1.015 * 0.04))
    # 0.4 x 1.04^b x 1.015 <= 0.5 up to band 5, <= 1.0 up to band 22
    assert (values["band_lo"], values["band_hi"]) == (5, 22)
    kvco_lo = 0.4e9 * 1.04 ** 5 * 0.3
    kvco_hi = 0.4e9 * 1.04 ** 22 * 0.3
    assert values["kvco_lo_mhz_per_v"] == pytest.approx(kvco_lo / 1e6, rel=1e-6)
    assert values["kvco_hi_mhz_per_v"] == pytest.approx(kvco_hi / 1e6, rel=1e-6)
    assert values["gain_ratio"] == pytest.approx(2 * kvco_lo / kvco_hi, rel=1e-6)
    v_hi = 0.40 + (1.0e9 / (0.4e9 * 1.04 ** 22) - 1) / 0.3
    assert values["vctrl_hi_v"] == pytest.approx(v_hi, rel=1e-6)
    assert values["power_mw"] == pytest.approx(1e3 * power(22, v_hi), rel=1e-3)


def test_kvco_is_the_local_slope():
    # f = 1 GHz x (1 + (V - 0.4)^2): slope 2 (V - 0.4) GHz/V at the crossing
    curves = {0: {v: (1e9 * (1 + (v - 0.4) ** 2), 1e-3) for v in (0.4, 0.45, 0.5, 0.6, 0.7, 0.8)}}
    vctrl, slope, _ = osc_figures.lock_point(curves, 0, 1e9 * (1 + 0.2 ** 2))
    assert vctrl == pytest.approx(0.6, abs=2e-3)
    assert slope == pytest.approx(2 * 0.2 * 1e9, rel=0.02)


def test_gain_ratio_doubles_with_the_low_band_slope(tmp_path):
    def steeper_low(band, v):
        tune = 0.6 if band < 10 else 0.3
        return 0.4e9 * 1.04 ** band * (1 + tune * (v - 0.40))
    values, _ = measure(write(tmp_path, rows(steeper_low)))
    kvco_lo = 0.4e9 * 1.04 ** values["band_lo"] * 0.6
    kvco_hi = 0.4e9 * 1.04 ** values["band_hi"] * 0.3
    assert values["gain_ratio"] == pytest.approx(2 * kvco_lo / kvco_hi, rel=1e-6)
    assert values["gain_ratio"] > 1.5


@pytest.mark.parametrize("bad,other", [(3, 20), (20, 3)])
def test_overlap_picks_the_worst_pair_in_either_order(tmp_path, bad, other):
    def law(band, v):
        f = curve(band, v)
        if band == bad + 1:
            f *= 1.03      # this band starts above the one below it: overlap cut
        if band == other + 1:
            f *= 1.01
        return f
    values, _ = measure(write(tmp_path, rows(law)))
    # band bad: span 0.105, band bad + 1 starts 1.04 x 1.03 above f(bad, 0.40)
    assert values["overlap_min_pct"] == pytest.approx(100 * (1.105 - 1.04 * 1.03) / 0.105)


@pytest.mark.parametrize("tight,loose", [(8, 15), (15, 8)])
def test_reach_picks_the_worst_used_band_in_either_order(tmp_path, tight, loose):
    def law(band, v):
        f = curve(band, v)
        if band == tight and v == 0.75:
            f = curve(band, VHOLD) * (1 + 1.2 * 0.04)    # 1.2 steps of 4 % above VHOLD
        if band == loose and v == 0.75:
            f = curve(band, VHOLD) * (1 + 1.5 * 0.04)
        return f
    values, _ = measure(write(tmp_path, rows(law)))
    assert values["reach_steps_min"] == pytest.approx(1.2, rel=1e-6)


def test_reach_ignores_bands_the_search_never_keeps(tmp_path):
    def law(band, v):
        f = curve(band, v)
        if band == 30 and v == 0.75:
            f = curve(band, VHOLD) * 1.01    # band 30 sits far above 1 GHz at VHOLD
        return f
    curves, window, _ = osc_figures.read_table(write(tmp_path, rows(law)))
    assert 30 not in osc_figures.bands_used(curves, window.hold)
    assert osc_figures.reach_min(curves, window) == pytest.approx(0.09 / (1.015 * 0.04))


def test_bands_used_and_kept():
    curves = {b: {v: (curve(b, v), 1e-3) for v in (0.40, 0.45, 0.75)} for b in range(32)}
    # f(b, 0.45) = 0.406 x 1.04^b GHz: below 1 GHz up to band 22, band 0 kept
    # only while band 1 is above 0.5 GHz, which it is not, so bands 5 to 22 are used
    used = osc_figures.bands_used(curves, 0.45)
    assert used == list(range(5, 23))
    assert osc_figures.kept_band(curves, 0.5e9, 0.45) == 5
    assert osc_figures.kept_band(curves, 1.0e9, 0.45) == 22
    # nothing at or below the target: the search keeps band 0
    assert osc_figures.kept_band(curves, 0.1e9, 0.45) == 0


def test_missing_table_fails(tmp_path):
    with pytest.raises(osc_figures.TableError):
        osc_figures.read_table(tmp_path / "osc_tuning.txt")


def test_main_fails_without_a_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert osc_figures.main() == 1


@pytest.mark.parametrize("damage", [
    lambda lines: lines[:-1],                                           # a point short
    lambda lines: [line for line in lines if not line.startswith("7 0.45")],  # VHOLD point of band 7 gone
    lambda lines: lines + ["5 0.4 x 1e-3"],                             # garbled number
    lambda lines: lines + ["5 0.42 1e9"],                               # a column short
    lambda lines: [l if not l.startswith("9 0.40") else "9 0.40 0 1e-3" for l in lines],  # did not oscillate
    lambda lines: lines + [lines[3]],                                   # repeated point
    lambda lines: lines + ["32 0.40 1e9 1e-3"],                         # band out of range
    lambda lines: lines + ["4 0.43 nan 1e-3"],                          # not finite
])
def test_damaged_table_fails(tmp_path, damage):
    path = write(tmp_path, damage(rows()))
    with pytest.raises(osc_figures.TableError):
        measure(path)


def test_kept_band_without_sweep_fails(tmp_path, monkeypatch):
    path = write(tmp_path, rows(swept=[2, 3]))
    values, problems = measure(path)
    assert problems and "gain_ratio" not in values and "kvco_lo_mhz_per_v" not in values
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert osc_figures.main() == 1


def test_target_out_of_reach_fails():
    curves = {0: {v: (0.4e9 * (1 + 0.1 * v), 1e-3) for v in (0.4, 0.45, 0.5, 0.6, 0.7, 0.75)}}
    with pytest.raises(osc_figures.TableError):
        osc_figures.lock_point(curves, 0, 1.0e9)
    assert math.isfinite(osc_figures.lock_point(curves, 0, 0.42e9)[1])


def test_bands_out_of_order_fail_but_keep_the_range(tmp_path, monkeypatch):
    def law(band, v):
        f = curve(band, v)
        return f * 0.9 if band >= 16 else f    # MSB leg drawn at half size
    path = write(tmp_path, rows(law))
    values, problems = measure(path)
    assert any("not in order" in problem for problem in problems)
    assert "reach_steps_min" not in values
    assert values["f_high_ghz"] == pytest.approx(0.9 * curve(31, 0.75) / 1e9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert osc_figures.main() == 1


@pytest.mark.parametrize("vhold", [0.4275, 0.4725])
def test_reach_is_taken_from_the_table_vhold(tmp_path, vhold):
    values, problems = measure(write(tmp_path, rows(vhold=vhold), vhold=vhold))
    assert problems == []
    assert values["vhold_v"] == pytest.approx(vhold)
    # f(b, v) = f(b, 0.40) x (1 + 0.3 (v - 0.40)): reach 0.3 (0.75 - VHOLD) / (0.04 (1 + 0.3 (VHOLD - 0.40)))
    expected = 0.3 * (0.75 - vhold) / (0.04 * (1 + 0.3 * (vhold - 0.40)))
    assert values["reach_steps_min"] == pytest.approx(expected, rel=1e-6)
    # 0.45 in place of the table's value would be 7 % off at either supply
    assert abs(values["reach_steps_min"] / (0.3 * 0.30 / (0.04 * 1.015)) - 1) > 0.06


def test_kept_bands_follow_the_table_vhold(tmp_path):
    # 0.4 x 1.04^b x (1 + 0.3 (VHOLD - 0.40)) <= 1.0 GHz up to band 23 at 0.4275 V, band 22 at 0.4725 V
    low, _ = measure(write(tmp_path, rows(vhold=0.4275), vhold=0.4275))
    high, _ = measure(write(tmp_path, rows(vhold=0.4725), vhold=0.4725))
    assert (low["band_hi"], high["band_hi"]) == (23, 22)


GOOD_HEAD = "vwlo_v 0.40\nvhold_v 0.45\nvwhi_v 0.75\nmismatch_draw 0\n"


@pytest.mark.parametrize("head", [
    "",                                                   # no level lines at all
    "vwlo_v 0.40\nvwhi_v 0.75\n",                         # no VHOLD
    "vhold_v 0.45\nvwhi_v 0.75\n",                        # no VWLO
    "vwlo_v 0.40\nvhold_v 0.45\n",                        # no VWHI
    GOOD_HEAD + "vhold_v 0.45\n",                         # VHOLD twice
    GOOD_HEAD.replace("vwhi_v 0.75", "vwhi_v x"),         # not a number
    GOOD_HEAD.replace("vwlo_v 0.40", "vwlo_v 0.40 0.41"), # two values
    GOOD_HEAD.replace("vwhi_v 0.75", "vwhi_v 75"),        # not a voltage
    GOOD_HEAD.replace("vhold_v 0.45", "vhold_v 0.30"),    # VHOLD below VWLO
    GOOD_HEAD.replace("vwhi_v 0.75", "vwhi_v 0.44"),      # VWHI below VHOLD
    GOOD_HEAD.replace("mismatch_draw 0\n", ""),           # no mismatch_draw line
    GOOD_HEAD + "mismatch_draw 1\n",                      # mismatch_draw twice
    GOOD_HEAD.replace("mismatch_draw 0", "mismatch_draw 2"),  # neither 0 nor 1
    GOOD_HEAD.replace("mismatch_draw 0", "mismatch_draw"),    # no value
])
def test_bad_level_line_fails(tmp_path, head):
    path = tmp_path / "osc_tuning.txt"
    path.write_text(head + "".join(f"{line}\n" for line in rows()))
    with pytest.raises(osc_figures.TableError):
        osc_figures.read_table(path)


def test_good_level_lines_pass(tmp_path):
    path = tmp_path / "osc_tuning.txt"
    path.write_text(GOOD_HEAD + "".join(f"{line}\n" for line in rows()))
    assert osc_figures.read_table(path)[1] == WINDOW


@pytest.mark.parametrize("low,vhold,high", [(0.38, 0.4275, 0.7363), (0.42, 0.4725, 0.8138)])
def test_window_ends_are_taken_from_the_table(tmp_path, low, vhold, high):
    # VWLO, VHOLD and VWHI of the bias block at 1.14 and 1.26 V
    lines = rows(vhold=vhold, low=low, high=high)
    values, problems = measure(write(tmp_path, lines, vhold=vhold, low=low, high=high))
    assert problems == []
    assert (values["vwlo_v"], values["vhold_v"], values["vwhi_v"]) == (low, vhold, high)
    assert values["f_low_ghz"] == pytest.approx(curve(0, low) / 1e9)
    assert values["f_high_ghz"] == pytest.approx(curve(31, high) / 1e9)
    # span 0.3 (high - low), step 0.04 of f(b, 0.40)
    start = 1 + 0.3 * (low - 0.40)
    span = 0.3 * (high - low)
    assert values["overlap_min_pct"] == pytest.approx(100 * (start + span - 1.04 * start) / span)
    reach = 0.3 * (high - vhold) / (0.04 * (1 + 0.3 * (vhold - 0.40)))
    assert values["reach_steps_min"] == pytest.approx(reach, rel=1e-6)


def test_window_end_point_missing_fails(tmp_path):
    # the table has its points at 0.40 and 0.75 V but says the window ends at 0.38 and 0.7363 V
    with pytest.raises(osc_figures.TableError):
        osc_figures.read_table(write(tmp_path, rows(), low=0.38, high=0.7363))


def leave_out_vhold(lines, bands):
    return [line for line in lines if not any(line.startswith(f"{band} {VHOLD:.4f} ") for band in bands)]


def test_vhold_points_left_out_above_1ghz(tmp_path):
    # f(b, 0.40) = 0.4 x 1.04^b GHz reaches 1.0 GHz at band 24, so bands 25 to 31 need no VHOLD point
    full, _ = measure(write(tmp_path, rows()))
    short = tmp_path / "short"
    short.mkdir()
    values, problems = measure(write(short, leave_out_vhold(rows(), range(25, 32))))
    assert problems == []
    assert values == full


@pytest.mark.parametrize("band", [24, 12])
def test_vhold_point_left_out_below_1ghz_fails(tmp_path, band):
    # band 24 is above 1.0 GHz at 0.40 V but band 23 is not, so its VHOLD point is needed
    with pytest.raises(osc_figures.TableError):
        osc_figures.read_table(write(tmp_path, leave_out_vhold(rows(), [band])))


def test_kvco_rides_out_point_scatter():
    # a straight curve of 150 MHz/V with every other point 0.05 % high: the
    # parabola through the three nearest points reads 1.8 % high, the five-point fit 0.01 %
    volts = (0.40, 0.45, 0.50, 0.60, 0.70, 0.75, 0.90, 1.10)
    curves = {0: {v: (0.5e9 * (1 + 0.3 * (v - 0.40)) * (1 + 5e-4 * (index % 2)), 1e-3)
                  for index, v in enumerate(volts)}}
    vctrl, slope, _ = osc_figures.lock_point(curves, 0, 0.5e9 * (1 + 0.3 * 0.15))
    assert vctrl == pytest.approx(0.55, abs=3e-3)
    assert slope == pytest.approx(0.15e9, rel=0.005)


def window_ends(lines):
    return [line for line in lines if line.split()[1] in ("0.4000", "0.7500")]


def test_draw_gives_the_overlap_from_the_window_ends(tmp_path):
    full, _ = measure(write(tmp_path, rows()))
    drawn = tmp_path / "drawn"
    drawn.mkdir()
    curves, window, draw = osc_figures.read_table(write(drawn, window_ends(rows()), draw=True))
    assert draw and all(len(points) == 2 for points in curves.values())
    values, problems = osc_figures.figures(curves, window, draw)
    assert problems == []
    assert set(values) == {"f_low_ghz", "f_high_ghz", "vwlo_v", "vhold_v", "vwhi_v", "overlap_min_pct"}
    for name, value in values.items():
        assert value == full[name]


def test_draw_without_a_window_end_fails(tmp_path):
    lines = [line for line in window_ends(rows()) if not line.startswith("12 0.7500")]
    with pytest.raises(osc_figures.TableError):
        osc_figures.read_table(write(tmp_path, lines, draw=True))


def test_corner_table_without_vhold_points_fails(tmp_path):
    with pytest.raises(osc_figures.TableError):
        osc_figures.read_table(write(tmp_path, window_ends(rows())))


@pytest.mark.parametrize("draw,seed,passes", [
    (True, "3", True),      # sample run, window ends alone
    (False, "", True),      # corner run, whole table
    (True, None, True),     # run by hand: the table decides
    (False, None, True),
    (True, "", False),      # corner run that left its points out
    (False, "3", False),    # sample run in which the deck saw no mismatch
])
def test_draw_must_agree_with_the_seed(tmp_path, monkeypatch, capsys, draw, seed, passes):
    lines = window_ends(rows()) if draw else rows()
    write(tmp_path, lines, draw=draw)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if seed is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    assert osc_figures.main() == (0 if passes else 1)
    printed = capsys.readouterr().out
    assert ("overlap_min_pct = " in printed) == passes
    assert ("gain_ratio = " in printed) == (passes and not draw)


def test_ring_source_reads_the_cells_file(tmp_path):
    assert osc_figures.ring_source(tmp_path) == "ring source not recorded"
    (tmp_path / "cells.spice").write_text("* The cells of bench osc\n* vco, extracted by the project\n* vco\n")
    assert osc_figures.ring_source(tmp_path) == "extracted ring"
    (tmp_path / "cells.spice").write_text("* The cells of bench osc\n* vco\n")
    assert osc_figures.ring_source(tmp_path) == "schematic ring"
