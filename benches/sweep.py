#!/usr/bin/env python3
"""Longer sweeps outside CI, each written to a record under doc/runs/, failures too."""

import argparse
import datetime
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/robgear.toml"
LIMITS = "signoff/robgear.limits.toml"

# every block's short bench; model and loop have their own targets
SHORT_BENCHES = ["bias", "vwin", "hold", "pfd", "lsi", "pump", "div", "dcc", "osc"]

# ss devices with best-case passives: not a corner of the specification, so it is
# added to a scratch copy of the tree
PASSIVE_CORNER = """
[[corner]]
name = "ss_rc_bcs"
process = "ss"
vdd = 1.14
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"
"""

# (run name, signoff sim options, needs the scratch tree)
SWEEPS = {
    "crossings": (SHORT_BENCHES, [
        ("ss_cold", ["--corner", "slow", "--at", "temp=-40"], False),
        ("ff_hot_low", ["--corner", "fast", "--at", "temp=125", "--at", "vdd=1.14"], False),
        ("ss_rc_bcs_cold_high", ["--corner", "ss_rc_bcs", "--at", "temp=-40", "--at", "vdd=1.26"], True),
    ]),
    "mismatch": (["osc", "dcc"], [
        ("tt_30_samples", ["--corner", "tt", "--samples", "30"], False),
    ]),
}

# what the scratch tree needs of the project, the drawn ring's extraction included
TREE = ["benches", "circuits", "layout", "model", "rtl", "signoff", "tests", "build/extracted", "build/gds"]


class SweepError(RuntimeError):
    """A sweep that can't be set up."""


def scratch_tree(folder):
    """A copy of the project whose limits file also holds the passive crossing."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    for part in TREE:
        source = ROOT / part
        if not source.exists():
            raise SweepError(f"{part} is missing; the sweeps need `make layout` first")
        shutil.copytree(source, folder / part, symlinks=True)
    limits = folder / LIMITS
    limits.write_text(limits.read_text() + PASSIVE_CORNER)
    return folder


def row_lines(text):
    """signoff's row lines and its closing line from one sim's output."""
    keep = [line for line in text.splitlines() if line.startswith("row ")]
    closing = [line for line in text.splitlines() if line.startswith("Not a sign-off")]
    if not keep:
        raise SweepError("the run printed no row line")
    return keep + closing


def run_one(tree, benches, options, out, jobs):
    command = ["signoff", "sim", CONFIG, *benches, *options, "-j", str(jobs), "--out", str(out)]
    result = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    text = result.stdout + result.stderr
    try:
        lines = row_lines(text)
    except SweepError as error:
        lines = [f"no rows: {error}"] + text.splitlines()[-20:]
    return " ".join(command), result.returncode, lines


def record(sweep, target, runs, stamp, commit):
    """The record's text: what was run, when, on which commit, and each run's rows. A run
    given as a finished section of an earlier record (its text) is kept as it was."""
    lines = [f"robgear sweep {sweep}, written by benches/sweep.py",
             f"command: {target}",
             f"date: {stamp}",
             f"commit: {commit}",
             ""]
    for name, command, status, rows in runs:
        if command is None:
            lines.extend(rows)
            continue
        lines.append(f"== {name}: exit {status}")
        lines.append(f"run on {stamp}, {commit}")
        lines.append(f"$ {command}")
        lines.extend(rows)
        lines.append("")
    failed = [name for name, _, status, _ in runs if status != 0]
    lines.append(f"runs with a missed row or an error: {', '.join(failed) if failed else 'none'}")
    return "\n".join(lines) + "\n"


def earlier_sections(path):
    """{run name: (exit status, the section's lines)} of an earlier record."""
    sections, name = {}, None
    if not Path(path).is_file():
        return sections
    for line in Path(path).read_text().splitlines():
        if line.startswith("== ") and ": exit " in line:
            name, status = line[3:].rsplit(": exit ", 1)
            sections[name] = (int(status), [line])
        elif line.startswith("runs with a missed row"):
            name = None
        elif name is not None:
            sections[name][1].append(line)
    return sections


def commit_of(tree):
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tree, capture_output=True, text=True)
    if result.returncode != 0:
        return "not a git checkout"
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=tree,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if state else "")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--record", required=True)
    parser.add_argument("--target", default=None, help="the make target named in the record")
    parser.add_argument("--only", action="append", default=[],
                        help="run only this one again, keeping the others' sections of the record")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    benches, plan = SWEEPS[args.sweep]
    unknown = [name for name in args.only if name not in [run for run, _, _ in plan]]
    if unknown:
        parser.error(f"no run {', '.join(unknown)} in sweep {args.sweep}")
    earlier = earlier_sections(args.record) if args.only else {}
    missing = [name for name, _, _ in plan if name not in args.only and args.only and name not in earlier]
    if missing:
        print(f"sweep: {args.record} holds no section for {', '.join(missing)}; run the whole sweep",
              file=sys.stderr)
        return 2
    work = ROOT / "build/sweeps" / args.sweep
    runs = []
    try:
        tree = scratch_tree(work / "tree") if any(scratch for _, _, scratch in plan) else None
    except SweepError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 2
    for name, options, scratch in plan:
        if args.only and name not in args.only:
            status, section = earlier[name]
            runs.append((name, None, status, section))
            continue
        where = tree if scratch else ROOT
        print(f"sweep {args.sweep}: {name}", flush=True)
        command, status, rows = run_one(where, benches, options, work / name, args.jobs)
        runs.append((name, command, status, rows))
        print("\n".join(rows), flush=True)

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = record(args.sweep, args.target or f"make {args.sweep}", runs, stamp, commit_of(ROOT))
    Path(args.record).parent.mkdir(parents=True, exist_ok=True)
    Path(args.record).write_text(text)
    print(f"sweep {args.sweep}: record in {args.record}")
    return 0 if all(status == 0 for _, _, status, _ in runs) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
