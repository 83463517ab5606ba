import argparse
import sys

from .kit import KitError


def _chosen(args):
    from .arrays import spec

    arrays = spec.read(args.spec)
    unknown = sorted(set(args.only or ()) - {a.name for a in arrays})
    if unknown:
        raise spec.SpecError(f"{args.spec} has no array {unknown}")
    return [a for a in arrays if not args.only or a.name in args.only]


def _arrays(args):
    from .arrays import layout, netlist

    for array in _chosen(args):
        path = netlist.write(array, args.out, args.spec)
        print(f"{array.name}: netlist {path}")
        if not args.netlist_only:
            figures = layout.build(array, args.out)
            print(f"{array.name}: layout {figures['gds']}, {figures['rows']} x {figures['columns']} sites, "
                  f"{figures['width_um']:.2f} x {figures['height_um']:.2f} um, {figures['area_um2']:.0f} um2")
    return 0


def _check(args):
    from .arrays import extract, ring, symmetry

    status = 0
    for array in _chosen(args):
        found = extract.extract(f"{args.gds_dir}/{array.name}.gds", array.name)
        for report in (symmetry.check(found, array.placement(), array.name), ring.check(found, array.name)):
            print(report.text())
            status |= not report.passed
    return status


def _picture(args):
    from .arrays import picture

    path, width, height = picture.render(args.gds, args.png, args.width)
    print(f"{args.gds}: picture {path}, {width} x {height} px")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="buttress")
    commands = parser.add_subparsers(dest="command", required=True)
    arrays = commands.add_parser("arrays", help="compile the common-centroid arrays of a spec file")
    arrays.add_argument("spec")
    arrays.add_argument("--out", default="build/arrays")
    arrays.add_argument("--only", nargs="*", help="array names")
    arrays.add_argument("--netlist-only", action="store_true")
    arrays.set_defaults(run=_arrays)
    check = commands.add_parser("check", help="check the placement symmetry and guard ring of each array's GDS")
    check.add_argument("spec")
    check.add_argument("--gds-dir", default="build/arrays")
    check.add_argument("--only", nargs="*", help="array names")
    check.set_defaults(run=_check)
    render = commands.add_parser("picture", help="render a GDS to a PNG through KLayout")
    render.add_argument("gds")
    render.add_argument("png")
    render.add_argument("--width", type=int, default=1200)
    render.set_defaults(run=_picture)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (ValueError, RuntimeError, KitError) as error:
        print(f"buttress: {error}", file=sys.stderr)
        return 1
