#!/usr/bin/env python3
"""Write doc/datasheet.md from the values, reports and logs of one signoff run."""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

import results  # noqa: E402
from model import noise, waves  # noqa: E402
from model.decks import FREF, LOCKED_CYCLES, M_CODE  # noqa: E402
from model.figures import CALIBRATION_C, LOCK_LIMIT_PPM, N_MAIN, lock_vctrl_by_temperature  # noqa: E402
from model.params import ParamsError, load as load_params  # noqa: E402
from model.plant import Ring  # noqa: E402

CORNERS = results.CORNERS
NOT_IN_RUN = "not in this run"
NOT_MEASURED = "not measured in this run"

# the rows a user reads, in the datasheet's order
ROWS = (
    ("osc_range_low", "Output, lowest band at the window bottom"),
    ("osc_range_high", "Output, highest band at the window top"),
    ("ring_range_high", "Output, highest band, drawn ring alone"),
    ("osc_overlap", "Overlap of adjacent bands"),
    ("osc_overlap_mismatch", "Overlap of adjacent bands, mismatch"),
    ("bandwidth_narrow", "Bandwidth, narrow gear"),
    ("bandwidth_wide", "Bandwidth, wide gear"),
    ("bandwidth_max", "Bandwidth, largest"),
    ("phase_margin", "Phase margin, least"),
    ("lock_time", "Lock time after an N step"),
    ("gear_steady", "Gear changes in an acquisition"),
    ("lsi_threshold", "Indicator threshold, UP-or-DN duty"),
    ("lsi_attack", "Indicator, narrow to wide"),
    ("lsi_decay", "Indicator, wide to narrow"),
    ("gear_disturbance", "Phase step when the gear returns narrow"),
    ("jitter", "Integrated jitter, narrow gear"),
    ("reference_spur", "Reference spur, narrow gear"),
    ("static_phase_error", "Static phase error"),
    ("loop_lock", "Frequency error in lock"),
    ("dcc_duty", "CLK_SER duty cycle"),
    ("dcc_duty_mismatch", "CLK_SER duty cycle, mismatch"),
    ("power", "Supply power"),
)

# ports of circuits/robgear.spice
ANALOG_PINS = (
    (("VDD",), "supply", "supply, {vdd:g} V typical"),
    (("VSS",), "supply", "ground"),
    (("REF",), "in", "reference clock, also the logic's clk_ref"),
    (("CLK_SER",), "out", "serializer clock at N times REF, after the corrector and the clock buffer"),
    (("B0", "B1", "B2", "B3", "B4"), "in", "ring band from the logic's band, B4 the MSB, higher is faster"),
    (("M0", "M1", "M2", "M3"), "in", "divider modulus from the logic's m, N = 2M"),
    (("RSTB",), "in", "dividers run while high, restarted by the logic on a REF edge"),
    (("HOLD",), "in", "PFD held in reset, VCTRL and C1 tied to VHOLD"),
    (("CLR",), "in", "empties the indicator's capacitor"),
    (("FRC", "FRCV"), "in", "forced gear, FRC = 1 forces GEAR = FRCV (1 = wide)"),
    (("FB",), "out", "divided ring clock, to the logic's band search"),
    (("ACQ",), "out", "the indicator's own decision, ahead of the force multiplexer"),
    (("GEAR",), "out", "gear after the force multiplexer, 1 = wide"),
    (("LO", "HI"), "out", "VCTRL below VWLO, above VWHI (the window comparators)"),
    (("VCTRL",), "out", "the ring's control voltage, for observation; any load adds to the filter's C2"),
    (("VA",), "out", "the indicator's capacitor, for observation"),
)

# logic ports wired to the analog top, by the analog pins they meet
WIRED = {"clk_ref": "REF", "fb": "FB", "acq": "ACQ", "gear": "GEAR", "lo": "LO", "hi": "HI",
         "hold": "HOLD", "clr": "CLR", "frc": "FRC", "frcv": "FRCV", "band": "B0..B4", "m": "M0..M3",
         "rstb": "RSTB"}

# logic ports a user drives or reads
LOGIC_PINS = {
    "rst_n": "asynchronous reset, active low",
    "reg_addr": "register address",
    "reg_wdata": "register write data",
    "reg_we": "register write, sampled on the REF rising edge",
    "reg_rdata": "register selected by reg_addr, combinational",
    "lock": "loop locked, high exactly in the LOCKED state",
    "cal_fail": "calibration failed, high until an M or OVERRIDE write or a reset",
    "reg_error": "a refused M write, cleared by writing 1 to STATUS bit 2",
}

POWER_LABELS = {
    "ring_bias": "ring, its buffer and the bias",
    "pumps_filter": "PFD, pumps, filter, indicator and window comparators",
    "dividers": "dividers",
    "corrector_buffer": "corrector and clock buffer",
}

SOURCE_LABELS = {
    "ring_white": "ring devices, white",
    "ring_flicker": "ring devices, flicker",
    "bias_path": "ring's bias path",
    "fine_path": "ring's fine path",
    "bias_block": "bias block",
    "pump": "main pump",
    "resistor": "filter's zero resistor",
}

