"""Lane figures for the logic bench: the model's per-corner files in tests/cases, or, for a corner
whose file the model has not written yet, a stand-in made from the typical file."""

import copy
import json
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# stand-ins: slow silicon with the specification's largest delay step (26 ps), fast with the
# smallest (range 1.06 UI over 63 codes); latencies and ring counts move with speed, the counts
# as the speed ring's runs give them (116 and 225 in the logic's window against 164 at tt)
STAND_IN = {
    "ss": {"delay_step_s": 26e-12, "latency_scale": 1.4, "cursor_scale": 0.93, "speed_scale": 0.7},
    "ff": {"delay_step_s": 10.5e-12, "latency_scale": 0.8, "cursor_scale": 1.06, "speed_scale": 1.4},
}


def path(corner):
    return CASES / f"lane_figures_{corner}.json"


def stand_in(typical, corner):
    """Figures for `corner` scaled from the typical ones."""
    change = STAND_IN[corner]
    figures = copy.deepcopy(typical)
    figures["corner"] = corner
    figures["source"] = f"logic bench stand-in scaled from {typical.get('corner', 'tt')}"
    figures["delay_s"] = [code * change["delay_step_s"] for code in range(64)]
    figures["latency_table"] = [[over, late * change["latency_scale"]] for over, late in typical["latency_table"]]
    figures["cursors_mv"] = [value * change["cursor_scale"] for value in typical["cursors_mv"]]
    figures["speed_count"] = int(round(typical["speed_count"] * change["speed_scale"]))
    return figures


def load(corner):
    """The corner's figures and where they came from."""
    found = path(corner)
    if found.exists():
        return json.loads(found.read_text()), str(found.relative_to(ROOT))
    if corner not in STAND_IN:
        raise FileNotFoundError(f"no figures for corner {corner}: {found} is missing")
    typical = path("tt")
    if not typical.exists():
        raise FileNotFoundError(f"no typical figures to scale: {typical} is missing")
    return stand_in(json.loads(typical.read_text()), corner), f"stand-in from {typical.name}"


def with_delay_step(figures, step_s):
    """The same figures with a uniform strobe delay step."""
    changed = copy.deepcopy(figures)
    changed["delay_s"] = [code * step_s for code in range(64)]
    return changed
