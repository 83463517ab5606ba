import math
from pathlib import Path

import numpy as np

from ..kit import MODELS
from . import pelgrom, spice
from .settings import DEVICES, SettingsError
from .table import Tables

CROSSING_KEYS = ("device", "corner", "temperature", "length_um", "vds", "vsb", "gm_id", "window", "step")


class Result:
    def __init__(self, name):
        self.name = name
        self.lines = []
        self.passed = True

    def compare(self, label, figure, reference, tolerance, unit=""):
        """Relative difference of figure against reference, failing past the tolerance."""
        if not (math.isfinite(figure) and math.isfinite(reference)) or reference == 0:
            self.passed = False
            self.lines.append(f"{label}: FAIL cannot compare {figure!r} with {reference!r}")
            return
        error = figure / reference - 1
        verdict = "pass" if abs(error) <= tolerance else "FAIL"
        self.passed &= verdict == "pass"
        self.lines.append(f"{label}: {verdict} {figure:.4g} against {reference:.4g}{unit}, "
                          f"{100 * error:+.2f} % (limit {100 * tolerance:g} %)")

    def compare_absolute(self, label, figure, reference, limit, unit=""):
        """Difference of figure from reference, failing past the limit."""
        if not (math.isfinite(figure) and math.isfinite(reference)):
            self.passed = False
            self.lines.append(f"{label}: FAIL cannot compare {figure!r} with {reference!r}")
            return
        error = figure - reference
        verdict = "pass" if abs(error) <= limit else "FAIL"
        self.passed &= verdict == "pass"
        self.lines.append(f"{label}: {verdict} {figure:.6g} against {reference:.6g}{unit}, "
                          f"{error:+.3f}{unit} (limit {limit:g}{unit})")

    def note(self, line):
        self.lines.append(line)

    def text(self):
        return "\n".join([f"{self.name}: {'PASS' if self.passed else 'FAIL'}"] + [f"  {line}" for line in self.lines])


def _printed(output, names):
    values = {}
    for line in output.splitlines():
        name, equals, number = line.partition("=")
        if equals and name.strip() in names:
            try:
                values[name.strip()] = float(number.split()[0])
            except (ValueError, IndexError):
                raise spice.SpiceError(f"garbled ngspice line {line!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SpiceError(f"ngspice printed no {', '.join(missing)}")
    return {name: values[name] for name in names}


def operating_point(settings, tables, folder):
    """One lookup of the tables against a direct ngspice operating point of the same device."""
    point = settings["checks"]["operating_point"]
    device, length, vds, vsb = point["device"], point["length_um"], point["vds"], point["vsb"]
    table = tables.get(device, point["corner"], point["temperature"])
    looked = table.lookup(length, vds, vsb, gm_id=point["gm_id"])
    sign = 1 if device == "nmos" else -1
    model = MODELS[device]
    width = table.width
    deck = "\n".join([
        f"{model} operating point against the table",
        f".lib cornerMOShv.lib mos_{point['corner']}", f".temp {point['temperature']}",
        f"vd d 0 {sign * vds}", f"vg g 0 {sign * looked['vgs']:.6f}", f"vb b 0 {-sign * vsb}",
        f"xm d g 0 b {model} w={width}u l={length}u",
        ".control", "op", "print " + " ".join(f"@n.xm.n{model}[{q}]" for q in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "sid")),
        ".endc", ".end"]) + "\n"
    output = spice.run(deck, Path(folder) / "runs" / "operating_point", "op")
    names = {q: f"@n.xm.n{model}[{q}]" for q in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "sid")}
    direct = {q: abs(value) for q, value in zip(names, _printed(output, list(names.values())).values())}
    result = Result(f"table against operating point ({device}, mos_{point['corner']}, {point['temperature']} C, "
                    f"L = {length} um, VDS = {vds} V, VSB = {vsb} V, gm/ID = {point['gm_id']}, VGS = {looked['vgs']:.4f} V)")
    tolerance = settings["checks"]["operating_point_tolerance"]
    current = looked["id_w"] * width
    result.compare("ID", current, direct["ids"], tolerance, " A")
    result.compare("gm", looked["gm_id"] * current, direct["gm"], tolerance, " S")
    other = settings["checks"]["other_tolerance"]
    result.compare("gds", looked["gds_id"] * current, direct["gds"], other, " S")
    result.compare("Cgg", looked["cgg_w"] * width, direct["cgg"] + direct["cgsol"] + direct["cgdol"], other, " F")
    result.compare("drain noise", looked["sid_w"] * width, direct["sid"], other, " A2/Hz")
    return result