PLOTS = (
    ("doc/tuning_curves_tt.png", "make osc", "Tuning curves of every band over the control window at tt",
     True),
    ("doc/lock_transient_tt.png", "make loop",
     "The loop released from VHOLD with a phase error at tt, through the wide gear and back", True),
    ("doc/phase_noise_slow.png", "make phase-noise",
     "Closed-loop phase noise by source at the slow corner, from the committed parameters", True),
    ("doc/vco_layout.png", "make layout-png", "The drawn ring", True),
    ("doc/logic_layout.png", "make flow", "The logic through the OpenROAD flow", False),
)

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
NOT_PRINTED = re.compile(r"^([A-Za-z_]\w*) not printed: (.*)$")
RUN_LINE = re.compile(r"^run \w+: .*; corner (\w+)$")

# lock VCTRL off the straight line by more than this is named
LINE_TOLERANCE_V = 0.005


class DatasheetError(Exception):
    pass


# ---- inputs ----------------------------------------------------------------------

def text_of(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what} {path} is missing")
    return path.read_text(errors="replace")


def read_values(path, config):
    """signoff's values.csv through doc/results.py, after every line has been checked.

    results.read_values skips a line without a value, so a short or garbled line is
    refused here first. Returns (values, rows listed without a value)."""
    text = text_of(path, "values table")
    corners = {corner["name"] for corner in results.entries(config, "corner")}
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header is None or not {"row", "where", "value"} <= set(header):
        raise DatasheetError(f"{path} is not a signoff values table (no row, where and value header)")
    column = {name: index for index, name in enumerate(header)}
    empty = set()
    for number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, the header {len(header)}")
        where = fields[column["where"]].split()
        if not where or where[0] not in corners:
            raise DatasheetError(f"{path}: line {number} names no corner of {config}")
        value = fields[column["value"]]
        if value == "":
            empty.add(fields[column["row"]])
            continue
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}: line {number}: value {value!r} is not finite")
    values = results.read_values(path)
    return values, empty - set(values)


def read_report(path):
    text = text_of(path, "signoff report")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict):
        raise DatasheetError(f"{path} is not a signoff report (no figures)")
    return report


def report_figure(report, name):
    """A figure from a report's own figures or any check's, or None."""
    if report is None:
        return None
    value = report["figures"].get(name)
    if value is None:
        for check in (report.get("checks") or {}).values():
            found = (check.get("figures") or {}).get(name) if isinstance(check, dict) else None
            if found is not None:
                value = found.get("value") if isinstance(found, dict) else found
                break
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"report figure {name} is {value!r}, not a number")
    return float(value)


def read_log(path):
    """A bench's printed figures, the reasons for those not printed and its runs' corners."""
    figures, reasons, corners = {}, {}, set()
    for number, line in enumerate(text_of(path, "bench log").splitlines(), start=1):
        run = RUN_LINE.match(line)
        if run:
            corners.add(run.group(1))
            continue
        skipped = NOT_PRINTED.match(line)
        if skipped:
            reasons[skipped.group(1)] = skipped.group(2)
            continue
        if not FIGURE_LINE.match(line) and not line.startswith("power_"):
            continue
        match = FIGURE.match(line.rstrip())
        try:
            value = float(match.group(2)) if match else None
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number} is not a figure: {line.strip()!r}")
        if match.group(1) in figures and figures[match.group(1)] != value:
            raise DatasheetError(f"{path}: {match.group(1)} is printed twice with different values")
        figures[match.group(1)] = value
    return {"figures": figures, "reasons": reasons, "corners": corners}


def model_logs(folder, partial):
    """Each corner's model bench log and params from a run's spec/model folder."""
    logs = {}
    if folder is None:
        return logs
    if not Path(folder).is_dir():
        raise DatasheetError(f"model bench folder {folder} is missing")
    for corner in CORNERS:
        log = Path(folder) / corner / "command.log"
        if not log.is_file():
            if partial:
                continue
            raise DatasheetError(f"model bench log {log} is missing")
        log_figures = read_log(log)
        if log_figures["corners"] - {corner}:
            raise DatasheetError(f"{log} holds runs of {', '.join(sorted(log_figures['corners']))}, not {corner}")
        params = None
        if (log.parent / "params.json").is_file():
            try:
                params = load_params(log.parent / "params.json")
            except ParamsError as error:
                raise DatasheetError(str(error)) from None
        logs[corner] = log_figures | {"params": params}
    return logs


# ---- the design's own files -----------------------------------------------------

def subckt_ports(path, name):
    text = text_of(path, "netlist")
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", joined, re.M | re.I)
    if not match:
        raise DatasheetError(f"{path} has no subcircuit {name}")
    return match.group(1).split()


def analog_pins(path):
    """Checks that every port of robgear has its line in ANALOG_PINS, and no more."""
    ports = subckt_ports(path, "robgear")
    described = [pin for pins, _, _ in ANALOG_PINS for pin in pins]
    missing = [port for port in ports if port not in described]
    stale = [pin for pin in described if pin not in ports]
    if missing or stale:
        raise DatasheetError(f"{path}: robgear's ports and the datasheet's pins differ "
                             f"(undescribed {missing}, gone {stale})")
    return ports


