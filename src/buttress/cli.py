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
        found = extract.extract(f"{args.gds_dir}/{array.name}.gds", array.name, array.supply)
        for report in (symmetry.check(found, array.placement(), array.name), ring.check(found, array.name, array.supply)):
            print(report.text())
            status |= not report.passed
    return status


def _picture(args):
    from .arrays import picture

    if args.slices > 1:
        path, width, height = picture.render_slices(args.gds, args.png, args.width, args.slices)
    else:
        path, width, height = picture.render(args.gds, args.png, args.width)
    print(f"{args.gds}: picture {path}, {width} x {height} px")
    return 0


def _devices(args):
    import time

    from .devices import check, pelgrom, settings, sweep

    chosen = settings.read(args.settings)
    if args.action == "build":
        started = time.time()
        tables = sweep.run(chosen, args.out)
        print(f"gm/ID tables: {len(tables)} runs in {time.time() - started:.0f} s, in {args.out}/tables")
        started = time.time()
        path, result = pelgrom.run(chosen, args.out)
        print(f"Pelgrom fit: {path} in {time.time() - started:.0f} s")
        print(pelgrom.report(result))
        return 0
    if args.action == "check":
        status = 0
        for result in check.run(chosen, args.out):
            print(result.text())
            status |= not result.passed
        return status
    from .devices import plots

    for path in plots.draw(chosen, args.out, args.images):
        print(f"plot {path}")
    return 0


def _pump(args):
    from .chargepump import netlist

    path = netlist.write(args.template, args.sizes, args.out)
    print(f"chargepump: netlist {path}")
    return 0


def _cells(args):
    from .cells import netlist

    for path in netlist.write_cells(args.templates, args.sizes, args.out):
        print(f"cells: netlist {path}")
    return 0


def _cell_layout(args):
    from .cells import layout

    figures = layout.build(args.description, args.netlists, args.out)
    for name, values in figures.items():
        if name == layout.TEST_ROW:
            print(f"{name}: layout {values['gds']}, {values['placements']} cells, {values['width_um']:.2f} x "
                  f"{values['height_um']:.2f} um, schematic {values['spice']}")
            continue
        print(f"{name}: layout {values['gds']}, {values['width_um']:.2f} x {values['height_um']:.2f} um, "
              f"{values['area_um2']:.2f} um2, {values['devices']} devices, {values['tracks']} tracks")
    return 0


def _size_cells(args):
    from .sizing import logic

    result = logic.size(logic.read_targets(args.targets), f"{args.devices}/tables")
    print(result["log"].text())
    print(f"logic cells: sizes {logic.write(result, args.out)}")
    return 0


def _check_cells(args):
    from .devices import spice
    from .devices.table import Tables
    from .sizing import logic
    from .chargepump.netlist import read_sizes

    targets = logic.read_targets(args.targets)
    devices = logic.Devices(Tables(f"{args.devices}/tables"), targets["corner"], targets["temperature"],
                            targets["length_um"])
    predicted = logic.thresholds(devices, read_sizes(args.sizes), targets["vdd"])
    deck = logic.direct_deck(args.netlists, targets["vdd"], targets["corner"], targets["temperature"])
    direct = logic.read_direct(spice.run(deck, args.out, "thresholds"))
    print(f"switching thresholds at {targets['corner']}, {targets['vdd']:g} V and {targets['temperature']:g} C")
    print(f"{'input':10} {'tables':>8} {'direct':>8} {'diff':>8}")
    rows = logic.compare(predicted, direct, targets["vdd"], targets["threshold_limit_mv"],
                         targets["direct_agreement_mv"])
    for name, table, found, difference in rows:
        print(f"{name:10} {table:8.3f} {found:8.3f} {difference:+6.0f} mV")
    print(f"check-cells: PASS, every direct threshold within {targets['threshold_limit_mv']:g} mV of VDD / 2 and "
          f"the tables within {targets['direct_agreement_mv']:g} mV of it")
    return 0


def _pump_layout(args):
    from .chargepump import layout

    figures = layout.build(args.netlist, args.arrays, args.out)
    print(f"chargepump: layout {figures['gds']}, {figures['width_um']:.2f} x {figures['height_um']:.2f} um, "
          f"{figures['area_um2']:.0f} um2")
    return 0


