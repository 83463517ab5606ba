from .symmetry import Report


def _holes(polygon):
    import klayout.db as db

    hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
    return hull - db.Region(polygon)


def check(extraction, name):
    """The guard ring: one closed, tied ring of tap diffusion with every unit inside its holes."""
    import klayout.db as db

    report = Report("guard ring", name)
    report.note(extraction.describe())
    units = extraction.unit_shapes
    count = units.count()
    if count == 0:
        report.fail("no unit found, so there is nothing for a ring to enclose")
        return report
    if extraction.taps.is_empty():
        report.fail("no tap diffusion at all: the guard ring is missing")
        return report

    enclosing, inside_any = [], db.Region()
    for index, polygon in enumerate(extraction.taps.each()):
        if polygon.holes() == 0:
            continue
        holes = _holes(polygon)
        inside_any += holes
        enclosed = units.inside(holes).count()
        box = polygon.bbox()
        where = (f"tap ring {index} ({box.left * extraction.nm / 1000:g}, {box.bottom * extraction.nm / 1000:g}) to "
                 f"({box.right * extraction.nm / 1000:g}, {box.top * extraction.nm / 1000:g}) um")
        report.note(f"{where} on {extraction.tap_nets[index] or 'no port'}, {polygon.holes()} holes, "
                    f"encloses {enclosed} of {count} units")
        if enclosed == count:
            enclosing.append((where, extraction.tap_nets[index]))

    if not enclosing:
        outside = units.not_inside(inside_any)
        places = [f"({shape.bbox().center().x * extraction.nm / 1000:g}, {shape.bbox().center().y * extraction.nm / 1000:g}) um"
                  for shape in list(outside.each())[:4]]
        report.fail(f"the guard ring is open or missing: no closed ring of tap diffusion encloses all {count} units, "
                    f"and {outside.count()} lie in no ring at all (first at {', '.join(places) or 'none'})")
    for where, net in enclosing:
        if not net:
            report.fail(f"the guard ring ({where}) is tied to no port")
    return report
