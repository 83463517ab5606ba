import zipfile
from pathlib import Path

import numpy as np

PER_WIDTH = ("id", "cgg", "sid", "sfl")
FLOOR = 1e-11  # A/um; below it the model's gm/ID is numerical noise


class TableError(LookupError):
    pass


class Table:
    """One device at one corner and temperature, indexed [L, VSB, VDS, VGS] with magnitudes."""

    def __init__(self, arrays, label="table"):
        self.label = label
        try:
            self.vgs = np.asarray(arrays["vgs"], float)
            self.vds = np.asarray(arrays["vds"], float)
            self.vsb = np.asarray(arrays["vsb"], float)
            self.lengths = np.asarray(arrays["length_um"], float)
            self.width = float(arrays["width_um"])
            self.data = {q: np.asarray(arrays[q], float) for q in ("id", "gm", "gds", "vth", "vdsat", "cgg", "sid", "sfl")}
        except KeyError as missing:
            raise TableError(f"{label}: no array {missing}") from None
        shape = (self.lengths.size, self.vsb.size, self.vds.size, self.vgs.size)
        for name, values in self.data.items():
            if values.shape != shape:
                raise TableError(f"{label}: {name} has shape {values.shape}, not {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{label}: {name} holds values that are not finite")
        for name, axis in (("VGS", self.vgs), ("VDS", self.vds), ("VSB", self.vsb), ("L", self.lengths)):
            if axis.size < 2 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
                raise TableError(f"{label}: the {name} axis is not rising")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no such table (run make)")
        try:
            loaded = np.load(path)
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path}: not a table ({error})") from None
        if not isinstance(loaded, np.lib.npyio.NpzFile):
            raise TableError(f"{path}: not a table of named arrays")
        try:
            with loaded as arrays:
                contents = {name: arrays[name] for name in arrays.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path}: not a table ({error})") from None
        return cls(contents, path.stem)

    def lookup(self, length, vds, vsb=0.0, gm_id=None, id_w=None, vgs=None):
        """Operating point at L in um, VDS and VSB in V, chosen by exactly one of gm/ID, ID/W (A/um) or VGS."""
        chosen = [name for name, value in (("gm_id", gm_id), ("id_w", id_w), ("vgs", vgs)) if value is not None]
        if len(chosen) != 1:
            raise TableError(f"{self.label}: give exactly one of gm_id, id_w and vgs, not {chosen or 'none'}")
        self._inside("L", length, self.lengths[0], self.lengths[-1], "um")
        self._inside("VDS", vds, self.vds[1], self.vds[-1], "V")
        self._inside("VSB", vsb, self.vsb[0], self.vsb[-1], "V")

        length_pairs = _stencil(np.log(self.lengths), np.log(length))
        vsb_pairs = _stencil(self.vsb, vsb)
        points = []
        # Points of zero weight are left out, so a lookup on a grid line needs no neighbour
        for i, length_weight in [pair for pair in length_pairs if pair[1] != 0]:
            row = []
            for j, vsb_weight in [pair for pair in vsb_pairs if pair[1] != 0]:
                curves = self._curves(i, j, vds)
                where = f"L = {self.lengths[i]:g} um, VDS = {vds:g} V, VSB = {self.vsb[j]:g} V"
                row.append((vsb_weight, self._solve(curves, gm_id, id_w, vgs, where)))
            points.append((length_weight, _blend(row)))
        point = _blend(points)
        return {
            "vgs": point["vgs"], "id_w": point["id"] / self.width, "gm_id": point["gm"] / point["id"],
            "gds_id": point["gds"] / point["id"], "vth": point["vth"], "vdsat": point["vdsat"],
            "cgg_w": point["cgg"] / self.width, "sid_w": point["sid"] / self.width, "sfl_w": point["sfl"] / self.width,
        }

    def _inside(self, name, value, low, high, unit):
        if not (low - 1e-9 <= value <= high + 1e-9):
            raise TableError(f"{self.label}: {name} = {value:g} {unit} is outside the table ({low:g} to {high:g} {unit})")

    def _curves(self, i, j, vds):
        curves = {}
        for name, values in self.data.items():
            curves[name] = sum(weight * values[i, j, k] for k, weight in _bracket(self.vds, vds))
        return curves

    def _solve(self, curves, gm_id, id_w, vgs, where):
        current = curves["id"]
        valid = current >= FLOOR * self.width
        if not valid.any():
            raise TableError(f"{self.label}: no current above {FLOOR:g} A/um at {where}")
        first = int(np.argmax(valid))
        ratio = np.where(valid, curves["gm"] / current, -np.inf)
        if vgs is not None:
            self._inside("VGS", vgs, self.vgs[first], self.vgs[-1], "V")
            return self._at(curves, vgs)
        if gm_id is not None:
            # The branch above the peak of gm/ID, where it falls with VGS
            peak = int(np.argmax(ratio))
            branch = ratio[peak:]
            if not (branch[-1] <= gm_id <= branch[0]):
                raise TableError(f"{self.label}: gm/ID = {gm_id:g} is outside the table "
                                 f"({branch[-1]:.3g} to {branch[0]:.3g} at {where})")
            below = peak + int(np.argmax(branch <= gm_id))
            if below == peak:
                return self._at(curves, self.vgs[peak])
            step = self.vgs[below] - self.vgs[below - 1]
            fraction = _slope_root(*_hermite(curves, below - 1, self.vgs), gm_id * step)
            if fraction is None:
                raise TableError(f"{self.label}: the slope of ln ID misses gm/ID = {gm_id:g} at {where}")
            return self._at(curves, self.vgs[below - 1] + fraction * step)
        target = id_w * self.width
        if not valid[first:].all() or np.any(np.diff(current[first:]) <= 0):
            raise TableError(f"{self.label}: ID does not rise with VGS at {where}")
        if not (current[first] <= target <= current[-1]):
            raise TableError(f"{self.label}: ID/W = {id_w:g} A/um is outside the table "
                             f"({current[first] / self.width:.3g} to {current[-1] / self.width:.3g} at {where})")
        logs = np.log(current)
        above = first + int(np.searchsorted(logs[first:], np.log(target)))
        if above == first:
            return self._at(curves, self.vgs[first])
        fraction = _value_root(*_hermite(curves, above - 1, self.vgs), np.log(target))
        return self._at(curves, self.vgs[above - 1] + fraction * (self.vgs[above] - self.vgs[above - 1]))

    def _at(self, curves, vgs):
        k = min(max(int(np.searchsorted(self.vgs, vgs)) - 1, 0), self.vgs.size - 2)
        step = self.vgs[k + 1] - self.vgs[k]
        t = (vgs - self.vgs[k]) / step
        point = {name: (1 - t) * values[k] + t * values[k + 1] for name, values in curves.items()}

        # ln ID by cubic Hermite, whose slope at each grid point is the model's own gm/ID. gm is taken
        # from the same curve's slope, so a lookup by gm/ID returns exactly the gm/ID asked for.
        y0, y1, m0, m1 = _hermite(curves, k, self.vgs)
        point["id"] = float(np.exp(_hermite_value(y0, y1, m0, m1, t)))
        slope = (6 * t**2 - 6 * t) * (y0 - y1) + (3 * t**2 - 4 * t + 1) * m0 + (3 * t**2 - 2 * t) * m1
        point["gm"] = float(slope / step * point["id"])
        ratio = curves["gds"] / curves["id"]
        point["gds"] = ((1 - t) * ratio[k] + t * ratio[k + 1]) * point["id"]
        point["vgs"] = float(vgs)
        return point


