import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..devices import spice
from ..devices.sweep import cores
from ..files import read_toml

FIGURES = ("iup_ua", "idn_ua", "idd_ua")
QUANTITIES = ("up_current_ua", "dn_current_ua", "mismatch_sigma_pct", "supply_current_ua")
LEAST_SAMPLES = 40  # the specification's Monte Carlo


class AccuracyError(ValueError):
    pass


def read_settings(path):
    settings = read_toml(path, AccuracyError)
    for key in ("samples", "max_ratio", "quantities"):
        if key not in settings:
            raise AccuracyError(f"{path}: no {key}")
    if not isinstance(settings["samples"], int) or settings["samples"] < LEAST_SAMPLES:
        raise AccuracyError(f"{path}: samples = {settings['samples']!r} is not a count of at least {LEAST_SAMPLES}")
    if not settings["max_ratio"] > 1:
        raise AccuracyError(f"{path}: max_ratio = {settings['max_ratio']!r} must be above 1")
    quantities = settings["quantities"]
    if not isinstance(quantities, list) or not quantities:
        raise AccuracyError(f"{path}: quantities must name at least one figure")
    unknown = [name for name in quantities if name not in QUANTITIES]
    if unknown:
        raise AccuracyError(f"{path}: no Monte Carlo figure for {', '.join(map(str, unknown))}")
    return settings


def read_predictions(path, quantities):
    predictions = read_toml(path, AccuracyError)
    missing = [name for name in quantities if name not in predictions]
    if missing:
        raise AccuracyError(f"{path}: no prediction of {', '.join(missing)}")
    for name in quantities:
        value = predictions[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise AccuracyError(f"{path}: {name} = {value!r} is not a positive number")
    return {name: float(predictions[name]) for name in quantities}


def deck(bench_text, seed, root):
    """The bench under the kit's mismatch models at tt, 27 C, with its own seed."""
    if seed == 0:
        raise AccuracyError("ngspice ignores setseed 0")
    header = ".lib cornerMOShv.lib mos_tt_mismatch\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n.temp 27\n.param vdd=3.3"
    text, count = re.subn(r"^\.param vdd=.*$", header, bench_text, count=1, flags=re.MULTILINE)
    text, seeds = re.subn(r"^setseed \d+$", f"setseed {seed}", text, count=1, flags=re.MULTILINE)
    if count != 1 or seeds != 1:
        raise AccuracyError("the bench has no .param vdd line or no setseed line")
    return re.sub(r"^\.include \.\./", f".include {root}/", text, flags=re.MULTILINE)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, equals, number = line.partition(" = ")
        if equals and name.strip() in FIGURES:
            try:
                found[name.strip()] = float(number)
            except ValueError:
                raise AccuracyError(f"garbled ngspice line {line!r}") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise AccuracyError(f"ngspice printed no {', '.join(missing)}")
    return found


def measure(samples):
    """Monte Carlo figures of the quantities, from one dict of bench figures a sample."""
    up = np.array([s["iup_ua"] for s in samples])
    down = np.array([s["idn_ua"] for s in samples])
    supply = np.array([s["idd_ua"] for s in samples])
    mismatch = 100 * (up - down) / ((up + down) / 2)
    if np.unique(mismatch).size != mismatch.size:
        raise AccuracyError("the Monte Carlo draws are not all different")
    return {"up_current_ua": float(up.mean()), "dn_current_ua": float(down.mean()),
            "mismatch_sigma_pct": float(np.std(mismatch, ddof=1)), "supply_current_ua": float(supply.mean())}


def compare(predicted, measured, max_ratio, quantities):
    """Ratio of each Monte Carlo figure to its prediction, and whether every one lies within max_ratio."""
    if not quantities:
        raise AccuracyError("no quantity to compare")
    lines = []
    passed = True
    for name in quantities:
        if name not in measured or name not in predicted:
            raise AccuracyError(f"no figure for {name}")
        ratio = measured[name] / predicted[name]
        inside = 1 / max_ratio <= ratio <= max_ratio
        passed &= inside
        lines.append(f"  {name}: {'pass' if inside else 'FAIL'} Monte Carlo {measured[name]:.4g}, "
                     f"predicted {predicted[name]:.4g}, ratio {ratio:.3f} (within 1/{max_ratio:g} to {max_ratio:g})")
    return passed, lines


def run(settings, predictions_path, bench, folder, first_seed):
    quantities = settings["quantities"]
    predicted = read_predictions(predictions_path, quantities)
    text = Path(bench).read_text()
    root = Path.cwd()

    def one(index):
        run_folder = Path(folder) / f"sample_{index:02d}"
        return figures(spice.run(deck(text, first_seed + index, root), run_folder, "pump_prediction"))

    with ThreadPoolExecutor(max_workers=cores()) as pool:
        samples = list(pool.map(one, range(settings["samples"])))
    if len(samples) < settings["samples"]:
        raise AccuracyError(f"{len(samples)} samples, fewer than {settings['samples']}")
    measured = measure(samples)
    passed, lines = compare(predicted, measured, settings["max_ratio"], quantities)
    header = (f"prediction check: {'PASS' if passed else 'FAIL'} ({len(samples)} samples, mos_tt_mismatch, 3.3 V, "
              f"27 C, VCTRL 1.65 V, seeds {first_seed} to {first_seed + len(samples) - 1})")
    return passed, "\n".join([header] + lines), measured