def crossing_point(settings):
    checks = settings["checks"]
    missing = [key for key in ("gm_id_crossing", "crossing_vgs_limit_mv", "crossing_tolerance") if key not in checks]
    if missing:
        raise SettingsError(f"[checks] lacks {', '.join(missing)}")
    point = checks["gm_id_crossing"]
    missing = [key for key in CROSSING_KEYS if key not in point]
    if missing:
        raise SettingsError(f"the gm/ID crossing lacks {', '.join(missing)}")
    if point["device"] not in DEVICES or point["corner"] not in settings["sweep"]["corners"] \
            or point["temperature"] not in settings["sweep"]["temperatures"]:
        raise SettingsError("the gm/ID crossing's device, corner or temperature is not swept")
    if not 0 < point["step"] < point["window"]:
        raise SettingsError("the gm/ID crossing's step must be positive and below its window")
    return point


def crossing_deck(point, width, vgs):
    """A fine DC sweep of VGS about vgs, measuring VGS and ID where gm/ID falls to the point's value."""
    model = MODELS[point["device"]]
    sign = 1 if point["device"] == "nmos" else -1
    start, stop = sign * (vgs - point["window"]), sign * (vgs + point["window"])
    instance = f"@n.xm.n{model}"
    return "\n".join([
        f"{model} gm/ID crossing against the table",
        f".lib cornerMOShv.lib mos_{point['corner']}", f".temp {point['temperature']}",
        f"vd d 0 {sign * point['vds']}", f"vg g 0 {start:.6f}", f"vb b 0 {-sign * point['vsb']}",
        f"xm d g 0 b {model} w={width}u l={point['length_um']}u",
        ".control", f"save {instance}[gm] {instance}[ids]",
        f"dc vg {start:.6f} {stop:.6f} {sign * point['step']:g}",
        f"let ratio = abs({instance}[gm]) / abs({instance}[ids])", f"let current = abs({instance}[ids])",
        f"meas dc crossing_vgs when ratio={point['gm_id']} fall=1",
        f"meas dc crossing_ids find current when ratio={point['gm_id']} fall=1",
        "print crossing_vgs crossing_ids", ".endc", ".end"]) + "\n"


def gm_id_crossing(settings, tables, folder):
    """A lookup by gm/ID against the VGS where a fine DC sweep of the same device reaches that gm/ID."""
    point = crossing_point(settings)
    table = tables.get(point["device"], point["corner"], point["temperature"])
    looked = table.lookup(point["length_um"], point["vds"], point["vsb"], gm_id=point["gm_id"])
    deck = crossing_deck(point, table.width, looked["vgs"])
    output = spice.run(deck, Path(folder) / "runs" / "gm_id_crossing", "crossing")
    direct = _printed(output, ["crossing_vgs", "crossing_ids"])
    result = Result(f"table against a direct gm/ID crossing ({point['device']}, mos_{point['corner']}, "
                    f"{point['temperature']} C, L = {point['length_um']} um, VDS = {point['vds']} V, "
                    f"VSB = {point['vsb']} V, gm/ID = {point['gm_id']})")
    result.compare_absolute("VGS", 1e3 * looked["vgs"], 1e3 * abs(direct["crossing_vgs"]),
                            settings["checks"]["crossing_vgs_limit_mv"], " mV")
    result.compare("ID/W", looked["id_w"], abs(direct["crossing_ids"]) / table.width,
                   settings["checks"]["crossing_tolerance"], " A/um")
    return result


