"""Corners of the locked limits, and the ngspice header that loads the kit at one of them.

Hand runs and the project's own scripts use this header; under signoff the command benches take
$SIGNOFF_HEADER instead, which loads the same kit sections.
"""

import os
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "couple.limits.toml"


# crossings inside the specification's range that no locked corner holds: slow devices cold
# with the low-value passives, fast devices hot at the low supply with the high-value ones
CROSSED = {
    "ss_cold": {"process": "ss", "vdd": 1.14, "temp": 0.0, "res": "bcs", "cap": "bcs", "hbt": "bcs",
                "params": {"kc": 0.27, "kl": 0.14}},
    "ss_cold_wcs": {"process": "ss", "vdd": 1.14, "temp": 0.0, "res": "wcs", "cap": "wcs", "hbt": "wcs",
                    "params": {"kc": 0.27, "kl": 0.14}},
    "ff_hot": {"process": "ff", "vdd": 1.14, "temp": 100.0, "res": "wcs", "cap": "wcs", "hbt": "wcs",
               "params": {"kc": 0.34, "kl": 0.19}},
    "ff_hot_bcs": {"process": "ff", "vdd": 1.14, "temp": 100.0, "res": "bcs", "cap": "bcs", "hbt": "bcs",
                   "params": {"kc": 0.34, "kl": 0.19}},
}


def corners(path=LIMITS, crossed=True):
    """Locked corners by name, then the crossed ones unless crossed is False."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for entry in table.get("corner", []):
        found[entry["name"]] = {
            "process": entry["process"], "vdd": float(entry["vdd"]), "temp": float(entry["temp"]),
            "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ"), "hbt": entry.get("hbt", "typ"),
            "params": dict(entry.get("params", {})),
        }
    if not found:
        raise ValueError(f"{path}: no [[corner]]")
    if crossed:
        found.update({name: dict(value, params=dict(value["params"])) for name, value in CROSSED.items()})
    return found


def model_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    folder = pathlib.Path(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    if not folder.is_dir():
        raise RuntimeError(f"no SG13G2 ngspice models under {folder}")
    return folder


def hottest(path=LIMITS):
    """The top of the specified temperature range: the hottest locked corner's temperature."""
    return max(corner["temp"] for corner in corners(path, crossed=False).values())


def header(name, seed=None, temp=None):
    """The kit at the corner; with temp, the corner's process, supply and passives at that temperature."""
    corner = corners()[name]
    if temp is not None:
        corner = dict(corner, temp=float(temp))
    folder = model_folder()
    mismatch = "_mismatch" if seed is not None else ""
    process = corner["process"]
    dio = process if process in ("ss", "ff") else "tt"
    lines = [
        f".lib {folder}/cornerMOSlv.lib mos_{process}{mismatch}",
        f".lib {folder}/cornerMOShv.lib mos_{process}{mismatch}",
        f".lib {folder}/cornerRES.lib res_{corner['res']}{mismatch}",
        f".lib {folder}/cornerCAP.lib cap_{corner['cap']}{mismatch}",
        f".lib {folder}/cornerHBT.lib hbt_{corner['hbt']}{mismatch}",
        f".lib {folder}/cornerDIO.lib dio_{dio}",
        f".option seed={seed or 1}",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
    ]
    lines += [f".param {key}={value:g}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """Write the .spiceinit that ngspice needs to load the kit's OSDI models; return the folder."""
    root = os.environ["PDK_ROOT"]
    osdi = sorted(pathlib.Path(root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi").glob("*.osdi"))
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder
