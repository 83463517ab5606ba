import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..kit import MODELS, kit_root
from . import spice
from .sweep import cores

CONVENTION = "A_VT and A_beta are pair coefficients: sigma(Vth1 - Vth2) = A_VT / sqrt(W L), sqrt(2) times one device's sigma"


class FitError(RuntimeError):
    pass


def deck(settings, device, width, length, seed):
    pelgrom = settings["pelgrom"]
    sign = 1 if device == "nmos" else -1
    model = MODELS[device]
    lines = [f"{model} mismatch, W = {width} um, L = {length} um",
             ".lib cornerMOShv.lib mos_tt_mismatch", ".temp 27",
             f"vd d 0 {sign * pelgrom['vds']}", "vg g 0 0"]
    lines += [f"x{k} d g 0 0 {model} w={width}u l={length}u" for k in range(pelgrom["samples"])]
    saves = " ".join(f"@n.x{k}.n{model}[ids]" for k in range(pelgrom["samples"]))
    lines += [".control", f"setseed {seed}", "mc_source", f"save {saves}",
              f"dc vg 0 {sign * 3.3:g} {sign * pelgrom['vgs_step']:g}", "write mc.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def samples(raw, device, count):
    """Drain currents as an array [sample, VGS point], with the gate voltages as magnitudes."""
    model = MODELS[device]
    keys = [f"@n.x{k}.n{model}[ids]" for k in range(count)]
    if "v(v-sweep)" not in raw:
        raise FitError("the Monte Carlo has no gate sweep")
    missing = [key for key in keys if key not in raw]
    if missing:
        raise FitError(f"{len(missing)} of {count} samples are missing from the Monte Carlo ({missing[0]})")
    return np.abs(raw["v(v-sweep)"]), np.abs(np.array([raw[key] for key in keys]))


def extract(gate, currents, width, length, current_na, overdrive):
    """Per-sample Vth by constant current, and the pair sigmas of Vth (V) and beta (fraction)."""
    threshold_current = current_na * 1e-9 * width / length
    vth = np.array([_crossing(gate, row, threshold_current) for row in currents])
    count = vth.size
    if count < 2 or np.unique(vth).size != count:
        raise FitError(f"the {count} Monte Carlo draws are not all different (W = {width}, L = {length})")

    # Beta from the strong-inversion current, less the part that the sample's own Vth explains. A beta
    # shift also moves the constant-current Vth by dbeta / (beta gm/ID there), which the last factor undoes.
    strong = float(np.mean(vth)) + overdrive
    if strong > gate[-1]:
        raise FitError(f"VGS = {strong:.3f} V for beta lies beyond the sweep")
    logs = np.array([np.interp(strong, gate, np.log(row)) for row in currents])
    mean_curve = np.log(np.mean(currents, axis=0))
    slopes = np.gradient(mean_curve, gate)
    slope = float(np.interp(strong, gate, slopes))
    slope_threshold = float(np.interp(np.mean(vth), gate, slopes))
    if not slope_threshold > slope > 0:
        raise FitError(f"gm/ID is {slope_threshold:.3g} at Vth and {slope:.3g} at VGS = {strong:.3f} V, so beta cannot be read")
    beta = ((logs - logs.mean()) + slope * (vth - vth.mean())) / (1 - slope / slope_threshold)
    return {"vth_mean": float(vth.mean()),
            "sigma_vth_pair": math.sqrt(2) * float(np.std(vth, ddof=1)),
            "sigma_beta_pair": math.sqrt(2) * float(np.std(beta, ddof=1)),
            "gm_id_strong": slope}


def _crossing(gate, current, target):
    above = np.nonzero(current >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise FitError(f"the current never crosses {target:.3g} A inside the sweep")
    k = int(above[0])
    if current[k - 1] <= 0:
        raise FitError(f"the current is {current[k - 1]:.3g} A just below {target:.3g} A")
    low, high = np.log(current[k - 1]), np.log(current[k])
    return float(gate[k - 1] + (np.log(target) - low) / (high - low) * (gate[k] - gate[k - 1]))


def fit(points):
    """A_VT (V um) through the origin against 1/sqrt(WL), and A_beta with its edge term in variance."""
    if len(points) < 2:
        raise FitError(f"{len(points)} geometries are too few for a fit")
    x = np.array([1 / math.sqrt(p["width_um"] * p["length_um"]) for p in points])
    vth = np.array([p["sigma_vth_pair"] for p in points])
    a_vt = float(np.dot(x, vth) / np.dot(x, x))

    # sigma^2 = A_beta^2 / (W L) + e^2 (1 / W^2 + 1 / L^2), linear in A_beta^2 and e^2
    edges = np.array([1 / p["width_um"] ** 2 + 1 / p["length_um"] ** 2 for p in points])
    beta = np.array([p["sigma_beta_pair"] for p in points])
    design = np.column_stack([x**2, edges])
    (area_term, edge_term), *_ = np.linalg.lstsq(design, beta**2, rcond=None)
    if area_term <= 0 or edge_term < 0:
        raise FitError(f"the beta fit gives a negative term (area {area_term:.3g}, edge {edge_term:.3g})")
    return {"a_vt_mv_um": 1e3 * a_vt, "a_beta_pct_um": 100 * math.sqrt(area_term), "edge_nm": 1e3 * math.sqrt(edge_term)}


def kit_coefficients(device):
    """The kit's per-device sigmas from its mismatch library, as pair coefficients."""
    path = kit_root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_mismatch.lib"
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    text = path.read_text()
    values = {}
    for name in ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm"):
        found = re.search(rf"^\.param\s+sg13g2_hv_{device}_{name}\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
        if not found:
            raise FitError(f"{path}: no sg13g2_hv_{device}_{name}")
        values[name] = float(found.group(1))
    if values["dw_mm"] != values["dl_mm"]:
        raise FitError(f"{path}: the W and L sigmas of {device} differ, and the fit takes one edge term")
    return {"a_vt_mv_um": math.sqrt(2) * 1e3 * values["delvto_mm"],
            "a_beta_pct_um": math.sqrt(2) * 100 * values["factuo_mm"],
            "edge_nm": math.sqrt(2) * 1e9 * values["dw_mm"],
            "per_device": values}


def one(settings, device, index, folder):
    width, length = settings["pelgrom"]["geometries_um"][index]
    seed = settings["pelgrom"]["seed"] + index
    run_folder = Path(folder) / "runs" / f"mc_{device}_{index}"
    spice.run(deck(settings, device, width, length, seed), run_folder, "mc")
    raw_path = run_folder / "mc.raw"
    gate, currents = samples(spice.read_raw(raw_path), device, settings["pelgrom"]["samples"])
    raw_path.unlink()
    point = extract(gate, currents, width, length, settings["pelgrom"]["current_na"], settings["pelgrom"]["strong_overdrive"])
    return dict(point, width_um=width, length_um=length, seed=seed, samples=currents.shape[0])


def run(settings, folder):
    jobs = [(d, i) for d in ("nmos", "pmos") for i in range(len(settings["pelgrom"]["geometries_um"]))]
    with ThreadPoolExecutor(max_workers=cores()) as pool:
        futures = {job: pool.submit(one, settings, *job, folder) for job in jobs}
        points = {job: future.result() for job, future in futures.items()}
    result = {"convention": CONVENTION, "corner": "mos_tt_mismatch", "temperature": 27}
    for device in ("nmos", "pmos"):
        chosen = [points[(d, i)] for d, i in jobs if d == device]
        result[device] = dict(fit(chosen), geometries=chosen, kit=kit_coefficients(device))
    path = Path(folder) / "pelgrom.json"
    path.write_text(json.dumps(result, indent=2) + "\n")
    return path, result


def report(result):
    lines = [result["convention"]]
    for device in ("nmos", "pmos"):
        fit, kit = result[device], result[device]["kit"]
        lines.append(f"{device}: A_VT {fit['a_vt_mv_um']:.2f} mV um (kit {kit['a_vt_mv_um']:.2f}), "
                     f"A_beta {fit['a_beta_pct_um']:.3f} % um (kit {kit['a_beta_pct_um']:.3f}), "
                     f"edge {fit['edge_nm']:.2f} nm (kit {kit['edge_nm']:.2f})")
        for point in fit["geometries"]:
            lines.append(f"  W {point['width_um']:g} L {point['length_um']:g}: sigma dVth {1e3 * point['sigma_vth_pair']:.2f} mV, "
                         f"sigma dbeta/beta {100 * point['sigma_beta_pair']:.3f} %, {point['samples']} samples, seed {point['seed']}")
    return "\n".join(lines)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no Pelgrom fit (run make)")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FitError(f"{path}: {error}") from None
    for device in ("nmos", "pmos"):
        if not isinstance(result.get(device), dict) or any(k not in result[device] for k in ("a_vt_mv_um", "a_beta_pct_um", "edge_nm")):
            raise FitError(f"{path}: no fit for {device}")
    return result
