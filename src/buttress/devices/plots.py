from pathlib import Path

import numpy as np

from .table import FLOOR, Tables

LENGTHS_UM = (0.5, 1.0, 5.0)
VDS = 1.65


def curve(table, length, vds=VDS, vsb=0.0):
    i = int(np.argmin(np.abs(table.lengths - length)))
    j = int(np.argmin(np.abs(table.vsb - vsb)))
    k = int(np.argmin(np.abs(table.vds - vds)))
    current = table.data["id"][i, j, k]
    keep = current >= 10 * FLOOR * table.width
    return current[keep] / table.width, table.data["gm"][i, j, k][keep] / current[keep]


def draw(settings, folder, images):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    tables = Tables(Path(folder) / "tables")
    images = Path(images)
    images.mkdir(parents=True, exist_ok=True)
    paths = []
    for device in ("nmos", "pmos"):
        figure, axes = plt.subplots(1, len(LENGTHS_UM), figsize=(12, 4), sharey=True)
        for axis, length in zip(axes, LENGTHS_UM):
            for corner in settings["sweep"]["corners"]:
                for temperature, style in ((-20, ":"), (27, "-"), (85, "--")):
                    if temperature not in settings["sweep"]["temperatures"]:
                        continue
                    id_w, gm_id = curve(tables.get(device, corner, temperature), length)
                    label = f"{corner}, {temperature} C" if length == LENGTHS_UM[0] else None
                    axis.semilogx(id_w * 1e6, gm_id, style, color=f"C{settings['sweep']['corners'].index(corner)}",
                                  linewidth=1, label=label)
            axis.set_title(f"sg13_hv_{device}, L = {length:g} um")
            axis.set_xlabel("ID/W (uA/um)")
            axis.grid(True, which="both", alpha=0.3)
        axes[0].set_ylabel("gm/ID (1/V)")
        figure.legend(loc="center right", fontsize=7)
        figure.suptitle(f"VDS = {VDS} V, VSB = 0 V")
        figure.tight_layout(rect=(0, 0, 0.88, 1))
        path = images / f"gmid_{device}.png"
        figure.savefig(path, dpi=90)
        plt.close(figure)
        paths.append(path)
    return paths
