# ------------------------------------------------------------------------------
# kit.py : SKY130 model headers built from the PDK files
# ------------------------------------------------------------------------------
import os
from dataclasses import dataclass
from pathlib import Path


class GmidError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    rescap: str


# ------------------------------------------------------------------------------
# Corner definitions
# ------------------------------------------------------------------------------
CORNERS = {
    "tt":      Corner("tt",      "tt",  27.0, "nom"),
    "ss_cold": Corner("ss_cold", "ss", -40.0, "high"),
    "ss_hot":  Corner("ss_hot",  "ss",  85.0, "high"),
    "ff_hot":  Corner("ff_hot",  "ff",  85.0, "low"),
}

RESCAP_FILE = {
    "nom":  "res_typical__cap_typical",
    "high": "res_high__cap_high",
    "low":  "res_low__cap_low",
}

GLOBAL_PARAMS = (
    ("MC_MM_SWITCH", 0),
    ("MC_PR_SWITCH", 0),
    ("corner_factor", 1),
    ("process_mc_factor", 1),
    ("mismatch_factor", 1),
)

MODEL_FILES = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")

DEFAULT_PDK_ROOT = "/opt/pdk"
DEFAULT_KIT = "sky130A"


def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)


def combined_dir(kit=DEFAULT_KIT, root=None):
    root = Path(root) if root is not None else pdk_root()
    kit_dir = root / kit
    if not kit_dir.is_dir():
        raise GmidError(f"PDK kit '{kit}' not found: no directory {kit_dir} (PDK_ROOT={root})")
    combined = kit_dir / "libs.tech" / "combined"
    if not combined.is_dir():
        raise GmidError(f"PDK kit '{kit}' has no combined model directory {combined}")
    return combined


def header_files(corner, kit=DEFAULT_KIT, root=None):
    """Model files of one corner, in include order."""
    if corner not in CORNERS:
        raise GmidError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    spec = CORNERS[corner]
    combined = combined_dir(kit, root)
    continuous = combined / "continuous"
    rescap = RESCAP_FILE[spec.rescap]

    files = [
        continuous / f"parameters_fet_{spec.process}.spice",
        continuous / f"parameters_res_{spec.rescap}.spice",
        continuous / f"parameters_cap_{spec.rescap}.spice",
    ]
    files += [continuous / f"models_{name}.spice" for name in MODEL_FILES]
    files += [
        combined / "corners" / f"{spec.process}.spice",
        combined / "corners" / spec.process / "specialized_cells.spice",
        combined / "rescap" / f"{rescap}.spice",
        combined / "rescap" / f"{rescap}__lin.spice",
    ]

    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise GmidError(f"PDK kit '{kit}' is missing model file(s) for corner {corner}: "
                        + ", ".join(missing))
    return files


def model_header(corner, kit=DEFAULT_KIT, root=None):
    """Text of the model header for one corner, ending with its .temp line."""
    files = header_files(corner, kit, root)
    spec = CORNERS[corner]
    lines = [f"* models: {kit} {spec.process}, res/cap {spec.rescap}, {spec.temperature:g} C"]
    lines += [f".param {name}={value}" for name, value in GLOBAL_PARAMS]
    lines += [f".include {path}" for path in files]
    lines.append(f".temp {spec.temperature:g}")
    return "\n".join(lines) + "\n"
