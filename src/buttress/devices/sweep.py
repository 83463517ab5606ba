import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..kit import MODELS
from . import spice

QUANTITIES = ("ids", "gm", "gds", "vth", "vdss", "cgg", "cgsol", "cgdol", "sid", "sfl")


def cores():
    return len(os.sched_getaffinity(0))


def grid(settings):
    sweep = settings["sweep"]
    count = round(sweep["v_max"] / sweep["v_step"])
    return np.round(np.arange(count + 1) * sweep["v_step"], 6)


def instance(device, length_index, vsb_index):
    return f"n.xm{length_index}_{vsb_index}.n{MODELS[device]}"


def deck(settings, device, corner, temperature):
    sweep = settings["sweep"]
    sign = 1 if device == "nmos" else -1
    lengths = sweep[device]["lengths_um"]
    volts = grid(settings)
    stop, step = sign * volts[-1], sign * sweep["v_step"]
    lines = [f"{MODELS[device]} sweep, mos_{corner}, {temperature} C",
             f".lib cornerMOShv.lib mos_{corner}",
             f".temp {temperature}",
             "vd d 0 0", "vg g 0 0"]
    saves = ["v(d)"]
    for j, vsb in enumerate(sweep["vsb"]):
        lines.append(f"vb{j} b{j} 0 {-sign * vsb}")
        for i, length in enumerate(lengths):
            lines.append(f"xm{i}_{j} d g 0 b{j} {MODELS[device]} w={sweep['width_um']}u l={length}u")
            saves += [f"@{instance(device, i, j)}[{q}]" for q in QUANTITIES]
    lines += [".control", "save " + " ".join(saves),
              f"dc vg 0 {stop:.6g} {step:.6g} vd 0 {stop:.6g} {step:.6g}",
              "write sweep.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def table(settings, device, raw):
    """Reshape one run's vectors into arrays indexed [L, VSB, VDS, VGS], as magnitudes."""
    sweep = settings["sweep"]
    volts = grid(settings)
    count = volts.size
    drain = np.abs(raw["v(d)"])
    if drain.size != count * count:
        raise spice.SpiceError(f"{drain.size} sweep points where {count} x {count} were expected")
    if not np.allclose(drain.reshape(count, count)[:, 0], volts, atol=1e-6):
        raise spice.SpiceError("the drain voltages of the sweep are not the expected grid")
    shape = (len(sweep[device]["lengths_um"]), len(sweep["vsb"]), count, count)
    data = {q: np.empty(shape) for q in QUANTITIES}
    for i in range(shape[0]):
        for j in range(shape[1]):
            for q in QUANTITIES:
                key = f"@{instance(device, i, j)}[{q}]"
                if key not in raw:
                    raise spice.SpiceError(f"the raw file has no vector {key}")
                data[q][i, j] = np.abs(raw[key].reshape(count, count))
    return {
        "vgs": volts, "vds": volts, "vsb": np.array(sweep["vsb"], float),
        "length_um": np.array(sweep[device]["lengths_um"], float), "width_um": np.array(sweep["width_um"]),
        "id": data["ids"], "gm": data["gm"], "gds": data["gds"], "vth": data["vth"], "vdsat": data["vdss"],
        "cgg": data["cgg"] + data["cgsol"] + data["cgdol"], "sid": data["sid"], "sfl": data["sfl"],
    }


def name(device, corner, temperature):
    return f"{device}_{corner}_{temperature}"


def one(settings, device, corner, temperature, folder):
    label = name(device, corner, temperature)
    run_folder = Path(folder) / "runs" / label
    spice.run(deck(settings, device, corner, temperature), run_folder, "sweep")
    raw_path = run_folder / "sweep.raw"
    arrays = table(settings, device, spice.read_raw(raw_path))
    raw_path.unlink()
    target = Path(folder) / "tables" / f"{label}.npz"
    target.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(target, corner=corner, temperature=temperature, device=device,
                        **{key: value.astype(np.float32) if value.ndim == 4 else value for key, value in arrays.items()})
    return target


def run(settings, folder, devices=("nmos", "pmos")):
    jobs = [(d, c, t) for d in devices for c in settings["sweep"]["corners"] for t in settings["sweep"]["temperatures"]]
    with ThreadPoolExecutor(max_workers=cores()) as pool:
        futures = [pool.submit(one, settings, d, c, t, folder) for d, c, t in jobs]
        return [future.result() for future in futures]