def _hermite(curves, k, vgs):
    """ln ID at grid points k and k + 1, and its slopes there scaled to the interval."""
    step = vgs[k + 1] - vgs[k]
    y0, y1 = np.log(curves["id"][k]), np.log(curves["id"][k + 1])
    m0 = curves["gm"][k] / curves["id"][k] * step
    m1 = curves["gm"][k + 1] / curves["id"][k + 1] * step
    return y0, y1, m0, m1


def _hermite_value(y0, y1, m0, m1, t):
    return (2 * t**3 - 3 * t**2 + 1) * y0 + (t**3 - 2 * t**2 + t) * m0 + (-2 * t**3 + 3 * t**2) * y1 + (t**3 - t**2) * m1


def _value_root(y0, y1, m0, m1, target, steps=60):
    """Fraction of the interval where the Hermite curve of ln ID reaches target, which lies from y0 to y1.

    Bisection, because y0 and y1 bracket the target and so a root is always found inside the interval.
    """
    low, high = 0.0, 1.0
    for _ in range(steps):
        t = (low + high) / 2
        if _hermite_value(y0, y1, m0, m1, t) < target:
            low = t
        else:
            high = t
    return (low + high) / 2


def _slope_root(y0, y1, m0, m1, target):
    """Fraction of the interval where the Hermite slope of ln ID equals target, scaled as m0 and m1 are."""
    a = 3 * (m0 + m1) - 6 * (y1 - y0)
    b = 6 * (y1 - y0) - 4 * m0 - 2 * m1
    c = m0 - target

    # Roots of a t^2 + b t + c in the stable form. a is zero where ln ID is quadratic in VGS, and a
    # discriminant below zero by no more than rounding is taken as a double root.
    discriminant = b * b - 4 * a * c
    if a == 0:
        roots = [-c / b] if b != 0 else []
    elif discriminant < -1e-12 * (b * b + abs(4 * a * c)):
        roots = []
    else:
        q = -(b + np.copysign(np.sqrt(max(discriminant, 0.0)), b)) / 2
        roots = [q / a, c / q] if q != 0 else [0.0]

    # Both roots lie in the interval only where the slope crosses the target and comes back to it at the
    # far end. The first is taken, as the grid search takes the first point at or below gm/ID.
    inside = [min(max(t, 0.0), 1.0) for t in roots if -1e-9 <= t <= 1 + 1e-9]
    return min(inside) if inside else None


