"""The logic bench: cocotb cases around the plant, then the Icarus reset test."""

import importlib
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb import regression as cocotb_regression

from model import cosim
from model import params as model_params

ROOT = Path(__file__).resolve().parents[2]
CORNER_FILES = {corner: ROOT / "model" / "params" / f"{corner}.json" for corner in model_params.CORNERS}
RESET_BENCH = ROOT / "tests" / "logic" / "reset_tb.sv"
CASES_MODULE = "tests.logic.cases"


class LogicBenchError(RuntimeError):
    pass


def chosen_params():
    """Every corner's file from the model bench (make model-params)."""
    missing = [corner for corner, path in CORNER_FILES.items() if not path.is_file()]
    if missing:
        raise LogicBenchError(f"model/params lacks {', '.join(missing)} (make model-params writes them)")
    for path in CORNER_FILES.values():
        model_params.load(path)
    return [(corner, str(path)) for corner, path in CORNER_FILES.items()]


def run_cases(work, params):
    record = work / "cases.jsonl"
    record.unlink(missing_ok=True)
    results = cosim.simulate(CASES_MODULE, work / "cocotb",
                             env={"LOGIC_PARAMS": json.dumps(params), "LOGIC_RECORD": str(record)})

    crashed_or_missing(results, count_tests())
    if not record.is_file():
        raise LogicBenchError("the cases left no record")
    return [json.loads(line) for line in record.read_text().splitlines()]


def count_tests():
    module = importlib.import_module(CASES_MODULE)
    return sum(1 for value in vars(module).values() if isinstance(value, cocotb_regression.TestGenerator))


def crashed_or_missing(results, expected):
    """Raise unless the results file holds `expected` cases, none of which raised.

    The cases count failed checks themselves and never raise on them, so a case
    that raised has crashed.
    """
    try:
        root = ElementTree.parse(results).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise LogicBenchError(f"unreadable results file {results}: {error}") from None
    cases = list(root.iter("testcase"))
    crashed = [case.get("name") for case in cases
               if case.find("failure") is not None or case.find("error") is not None]
    if crashed:
        raise LogicBenchError(f"cases {', '.join(crashed)} crashed; see {Path(results).parent / 'sim.log'}")
    if len(cases) != expected:
        raise LogicBenchError(f"{len(cases)} of {expected} cases ran; see {Path(results).parent / 'sim.log'}")


def reset_count(output):
    found = re.findall(r"^reset_unknowns = (\d+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise LogicBenchError("the reset test printed no single reset_unknowns line")
    return int(found[0])


def run_reset_test(work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicBenchError(f"{tool} is not on PATH")
    build = work / "reset"
    build.mkdir(parents=True, exist_ok=True)
    image = build / "reset_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), str(RESET_BENCH),
                                  *map(str, cosim.rtl_sources())], capture_output=True, text=True)
    if compile_run.returncode:
        raise LogicBenchError(f"iverilog failed on the reset test:\n{compile_run.stderr}")
    sim_run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=build)
    (build / "vvp.log").write_text(sim_run.stdout + sim_run.stderr)
    if sim_run.returncode:
        raise LogicBenchError(f"the reset test stopped with exit {sim_run.returncode}; see {build}")
    return reset_count(sim_run.stdout)


def main():
    base = os.environ.get("SIGNOFF_DIR")
    work = Path(base) if base else Path(tempfile.mkdtemp(prefix="robgear_logic_"))
    work.mkdir(parents=True, exist_ok=True)

    params = chosen_params()
    records = run_cases(work, params)
    unknowns = run_reset_test(work)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    for record in records:
        verdict = "pass" if record["failures"] == 0 else f"FAIL ({record['failures']} checks)"
        print(f"case {record['name']}: {verdict}, {record['sim_us']:.1f} us simulated")
        for note in record["notes"]:
            print(f"    {note}")
    flagged = [record["calfail_flagged"] for record in records if "calfail_flagged" in record]
    if len(flagged) != 1:
        raise LogicBenchError("the slowed-ring case left no cal_fail outcome")

    print(f"params: {', '.join(corner for corner, _ in params)}")
    print(f"failures = {sum(record['failures'] for record in records)}")
    print(f"calfail_flagged = {flagged[0]}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LogicBenchError, cosim.CosimError, model_params.ParamsError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