def _pump_plot(args):
    from .chargepump import plot

    image, results = plot.run(args.bench, args.limits, args.out, args.image)
    for corner, data in results:
        print(f"{corner['name']}: mismatch {data['mismatch'].min():+.4f} to {data['mismatch'].max():+.4f} %")
    print(f"plot {image}")
    return 0


def _pump_loop(args):
    from .chargepump import loop

    results = loop.run(args.bench, args.limits, args.netlist, args.out, args.open)
    for name in dict.fromkeys(name for name, _, _ in results):
        margins = [values["phase_margin_deg"] for corner, _, values in results if corner == name]
        print(f"{name}: phase margin {min(margins):.1f} to {max(margins):.1f} deg")
    name, vctrl, values = loop.least(results)
    print(f"least phase margin {values['phase_margin_deg']:.1f} deg at {name}, VCTRL = {vctrl:g} V")
    print(f"table {loop.table(results, args.table, args.netlist, args.bench)}")
    return 0


def _solution(args):
    from .chargepump import solution

    results = solution.solve(args.bench, args.limits, args.runs)
    sources = f"{args.bench}, the built pump and {args.limits}"
    path = solution.write(results, solution.process_factors(), args.out, sources)
    print(f"pump_currents stored operating point: {path}, {len(results)} corners and supplies")
    return 0


def _merge(args):
    from .chargepump import merge

    path, devices, instances = merge.write(args.extracted, args.out)
    print(f"merged netlist: {path}, {devices} MOS devices in {instances} instances")
    return 0


def _size(args):
    from .sizing import pump

    result = pump.size(pump.read_targets(args.targets), f"{args.devices}/tables", f"{args.devices}/pelgrom.json")
    print(result["log"].text())
    for name, path in pump.write(result, args.out).items():
        print(f"{name}: {path}")
    return 0


def _prediction(args):
    from .files import read_toml
    from .sizing import accuracy

    settings = accuracy.read_settings(args.accuracy)
    seed = read_toml(args.targets, accuracy.AccuracyError).get("prediction_seed")
    if not isinstance(seed, int):
        raise accuracy.AccuracyError(f"{args.targets}: no whole prediction_seed")
    passed, text, _ = accuracy.run(settings, args.predictions, args.bench, args.out, seed)
    print(text)
    return 0 if passed else 1