def logic_ports(path):
    """{name: (direction, width)} of robgear_logic's ports."""
    text = text_of(path, "RTL")
    header = re.search(r"module\s+robgear_logic\s*\((.*?)\);", text, re.S)
    if not header:
        raise DatasheetError(f"{path} has no module robgear_logic")
    ports = {}
    for direction, msb, name in re.findall(r"(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", header.group(1)):
        ports[name] = (direction, int(msb) + 1 if msb else 1)
    unknown = [name for name in ports if name not in WIRED and name not in LOGIC_PINS]
    stale = [name for name in list(WIRED) + list(LOGIC_PINS) if name not in ports]
    if unknown or stale:
        raise DatasheetError(f"{path}: robgear_logic's ports and the datasheet's differ "
                             f"(undescribed {unknown}, gone {stale})")
    return ports


def parameter(path, name):
    match = re.search(rf"\b{name}\s*=\s*(?:\d+'d)?(\d+)", text_of(path, "RTL"))
    if not match:
        raise DatasheetError(f"{path} has no {name}")
    return int(match.group(1))


def sequence_timing(rtl):
    """Lengths in REF cycles from the sequencer, the search and the lock detector."""
    search = text_of(rtl / "search.sv", "RTL")
    band = re.search(r"output\s+logic\s*\[(\d+):0\]\s*band\b", search)
    decide = re.search(r"DECIDE:.*?cycles\s*==\s*CYCLE_WIDTH'\((\d+)\)", search, re.S)
    if not band or not decide:
        raise DatasheetError(f"{rtl / 'search.sv'}: no band output or DECIDE phase to time")
    timing = {
        "bias": parameter(rtl / "seq.sv", "BIAS_CYCLES"),
        "settle": parameter(rtl / "seq.sv", "SETTLE_CYCLES"),
        "timeout": parameter(rtl / "seq.sv", "TIMEOUT_CYCLES"),
        "window": parameter(rtl / "search.sv", "WINDOW_CYCLES"),
        "acq_low": parameter(rtl / "lock.sv", "ACQ_LOW_CYCLES"),
        "outside": parameter(rtl / "lock.sv", "OUTSIDE_CYCLES"),
        "bits": int(band.group(1)) + 1,
        "decide": int(decide.group(1)) + 1,
    }
    # RELEASE is one cycle with RSTB low, then the window, then the decision
    timing["step"] = 1 + timing["window"] + timing["decide"]
    timing["search"] = timing["bits"] * timing["step"]
    return timing


