# ----------------------------------------------------------------------
# kit.py  access to the SG13G2 PCells and layers
# ----------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.db as db

DBU = 0.001

# ==== layers (GDS layer, datatype) =====================================

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "nSD":        (7, 0),
    "Metal1":     (8, 0),
    "Metal2":     (10, 0),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "NWell":      (31, 0),
    "MIM":        (36, 0),
    "ThickGateOx": (44, 0),
    "Via3":       (49, 0),
    "Metal4":     (50, 0),
    "Via4":       (66, 0),
    "Metal5":     (67, 0),
    "TopVia1":    (125, 0),
    "TopMetal1":  (126, 0),
    "Vmim":       (129, 0),
}

# pin and text datatypes of each metal
PIN_DATATYPE  = 2
TEXT_DATATYPE = 25


class KitError(Exception):
    pass


# ==== PCell library ====================================================

def kit_python():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if not folder.is_dir():
        raise KitError(f"kit klayout python folder missing: {folder}")
    return folder


def library():
    found = db.Library.library_by_name("SG13_dev")
    if found is not None:
        return found
    folder = kit_python()
    for path in (folder, folder / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    found = db.Library.library_by_name("SG13_dev")
    if found is None:
        raise KitError("SG13_dev PCell library did not register")
    return found


def new_layout():
    library()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def pcell(layout, name, **parameters):
    # parameters as strings with units, such as w="6u"
    library()
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in parameters.items()})
    if cell is None:
        raise KitError(f"PCell {name} could not be created with {parameters}")
    return cell


def layer(layout, name, datatype=None):
    number, kind = LAYERS[name]
    return layout.layer(number, kind if datatype is None else datatype)
