from .extract import MIM_KIND, NET_NAME
from .symmetry import Report

# The tap that a ring around each kind of unit must be made of
NEEDED = {"NMOS": "ptap", "PMOS": "ntap", MIM_KIND: "ptap"}


def _holes(polygon):
    import klayout.db as db

    hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
    return hull - db.Region(polygon)


def _um(extraction, value):
    return f"{value * extraction.nm / 1000:g}"


def check(extraction, name, supply=None):
    """The guard ring: one closed ring of the units' own tap type, tied to the array's supply, with every unit
    inside its holes."""
    import klayout.db as db

    report = Report("guard ring", name)
    report.note(extraction.describe())

    # SUPPLY
    if supply is None:
        report.fail("no supply was given, so the ring's net cannot be checked")
    elif not isinstance(supply, str) or not NET_NAME.fullmatch(supply):
        report.fail(f"the supply must be a net name, not {supply!r}")
        supply = None
    elif supply not in extraction.ports:
        report.fail(f"the array's supply {supply} is no labelled net of the GDS (ports {' '.join(extraction.ports) or 'none'})")

    # TAP TYPE
    units = extraction.unit_shapes
    count = units.count() if units is not None else 0
    if count == 0 or not extraction.units:
        report.fail("no unit found, so there is nothing for a ring to enclose")
        return report
    devices = sorted({unit.device for unit in extraction.units})
    if len(devices) > 1:
        report.fail(f"the units mix {' and '.join(device or 'unknown' for device in devices)}, "
                    f"so no one type of guard ring fits them")
        return report
    device = devices[0]
    if device not in NEEDED:
        report.fail(f"the units are of no known type ({device or 'none'}), so the ring's tap type cannot be chosen")
        return report
    needed = NEEDED[device]
    report.note(f"{device} units need a ring of {needed}")
    if not extraction.taps:
        report.fail("no tap diffusion at all: the guard ring is missing")
        return report

    # RINGS
    enclosing, inside_any = [], db.Region()
    for index, tap in enumerate(extraction.taps):
        polygon = tap.polygon
        if polygon.holes() == 0:
            continue
        holes = _holes(polygon)
        inside_any += holes
        enclosed = units.inside(holes).count()
        box = polygon.bbox()
        where = (f"{tap.type} ring {index} ({_um(extraction, box.left)}, {_um(extraction, box.bottom)}) to "
                 f"({_um(extraction, box.right)}, {_um(extraction, box.top)}) um")
        report.note(f"{where} on {tap.net or 'no port'}, {polygon.holes()} holes, encloses {enclosed} of {count} units")
        if enclosed == count:
            enclosing.append((where, tap))

    right = [(where, tap) for where, tap in enclosing if tap.type == needed]
    if not right:
        found = sorted({tap.type for _, tap in enclosing})
        if found:
            report.fail(f"the guard ring is {' and '.join(found)}, and {device} units need {needed}: "
                        f"no closed {needed} ring encloses all {count} units")
        else:
            outside = units.not_inside(inside_any)
            places = [f"({_um(extraction, shape.bbox().center().x)}, {_um(extraction, shape.bbox().center().y)}) um"
                      for shape in list(outside.each())[:4]]
            types = " and ".join(sorted({tap.type for tap in extraction.taps}))
            report.fail(f"the guard ring is open or missing: no closed ring of {needed}, which {device} units need, "
                        f"encloses all {count} units, and {outside.count()} lie in no ring at all "
                        f"(first at {', '.join(places) or 'none'}); the taps found are {types}")

    # NETS
    for where, tap in right:
        if not tap.net:
            report.fail(f"the guard ring ({where}) is tied to no port")
        elif supply is not None and tap.net != supply:
            report.fail(f"the guard ring ({where}) is on {tap.net}, not on the array's supply {supply}")
    return report
