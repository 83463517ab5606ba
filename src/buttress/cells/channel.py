import dataclasses

from ..arrays.layout import LayoutError
from .description import SUPPLIES

FIRST_GATE = 2  # grid index of the first gate column
SHARED_STEP = 2  # grid steps between gates that share a diffusion
BREAK_STEP = 3
END_MARGIN = 3  # grid steps from the last gate to the right edge
TRACK_GAP = 2  # grid steps between two trunks on one track, end to end


@dataclasses.dataclass
class Gate:
    index: int
    pmos: object  # Slot
    nmos: object


@dataclasses.dataclass
class Diffusion:
    """A contact column: the net on each side and the slot that draws the contact."""
    index: int
    nets: dict  # kind: net or None
    owners: dict  # kind: (Slot, "left" or "right") or None


@dataclasses.dataclass
class Pin:
    net: str
    index: int
    side: str  # top, bottom or through


@dataclasses.dataclass
class Plan:
    width: int  # grid steps
    gates: list
    diffusions: list
    bridges: list  # (kind, left index, right index, net)
    trunks: dict  # net: (left index, right index)
    stubs: list  # Pin, each joined to its net's trunk
    tracks: dict  # net: track, 0 the highest


def columns(cell):
    """Gate and contact columns on the placement grid."""
    gates, diffusions = [], []
    index = FIRST_GATE
    parts = list(zip(cell.segments["pmos"], cell.segments["nmos"]))
    for number, (pmos, nmos) in enumerate(parts):
        if number:
            index += BREAK_STEP - SHARED_STEP
        for position, (p, n) in enumerate(zip(pmos, nmos)):
            if position == 0:
                diffusions.append(Diffusion(index - 1, {"pmos": p.left, "nmos": n.left},
                                            {"pmos": (p, "left"), "nmos": (n, "left")}))
            gates.append(Gate(index, p, n))
            diffusions.append(Diffusion(index + 1, {"pmos": p.right, "nmos": n.right},
                                        {"pmos": (p, "right"), "nmos": (n, "right")}))
            index += SHARED_STEP
    width = gates[-1].index + END_MARGIN
    return width, gates, diffusions


