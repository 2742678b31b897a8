import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sweep  # noqa: E402

OUTPUT = """sim osc tt: f_low_ghz=0.44
row osc_range_low, met on the schematic: 0.44 GHz (at most 0.5) at tt
row osc_overlap, missed on the schematic: 8.1 % (at least 10) at tt
Not a sign-off. Schematic of bias; runs in x
"""


def test_row_lines_keep_rows_and_the_closing_line():
    lines = sweep.row_lines(OUTPUT)
    assert lines[0].startswith("row osc_range_low")
    assert lines[1].startswith("row osc_overlap, missed")
    assert lines[-1].startswith("Not a sign-off")
    assert len(lines) == 3


@pytest.mark.parametrize("text", ["", "sim osc tt: crashed\nTraceback\n"])
def test_a_run_with_no_row_is_refused(text):
    with pytest.raises(sweep.SweepError):
        sweep.row_lines(text)


def test_record_names_the_failed_runs_in_order():
    runs = [("ss_cold", "signoff sim a", 0, ["row a, met"]),
            ("ff_hot_low", "signoff sim b", 1, ["row b, missed"]),
            ("ss_rc_bcs", "signoff sim c", 2, ["no rows: the run printed no row line"])]
    text = sweep.record("crossings", "make crossings", runs, "2026-01-01 00:00 UTC", "abc1234")
    assert "command: make crossings" in text and "date: 2026-01-01 00:00 UTC" in text
    assert "== ff_hot_low: exit 1" in text
    assert text.rstrip().endswith("runs with a missed row or an error: ff_hot_low, ss_rc_bcs")
    clean = sweep.record("mismatch", "make mismatch", runs[:1], "2026-01-01 00:00 UTC", "abc1234")
    assert clean.rstrip().endswith("runs with a missed row or an error: none")


def test_scratch_tree_needs_the_drawn_ring(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "ROOT", tmp_path / "project")
    (tmp_path / "project").mkdir()
    with pytest.raises(sweep.SweepError, match="missing"):
        sweep.scratch_tree(tmp_path / "tree")


def test_scratch_tree_adds_the_passive_corner(tmp_path, monkeypatch):
    project = tmp_path / "project"
    for part in sweep.TREE:
        (project / part).mkdir(parents=True)
    (project / sweep.LIMITS).write_text('kind = "models"\n')
    monkeypatch.setattr(sweep, "ROOT", project)
    tree = sweep.scratch_tree(tmp_path / "tree")
    limits = (tree / sweep.LIMITS).read_text()
    assert limits.startswith('kind = "models"') and 'name = "ss_rc_bcs"' in limits
    assert 'res = "bcs"' in limits and 'process = "ss"' in limits
    assert (project / sweep.LIMITS).read_text() == 'kind = "models"\n'


def test_earlier_sections_are_kept_as_they_were(tmp_path):
    runs = [("ss_cold", "signoff sim a", 0, ["row a, met"]), ("ff_hot_low", "signoff sim b", 1, ["row b, missed"])]
    path = tmp_path / "crossings.txt"
    path.write_text(sweep.record("crossings", "make crossings", runs, "2026-01-01 00:00 UTC", "abc1234"))
    sections = sweep.earlier_sections(path)
    assert list(sections) == ["ss_cold", "ff_hot_low"] and sections["ff_hot_low"][0] == 1
    kept = [("ss_cold", None, 0, sections["ss_cold"][1]), ("ff_hot_low", "signoff sim b", 0, ["row b, met"])]
    text = sweep.record("crossings", "make crossings", kept, "2026-01-02 00:00 UTC", "def5678")
    assert "run on 2026-01-01 00:00 UTC, abc1234" in text and "run on 2026-01-02 00:00 UTC, def5678" in text
    assert text.rstrip().endswith("runs with a missed row or an error: none")
    assert sweep.earlier_sections(tmp_path / "none.txt") == {}