def register_table(logic_md, regs_sv):
    """The Registers table of doc/logic.md, its addresses checked against rtl/regs.sv."""
    text = text_of(logic_md, "logic page")
    section = re.search(r"^## Registers\n(.*?)(?=^## )", text, re.S | re.M)
    rows = [line for line in (section.group(1).splitlines() if section else []) if line.startswith("|")]
    if len(rows) < 3:
        raise DatasheetError(f"{logic_md} has no Registers table")
    addresses = {name.lower(): int(value, 16) for name, value in
                 re.findall(r"ADDR_(\w+)\s*=\s*4'h([0-9a-fA-F])", text_of(regs_sv, "RTL"))}
    table = []
    for line in rows[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 6:
            raise DatasheetError(f"{logic_md}: a register line has {len(cells)} cells, not 6")
        if addresses.get(cells[1].lower()) != int(cells[0], 16):
            raise DatasheetError(f"{logic_md}: register {cells[1]} at {cells[0]} is not at that address "
                                 f"in {regs_sv}")
        table.append(cells)
    if len(table) != len(addresses):
        raise DatasheetError(f"{logic_md} lists {len(table)} registers, {regs_sv} {len(addresses)}")
    return table


# ---- formatting ------------------------------------------------------------------

def words(count):
    names = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten")
    return names[count] if count < len(names) else str(count)


def us(cycles):
    return f"{cycles / FREF * 1e6:g} us"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def row_entry(configs, name):
    for config, _ in configs:
        for row in results.entries(config, "spec"):
            if row["name"] == name:
                return config, row
    raise DatasheetError(f"row {name} is in no configuration")


def judged_corners(config, row):
    """The corners a row names, the typical one alone for mismatch samples, or every corner."""
    if row.get("corners"):
        return row["corners"]
    if row.get("samples"):
        return ["tt"]
    return [corner["name"] for corner in results.entries(config, "corner")]


def corner_cells(row, measured, judged):
    """One cell a corner: the worst value, blank where the row judges no such corner."""
    cells = []
    for corner in CORNERS:
        if corner not in judged:
            cells.append("")
        elif measured is None or corner not in measured:
            cells.append(NOT_IN_RUN)
        else:
            cells.append(results.cell(row, measured[corner]))
    return cells


def source(bench, measured, drawn):
    netlist = results.netlist(measured, drawn) if measured else ""
    if bench in ("model", "logic"):
        return f"model ({netlist})" if netlist else "model"
    return netlist or NOT_IN_RUN


def results_rows(inputs):
    """The results table: one figure a row and corner, with its bench, run and source."""
    configs = [(inputs["config"], inputs["values"]), (inputs["vco_config"], inputs["vco_values"])]
    drawn = {config: results.drawn_cells(config) for config, _ in configs}
    lines = []
    for name, label in ROWS:
        config, row = row_entry(configs, name)
        values = dict(configs)[config] or {}
        measured = values.get(name)
        bench = row["figure"].split(".")[0]
        run = results.LOOP_RUNS.get(name) if bench == "loop" else None
        where = f"{bench}, {run}" if run else bench
        if row.get("samples"):
            where += f", {row['samples']} mismatch samples"
        limit = results.limit(row)
        if row.get("corners"):
            limit += f" at {', '.join(row['corners'])}"
        if row.get("stretch"):
            limit += " (stretch)"
        cells = corner_cells(row, measured, judged_corners(config, row))
        if measured is None and name in inputs["empty"].get(config, set()):
            cells = [cell if cell != NOT_IN_RUN else "no value in this run" for cell in cells]
        lines.append([label, f"`{name}`"] + cells + [limit, where,
                                                     source(bench, measured, drawn[config].get(bench, []))])
    return table(["parameter", "row", "tt", "slow", "fast", "limit", "bench, run", "source"], lines)


# ---- sections --------------------------------------------------------------------

def opening(conditions, timing):
    fmax = conditions["n"][1] * FREF
    return [
        "# robgear",
        "",
        f"robgear is a clock multiplier for the transmit side of a {2 * fmax / 1e9:g} Gb/s serial link on "
        f"IHP SG13G2. It multiplies a {FREF / 1e6:g} MHz reference by N = {conditions['n'][0]} to "
        f"{conditions['n'][1]} in steps of 2, which gives {conditions['n'][0] * FREF / 1e9:g} to "
        f"{fmax / 1e9:g} GHz, and drives a half-rate serializer through a duty-cycle corrector and a "
        "clock buffer (CLK_SER). The loop is an integer-N charge-pump PLL around a three-stage "
        f"current-starved ring with {timing['bits']}-bit band legs, and every analog block is built "
        "from the kit's transistors, resistors and MIM capacitors.",
        "",
        "A lock-status indicator watches the PFD's UP and DN pulses and shifts the loop between two "
        "gears. While the loop is out of lock the pulses are wide, the indicator's capacitor charges "
        "and the loop goes to the wide gear, which adds a second pump and shunts the zero resistor, "
        "so the loop acquires fast at the same phase margin. In lock the pulses are short, the "
        "capacitor leaks down and the narrow gear keeps jitter and the reference spur low. A small "
        "logic block picks the ring's band by a binary search with the control voltage held at "
        "VHOLD, releases the loop and reports lock. The corrector integrates CLK_SER's mean level "
        "against a fixed share of VDD and moves the edges of a starved ramp until the two balance, so "
        "the serializer sees a balanced clock (row dcc_duty).",
    ]


def conditions_of(config, regs_sv):
    corners = results.entries(config, "corner")
    by_name = {corner["name"]: corner for corner in corners}
    if "tt" not in by_name:
        raise DatasheetError(f"{config} has no tt corner")
    m_min = parameter(regs_sv, "M_MIN")
    m_max = parameter(regs_sv, "M_MAX")
    return {"corners": corners, "typical": by_name["tt"],
            "vdd": (min(c["vdd"] for c in corners), max(c["vdd"] for c in corners)),
            "temp": (min(c["temp"] for c in corners), max(c["temp"] for c in corners)),
            "n": (2 * m_min, 2 * m_max), "m": (m_min, m_max)}


def operating_section(conditions):
    typical = conditions["typical"]
    n_low, n_high = conditions["n"]
    lines = ["", "## Operating conditions", ""]
    lines += table(["condition", "least", "typical", "greatest", "unit"], [
        ["supply VDD", f"{conditions['vdd'][0]:g}", f"{typical['vdd']:g}", f"{conditions['vdd'][1]:g}", "V"],
        ["temperature", f"{conditions['temp'][0]:g}", f"{typical['temp']:g}", f"{conditions['temp'][1]:g}",
         "C"],
        ["reference REF", "", f"{FREF / 1e6:g}", "", "MHz"],
        ["multiplier N, even", f"{n_low}", "", f"{n_high}", ""],
        ["output CLK_SER, N x REF", f"{n_low * FREF / 1e9:g}", "", f"{n_high * FREF / 1e9:g}", "GHz"],
    ])
    lines += ["", f"Every figure below is given at {words(len(conditions['corners']))} corners of process, supply and "
              "temperature. A row "
              "that names temperature or supply ends is judged at both ends of each, at the corner's "
              "process.", ""]
    rows = []
    for corner in conditions["corners"]:
        passives = {corner.get("res", "typical"), corner.get("cap", "typical")}
        passives = passives.pop() if len(passives) == 1 else f"{corner.get('res')}, {corner.get('cap')}"
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                     passives])
    lines += table(["corner", "process", "supply", "temperature", "resistors and capacitors"], rows)
    return lines