def plan(cell, netlist, row, crowded=None):
    """Contacts, bridges, trunks and tracks of one cell. crowded gives, for each row, the tracks too near
    its widest devices for a via pad under or over one of its contacts."""
    crowded = crowded or {"pmos": set(), "nmos": set()}
    width, gates, diffusions = columns(cell)
    ports = set(netlist.ports) - set(SUPPLIES.values())

    # Contacts that nothing else reaches
    places = {}
    for column in diffusions:
        for kind, net in column.nets.items():
            places.setdefault(net, []).append((kind, column.index))
    for column in gates:
        for kind in ("pmos", "nmos"):
            places.setdefault(getattr(column, kind).device.gate, []).append(("gate", column.index))
    for column in diffusions:
        for kind, net in column.nets.items():
            if places[net] == [(kind, column.index)] and net not in ports and net not in SUPPLIES.values():
                column.nets[kind] = None
                column.owners[kind] = None

    # Joined across a break inside the row itself
    bridges = []
    for left, right in zip(diffusions, diffusions[1:]):
        if right.index != left.index + 1:
            continue
        for kind in ("pmos", "nmos"):
            net = left.nets[kind]
            if net and net == right.nets[kind] and net != SUPPLIES[kind]:
                bridges.append((kind, left.index, right.index, net))
    bridged = {(kind, right) for kind, _, right, _ in bridges}

    pins = []
    for column in diffusions:
        p, n = column.nets["pmos"], column.nets["nmos"]
        if p and p == n:
            pins.append(Pin(p, column.index, "through"))
            continue
        if p and p != SUPPLIES["pmos"] and ("pmos", column.index) not in bridged:
            pins.append(Pin(p, column.index, "top"))
        if n and n != SUPPLIES["nmos"] and ("nmos", column.index) not in bridged:
            pins.append(Pin(n, column.index, "bottom"))
    for column in gates:
        p, n = column.pmos.device.gate, column.nmos.device.gate
        if p == n:
            pins.append(Pin(p, column.index, "through"))
        else:
            pins += [Pin(p, column.index, "top"), Pin(n, column.index, "bottom")]
    for pin in pins:
        if pin.net in SUPPLIES.values():
            raise LayoutError(f"{cell.name}: {pin.net} reaches column {pin.index} other than from its rail")

    # A trunk for each net of several pins and for each port
    trunks = {}
    for net in dict.fromkeys(pin.net for pin in pins):
        indices = sorted(pin.index for pin in pins if pin.net == net)
        if len(indices) > 1 or net in ports:
            left, right = indices[0], indices[-1]
            if left == right:
                left, right = (left, left + 1) if left + 1 <= width - 2 else (left - 1, left)
            trunks[net] = (left, right)
    missing = sorted(ports - set(trunks))
    if missing:
        raise LayoutError(f"{cell.name}: ports {missing} reach no column")
    stubs = [pin for pin in pins if pin.net in trunks]

    # Vertical order where a column holds a pin from each side
    above = set()
    for index in {pin.index for pin in stubs}:
        here = {pin.side: pin.net for pin in stubs if pin.index == index}
        if "top" in here and "bottom" in here:
            above.add((here["top"], here["bottom"]))
    # A stub's via pad stays off the tracks next to a contact of the other row in its column
    barred = {}
    contacted = {column.index: column.nets for column in diffusions}
    for pin in stubs:
        nets = contacted.get(pin.index)
        if nets and pin.side == "bottom" and nets["pmos"]:
            barred.setdefault(pin.net, set()).update(crowded["pmos"])
        if nets and pin.side == "top" and nets["nmos"]:
            barred.setdefault(pin.net, set()).update(crowded["nmos"])
    tracks = assign(cell.name, trunks, above, row.tracks, cell.tracks, barred)
    return Plan(width, gates, diffusions, bridges, trunks, stubs, tracks)


def _fits(span, taken):
    return all(span[0] >= other[1] + TRACK_GAP or span[1] <= other[0] - TRACK_GAP for other in taken)


def assign(name, trunks, above, count, fixed, barred=None):
    """Tracks by the left-edge rule from the top down, each net below every net that must lie above it."""
    barred = barred or {}
    tracks = {}
    for net, track in fixed.items():
        if net not in trunks:
            raise LayoutError(f"{name}: tracks pins {net}, which needs no track")
        if track in barred.get(net, ()):
            raise LayoutError(f"{name}: tracks puts {net} on track {track}, too near the contacts beside its via")
        if not _fits(trunks[net], [trunks[other] for other, t in tracks.items() if t == track]):
            raise LayoutError(f"{name}: tracks puts {net} over another net on track {track}")
        tracks[net] = track
    track = 0
    while len(tracks) < len(trunks):
        if track >= count:
            raise LayoutError(f"{name}: the channel needs more than the row's {count} tracks "
                              f"(left without one: {sorted(set(trunks) - set(tracks))})")
        taken = [trunks[net] for net, t in tracks.items() if t == track]
        ready = [net for net in trunks if net not in tracks
                 and all(upper in tracks and tracks[upper] < track for upper, lower in above if lower == net)]
        if not ready and not taken and track not in set().union(*barred.values()):
            waiting = sorted(set(trunks) - set(tracks))
            raise LayoutError(f"{name}: the nets {waiting} must each lie above another; reorder the columns")
        for net in sorted(ready, key=lambda n: trunks[n]):
            if track not in barred.get(net, ()) and _fits(trunks[net], taken):
                tracks[net] = track
                taken.append(trunks[net])
        track += 1
    for upper, lower in above:
        if tracks[upper] >= tracks[lower]:
            raise LayoutError(f"{name}: {upper} must lie above {lower}, and the tracks given put it lower")
    return tracks
