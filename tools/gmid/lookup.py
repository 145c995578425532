# ------------------------------------------------------------------------------
# lookup.py : interpolation in the gm/ID tables
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from .extract import read_table
from .kit import GmidError

TABLE_DIR = Path(__file__).resolve().parent / "tables"


def lookup(device, corner, length_um, vds_v, gm_id, table_dir=TABLE_DIR):
    """Operating point of a device biased at a target gm/ID.

    L and VDS must be grid values of the table. The search runs on the falling side
    of the gm/ID curve (above its weak-inversion peak), where gm/ID fixes VGS uniquely.
    """
    path = Path(table_dir) / f"{device}_{corner}.csv"
    table = read_table(path)

    select = np.isclose(table["l_um"], length_um) & np.isclose(table["vds_v"], vds_v)
    if not np.any(select):
        lengths = ", ".join(f"{value:g}" for value in np.unique(table["l_um"]))
        drains = ", ".join(f"{value:g}" for value in np.unique(table["vds_v"]))
        raise GmidError(f"{path.name} has no curve at L {length_um:g} um, VDS {vds_v:g} V "
                        f"(L: {lengths}, VDS: {drains})")

    order = np.argsort(table["vgs_v"][select])
    curve = {name: values[select][order] for name, values in table.items()}
    peak = int(np.argmax(curve["gm_id_per_v"]))
    falling = {name: values[peak:][::-1] for name, values in curve.items()}

    low, high = falling["gm_id_per_v"][0], falling["gm_id_per_v"][-1]
    if not low <= gm_id <= high:
        raise GmidError(f"gm/ID {gm_id:g} is outside {low:.3g} to {high:.3g} for {device} "
                        f"{corner} at L {length_um:g} um, VDS {vds_v:g} V")

    def at(name):
        return float(np.interp(gm_id, falling["gm_id_per_v"], falling[name]))

    return {
        "id_ua_per_um": float(np.exp(np.interp(gm_id, falling["gm_id_per_v"],
                                               np.log(falling["id_ua_per_um"])))),
        "vgs_v": at("vgs_v"),
        "gm_gds": at("gm_gds"),
        "ft_mhz": at("ft_mhz"),
        "cgg_ff_per_um": at("cgg_ff_per_um"),
        "vth_v": at("vth_v"),
    }
