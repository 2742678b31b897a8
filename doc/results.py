#!/usr/bin/env python3
"""Write README's results table from the values of one signoff run."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results table: written by doc/results.py from a CI run; edit the generator -->"
END = "<!-- end of results table -->"
CORNERS = ("tt", "slow", "fast")

# the loop bench's runs, by row
LOOP_RUNS = {
    "loop_lock_tt": "settling",
    "loop_lock": "settling",
    "static_phase_error": "settling",
    "static_phase_drift": "settling, N = 20 and 10",
    "loop_lock_n10": "settling, N = 10",
    "loop_gear_returns": "gear",
    "loop_gear_shrinks": "gear",
    "loop_gear_lock": "gear",
    "loop_gear_changes": "gear",
    "loop_gear_peak": "gear",
    "loop_count": "locked",
    "loop_correction": "locked",
    "loop_fb_fit": "locked",
    "power": "locked",
    "model_agreement": "settling against the model",
}


def entries(config, key):
    """Every [[key]] table of a configuration and the files that it includes."""
    data = tomllib.loads(Path(config).read_text())
    found = list(data.get(key, []))
    include = data.get("include")
    if include:
        found = entries(include, key) + found
    return found


def drawn_cells(config):
    """{bench name: the drawn cells (those with a layout key) that the bench simulates},
    from the bench's cell list or the circuits its deck includes."""
    data = tomllib.loads(Path(config).read_text())
    drawn = {c["name"] for c in data.get("cell", []) if c.get("layout")}
    found = {}
    for bench in entries(config, "bench"):
        cells = bench.get("cell", [])
        cells = set([cells] if isinstance(cells, str) else cells)
        if "deck" in bench:
            deck = Path(bench["deck"]).read_text(errors="replace")
            cells |= set(re.findall(r"^\.include\s+\S*circuits/(\w+)\.spice", deck, re.M | re.I))
        found[bench["name"]] = sorted(cells & drawn)
    return found


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SystemExit(f"results: {path} is not a signoff values table")
        for number, line in enumerate(reader, start=2):
            if None in line.values() or None in line or not (line["row"] and line["where"]):
                raise SystemExit(f"results: {path}: line {number} is not a row of the values table")
            if line["value"] == "":
                continue
            try:
                value = float(line["value"])
            except ValueError:
                raise SystemExit(f"results: {path}: value {line['value']!r} of {line['row']} is not a number")
            corner = line["where"].split()[0]
            values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
            values[line["row"]]["netlist"] = line.get("netlist") or ""
    return values


def worst(row, numbers):
    """The value nearest to failing: least for a lower bound, greatest for an upper one."""
    if "min" in row and "max" not in row:
        return min(numbers)
    if "max" in row and "min" not in row:
        return max(numbers)
    return None


def cell(row, numbers):
    if not numbers:
        return ""
    pick = worst(row, numbers)
    if pick is not None or len(numbers) == 1:
        return f"{pick if pick is not None else numbers[0]:.4g}"
    return f"{min(numbers):.4g} to {max(numbers):.4g}"


def limit(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f">= {row['min']:g} {unit}".strip()
    return f"<= {row['max']:g} {unit}".strip()


def netlist(measured, drawn):
    """signoff names a bench's netlist "schematic" while any of its cells is one; the
    drawn cells that it simulated extracted are named after it."""
    name = measured["netlist"]
    if name == "layout":
        return f"{' and '.join(drawn)} extracted" if drawn else "extracted"
    if drawn and name == "schematic":
        return f"schematic, {' and '.join(drawn)} extracted"
    return name


def pending_keys(path):
    """The item keys of a pending list, one a line before its reason."""
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def status(row, measured, name, pending):
    """met, or why not: out of reach, open on the pending list, or missed."""
    numbers = [v for corner in CORNERS for v in measured.get(corner, [])]
    if not numbers:
        return "not measured"
    if all(row.get("min", -float("inf")) <= v <= row.get("max", float("inf")) for v in numbers):
        return "met"
    if row.get("out_of_reach"):
        return "out of reach"
    if f"{name}:spec:{row['name']}" in pending:
        return "open"
    return "missed"


def table(config, values, pending=frozenset()):
    drawn = drawn_cells(config)
    name = tomllib.loads(Path(config).read_text()).get("name", Path(config).stem)
    lines = [
        "| row | tt | slow | fast | limit | status | bench, run | netlist |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in entries(config, "spec"):
        if row.get("stretch") or row["name"] not in values:
            continue
        measured = values[row["name"]]
        bench = row["figure"].split(".")[0]
        run = LOOP_RUNS.get(row["name"]) if bench == "loop" else None
        where = f"{bench}, {run}" if run else bench
        if row.get("samples"):
            where += f", {row['samples']} mismatch samples"
        cells = [cell(row, measured.get(corner, [])) for corner in CORNERS]
        lines.append(f"| {row['name']} | {' | '.join(cells)} | {limit(row)} | "
                     f"{status(row, measured, name, pending)} | {where} | "
                     f"{netlist(measured, drawn.get(bench, []))} |")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--config", default="signoff/robgear.toml")
    parser.add_argument("--also", nargs=2, action="append", default=[], metavar=("CONFIG", "VALUES"),
                        help="another configuration and its spec/values.csv from the same run")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args()

    pending = pending_keys(args.pending)
    values = read_values(args.values)
    lines = table(args.config, values, pending)
    for config, path in args.also:
        more = read_values(path)
        lines += table(config, more, pending)[2:]
        values.update(more)
    text = Path(args.readme).read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"results: {args.readme} has no results table markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    body = "\n".join([BEGIN] + lines + [END])
    Path(args.readme).write_text(head + body + tail)
    print(f"results: {len(values)} rows written to {args.readme}")


if __name__ == "__main__":
    sys.exit(main())
