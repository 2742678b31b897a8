"""ngspice runs for the model and loop benches, and the netlist they read."""

import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# ngspice processes that a bench keeps running at once. The Makefile sets it with
# signoff's jobs, so that jobs times processes is the machine's cores.
PROCESSES = "ROBGEAR_PROCESSES"

OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
LEAF_INCLUDE = re.compile(r"^\s*\.include\s+\S+\.spice\s*$", re.IGNORECASE)
FAILED = re.compile(r"^\s*Error|simulation\(s\) aborted|doAnalyses: TRAN", re.MULTILINE)


class BenchError(RuntimeError):
    pass


class Unreachable(BenchError):
    """The band that the search keeps does not reach the target frequency."""


def processes():
    text = os.environ.get(PROCESSES, "1")
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"{PROCESSES} is {text!r}, not a whole number of processes")
    return int(text)


class Simulator:
    """ngspice runs in the bench's folder, at most processes() of them at once."""

    def __init__(self, folder):
        self.folder = folder
        self.slots = threading.Semaphore(processes())
        self.lock = threading.Lock()
        self.running = {}
        self.cpu = {}
        self.stopped = False

    def run(self, name, deck):
        (self.folder / f"{name}.sp").write_text(deck)
        with self.slots:
            with self.lock:
                if self.stopped:
                    raise BenchError(f"{name}: not started, the bench is stopping")
                log = open(self.folder / f"{name}.log", "w")
                process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                           stdout=log, stderr=subprocess.STDOUT)
                self.running[name] = process
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            log.close()
            with self.lock:
                del self.running[name]
                self.cpu[name] = usage.ru_utime + usage.ru_stime
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        if process.returncode != 0 or FAILED.search(text):
            raise BenchError(f"{name}: ngspice failed (exit {process.returncode}); see {name}.log")
        return text

    def stop(self):
        with self.lock:
            self.stopped = True
            for process in self.running.values():
                process.kill()


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    settings = {name: os.environ[name] for name in names}
    try:
        settings["vdd"] = float(settings["SIGNOFF_VDD"])
        settings["temp"] = float(settings["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {settings['SIGNOFF_VDD']!r} or SIGNOFF_TEMP {settings['SIGNOFF_TEMP']!r} "
                         "is not a number") from None
    settings["dir"] = Path(settings["SIGNOFF_DIR"])
    settings["corner"] = os.environ.get("SIGNOFF_CORNER", "unnamed")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(settings[name]).is_file():
            raise BenchError(f"{name} names no file: {settings[name]}")
    return settings


EXTRACTED = re.compile(r"^\* (\w+), extracted\b", re.MULTILINE)


def netlist_label(settings):
    """"schematic", or "schematic, vco extracted" when signoff's netlist holds an
    extracted cell (it says so in its opening comments)."""
    head = Path(settings["SIGNOFF_NETLIST"]).read_text()[:2000]
    cells = EXTRACTED.findall(head)
    return "schematic" + "".join(f", {cell} extracted" for cell in cells)


def prepare(settings):
    """Simulator start-up file and the top level without its leaf includes."""
    run = settings["dir"]
    osdi = Path(settings["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    (run / ".spiceinit").write_text("\n".join(lines) + "\n")

    # The leaves come from the netlist that signoff judges, so the top's own
    # .include lines are dropped here.
    top = (ROOT / "circuits/robgear.spice").read_text().splitlines()
    settings["top"] = "\n".join(line for line in top if not LEAF_INCLUDE.match(line)) + "\n"
    (run / "top.spice").write_text(settings["top"])
    metered, settings["meters"] = supply_meters(settings["top"])
    (run / "top_metered.spice").write_text(metered)


def supply_meters(text):
    """The top level with a 0 V meter in the supply of every leaf block.

    Each leaf instance in the top's subcircuits gets its own supply net behind a source
    whose + node is the block's side, so that the meter reads a drawn current negative,
    as the deck's supply source does. Nothing else changes, so the circuit is the same.
    Returns the text and {cell: the meter's path below the outermost subcircuit}.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    defined = {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt ")}
    out, meters, placed, subckt = [], {}, {}, None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1].lower()
        elif words and words[0].lower() == ".ends":
            subckt = None
        elif subckt and words and words[0].lower().startswith("x"):
            instance = words[0].lower()
            nodes = [word for word in words[1:] if "=" not in word]
            cell = nodes[-1].lower()
            if cell in defined:
                placed[cell] = (subckt, instance)
            else:
                if nodes[0].lower() != "vdd":
                    raise BenchError(f"{subckt}: {words[0]} does not take VDD as its first port")
                if cell in meters:
                    raise BenchError(f"{cell} is placed twice in the top level, so its meter is not one block's")
                out.append(f"Vmeter_{instance} vdd_{instance} VDD 0")
                line = " ".join([words[0], f"vdd_{instance}"] + words[2:])
                meters[cell] = (subckt, f"vmeter_{instance}")
        out.append(line)
    if not meters:
        raise BenchError("the top level has no leaf block to meter")

    def prefix(name):
        if name not in placed:
            return ""
        parent, instance = placed[name]
        return prefix(parent) + instance + "."

    return "\n".join(out) + "\n", {cell: prefix(where) + name for cell, (where, name) in meters.items()}


# ---- netlist reading --------------------------------------------------------

def subckt_lines(text, name):
    """Element lines of one subcircuit, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    body, inside = [], False
    for line in joined:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
            ports = [word.lower() for word in words[2:] if "=" not in word]
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(line)
    raise BenchError(f"no subcircuit {name} in the netlist")


def instance_cells(text, name):
    """Cells instantiated in a subcircuit, in order."""
    _, body = subckt_lines(text, name)
    cells = []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words[0].lower().startswith("x") and words[-1] not in cells:
            cells.append(words[-1])
    return cells


def capacitor_nodes(text, name):
    """Inner nodes of a subcircuit that carry a MIM capacitor (its slow nodes)."""
    ports, body = subckt_lines(text, name)
    nodes = []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if len(words) >= 4 and words[0].lower().startswith("x") and words[-1].lower() == "cap_cmim":
            for node in words[1:3]:
                node = node.lower()
                if node not in ports and node not in nodes and node != "0":
                    nodes.append(node)
    if not nodes:
        raise BenchError(f"{name} has no inner capacitor node to preset")
    return nodes


# ---- provenance ---------------------------------------------------------------

def provenance(settings, run, what):
    print(f"run {run}: {what}; corner {settings['corner']}")
