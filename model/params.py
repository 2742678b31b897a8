"""The model's parameters at a corner: saved by the model bench, read by the model and the logic bench."""

import json
import math
import sys
from pathlib import Path

# every key the model needs, with the keys each part must hold
REQUIRED = {
    "corner": None, "vdd": None, "temp": None, "fref_hz": None, "vhold_v": None, "window_v": None,
    "ring": ["points", "lock_bands"],
    "pump": ["v", "main_up_a", "main_dn_a", "wide_up_a", "wide_dn_a"],
    "pfd": ["min_pulse_s"],
    "divider": ["delay_s", "first_cycles"],
    "filter": ["r_ohm", "c1_f", "c2_f", "r_wide_ohm"],
    "lsi": ["charge_a", "leak_a", "ca_f", "v_high", "v_low", "v_clamp"],
}
CORNERS = ("tt", "slow", "fast")


class ParamsError(ValueError):
    """A parameter file that is missing, garbled or short of a key."""


def check(params, source="params"):
    """Raise ParamsError unless every required key is there and every number is finite."""
    if not isinstance(params, dict):
        raise ParamsError(f"{source}: not a table of parameters")
    for key, inner in REQUIRED.items():
        if key not in params:
            raise ParamsError(f"{source}: no {key}")
        if inner is not None:
            if not isinstance(params[key], dict):
                raise ParamsError(f"{source}: {key} is not a table")
            missing = [name for name in inner if name not in params[key]]
            if missing:
                raise ParamsError(f"{source}: {key} has no {', '.join(missing)}")

    def walk(value, where):
        if isinstance(value, bool):
            return
        if isinstance(value, (int, float)):
            if not math.isfinite(value):
                raise ParamsError(f"{source}: {where} is not finite")
        elif isinstance(value, dict):
            for name, inner_value in value.items():
                walk(inner_value, f"{where}.{name}" if where else name)
        elif isinstance(value, list):
            for index, inner_value in enumerate(value):
                walk(inner_value, f"{where}[{index}]")

    walk(params, "")
    return params


def save(params, path):
    check(params, str(path))
    Path(path).write_text(json.dumps(params, indent=1) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path}: missing")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path}: not JSON ({error})") from None
    return check(params, str(path))


def collect(runs, destination, command):
    """Copy each corner's params.json from a `signoff sim ... model` folder into the project."""
    destination = Path(destination)
    destination.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        source = Path(runs) / "spec/model" / corner / "params.json"
        params = load(source)
        if params["corner"] != corner:
            raise ParamsError(f"{source}: holds corner {params['corner']!r}")
        params = {"generated_by": f"{command}; model/params.py collect copies the run's params.json"} | params
        (destination / f"{corner}.json").write_text(json.dumps(params, indent=1) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 5 or sys.argv[1] != "collect":
        print("usage: python3 -m model.params collect RUN_FOLDER DESTINATION COMMAND", file=sys.stderr)
        sys.exit(2)
    try:
        collect(sys.argv[2], sys.argv[3], sys.argv[4])
    except ParamsError as error:
        print(f"model params: {error}", file=sys.stderr)
        sys.exit(1)