def pins_section(netlist, logic_sv, conditions):
    analog_pins(ROOT / netlist)
    logic = logic_ports(ROOT / logic_sv)
    lines = ["", "## Pins", "",
             f"The analog top is the subcircuit robgear in `{netlist}`. Its ports are:", ""]
    rows = []
    for pins, direction, function in ANALOG_PINS:
        name = pins[0] if len(pins) == 1 else (f"{pins[0]}..{pins[-1]}" if len(pins) > 2 else ", ".join(pins))
        rows.append([name, direction, function.format(vdd=conditions["typical"]["vdd"])])
    lines += table(["pin", "direction", "function"], rows)
    wired = ", ".join(f"{name} ({WIRED[name]})" for name in logic if name in WIRED)
    lines += ["", f"The logic (`{logic_sv}`, module robgear_logic) is wired to the analog top by {wired}. "
              "The ports that a user drives or reads are:", ""]
    rows = []
    for name, function in LOGIC_PINS.items():
        direction, width = logic[name]
        rows.append([f"{name}[{width - 1}:0]" if width > 1 else name, direction.replace("put", ""), function])
    lines += table(["port", "direction", "function"], rows)
    return lines


def registers_section(logic_md, regs_sv, conditions):
    m_low, m_high = conditions["m"]
    lines = ["", "## Registers", "",
             "A write takes effect on the REF edge that samples reg_we, and a read is combinational. "
             f"M accepts {m_low} to {m_high} (N = {2 * m_low} to {2 * m_high}). Any other value sets the "
             "error bit in STATUS and leaves M, the sequence and lock alone. An accepted M write and any "
             "OVERRIDE write start a new hold and band search. Addresses not listed read 0.", ""]
    lines += table(["address", "name", "bits", "access", "reset", "function"], register_table(logic_md, regs_sv))
    return lines


def sequence_section(timing, conditions, values, logs):
    released = timing["bias"] + timing["settle"] + timing["search"]
    again = timing["settle"] + timing["search"]
    lines = ["", "## Calibration and lock", "",
             "After reset the logic waits for the bias, holds the loop at VHOLD and searches for the "
             "band. Each search step restarts the dividers on a REF edge and lets FB race the reference "
             f"for {timing['window']} REF cycles. A band whose {timing['window']}th FB edge comes first is "
             "fast and loses its bit, so the search keeps the fastest band that is still slow at VHOLD "
             "and the loop only has to tune upward after its release. The loop then acquires, through the "
             "wide gear when the phase error after the release is large enough for the indicator, and is "
             "declared locked once ACQ has stayed low. The band never changes while the loop is locked.", ""]
    lines += table(["step", "state", "REF cycles", "time", "what happens"], [
        ["bias start-up", "BIAS", timing["bias"], us(timing["bias"]), "HOLD and CLR high, dividers stopped"],
        ["hold", "SETTLE", timing["settle"], us(timing["settle"]), "VCTRL and C1 settle at VHOLD"],
        ["band search", "SEARCH", f"{timing['search']} ({timing['bits']} steps of {timing['step']})",
         us(timing["search"]), f"per step: one cycle with RSTB low, {timing['window']} with RSTB high, "
         f"{timing['decide']} for the flag to cross into the REF domain"],
        ["acquisition and lock", "WAIT", f"at least {timing['acq_low']}", f"at least {us(timing['acq_low'])}",
         "lock once ACQ has been low this long with VCTRL inside the window"],
        ["time-out", "WAIT", timing["timeout"], us(timing["timeout"]),
         "one retry with the neighbouring band, then cal_fail (FAIL)"],
        ["loss of lock", "LOCKED", timing["outside"], us(timing["outside"]),
         "VCTRL outside the window this long, or ACQ high, starts a new hold and search"],
    ])
    lines += ["", f"The loop is released about {us(released)} after reset ({released} REF cycles) and about "
              f"{us(again)} after an accepted M write. Lock then follows the acquisition and the "
              f"{us(timing['acq_low'])} of qualification. RELOCK counts every loss of lock."]
    measured = (values or {}).get("lock_time")
    if measured:
        parts = []
        for corner in CORNERS:
            if corner not in measured:
                continue
            text = f"{max(measured[corner]):.3g} us at {corner}"
            figures = logs.get(corner, {}).get("figures", {})
            if "lock_worst_from" in figures and "lock_worst_to" in figures:
                text += f" (N {figures['lock_worst_from']:g} to {figures['lock_worst_to']:g})"
            parts.append(text)
        n_low, n_high = conditions["n"]
        lines += ["", f"From the M write to the last stretch within {LOCK_LIMIT_PPM:g} ppm of the new target, an "
                  f"N step takes at worst {join(parts)}, band search included (row lock_time, the model with "
                  f"the RTL in the loop, N from {n_low} to {n_high} and back and then through every N by one "
                  "step)."]
    else:
        lines += ["", f"The lock time after an N step (row lock_time) is {NOT_IN_RUN}."]
    return lines


def join(parts):
    if len(parts) < 2:
        return "".join(parts)
    return ", ".join(parts[:-1]) + " and " + parts[-1]


def results_section(inputs):
    runs = f"{inputs['run']} (`{inputs['config']}`)"
    if inputs["vco_values"] is not None or inputs["vco_run"] != inputs["run"]:
        runs += f" and {inputs['vco_run']} (`{inputs['vco_config']}`, the drawn ring alone)"
    lines = ["", "## Results", "",
             f"The figures come from {runs}. Each cell is the worst value at that corner over the "
             "temperature and supply ends that the row names, or the range where the limit has two "
             "sides. A blank cell is a corner that the row does not judge. The source says whether a "
             "figure comes from the model, from schematics or from the extracted layout. The model's "
             "parameters are measured at the corner on the same netlists.", ""]
    if inputs["report"] is not None:
        lines[-2] += (f" signoff's verdict on `{inputs['config']}` in this run was "
                      f"{inputs['report'].get('verdict')}, and `signoff/pending` lists what is open.")
    lines += results_rows(inputs)
    lines += ["", "The loop bench has three runs. The settling run has the PFD, pumps, filter, indicator, "
              "window comparators and bias on transistors around a behavioural ring and dividers fitted "
              "to the transistor ring at that corner. The gear run is the same deck released from VHOLD "
              f"with a phase error in the narrow gear. The locked runs are {LOCKED_CYCLES} reference cycles "
              "of the whole transistor deck started in lock."]
    return lines


