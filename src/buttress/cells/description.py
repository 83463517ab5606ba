import dataclasses
import re
from pathlib import Path

from ..arrays.layout import LayoutError
from ..files import read_toml
from ..kit import MODELS

ROW_KEYS = {"tracks", "pmos_w_max", "nmos_w_max"}
CELL_KEYS = {"pmos", "nmos", "tracks"}
SUPPLIES = {"pmos": "VDD", "nmos": "VSS"}
W_MIN = 0.3  # the hv models' least W, um
LENGTHS = {"pmos": 0.40, "nmos": 0.45}  # um, the only L the row is drawn for


@dataclasses.dataclass
class Device:
    name: str
    kind: str  # pmos or nmos
    drain: str
    gate: str
    source: str
    bulk: str
    w: float  # um
    l: float


@dataclasses.dataclass
class Netlist:
    cell: str
    ports: list
    devices: dict  # name: Device


@dataclasses.dataclass
class Slot:
    """A device in its gate column, with the diffusion nets on its two sides."""
    device: Device
    left: str
    right: str
    shared_left: bool = False
    shared_right: bool = False


@dataclasses.dataclass
class Row:
    tracks: int
    w_max: dict  # kind: um


@dataclasses.dataclass
class Cell:
    name: str
    segments: dict  # kind: [[Slot, ...], ...], one list for each unbroken diffusion
    tracks: dict  # net: track pinned by the description