def _bracket(axis, value):
    """Neighbouring indices of value on a rising axis, with their linear weights."""
    k = min(max(int(np.searchsorted(axis, value)) - 1, 0), axis.size - 2)
    t = (value - axis[k]) / (axis[k + 1] - axis[k])
    t = min(max(t, 0.0), 1.0)
    return [(k, 1 - t), (k + 1, t)]


def _stencil(axis, value, order=4):
    """Lagrange weights of the nearest points of axis around value (cubic where four exist)."""
    count = min(order, axis.size)
    k = int(np.searchsorted(axis, value))
    start = min(max(k - count // 2, 0), axis.size - count)
    nodes = range(start, start + count)
    weights = []
    for i in nodes:
        weight = 1.0
        for j in nodes:
            if j != i:
                weight *= (value - axis[j]) / (axis[i] - axis[j])
        weights.append((i, weight))
    return weights


def _blend(weighted):
    """Weighted sum of points, with currents and other per-width figures blended in logarithm."""
    names = weighted[0][1].keys()
    out = {}
    for name in names:
        if name in PER_WIDTH or name in ("gm", "gds"):
            values = [max(point[name], 1e-300) for _, point in weighted]
            out[name] = float(np.exp(sum(w * np.log(v) for (w, _), v in zip(weighted, values))))
        else:
            out[name] = float(sum(w * point[name] for w, point in weighted))
    return out


class Tables:
    def __init__(self, folder):
        self.folder = Path(folder)
        self._loaded = {}

    def get(self, device, corner, temperature):
        key = (device, corner, int(temperature))
        if key not in self._loaded:
            self._loaded[key] = Table.load(self.folder / f"{device}_{corner}_{int(temperature)}.npz")
        return self._loaded[key]