def share(percent):
    return f"{percent:.0f}" if percent >= 10 else f"{percent:.1f}"


def which_point(figures):
    points = [point for point in ("low", "lock", "high") if f"jitter_{point}_ps" in figures]
    if not points or "jitter_ps" not in figures:
        return None
    return min(points, key=lambda point: abs(figures[f"jitter_{point}_ps"] - figures["jitter_ps"]))


def jitter_section(values, logs, run):
    low, high = noise.BAND_HZ
    f_out = noise.N_BUDGET * FREF
    lines = ["", "## Jitter", "",
             f"The jitter figure integrates the output's phase noise from {low / 1e3:g} kHz to "
             f"{high / 1e6:g} MHz at {f_out / 1e9:g} GHz (N = {noise.N_BUDGET}) in the narrow gear. Each "
             "source reaches the output through its own closed-loop transfer, under the corner's own loop "
             "(the pumps, filter and Kvco measured at that corner). After calibration the band never "
             "steps in lock, so drift may leave VCTRL anywhere in the window, and the figure is the worst "
             "of the lock point and just inside both window ends. It is an estimate. ngspice has no "
             "periodic noise analysis, so the ring's noise comes from .noise at the bias points of its "
             "cycle weighted by the ring's impulse sensitivity function, and the other sources from .noise "
             "and the thermal noise of the filter's resistor.", "",
             "It counts the ring's own devices (white and flicker), the ring's bias and fine path, the "
             "bias block, the main pump (on for the PFD's least pulse each period) and the filter's zero "
             "resistor. It leaves out the output path (ring buffer, corrector and clock buffer), the PFD "
             "and the dividers, which `doc/model.md` estimates once outside the benches and finds small "
             "against the total. The reference's own phase noise is the user's. The loop passes it to the output "
             f"within its bandwidth, {20 * math.log10(noise.N_BUDGET):.0f} dB up at N = {noise.N_BUDGET}, "
             "and the jitter figure assumes a clean reference.", ""]
    rows = []
    for name in noise.SOURCES:
        if name not in SOURCE_LABELS:
            raise DatasheetError(f"noise source {name} has no label")
        cells = []
        for corner in CORNERS:
            figures = logs.get(corner, {}).get("figures", {})
            key = f"jitter_{name}_ps"
            cells.append(f"{figures[key]:.2f} ({share(figures[f'share_{name}_pct'])} %)"
                         if key in figures and f"share_{name}_pct" in figures else NOT_IN_RUN)
        rows.append([SOURCE_LABELS[name]] + cells)
    total, where = [], []
    for corner in CORNERS:
        figures = logs.get(corner, {}).get("figures", {})
        total.append(f"{figures['jitter_ps']:.2f}" if "jitter_ps" in figures else NOT_IN_RUN)
        point = which_point(figures)
        where.append(f"{point}, {figures['jitter_worst_vctrl_v']:.3f} V"
                     if point and "jitter_worst_vctrl_v" in figures else NOT_IN_RUN)
    rows.append(["total, rss", *total])
    rows.append(["place in the window (VCTRL)", *where])
    lines += ["Each source's jitter in ps rms and its share of the total squared, at the worst place in the "
              f"window (model bench, {run}):", ""]
    lines += table(["source", "tt", "slow", "fast"], rows)
    if not (values or {}).get("jitter"):
        lines += ["", f"The jitter row itself is {NOT_IN_RUN}."]
    return lines


