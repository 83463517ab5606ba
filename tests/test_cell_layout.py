import itertools
import os

import gdstk
import pytest

from buttress.arrays.layout import LayoutError
from buttress.cells import channel, description, layout, netlist
from buttress.kit import METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL2_PIN, METAL2_TEXT, PR_BOUNDARY

from conftest import CASES, ROOT

DESCRIPTION = ROOT / "cells" / "logic_layout.toml"
CELLS = ("inv", "nand2", "nor2", "dffr")
PORTS = {"inv": "A Y VDD VSS", "nand2": "A B Y VDD VSS", "nor2": "A B Y VDD VSS", "dffr": "D CLK RN Q QN VDD VSS"}
UPPER = {30, 29, 50, 49, 67, 66, 126, 125, 134, 133}  # Metal3 and above, with their vias


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    os.environ["PDK"] = "ihp-sg13g2"
    folder = tmp_path_factory.mktemp("cells")
    netlist.write_cells(ROOT / "cells", ROOT / "sizing" / "logic_cells.toml", folder)
    figures = layout.build(DESCRIPTION, folder, folder)
    return folder, figures


def _top(path, name):
    library = gdstk.read_gds(str(path))
    (top,) = library.top_level()
    assert top.name == name
    return top


def _boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def _near(a, b):
    return abs(a - b) < 1e-6


def test_one_height_whole_pitches_and_rails(built):
    folder, figures = built
    pitch = layout.PITCH / 1000
    heights = set()
    for name in CELLS:
        top = _top(folder / f"{name}.gds", name)
        ((x0, y0), (x1, y1)), = _boxes(top, PR_BOUNDARY)
        width, height = x1 - x0, y1 - y0
        assert (x0, y0) == (0, 0)
        assert _near(width / pitch, round(width / pitch)), name
        assert _near(width, figures[name]["width_um"])
        heights.add(round(height, 6))

        # Each rail runs the full width, centred on its edge
        rails = [box for box in _boxes(top, METAL1) if _near(box[1][0] - box[0][0], width)]
        centres = sorted(round((box[0][1] + box[1][1]) / 2, 6) for box in rails)
        assert centres == [0, round(height, 6)], name
        for box in rails:
            assert _near(box[0][0], 0) and _near(box[1][1] - box[0][1], 2 * layout.RAIL_HALF / 1000)
    assert len(heights) == 1


def test_every_port_labelled_on_its_pin(built):
    folder, _ = built
    for name in CELLS:
        top = _top(folder / f"{name}.gds", name)
        labels = [label for label in top.labels if (label.layer, label.texttype) in (METAL1_TEXT, METAL2_TEXT)]
        assert sorted(label.text for label in labels) == sorted(PORTS[name].split())
        for label in labels:
            pin, metal = (METAL1_PIN, METAL1) if (label.layer, label.texttype) == METAL1_TEXT else (METAL2_PIN, METAL2)
            for layer in (pin, metal):
                assert any(p.contain(label.origin) for p in top.polygons if (p.layer, p.datatype) == layer), label.text
        assert len(top.labels) == len(labels)

        # Metal3 and above stay free for the routing of the blocks above
        for cell in [top, *top.dependencies(True)]:
            assert not {polygon.layer for polygon in cell.polygons} & UPPER, cell.name


def test_test_row_abuts_every_ordered_pair(built):
    folder, figures = built
    widths = {name: figures[name]["width_um"] for name in CELLS}
    top = _top(folder / f"{layout.TEST_ROW}.gds", layout.TEST_ROW)
    placed = []
    for reference in top.references:
        mirrored = bool(reference.x_reflection)
        assert _near(reference.rotation, 3.141592653589793 if mirrored else 0)
        left = reference.origin[0] - (widths[reference.cell.name] if mirrored else 0)
        placed.append((left, reference.cell.name, mirrored))
    placed.sort()
    assert len(placed) == 65
    for before, after in zip(placed, placed[1:]):
        assert _near(before[0] + widths[before[1]], after[0])
    pairs = {(before[1:], after[1:]) for before, after in zip(placed, placed[1:])}
    variants = list(itertools.product(CELLS, (False, True)))
    assert pairs == set(itertools.product(variants, variants))

    # Each instance's signal pins are ports of the row, and the schematic names them alike
    labels = {label.text for label in top.labels}
    schematic = (folder / f"{layout.TEST_ROW}.spice").read_text()
    ports = next(line for line in schematic.splitlines() if line.startswith(f".subckt {layout.TEST_ROW}")).split()[2:]
    assert labels == set(ports) and len(ports) == len(set(ports))
    assert "A_0" in labels and "VDD" in labels


