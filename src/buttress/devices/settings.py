from pathlib import Path

from ..files import read_toml

DEVICES = ("nmos", "pmos")
CORNERS = ("tt", "ss", "ff", "sf", "fs")


class SettingsError(ValueError):
    pass


def read(path):
    path = Path(path)
    settings = read_toml(path, SettingsError)
    for section, keys in {
        "sweep": ("corners", "temperatures", "width_um", "v_max", "v_step", "vsb", "nmos", "pmos"),
        "pelgrom": ("samples", "seed", "vds", "current_na", "strong_overdrive", "vgs_step", "geometries_um"),
        "mirror": ("pairs", "seed", "width_um", "length_um", "current_ua"),
        "checks": ("operating_point", "operating_point_tolerance", "other_tolerance", "kit_tolerance", "mirror_tolerance"),
    }.items():
        if section not in settings:
            raise SettingsError(f"{path}: no [{section}] section")
        missing = [key for key in keys if key not in settings[section]]
        if missing:
            raise SettingsError(f"{path}: [{section}] lacks {', '.join(missing)}")
    for device in DEVICES:
        if not isinstance(settings["sweep"][device], dict) or "lengths_um" not in settings["sweep"][device]:
            raise SettingsError(f"{path}: [sweep.{device}] lacks lengths_um")
    point = settings["checks"]["operating_point"]
    missing = [key for key in ("device", "corner", "temperature", "length_um", "vds", "vsb", "gm_id") if key not in point]
    if missing:
        raise SettingsError(f"{path}: the operating point lacks {', '.join(missing)}")
    if point["device"] not in DEVICES or point["corner"] not in settings["sweep"]["corners"] \
            or point["temperature"] not in settings["sweep"]["temperatures"]:
        raise SettingsError(f"{path}: the operating point's device, corner or temperature is not swept")
    unknown = set(settings["sweep"]["corners"]) - set(CORNERS)
    if unknown:
        raise SettingsError(f"{path}: unknown corners {sorted(unknown)}")
    if len(settings["sweep"]["vsb"]) < 3 or any(len(settings["sweep"][d]["lengths_um"]) < 6 for d in DEVICES):
        raise SettingsError(f"{path}: the sweep needs at least three VSB and six L values")
    if len(settings["pelgrom"]["geometries_um"]) < 5:
        raise SettingsError(f"{path}: the Pelgrom fit needs at least five W and L pairs")
    if settings["pelgrom"]["seed"] == 0 or settings["mirror"]["seed"] == 0:
        raise SettingsError(f"{path}: ngspice ignores setseed 0")
    return settings