def read_netlist(path, cell):
    """The sized netlist of one cell: its ports and MOS devices."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{cell}: {path}: no such file (run make cells)")
    text = path.read_text()
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise LayoutError(f"{cell}: {path} has no .subckt {cell}")
    body = text[found.end():text.find(".ends", found.end())]
    devices = {}
    kinds = {model: kind for kind, model in MODELS.items()}
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words if word in kinds), None)
        if model is None or words.index(model) != 5:
            raise LayoutError(f"{cell}: {path}: {words[0]} is not a four-terminal hv MOS device")
        values = dict(re.findall(r"(\w+)=([0-9.eE+-]+)u?", line))
        for key in ("w", "l"):
            if key not in values:
                raise LayoutError(f"{cell}: {path}: {words[0]} has no {key}")
        if values.get("m", "1") != "1" or values.get("ng", "1") != "1":
            raise LayoutError(f"{cell}: {words[0]} has m or ng other than 1, which the row does not draw")
        devices[words[0]] = Device(words[0], kinds[model], *words[1:5], float(values["w"]), float(values["l"]))
    return Netlist(cell, found.group(1).split(), devices)


def read_row(path):
    path = Path(path)
    data = read_toml(path, LayoutError)
    unknown = sorted(set(data) - {"row", "cell"})
    if unknown:
        raise LayoutError(f"{path}: unknown keys {unknown}")
    if not isinstance(data.get("row"), dict):
        raise LayoutError(f"{path}: no [row] table")
    row = data["row"]
    unknown = sorted(set(row) - ROW_KEYS)
    missing = sorted(ROW_KEYS - set(row))
    if unknown or missing:
        raise LayoutError(f"{path}: [row] has unknown keys {unknown} or lacks {missing}")
    tracks = row["tracks"]
    if isinstance(tracks, bool) or not isinstance(tracks, int) or tracks < 1:
        raise LayoutError(f"{path}: row.tracks = {tracks!r} is not a whole number of at least 1")
    w_max = {}
    for kind in ("pmos", "nmos"):
        value = row[f"{kind}_w_max"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < W_MIN:
            raise LayoutError(f"{path}: row.{kind}_w_max = {value!r} is not a width of at least {W_MIN} um")
        w_max[kind] = float(value)
    cells = data.get("cell", {})
    if not isinstance(cells, dict):
        raise LayoutError(f"{path}: cell is not a table of cells")
    return Row(tracks, w_max), cells


def _segments(cell, kind, text, netlist):
    """Slots of one row, split at the breaks."""
    if not isinstance(text, str) or not text.split():
        raise LayoutError(f"{cell}: {kind} is not a row of nets and devices")
    segments = []
    for part in text.split("|"):
        words = part.split()
        if len(words) < 3 or len(words) % 2 == 0:
            raise LayoutError(f"{cell}: {kind} segment {part.strip()!r} is not 'net device net ...'")
        slots = []
        for position in range(1, len(words), 2):
            name = words[position]
            device = netlist.devices.get(name)
            if device is None:
                raise LayoutError(f"{cell}: {kind} row names {name}, which is not a device of the netlist")
            if device.kind != kind:
                raise LayoutError(f"{cell}: {name} is a {device.kind} device, in the {kind} row")
            for net in (words[position - 1], words[position + 1]):
                if net in netlist.devices:
                    raise LayoutError(f"{cell}: {kind} row has the device {net} where a net belongs")
            left, right = words[position - 1], words[position + 1]
            if sorted((left, right)) != sorted((device.drain, device.source)):
                raise LayoutError(f"{cell}: {name} sits between {left} and {right}, and the netlist joins it to "
                                  f"{device.drain} and {device.source}")
            slots.append(Slot(device, left, right))
        for before, after in zip(slots, slots[1:]):
            before.shared_right = after.shared_left = True
        segments.append(slots)
    return segments


def read_cell(path, name, netlist):
    """The description of one cell, checked against its sized netlist."""
    row, cells = read_row(path)
    if name not in cells:
        raise LayoutError(f"{name}: {path} has no [cell.{name}]")
    table = cells[name]
    if not isinstance(table, dict):
        raise LayoutError(f"{name}: cell.{name} is not a table")
    unknown = sorted(set(table) - CELL_KEYS)
    if unknown:
        raise LayoutError(f"{name}: unknown keys {unknown}")
    segments = {}
    for kind in ("pmos", "nmos"):
        if kind not in table:
            raise LayoutError(f"{name}: no {kind} row")
        segments[kind] = _segments(name, kind, table[kind], netlist)

    # Every device once, in the row of its kind
    placed = [slot.device.name for kind in segments for part in segments[kind] for slot in part]
    twice = sorted({device for device in placed if placed.count(device) > 1})
    if twice:
        raise LayoutError(f"{name}: {', '.join(twice)} placed more than once")
    missing = sorted(set(netlist.devices) - set(placed))
    if missing:
        raise LayoutError(f"{name}: {', '.join(missing)} not placed")
    shape = {kind: [len(part) for part in segments[kind]] for kind in segments}
    if shape["pmos"] != shape["nmos"]:
        raise LayoutError(f"{name}: the rows break at different places (pmos {shape['pmos']} devices, "
                          f"nmos {shape['nmos']})")

    # Sizes the row is drawn for
    for kind in segments:
        for part in segments[kind]:
            for slot in part:
                device = slot.device
                if device.bulk != SUPPLIES[kind]:
                    raise LayoutError(f"{name}: {device.name} has its bulk on {device.bulk}, not {SUPPLIES[kind]}")
                if not W_MIN - 1e-9 <= device.w <= row.w_max[kind] + 1e-9:
                    raise LayoutError(f"{name}: {device.name} has W = {device.w:g} um, outside the row's "
                                      f"{W_MIN:g} to {row.w_max[kind]:g} um")
                if abs(device.l - LENGTHS[kind]) > 1e-9:
                    raise LayoutError(f"{name}: {device.name} has L = {device.l:g} um, and the row is drawn for "
                                      f"{LENGTHS[kind]:g} um")
    for kind, supply in SUPPLIES.items():
        other = SUPPLIES["nmos" if kind == "pmos" else "pmos"]
        for part in segments[kind]:
            for slot in part:
                if other in (slot.left, slot.right):
                    raise LayoutError(f"{name}: {slot.device.name} reaches {other} from the {kind} row")

    tracks = table.get("tracks", {})
    if not isinstance(tracks, dict):
        raise LayoutError(f"{name}: tracks is not a table of nets")
    nets = {net for device in netlist.devices.values() for net in (device.drain, device.gate, device.source)}
    for net, track in tracks.items():
        if net not in nets:
            raise LayoutError(f"{name}: tracks names {net}, which is no net of the netlist")
        if isinstance(track, bool) or not isinstance(track, int) or not 0 <= track < row.tracks:
            raise LayoutError(f"{name}: tracks.{net} = {track!r} is not a track from 0 to {row.tracks - 1}")
    return row, Cell(name, segments, dict(tracks))


def cell_names(path):
    return list(read_row(path)[1])