def span_section(logs, conditions, run):
    lines = ["", "## Temperature span of one calibration", "",
             f"The band is chosen at calibration and does not change while the loop stays locked. As the "
             "temperature moves, the ring's frequency on that band moves, and the loop follows with VCTRL. "
             f"The model bench measures the N = {N_MAIN} band at both ends of the temperature range "
             f"at the corner's process and supply, takes the lock VCTRL as a straight line between them, and "
             f"gives the temperatures to which a calibration at {CALIBRATION_C:g} C keeps VCTRL inside the "
             "window. Past them the window comparators flag VCTRL, the logic drops lock and runs a new hold "
             "and search, and CLK_SER is off frequency until the loop locks again. Calibrating again (an M "
             "write of the same M) at a time that suits the link avoids that.", "",
             "The spans hold at the supply of the calibration. The lock VCTRL moves with the supply as well, "
             "and a supply move within the operating range can take it out of the window, with the same loss "
             "of lock and new search, so calibrate once the supply has settled.", ""]
    rows, notes = [], []
    for corner in CORNERS:
        log = logs.get(corner)
        if log is None:
            rows.append([corner, NOT_IN_RUN, NOT_IN_RUN, NOT_IN_RUN])
            continue
        figures, params = log["figures"], log["params"]
        if "temp_span_low_c" in figures and "temp_span_high_c" in figures:
            span = f"{figures['temp_span_low_c']:.0f} to {figures['temp_span_high_c']:.0f} C"
        else:
            span = NOT_MEASURED
        window, by_temp = NOT_IN_RUN, NOT_IN_RUN
        if params is not None:
            window = f"{params['window_v'][0]:.3f} to {params['window_v'][1]:.3f} V"
            try:
                locks = lock_vctrl_by_temperature(params)
                ring = Ring(params)
                band = params["ring"]["lock_bands"][str(N_MAIN)]
                own = ring.lock_point(band, N_MAIN * float(params["fref_hz"]))
            except (ParamsError, ValueError, KeyError) as error:
                raise DatasheetError(f"{corner}: lock VCTRL by temperature: {error}") from None
            temp = float(params["temp"])
            points = dict(locks)
            if own is not None:
                points.setdefault(temp, own)
            by_temp = ", ".join(f"{points[t]:.3f} V at {t:g} C" for t in sorted(points))
            ends = sorted(locks)
            if own is not None and temp not in locks and len(ends) > 1 and ends[0] < temp < ends[-1]:
                fraction = (temp - ends[0]) / (ends[-1] - ends[0])
                line = locks[ends[0]] + fraction * (locks[ends[-1]] - locks[ends[0]])
                if abs(line - own) > LINE_TOLERANCE_V:
                    notes.append(f"At {corner} the straight line puts the lock VCTRL at {line:.3f} V at "
                                 f"{temp:g} C, against {own:.3f} V on the corner's own tuning curve there, so "
                                 f"{corner}'s span is an estimate from the two ends alone.")
        rows.append([corner, window, by_temp, span])
    lines += [f"By corner (model bench, {run}):", ""]
    lines += table(["corner", "window", "lock VCTRL", f"calibration at {CALIBRATION_C:g} C holds"], rows)
    lines += ["", f"A span that ends at {conditions['temp'][0]:g} or {conditions['temp'][1]:g} C holds to that "
              "end of the temperature range, the last temperature measured."]
    if notes:
        lines += ["", " ".join(notes)]
    return lines


def power_section(loop, vco_report, report, flow, inputs):
    lines = ["", "## Power and area", ""]
    if loop is None:
        lines += [f"Power by block is {NOT_IN_RUN} (no loop bench log)."]
    else:
        figures, reasons = loop["figures"], loop["reasons"]
        missing = [f"power_group_{group}_mw" for group in waves.POWER_GROUPS
                   if f"power_group_{group}_mw" not in figures]
        if missing and "power_mw" in figures:
            raise DatasheetError(f"loop bench log has power_mw but no {', '.join(missing)}")
        if "power_mw" not in figures and "power_mw" not in reasons:
            raise DatasheetError("loop bench log has no power_mw line, so it is no loop bench log")
        if "power_mw" in figures:
            drawn = results.drawn_cells(inputs["config"]).get("loop", [])
            extracted = f" with the {' and '.join(drawn)} extracted" if drawn else ""
            lines += [f"The loop bench meters each block's supply in its locked runs at {loop_corner(loop)} "
                      f"(the whole deck on transistors{extracted}, N = {2 * M_CODE}, {LOCKED_CYCLES} reference "
                      f"cycles while CLK_SER runs at the output frequency), from {inputs['run']}. The table "
                      "gives the run that draws more.", ""]
            rows = []
            for group, cells in waves.POWER_GROUPS.items():
                if group not in POWER_LABELS:
                    raise DatasheetError(f"power group {group} has no label")
                absent = [cell for cell in cells if f"power_{cell}_mw" not in figures]
                if absent:
                    raise DatasheetError(f"loop bench log has no power_CELL_mw for {', '.join(absent)}")
                parts = [f"{cell} {figures[f'power_{cell}_mw']:.3f}" for cell in cells]
                rows.append([POWER_LABELS[group], f"{figures[f'power_group_{group}_mw']:.2f}", ", ".join(parts)])
            rows.append(["total", f"{figures['power_mw']:.2f}", ""])
            lines += table(["block", "power (mW)", "by cell (mW)"], rows)
        else:
            lines += [f"Power by block is {NOT_MEASURED}: {reasons['power_mw']}."]
    lines += ["", "Area by block:", ""]
    vco_area = report_figure(vco_report, "vco.area_um2")
    vco_from = inputs["vco_run"]
    if vco_area is None:
        vco_area, vco_from = report_figure(report, "vco.area_um2"), inputs["run"]
    logic_area = report_figure(report, "flow.area_um2")
    logic_from = inputs["run"]
    if logic_area is None and flow is not None:
        logic_area, logic_from = flow["figures"].get("area_um2"), inputs["flow_run"]
    drawn = [cell["name"] for cell in results.entries(inputs["config"], "cell") if cell.get("layout")]
    undrawn = [cell for cell in library_cells(inputs["config"]) if cell not in drawn]
    rows = [["ring (vco)", area(vco_area), f"layout, {vco_from}" if vco_area is not None else ""],
            ["logic", area(logic_area), f"OpenROAD flow, {logic_from}" if logic_area is not None else ""],
            [", ".join(undrawn), NOT_MEASURED, "schematics, not drawn"]]
    lines += table(["block", "area", "source"], rows)
    return lines


