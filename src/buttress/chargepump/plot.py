import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..devices import spice
from ..devices.sweep import cores

RESISTOR_LIBRARIES = {None: "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}
CAPACITOR_LIBRARIES = {None: "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}


def corners(limits_path):
    path = Path(limits_path)
    if not path.is_file():
        raise spice.SpiceError(f"{path}: no such file")
    found = tomllib.loads(path.read_text()).get("corner", [])
    if not found:
        raise spice.SpiceError(f"{path}: no [[corner]]")
    return found


def deck(bench_text, corner, root):
    """The bench at one corner, with the kit's libraries and the built netlists by absolute path."""
    header = "\n".join([
        f".lib cornerMOShv.lib mos_{corner['process']}",
        f".lib cornerRES.lib {RESISTOR_LIBRARIES[corner.get('res')]}",
        f".lib cornerCAP.lib {CAPACITOR_LIBRARIES[corner.get('cap')]}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}"])
    text, count = re.subn(r"^\.param vdd=.*$", header, bench_text, count=1, flags=re.MULTILINE)
    if count != 1:
        raise spice.SpiceError("the bench has no .param vdd line")
    return re.sub(r"^\.include \.\./", f".include {root}/", text, flags=re.MULTILINE)


def curves(folder):
    path = Path(folder) / "pump_currents.txt"
    if not path.is_file():
        raise spice.SpiceError(f"{path}: the bench wrote no curves")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    if names != ["v-sweep", "up_current", "idn", "mismatch"]:
        raise spice.SpiceError(f"{path}: unexpected columns {names}")
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise spice.SpiceError(f"{path}: garbled values") from None
    if values.ndim != 2 or values.shape[1] != 4 or values.shape[0] < 2:
        raise spice.SpiceError(f"{path}: garbled table of shape {values.shape}")
    return {"vctrl": values[:, 0], "iup": values[:, 1], "idn": values[:, 2], "mismatch": values[:, 3]}


def run(bench, limits, folder, image):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    root = Path.cwd()
    text = Path(bench).read_text()
    chosen = corners(limits)

    def one(corner):
        run_folder = Path(folder) / corner["name"]
        spice.run(deck(text, corner, root), run_folder, "pump_currents")
        return corner, curves(run_folder)

    with ThreadPoolExecutor(max_workers=cores()) as pool:
        results = list(pool.map(one, chosen))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 7), sharex=True)
    for index, (corner, data) in enumerate(results):
        label = f"{corner['name']} ({corner['vdd']} V, {corner['temp']} C)"
        top.plot(data["vctrl"], data["iup"] * 1e6, "-", color=f"C{index}", label=f"Iup, {label}")
        top.plot(data["vctrl"], data["idn"] * 1e6, "--", color=f"C{index}", label=f"Idn, {label}")
        bottom.plot(data["vctrl"], data["mismatch"], "-", color=f"C{index}", label=label)
    top.set_ylabel("output current (uA)")
    top.legend(fontsize=7, ncol=2)
    top.grid(True, alpha=0.3)
    bottom.set_ylabel("100 (Iup - Idn) / mean (%)")
    bottom.set_xlabel("Vctrl (V)")
    bottom.legend(fontsize=7)
    bottom.grid(True, alpha=0.3)
    figure.suptitle("chargepump schematic, IBIAS = 2 uA, no mismatch")
    figure.tight_layout()
    Path(image).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image, dpi=90)
    plt.close(figure)
    return image, results
