import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import osc_plot  # noqa: E402


def table(rows):
    return "# band f_0v40_hz f_0v45_hz f_0v75_hz\n" + "".join(f"{row}\n" for row in rows)


def good_rows():
    return [f"{band} {0.3e9 + band * 40e6:.6e} {0.31e9 + band * 40e6:.6e} {0.36e9 + band * 40e6:.6e}"
            for band in range(32)]


def test_reads_every_band_in_order(tmp_path):
    rows = good_rows()
    rows.reverse()
    path = tmp_path / "osc_tuning.txt"
    path.write_text(table(rows))
    curves = osc_plot.read_table(path)
    assert len(curves) == 32
    assert curves[0][0] == pytest.approx(0.3e9) and curves[31][2] == pytest.approx(0.36e9 + 31 * 40e6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(osc_plot.TableError):
        osc_plot.read_table(tmp_path / "osc_tuning.txt")


@pytest.mark.parametrize("damage", [
    lambda rows: rows[:-1],                                  # a band short
    lambda rows: rows[:5] + ["5 1e9 x 1e9"] + rows[6:],      # garbled number
    lambda rows: rows[:5] + ["5 1e9 1e9"] + rows[6:],        # a column short
    lambda rows: rows[:5] + ["5 0 1e9 1e9"] + rows[6:],      # a point that did not oscillate
    lambda rows: rows[:5] + ["4 1e9 1e9 1e9"] + rows[6:],    # repeated band
])
def test_damaged_table_fails(tmp_path, damage):
    path = tmp_path / "osc_tuning.txt"
    path.write_text(table(damage(good_rows())))
    with pytest.raises(osc_plot.TableError):
        osc_plot.read_table(path)