def loop_corner(loop):
    if len(loop["corners"]) != 1:
        raise DatasheetError(f"loop bench log names {len(loop['corners'])} corners in its run lines, not one")
    return next(iter(loop["corners"]))


def library_cells(config):
    return tomllib.loads(Path(config).read_text()).get("library", {}).get("cells", [])


def area(value):
    if value is None:
        return NOT_MEASURED
    return f"{value:.0f} um2 ({value / 1e6:.3f} mm2)"


def plots_section(out):
    lines = ["", "## Plots", "",
             "The plots are committed with the documents, and each one's make target draws it again.", ""]
    for path, target, caption, required in PLOTS:
        full = ROOT / path
        if not full.is_file():
            if required:
                raise DatasheetError(f"plot {path} is missing ({target} draws it)")
            continue
        link = os.path.relpath(full, Path(out).resolve().parent)
        lines += [f"{caption} (`{target}`):", "", f"![{Path(path).stem}]({link})", ""]
    return lines[:-1]


# ---- the page ----------------------------------------------------------------------

def page(inputs):
    conditions = conditions_of(inputs["config"], ROOT / "rtl/regs.sv")
    timing = sequence_timing(ROOT / "rtl")
    names = [inputs["run"]] + ([inputs["vco_run"]] if inputs["vco_run"] != inputs["run"] else [])
    lines = [f"<!-- Written by doc/datasheet.py from {' and '.join(names)}. Do not edit by hand; "
             "run the generator again. -->", ""]
    lines += opening(conditions, timing)
    lines += operating_section(conditions)
    lines += pins_section("circuits/robgear.spice", "rtl/robgear_logic.sv", conditions)
    lines += registers_section(ROOT / "doc/logic.md", ROOT / "rtl/regs.sv", conditions)
    lines += sequence_section(timing, conditions, inputs["values"], inputs["logs"])
    lines += results_section(inputs)
    lines += jitter_section(inputs["values"], inputs["logs"], inputs["run"])
    lines += span_section(inputs["logs"], conditions, inputs["run"])
    lines += power_section(inputs["loop"], inputs["vco_report"], inputs["report"], inputs["flow"], inputs)
    lines += plots_section(inputs["out"])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from one signoff run.")
    parser.add_argument("--values", required=True, help="RUN/robgear/spec/values.csv")
    parser.add_argument("--vco-values", help="RUN/robgear_vco/spec/values.csv")
    parser.add_argument("--report", help="RUN/robgear/report.json")
    parser.add_argument("--vco-report", help="RUN/robgear_vco/report.json")
    parser.add_argument("--loop-log", help="RUN/robgear/spec/loop/tt/command.log")
    parser.add_argument("--model-logs", help="RUN/robgear/spec/model, holding CORNER/command.log")
    parser.add_argument("--flow-log", help="the flow bench's log, if the run's report has no flow.area_um2")
    parser.add_argument("--run", required=True, help='the run, e.g. "CI run of 1234abc"')
    parser.add_argument("--vco-run", help="the run of signoff/robgear_vco.toml, if not --run")
    parser.add_argument("--flow-run", help="the run of --flow-log, if not --run")
    parser.add_argument("--config", default="signoff/robgear.toml")
    parser.add_argument("--vco-config", default="signoff/robgear_vco.toml")
    parser.add_argument("--partial", action="store_true",
                        help="a run without some benches: what is left out reads 'not in this run'")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv)

    # configurations name their includes and decks from the project's root
    for option in ("values", "vco_values", "report", "vco_report", "loop_log", "model_logs", "flow_log", "out"):
        if getattr(args, option) is not None:
            setattr(args, option, str(Path(getattr(args, option)).resolve()))
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        if not args.partial:
            left = [option for option, value in (("--vco-values", args.vco_values), ("--report", args.report),
                                                 ("--vco-report", args.vco_report), ("--loop-log", args.loop_log),
                                                 ("--model-logs", args.model_logs)) if value is None]
            if left:
                raise DatasheetError(f"{', '.join(left)} not given; a run without them needs --partial")
        for config in (args.config, args.vco_config):
            if not Path(config).is_file():
                raise DatasheetError(f"configuration {config} is missing")
        values, empty = read_values(args.values, args.config)
        vco_values, vco_empty = read_values(args.vco_values, args.vco_config) if args.vco_values else (None, set())
        inputs = {
            "config": args.config, "vco_config": args.vco_config,
            "values": values, "vco_values": vco_values,
            "empty": {args.config: empty, args.vco_config: vco_empty},
            "report": read_report(args.report) if args.report else None,
            "vco_report": read_report(args.vco_report) if args.vco_report else None,
            "loop": read_log(args.loop_log) if args.loop_log else None,
            "flow": read_log(args.flow_log) if args.flow_log else None,
            "logs": model_logs(args.model_logs, args.partial),
            "run": args.run, "vco_run": args.vco_run or args.run, "flow_run": args.flow_run or args.run,
            "out": args.out,
        }
        text = page(inputs)
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}") from None
    finally:
        os.chdir(here)
    Path(args.out).write_text(text)
    print(f"datasheet: {args.out} written from {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
