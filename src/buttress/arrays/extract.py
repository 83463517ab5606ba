import dataclasses
import re
from pathlib import Path

from .. import kit
from .tiling import DUMMY

MIM_KIND = "MIM"
NET_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*!?")

# Conductors from diffusion to the top metal, in the order they stack
STACK = [(kit.METAL1, kit.VIA1), (kit.METAL2, kit.VIA2), (kit.METAL3, kit.VIA3), (kit.METAL4, kit.VIA4),
         (kit.METAL5, kit.TOPVIA1), (kit.TOPMETAL1, kit.TOPVIA2), (kit.TOPMETAL2, None)]
TEXTS = {kit.METAL1: kit.METAL1_TEXT, kit.METAL2: kit.METAL2_TEXT, kit.METAL3: kit.METAL3_TEXT, kit.METAL4: kit.METAL4_TEXT,
         kit.METAL5: kit.METAL5_TEXT, kit.TOPMETAL1: kit.TOPMETAL1_TEXT, kit.TOPMETAL2: kit.TOPMETAL2_TEXT}


class ExtractError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Unit:
    """One device found in the GDS: a MOS gate or a MIM plate."""
    kind: str  # the gate's net for a MOS device, MIM for a capacitor
    x: float  # centre, nm
    y: float
    group: str  # lower-case port name, or dummy
    size: tuple = ()  # W and L of a MOS device, width and height of a MIM plate, um
    device: str = ""  # NMOS, PMOS or MIM


@dataclasses.dataclass(frozen=True)
class Tap:
    """One merged polygon of ntap or of ptap."""
    type: str  # ntap or ptap
    polygon: object  # klayout.db.Polygon
    net: str  # port name, or "" for an untied tap


@dataclasses.dataclass
class Extraction:
    path: Path
    top: str
    units: list
    ports: list  # labelled nets
    supplies: list  # labelled nets that reach a tap
    unit_shapes: object  # klayout.db.Region of gates and MIM plates
    taps: list  # Tap, ntap first
    nm: float  # nm per database unit
    others: list = dataclasses.field(default_factory=list)  # top cells left out
    supply: str = None  # the declared supply, if one was given

    def describe(self):
        kinds = {}
        for unit in self.units:
            kinds[unit.kind] = kinds.get(unit.kind, 0) + 1
        found = ", ".join(f"{count} on {kind}" for kind, count in sorted(kinds.items())) or "no unit"
        left_out = f" (other top cells left out: {' '.join(self.others)})" if self.others else ""
        declared = f"; supply {self.supply}" if self.supply is not None else ""
        return (f"read {self.path}, top cell {self.top}{left_out}: {found}; ports {' '.join(self.ports) or 'none'}; "
                f"taps on {' '.join(self.supplies) or 'no port'}{declared}")


def _read(path, name=None):
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ExtractError(f"{path} cannot be read as a layout: {error}") from None
    tops = list(layout.top_cells())
    if name is not None:
        chosen = [cell for cell in tops if cell.name == name]
        if not chosen:
            raise ExtractError(f"{path} has no top cell {name} (top cells: {' '.join(cell.name for cell in tops) or 'none'})")
    elif len(tops) != 1:
        raise ExtractError(f"{path} has {len(tops)} top cells; name the array's")
    else:
        chosen = tops
    chosen[0].flatten(-1, True)
    return layout, chosen[0], sorted(cell.name for cell in tops if cell is not chosen[0])


def _inner_point(polygon):
    import klayout.db as db

    # The mean of a convex piece's corners lies inside it, where a ring's box centre would not
    piece = next(db.Region(polygon).decompose_convex_to_region().each())
    corners = list(piece.each_point_hull())
    return db.Point(round(sum(p.x for p in corners) / len(corners)), round(sum(p.y for p in corners) / len(corners)))


def _reached(device, devices_on, supplies):
    """Ports reached from a device's channel through unlabelled nets, supplies left out."""
    seen_devices, seen_nets, found = {device.id()}, set(), set()
    frontier = [device]
    while frontier:
        current = frontier.pop()
        for terminal in ("S", "D"):
            net = current.net_for_terminal(terminal)
            if net is None or net.cluster_id in seen_nets:
                continue
            seen_nets.add(net.cluster_id)
            if net.name:
                if net.name not in supplies:
                    found.add(net.name)
                continue
            for other in devices_on.get(net.cluster_id, ()):
                if other.id() not in seen_devices:
                    seen_devices.add(other.id())
                    frontier.append(other)
    return found


def _group(reached, where):
    if not reached:
        return DUMMY
    if len(reached) > 1:
        raise ExtractError(f"the unit at {where} reaches the ports {sorted(reached)}; a unit belongs to one group")
    return next(iter(reached)).lower()