def kit(fitted, tolerance):
    result = Result("Pelgrom fit against the kit's per-device parameters times sqrt(2)")
    for device in ("nmos", "pmos"):
        reference = pelgrom.kit_coefficients(device)
        result.compare(f"{device} A_VT", fitted[device]["a_vt_mv_um"], reference["a_vt_mv_um"], tolerance, " mV um")
        result.note(f"{device} A_beta: not compared, {fitted[device]['a_beta_pct_um']:.3f} % um fitted and "
                    f"{reference['a_beta_pct_um']:.3f} % um from the kit's factuo")
    return result


def mirror_prediction(fit, gm_id, width, length):
    """Pair sigma of dI/I (fraction) of a mirror from the fit, with the beta edge term."""
    a_vt = fit["a_vt_mv_um"] * 1e-3
    a_beta = fit["a_beta_pct_um"] * 1e-2
    edge = fit["edge_nm"] * 1e-3
    area = width * length
    return math.sqrt(((gm_id * a_vt) ** 2 + a_beta**2) / area + edge**2 * (1 / width**2 + 1 / length**2))


def mirror_deck(settings, device):
    mirror = settings["mirror"]
    model = MODELS[device]
    sign = 1 if device == "nmos" else -1
    width, length, current = mirror["width_um"], mirror["length_um"], mirror["current_ua"]
    lines = [f"{model} mirror mismatch, W = {width} um, L = {length} um, {current} uA",
             ".lib cornerMOShv.lib mos_tt_mismatch", ".temp 27"]
    for k in range(mirror["pairs"]):
        feed = f"i{k} 0 a{k} {current}u" if sign > 0 else f"i{k} a{k} 0 {current}u"
        lines += [feed, f"xa{k} a{k} a{k} 0 0 {model} w={width}u l={length}u",
                  f"xb{k} o{k} a{k} 0 0 {model} w={width}u l={length}u", f"e{k} o{k} 0 a{k} 0 1"]
    lines += [".control", f"setseed {mirror['seed']}", "mc_source", "op", "write mirror.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mirror_ratios(raw, pairs, current_ua):
    """Output over input current less one, for each pair; the output current flows in its drain source."""
    ratios = []
    for k in range(pairs):
        key = f"i(e{k})"
        if key not in raw:
            raise spice.SpiceError(f"the mirror Monte Carlo has no {key}")
        ratios.append(abs(raw[key][0]) / (current_ua * 1e-6) - 1)
    ratios = np.array(ratios)
    if np.unique(ratios).size != ratios.size:
        raise spice.SpiceError("the mirror Monte Carlo draws are not all different")
    return ratios


def mirror(settings, fitted, tables, folder):
    settings_mirror = settings["mirror"]
    width, length = settings_mirror["width_um"], settings_mirror["length_um"]
    result = Result(f"mirror Monte Carlo against the pair prediction ({settings_mirror['pairs']} pairs, "
                    f"W = {width} um, L = {length} um, {settings_mirror['current_ua']} uA, mos_tt_mismatch, 27 C)")
    for device in ("nmos", "pmos"):
        run_folder = Path(folder) / "runs" / f"mirror_{device}"
        spice.run(mirror_deck(settings, device), run_folder, "mirror")
        raw = spice.read_raw(run_folder / "mirror.raw")
        ratios = mirror_ratios(raw, settings_mirror["pairs"], settings_mirror["current_ua"])

        # Diode-connected, so VDS = VGS: two passes settle it
        table = tables.get(device, "tt", 27)
        vds = abs(float(raw["v(a0)"][0]))
        for _ in range(2):
            point = table.lookup(length, vds, 0.0, id_w=settings_mirror["current_ua"] * 1e-6 / width)
            vds = point["vgs"]
        predicted = mirror_prediction(fitted[device], point["gm_id"], width, length)
        measured = float(np.std(ratios, ddof=1))
        result.compare(f"{device} sigma(dI/I) at gm/ID = {point['gm_id']:.2f}", measured, predicted,
                       settings["checks"]["mirror_tolerance"])
    return result


def run(settings, folder):
    tables = Tables(Path(folder) / "tables")
    fitted = pelgrom.load(Path(folder) / "pelgrom.json")
    return [operating_point(settings, tables, folder), gm_id_crossing(settings, tables, folder),
            kit(fitted, settings["checks"]["kit_tolerance"]), mirror(settings, fitted, tables, folder)]