def test_walk_is_eulerian():
    order = layout.walk(8)
    assert len(order) == 65
    assert len(set(zip(order, order[1:]))) == 64


def test_garbled_description_names_cell_and_problem(built):
    folder, _ = built
    found = description.read_netlist(folder / "nand2.spice", "nand2")
    with pytest.raises(LayoutError, match="nand2: XMNA sits between Y and Y, and the netlist joins it to Y and x"):
        description.read_cell(CASES / "garbled_cell_layout.toml", "nand2", found)


@pytest.mark.parametrize("old, new, message", [
    ("XMPB VDD", "XMPC VDD", "nand2: pmos row names XMPC, which is not a device of the netlist"),
    ("Y XMPB VDD", "Y XMPA VDD", "nand2: XMPA placed more than once"),
    ("VDD XMPA Y XMPB VDD", "VDD XMPA Y | Y XMPB VDD", "nand2: the rows break at different places"),
    ("x XMNB VSS", "x XMPB VSS", "nand2: XMPB is a pmos device, in the nmos row"),
    ("x XMNB VSS", "x XMNB VSS | Y XMNA x", "nand2: XMNA placed more than once"),
    ("[cell.nand2]", "[cell.nand2]\nwidth = 3", r"nand2: unknown keys \['width'\]"),
    ("[cell.nand2]", "[cell.nand2]\ntracks = { q = 1 }", "nand2: tracks names q, which is no net of the netlist"),
])
def test_inconsistent_description_fails(built, tmp_path, old, new, message):
    folder, _ = built
    text = DESCRIPTION.read_text()
    start = text.index("[cell.nand2]")
    end = text.index("[cell.nor2]")
    assert old in text[start:end]
    edited = text[:start] + text[start:end].replace(old, new, 1) + text[end:]
    path = tmp_path / "edited.toml"
    path.write_text(edited)
    found = description.read_netlist(folder / "nand2.spice", "nand2")
    with pytest.raises(LayoutError, match=message):
        description.read_cell(path, "nand2", found)


def test_missing_device_and_bad_row_key(built, tmp_path):
    folder, _ = built
    found = description.read_netlist(folder / "inv.spice", "inv")
    found.devices["XMX"] = found.devices["XMN"]
    with pytest.raises(LayoutError, match="inv: XMX not placed"):
        description.read_cell(DESCRIPTION, "inv", found)
    path = tmp_path / "row.toml"
    path.write_text(DESCRIPTION.read_text().replace("tracks = 6", "track = 6"))
    with pytest.raises(LayoutError, match=r"\[row\] has unknown keys \['track'\]"):
        description.read_row(path)


def _inv(tmp_path, p_w, n_w, n_l=0.45):
    text = (f".subckt inv A Y VDD VSS\nXMP Y A VDD VDD sg13_hv_pmos w={p_w}u l=0.4u ng=1 m=1\n"
            f"XMN Y A VSS VSS sg13_hv_nmos w={n_w}u l={n_l}u ng=1 m=1\n.ends inv\n")
    (tmp_path / "inv.spice").write_text(text)
    return description.read_netlist(tmp_path / "inv.spice", "inv")


@pytest.mark.parametrize("p_w, n_w, n_l, message", [
    (1.5, 0.6, 0.45, None),
    (1.505, 0.6, 0.45, "inv: XMP has W = 1.505 um, outside the row's 0.3 to 1.5 um"),
    (0.93, 0.605, 0.45, "inv: XMN has W = 0.605 um, outside the row's 0.3 to 0.6 um"),
    (0.3, 0.3, 0.45, None),
    (0.93, 0.295, 0.45, "inv: XMN has W = 0.295 um, outside"),
    (0.295, 0.3, 0.45, "inv: XMP has W = 0.295 um, outside"),
    (0.93, 0.3, 0.455, "inv: XMN has L = 0.455 um, and the row is drawn for 0.45 um"),
])
def test_width_and_length_limits(tmp_path, kit_env, p_w, n_w, n_l, message):
    found = _inv(tmp_path, p_w, n_w, n_l)
    if message:
        with pytest.raises(LayoutError, match=message):
            description.read_cell(DESCRIPTION, "inv", found)
        return
    row, cell = description.read_cell(DESCRIPTION, "inv", found)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    drawn, _ = layout.draw(found, cell, row, layout.Geometry(row), tmp_path, library)
    assert drawn.devices == 2 and drawn.height == layout.Geometry(row).height


