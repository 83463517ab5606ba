import os
import sys
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"

# GDS layers as (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
GATPOLY_PIN = (5, 2)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
METAL4 = (50, 0)
METAL4_TEXT = (50, 25)
METAL5 = (67, 0)
METAL5_TEXT = (67, 25)
TOPMETAL1 = (126, 0)
TOPMETAL1_TEXT = (126, 25)
TOPMETAL2 = (134, 0)
TOPMETAL2_TEXT = (134, 25)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
TOPVIA1 = (125, 0)
TOPVIA2 = (133, 0)
MIM = (36, 0)
VMIM = (129, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
THICKGATEOX = (44, 0)
SUBSTRATE = (40, 0)
PR_BOUNDARY = (189, 4)

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}
TAPS = {"nmos": "ptap1", "pmos": "ntap1"}


class KitError(RuntimeError):
    pass


def kit_root(name=None):
    """The kit's folder under PDK_ROOT. Only ihp-sg13g2 is served."""
    name = name or os.environ.get("PDK")
    if name != KIT:
        raise KitError(f"PDK is {name!r}; buttress draws on {KIT} only (set PDK={KIT})")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    folder = Path(root) / name
    if not folder.is_dir():
        raise KitError(f"{folder} does not exist")
    return folder


_LIBRARY = None


def pcell_library():
    """SG13_dev from the kit's own PCell code, loaded once into the klayout module."""
    global _LIBRARY
    python = kit_root() / "libs.tech" / "klayout" / "python"
    if _LIBRARY is not None:
        return _LIBRARY
    import klayout.db as db

    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if not folder.is_dir():
            raise KitError(f"{folder} does not exist")
        if str(folder) not in sys.path:
            sys.path.append(str(folder))

    # The kit's loader writes and then deletes fixed file names in the temporary folder, so two
    # processes that load it at once delete each other's files. Each load gets a folder of its own.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="buttress-pcells-") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = shared

    _LIBRARY = db.Library.library_by_name("SG13_dev")
    if _LIBRARY is None:
        raise KitError("the kit's PCell library SG13_dev did not register")
    return _LIBRARY