def extract(path, name=None, supply=None):
    """Devices, nets and taps of an array's GDS, from klayout.db's own connectivity.

    name picks the array's top cell where the file holds more than one. supply is the array's declared
    supply, which is never a group. Without it, every labelled net that reaches a tap is taken as a supply.
    """
    import klayout.db as db

    if supply is not None and not (isinstance(supply, str) and NET_NAME.fullmatch(supply)):
        raise ExtractError(f"the supply must be a net name, not {supply!r}")
    layout, top, others = _read(path, name)
    nm = layout.dbu * 1000
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(spec, name):
        return l2n.make_layer(layout.layer(*spec), name)

    # LAYERS
    activ, poly, cont = layer(kit.ACTIV, "activ"), layer(kit.GATPOLY, "poly"), layer(kit.CONT, "cont")
    psd, nwell = layer(kit.PSD, "psd"), layer(kit.NWELL, "nwell")
    mim, vmim = layer(kit.MIM, "mim"), layer(kit.VMIM, "vmim")
    metals = [(layer(metal, f"metal_{metal[0]}"), layer(via, f"via_{via[0]}") if via else None,
               l2n.make_text_layer(layout.layer(*TEXTS[metal]), f"text_{metal[0]}")) for metal, via in STACK]

    # DERIVED LAYERS
    pactiv, nactiv = activ & psd, activ - psd
    pgate, ngate = pactiv & poly & nwell, (nactiv & poly) - nwell
    pdiff, ndiff = (pactiv - poly) & nwell, (nactiv - poly) - nwell
    ntap, ptap = (nactiv & nwell) - poly, (pactiv - nwell) - poly
    topvia1 = metals[4][1]
    plate_via = (vmim + topvia1) & mim
    via_outside = topvia1 - plate_via
    for region, name in ((pgate, "pgate"), (ngate, "ngate"), (pdiff, "pdiff"), (ndiff, "ndiff"), (ntap, "ntap"),
                         (ptap, "ptap"), (plate_via, "plate_via"), (via_outside, "via_outside")):
        l2n.register(region, name)

    # DEVICES
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": pdiff, "G": pgate, "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": ndiff, "G": ngate, "P": poly})

    # CONNECTIVITY
    for region in (pdiff, ndiff, ntap, ptap, poly, nwell, mim):
        l2n.connect(region)
    for region in (pdiff, ndiff, ntap, ptap, poly):
        l2n.connect(region, cont)
    l2n.connect(nwell, ntap)
    l2n.connect(cont, metals[0][0])
    for index, (metal, via, text) in enumerate(metals):
        l2n.connect(metal)
        l2n.connect(metal, text)
        if via is None:
            continue
        if via is topvia1:
            via = via_outside
        l2n.connect(metal, via)
        l2n.connect(via, metals[index + 1][0])
    l2n.connect(mim, plate_via)
    l2n.connect(plate_via, metals[5][0])
    l2n.extract_netlist()

    circuit = l2n.netlist().top_circuit()
    if circuit is None:
        raise ExtractError(f"{path}: klayout.db extracted no circuit")
    ports = sorted({net.name for net in circuit.each_net() if net.name})
    supplies = sorted({net.name for net in circuit.each_net()
                       if net.name and not (l2n.shapes_of_net(net, ntap, True) + l2n.shapes_of_net(net, ptap, True)).is_empty()})
    left_out = {supply} if supply is not None else set(supplies)

    # TAPS
    # ntap and ptap are merged apart, so a ring of the wrong type is never joined to the strips it abuts.
    taps = []
    for region, kind in ((ntap, "ntap"), (ptap, "ptap")):
        for polygon in region.merged().each():
            net = l2n.probe_net(region, _inner_point(polygon))
            taps.append(Tap(kind, polygon, net.name if net is not None and net.name else ""))

    # MOS UNITS
    devices = list(circuit.each_device())
    devices_on = {}
    for device in devices:
        for terminal in ("S", "D"):
            net = device.net_for_terminal(terminal)
            if net is not None:
                devices_on.setdefault(net.cluster_id, []).append(device)
    units = []
    for device in devices:
        gate = device.net_for_terminal("G")
        centre = device.trans.disp
        x, y = round(centre.x / layout.dbu) * nm, round(centre.y / layout.dbu) * nm
        reached = _reached(device, devices_on, left_out)
        units.append(Unit(gate.expanded_name() if gate is not None else "open gate", x, y,
                          _group(reached, f"({x / 1000:g}, {y / 1000:g}) um"),
                          (round(device.parameter("W"), 4), round(device.parameter("L"), 4)), device.device_class().name))

    # MIM UNITS
    plates = mim.merged()
    for polygon in plates.each():
        net = l2n.probe_net(mim, _inner_point(polygon))
        box = polygon.bbox()
        x, y = box.center().x * nm, box.center().y * nm
        reached = {net.name} if net is not None and net.name and net.name not in left_out else set()
        units.append(Unit(MIM_KIND, x, y, _group(reached, f"({x / 1000:g}, {y / 1000:g}) um"),
                          (round(box.width() * nm / 1000, 4), round(box.height() * nm / 1000, 4)), MIM_KIND))

    # Flat copies, because deep regions die with the extractor
    shapes = db.Region(list((pgate + ngate + plates).merged().each()))
    return Extraction(Path(path), top.name, units, ports, supplies, shapes, taps, nm, others, supply)