@pytest.mark.parametrize("tracks, fits", [(6, True), (5, False)])
def test_track_limit(built, tracks, fits):
    folder, _ = built
    found = description.read_netlist(folder / "dffr.spice", "dffr")
    row, cell = description.read_cell(DESCRIPTION, "dffr", found)
    row.tracks = tracks
    if fits:
        assert max(channel.plan(cell, found, row).tracks.values()) == tracks - 1
        return
    with pytest.raises(LayoutError, match="dffr: the channel needs more than the row's 5 tracks"):
        channel.plan(cell, found, row)


def test_pinned_track_against_vertical_order(built, tmp_path):
    folder, _ = built
    found = description.read_netlist(folder / "dffr.spice", "dffr")
    row, cell = description.read_cell(DESCRIPTION, "dffr", found)
    plan = channel.plan(cell, found, row)
    upper, lower = next((a, b) for a, b in _above(plan))
    cell.tracks = {upper: row.tracks - 1, lower: 0}
    with pytest.raises(LayoutError, match="dffr: .* must lie above"):
        channel.plan(cell, found, row)


def _above(plan):
    pins = {}
    for pin in plan.stubs:
        pins.setdefault(pin.index, {})[pin.side] = pin.net
    return [(here["top"], here["bottom"]) for here in pins.values() if "top" in here and "bottom" in here]


@pytest.mark.parametrize("tracks, fits", [(3, True), (2, False)])
def test_row_too_low_for_the_well(tracks, fits):
    # Two tracks leave less than NW.d1 between the NWell edge under the widest pmos and the widest nmos
    row = description.Row(tracks, {"pmos": 1.5, "nmos": 0.6})
    if fits:
        assert layout.Geometry(row).height == 4800
        return
    with pytest.raises(LayoutError, match="a row of 2 tracks puts the NWell edge closer than NW.d1"):
        layout.Geometry(row)


def test_row_needs_a_track(tmp_path):
    path = tmp_path / "row.toml"
    path.write_text(DESCRIPTION.read_text().replace("tracks = 6", "tracks = 0"))
    with pytest.raises(LayoutError, match="row.tracks = 0 is not a whole number of at least 1"):
        description.read_row(path)


def test_every_cell_described(built, tmp_path):
    folder, _ = built
    text = DESCRIPTION.read_text()
    path = tmp_path / "short.toml"
    path.write_text(text[:text.index("[cell.nor2]")])
    with pytest.raises(LayoutError, match="describes no nor2, dffr"):
        layout.build(path, folder, tmp_path / "out")


def test_via_pads_keep_off_crowded_tracks(built):
    # At the widest devices the outer tracks lie too near the contacts of the far row for a via pad
    folder, _ = built
    row, _ = description.read_row(DESCRIPTION)
    crowded = layout.Geometry(row).crowded()
    assert crowded == {"pmos": {0}, "nmos": {row.tracks - 1}}
    for name in CELLS:
        found = description.read_netlist(folder / f"{name}.spice", name)
        _, cell = description.read_cell(DESCRIPTION, name, found)
        plan = channel.plan(cell, found, row, crowded)
        contacted = {column.index: column.nets for column in plan.diffusions}
        for pin in plan.stubs:
            nets = contacted.get(pin.index)
            if nets and pin.side == "bottom" and nets["pmos"]:
                assert plan.tracks[pin.net] not in crowded["pmos"], (name, pin)
            if nets and pin.side == "top" and nets["nmos"]:
                assert plan.tracks[pin.net] not in crowded["nmos"], (name, pin)
        if name == "nand2":
            cell.tracks = {"Y": 0}
            with pytest.raises(LayoutError, match="nand2: tracks puts Y on track 0, too near the contacts"):
                channel.plan(cell, found, row, crowded)
