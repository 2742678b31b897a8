#!/usr/bin/env python3
"""Write the figures of doc/vco_layout.md from the runs that made them.

    python3 doc/vco_layout.py --extracted-osc EXT/osc_tuning.txt \
        --schematic-osc SCH/osc_tuning.txt --netlist build/extracted/vco_joined.spice \
        --report build/signoff/robgear_vco/report.json --run "what made them"

It also lists the ports of build/gds/vco.gds (--gds) where they end on the cell's
edge. EXT and SCH are the osc bench's tables at tt, 27 C, 1.2 V on the extracted ring and
on the schematic (make vco-compare runs both); the netlist is the one every bench
simulates; the report is signoff's run of signoff/robgear_vco.toml.
"""

import argparse
import json
import sys
from collections import defaultdict
from pathlib import Path

BEGIN = "<!-- figures: written by doc/vco_layout.py; edit the generator -->"
END = "<!-- end of figures -->"
BANDS = (0, 4, 8, 16, 24, 31)
NODES = (("P1", "ring node"), ("P2", "ring node"), ("P3", "ring node"),
         ("xst1_s", "stage 1 tail drain"), ("xst2_s", "stage 2 tail drain"),
         ("xst3_s", "stage 3 tail drain"), ("nsum", "tail gates, sum diode"),
         ("nf", "fine legs' gates"), ("pf", "band legs' gates, filter"),
         ("VCTRL", "control input"))
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "": 1.0}


def fail(message):
    sys.exit("vco_layout: " + message)


def lines_of(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as e:
        fail(str(e))


def tuning(path):
    table, window = {}, {}
    for line in lines_of(path):
        words = line.split()
        if not words or line.startswith("#"):
            continue
        if words[0] in ("vwlo_v", "vhold_v", "vwhi_v"):
            window[words[0]] = float(words[1])
        elif words[0] == "mismatch_draw":
            continue
        else:
            try:
                band, vc, freq = int(words[0]), float(words[1]), float(words[2])
            except (ValueError, IndexError):
                fail("%s: cannot read the line %r" % (path, line))
            table[(band, round(vc, 4))] = freq
    if set(window) != {"vwlo_v", "vhold_v", "vwhi_v"}:
        fail("%s has no window ends" % path)
    return table, window


def node_caps(path):
    caps = defaultdict(float)
    for line in lines_of(path):
        words = line.split()
        if not words or words[0][0] not in "Cc" or len(words) != 4:
            continue
        text = words[3]
        unit = text[-1].lower() if text[-1].isalpha() else ""
        try:
            value = float(text[:-1] if unit else text) * UNITS[unit]
        except (ValueError, KeyError):
            fail("%s: cannot read the capacitor %r" % (path, line))
        for node in words[1:3]:
            caps[node] += value
    if not caps:
        fail("%s has no capacitors" % path)
    return caps


def ports(path):
    """[(name, x, width)] of the labelled ports on Metal3 at the top cell's edge, and
    the cell's size."""
    try:
        import klayout.db as db
    except ImportError:
        fail("the klayout module is needed to read %s" % path)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as e:
        fail("%s: %s" % (path, e))
    top = layout.top_cell()
    pins = [s.dbbox() for s in top.shapes(layout.layer(30, 2)).each()]
    found = []
    for shape in top.shapes(layout.layer(30, 25)).each():
        if not shape.is_text():
            continue
        x, y = shape.text_dtrans.disp.x, shape.text_dtrans.disp.y
        box = [b for b in pins if b.contains(db.DPoint(x, y))]
        if len(box) != 1:
            fail("%s: the label %s is on no pin" % (path, shape.text_string))
        found.append((shape.text_string, box[0].center().x, box[0].width()))
    if not found:
        fail("%s has no port labels" % path)
    return found, top.dbbox()


def figures(args):
    ext, wext = tuning(args.extracted_osc)
    sch, wsch = tuning(args.schematic_osc)
    caps = node_caps(args.netlist)
    try:
        report = json.loads(Path(args.report).read_text())
        fig = report["figures"]
        wiring, area = fig["vco.wiring_fF"], fig["vco.area_um2"]
    except (OSError, ValueError, KeyError) as e:
        fail("%s: %s" % (args.report, e))
    out = [BEGIN, "",
           "Made by %s. Written by doc/vco_layout.py." % args.run, "",
           "Ring frequency in GHz at tt, 27 C, 1.2 V, osc bench: the extracted ring (every "
           "bench's netlist) against the schematic, at the window bottom, VHOLD and the "
           "window top (%.3f, %.3f and %.3f V); the schematic has no wire loads. A dash is a "
           "point the bench leaves out (VHOLD on a band that, or whose neighbour below, runs "
           "above 1.0 GHz at the window bottom already)." % (wext["vwlo_v"], wext["vhold_v"],
                                                      wext["vwhi_v"]), "",
           "| band | VWLO extracted | VWLO schematic | VHOLD extracted | VHOLD schematic | "
           "VWHI extracted | VWHI schematic | extracted / schematic at VWHI |",
           "|---|---|---|---|---|---|---|---|"]
    for band in BANDS:
        cells = []
        for key in ("vwlo_v", "vhold_v", "vwhi_v"):
            fe = ext.get((band, round(wext[key], 4)))
            fs = sch.get((band, round(wsch[key], 4)))
            cells += ["%.3f" % (fe / 1e9) if fe else "-", "%.3f" % (fs / 1e9) if fs else "-"]
        fe = ext.get((band, round(wext["vwhi_v"], 4)))
        fs = sch.get((band, round(wsch["vwhi_v"], 4)))
        ratio = "%.3f" % (fe / fs) if fe and fs else ""
        out.append("| %d | %s | %s |" % (band, " | ".join(cells), ratio))
    out += ["", "Wiring capacitance of the extracted ring (Magic, capacitance only) by node, "
            "to every other net, from the netlist that every bench simulates. signoff's "
            "vco.wiring_fF, the whole cell's, is %.0f fF; the cell's area is %.0f um2 "
            "(%.3f mm2)." % (wiring, area, area * 1e-6), "",
            "| node | what it is | wiring fF |", "|---|---|---|"]
    for node, what in NODES:
        if node not in caps:
            fail("%s has no node %s" % (args.netlist, node))
        out.append("| %s | %s | %.1f |" % (node, what, caps[node] * 1e15))
    found, bbox = ports(args.gds)
    out += ["", "Ports on the drawn cell (%.1f um x %.1f um), each a Metal3 line ending at "
            "the top edge with its label and pin there, from build/gds/vco.gds:"
            % (bbox.width(), bbox.height()), "",
            "| port | x at the top edge (um) | width (um) |", "|---|---|---|"]
    for name, x, width in found:
        out.append("| %s | %.2f | %.2f |" % (name, x, width))
    out += ["", END]
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--extracted-osc", required=True)
    parser.add_argument("--schematic-osc", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--report", required=True)
    parser.add_argument("--gds", default="build/gds/vco.gds")
    parser.add_argument("--run", required=True, help="the command and date that made the runs")
    parser.add_argument("--page", default="doc/vco_layout.md")
    args = parser.parse_args()
    page = Path(args.page)
    text = page.read_text()
    if BEGIN not in text or END not in text:
        fail("%s has no figures markers" % page)
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    page.write_text(head + "\n".join(figures(args)) + tail)
    print("vco_layout: figures written to %s" % page)


if __name__ == "__main__":
    main()
