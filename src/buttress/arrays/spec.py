import dataclasses

from ..files import read_toml
from ..kit import MODELS
from .tiling import TilingError, check_groups, place, with_dummies

GATE_PORT = "VG"
CASCODE_PORT = "VC"


class SpecError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    w: float  # um
    l: float  # um


@dataclasses.dataclass(frozen=True)
class ArraySpec:
    name: str
    device: str
    supply: str
    source: Device
    cascode: Device
    groups: dict
    unit_current_ua: float = 0.0

    @property
    def model(self):
        return MODELS[self.device]

    @property
    def ports(self):
        return [self.supply, GATE_PORT, CASCODE_PORT, *(group.upper() for group in self.groups)]

    def placement(self):
        """The full grid, dummy ring included, row 0 at the bottom."""
        return with_dummies(place(self.groups))


def _device(name, part, table):
    if not isinstance(table, dict) or set(table) != {"w", "l"}:
        raise SpecError(f"{name}.{part} must be a table with w and l in um")
    values = {}
    for key in ("w", "l"):
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SpecError(f"{name}.{part}.{key} is {value!r}; it must be a positive number of um")
        values[key] = float(value)
    return Device(**values)


def array_spec(name, table):
    if not isinstance(table, dict):
        raise SpecError(f"{name} must be a table")
    known = {"device", "supply", "source", "cascode", "groups", "unit_current_ua"}
    unknown = sorted(set(table) - known)
    if unknown:
        raise SpecError(f"{name} has unknown keys {unknown}")
    missing = sorted(known - {"unit_current_ua"} - set(table))
    if missing:
        raise SpecError(f"{name} lacks {missing}")
    device = table["device"]
    if device not in MODELS:
        raise SpecError(f"{name}.device is {device!r}; it must be one of {sorted(MODELS)}")
    supply = table["supply"]
    wanted = {"nmos": "VSS", "pmos": "VDD"}[device]
    if supply != wanted:
        raise SpecError(f"{name}.supply is {supply!r}; a {device} array sits on {wanted}")
    try:
        groups = check_groups(table["groups"])
    except TilingError as error:
        raise SpecError(f"{name}: {error}") from None
    spec = ArraySpec(name, device, supply, _device(name, "source", table["source"]), _device(name, "cascode", table["cascode"]),
                     groups, float(table.get("unit_current_ua", 0.0)))
    if len(set(spec.ports)) != len(spec.ports):
        raise SpecError(f"{name}: the group names clash with the ports {spec.ports[:3]}")
    return spec


def read(path):
    document = read_toml(path, SpecError)
    if not document:
        raise SpecError(f"{path} names no array")
    return [array_spec(name, table) for name, table in document.items()]