def _datasheet(args):
    from . import datasheet

    datasheet.write(args.source, args.folder, args.out, args.picture)
    if args.against:
        return datasheet.compare(args.out, args.against)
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
    render.add_argument("--slices", type=int, default=1, help="cut a long row into this many stacked slices")
    render.set_defaults(run=_picture)
    devices = commands.add_parser("devices", help="gm/ID tables, Pelgrom fit and their second sources")
    devices.add_argument("action", choices=("build", "check", "plot"))
    devices.add_argument("settings")
    devices.add_argument("--out", default="build/devices")
    devices.add_argument("--images", default="doc/images")
    devices.set_defaults(run=_devices)
    pump = commands.add_parser("pump", help="write the charge pump's sized netlist")
    pump.add_argument("--template", default="cells/chargepump.sp.in")
    pump.add_argument("--sizes", default="sizing/chargepump.toml")
    pump.add_argument("--out", default="build/chargepump/chargepump.spice")
    pump.set_defaults(run=_pump)
    sizing_cells = commands.add_parser("size-cells", help="size the logic cells from the gm/ID tables")
    sizing_cells.add_argument("--targets", default="sizing/logic_targets.toml")
    sizing_cells.add_argument("--devices", default="build/devices")
    sizing_cells.add_argument("--out", default="build/sizing/logic_cells.toml")
    sizing_cells.set_defaults(run=_size_cells)
    checked_cells = commands.add_parser("check-cells",
                                        help="the logic cells' switching thresholds from the tables against a direct DC run")
    checked_cells.add_argument("--targets", default="sizing/logic_targets.toml")
    checked_cells.add_argument("--devices", default="build/devices")
    checked_cells.add_argument("--sizes", default="sizing/logic_cells.toml")
    checked_cells.add_argument("--netlists", default="build/cells")
    checked_cells.add_argument("--out", default="build/cells/thresholds")
    checked_cells.set_defaults(run=_check_cells)
    cells = commands.add_parser("cells", help="write the logic cells' sized netlists")
    cells.add_argument("--templates", default="cells")
    cells.add_argument("--sizes", default="sizing/logic_cells.toml")
    cells.add_argument("--out", default="build/cells")
    cells.set_defaults(run=_cells)
    cell_layout = commands.add_parser("cell-layout", help="draw the logic cells as row cells, and their test row")
    cell_layout.add_argument("--description", default="cells/logic_layout.toml")
    cell_layout.add_argument("--netlists", default="build/cells")
    cell_layout.add_argument("--out", default="build/cells")
    cell_layout.set_defaults(run=_cell_layout)
    pump_layout = commands.add_parser("pump-layout", help="draw the charge pump's GDS around the compiled arrays")
    pump_layout.add_argument("--netlist", default="build/chargepump/chargepump.spice")
    pump_layout.add_argument("--arrays", default="build/arrays")
    pump_layout.add_argument("--out", default="build/chargepump/chargepump.gds")
    pump_layout.set_defaults(run=_pump_layout)
    pump_plot = commands.add_parser("pump-plot", help="plot the pump bench's currents and mismatch at every corner")
    pump_plot.add_argument("--bench", default="benches/pump_currents.sp")
    pump_plot.add_argument("--limits", default="signoff/chargepump.limits.toml")
    pump_plot.add_argument("--out", default="build/chargepump/plot")
    pump_plot.add_argument("--image", default="doc/images/pump_currents.png")
    pump_plot.set_defaults(run=_pump_plot)
    pump_loop = commands.add_parser("pump-loop", help="phase margin of the pump's dummy-node buffer at every corner and VCTRL")
    pump_loop.add_argument("--bench", default="benches/pump_loop.sp")
    pump_loop.add_argument("--limits", default="signoff/chargepump.limits.toml")
    pump_loop.add_argument("--netlist", default="build/chargepump/chargepump.spice")
    pump_loop.add_argument("--open", default="build/chargepump/loop/chargepump_open.spice")
    pump_loop.add_argument("--out", default="build/chargepump/loop")
    pump_loop.add_argument("--table", default="doc/pump_loop.rst")
    pump_loop.set_defaults(run=_pump_loop)
    merged = commands.add_parser("merge", help="merge the parallel MOS devices of an extracted netlist")
    merged.add_argument("extracted", nargs="?", default="build/chargepump/magic/chargepump.spice")
    merged.add_argument("--out", default="build/chargepump/chargepump_merged.spice")
    merged.set_defaults(run=_merge)
    stored = commands.add_parser("solution", help="solve the pump bench's first point at every corner and supply for its nodeset")
    stored.add_argument("--bench", default="benches/pump_currents.sp")
    stored.add_argument("--limits", default="signoff/chargepump.limits.toml")
    stored.add_argument("--runs", default="build/chargepump/solution")
    stored.add_argument("--out", default="build/chargepump/pump_currents.nodeset")
    stored.set_defaults(run=_solution)
    sizing = commands.add_parser("size", help="size the pump from the device data and write its sizing views")
    sizing.add_argument("--targets", default="sizing/pump_targets.toml")
    sizing.add_argument("--devices", default="build/devices")
    sizing.add_argument("--out", default="build/sizing")
    sizing.set_defaults(run=_size)
    prediction = commands.add_parser("check-prediction", help="the sizing's predictions against a Monte Carlo")
    prediction.add_argument("--accuracy", default="sizing/accuracy.toml")
    prediction.add_argument("--predictions", default="build/sizing/predictions.toml")
    prediction.add_argument("--targets", default="sizing/pump_targets.toml")
    prediction.add_argument("--bench", default="benches/pump_prediction.sp")
    prediction.add_argument("--out", default="build/sizing/monte_carlo")
    prediction.set_defaults(run=_prediction)
    sheet = commands.add_parser("datasheet", help="write a block's datasheet from a whole passing sign-off run")
    sheet.add_argument("source", nargs="?", default="doc/chargepump_datasheet.toml")
    sheet.add_argument("--run", dest="folder", default="build/signoff/chargepump")
    sheet.add_argument("--out", default="doc/chargepump_datasheet.rst")
    sheet.add_argument("--picture", default="doc/images/chargepump_ports.png")
    sheet.add_argument("--against", help="a committed datasheet that must equal this one below its run lines")
    sheet.set_defaults(run=_datasheet)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (ValueError, RuntimeError, LookupError, KitError) as error:
        print(f"buttress: {error}", file=sys.stderr)
        return 1
