"""Lane figures for the logic's cases: the files that the logic bench wrote in its own run folder from
that run's block runs, one a locked corner, in the folder that LOGIC_FIGURES names."""

import copy
import json
import math
import os
import pathlib

FOLDER = "LOGIC_FIGURES"
WARM_KEYS = ("warm_window_move_codes", "warm_temp_c")


def path(corner, folder=None):
    if folder is None:
        folder = os.environ.get(FOLDER)
        if not folder:
            raise FileNotFoundError(f"{FOLDER} names no folder of figures (the logic bench sets it)")
    return pathlib.Path(folder) / f"lane_figures_{corner}.json"


def write(folder, corner, figures):
    found = path(corner, folder)
    found.parent.mkdir(parents=True, exist_ok=True)
    found.write_text(json.dumps(figures, indent=1) + "\n")
    return found


def load(corner, folder=None):
    """The corner's figures and the file they came from."""
    found = path(corner, folder)
    if not found.is_file():
        raise FileNotFoundError(f"no figures for corner {corner}: {found} is missing")
    figures = json.loads(found.read_text())
    if not isinstance(figures, dict) or figures.get("corner") != corner:
        raise ValueError(f"{found} does not hold the figures of corner {corner}")
    return figures, str(found)


def window_move_codes(figures):
    """The quiet-line window's move from the corner's temperature to the top of the range, in DAC
    codes at cal 0, and that temperature."""
    missing = [key for key in WARM_KEYS if key not in figures]
    if missing:
        raise KeyError(f"the {figures.get('corner')} figures hold no {', '.join(missing)}")
    move, temp = figures["warm_window_move_codes"], figures["warm_temp_c"]
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (move, temp)):
        raise ValueError(f"the {figures.get('corner')} figures' window move is not a number")
    return float(move), float(temp)


def with_delay_step(figures, step_s):
    """The same figures with a uniform strobe delay step."""
    changed = copy.deepcopy(figures)
    changed["delay_s"] = [code * step_s for code in range(64)]
    return changed
