import gdstk
import pytest

from buttress.arrays import layout as array_layout
from buttress.arrays import netlist as array_netlist
from buttress.arrays import spec
from buttress.chargepump import layout, netlist
from buttress.chargepump.layout import Channel, Instance, LayoutError
from buttress.kit import METAL3, METAL3_TEXT, MIM, TOPVIA1

from conftest import ROOT

PORTS = ["UP", "UPB", "DN", "DNB", "IBIAS", "VCTRL", "EN", "VDD", "VSS"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    import os

    os.environ["PDK"] = "ihp-sg13g2"
    folder = tmp_path_factory.mktemp("pump")
    for array in spec.read(ROOT / "sizing" / "pump_arrays.toml"):
        array_netlist.write(array, folder)
        array_layout.build(array, folder)
    spice = netlist.write(ROOT / "cells" / "chargepump.sp.in", ROOT / "sizing" / "chargepump.toml", folder / "chargepump.spice")
    figures = layout.build(spice, folder, folder / "chargepump.gds")
    return folder, figures


def test_every_port_is_labelled_on_metal_in_the_top_cell(built):
    _, figures = built
    library = gdstk.read_gds(str(figures["gds"]))
    (top,) = library.top_level()
    assert top.name == "chargepump"
    labels = [label for label in top.labels if (label.layer, label.texttype) == METAL3_TEXT]
    assert sorted(label.text for label in labels) == sorted(PORTS)
    metal = [p for p in top.polygons if (p.layer, p.datatype) == METAL3]
    for label in labels:
        assert any(p.contain(label.origin) for p in metal), label.text

    # The arrays' own port names would name the pump's nets wrongly, so none is left in a subcell
    for cell in library.cells:
        if cell.name != "chargepump":
            assert not cell.labels, cell.name


def test_netlist_copies_and_dummies(built):
    folder, _ = built
    instances = layout.read_netlist(folder / "chargepump.spice")
    names = [i.name for i in instances]
    assert "XMPO_0" in names and "XMPO_5" in names and "XMPO_6" not in names   # m = 6
    assert sum(i.model == "rppd" for i in instances) == 3
    assert [i.name for i in instances if i.model == "cap_cmim"] == ["XCC", "XCD"]
    ordered = layout.arrange([i for i in instances if i.model == "sg13_hv_nmos"], "VSS")
    pair = [i.name for i in ordered[:4]]
    assert pair == ["XDUMMY_MSD1_left", "XMSD1", "XMSD2", "XDUMMY_MSD1_right"]
    assert ordered[0].nets == ["VSS"] * 4 and (ordered[0].w, ordered[0].l) == (ordered[1].w, ordered[1].l)


def test_channel_tracks_follow_first_use():
    channel = Channel("test")
    channel.y0 = 10_000
    channel.add("b", 5000, 0)
    channel.add("a", 1000, 0)
    channel.add("b", 200, 0)
    assert channel.nets() == ["b", "a"]
    assert channel.track_y("b") == 10_000 + layout.CHANNEL_MARGIN
    assert channel.track_y("a") == 10_000 + layout.CHANNEL_MARGIN + layout.TRACK_PITCH
    assert channel.height() == 2 * layout.CHANNEL_MARGIN + layout.TRACK_PITCH


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such file"):
        layout.read_netlist(tmp_path / "none.spice")


@pytest.mark.parametrize("line, message", [
    ("XM1 a b c d sg13_lv_nmos w=1u l=1u ng=1 m=1", "no known model"),
    ("XM1 a b c d sg13_hv_nmos l=1u ng=1 m=1", "has no 'w'"),
])
def test_garbled_netlist_fails(tmp_path, line, message):
    path = tmp_path / "pump.spice"
    path.write_text(f".subckt chargepump a b c d\n{line}\n.ends\n")
    with pytest.raises(LayoutError, match=message):
        layout.read_netlist(path)


def test_missing_array_fails(kit_env, tmp_path):
    path = tmp_path / "pump.spice"
    path.write_text(".subckt chargepump a\nXDN VSS IBIAS vcn IBIAS vgp dno pump_dn_array\n.ends\n")
    with pytest.raises(LayoutError, match="no such file"):
        layout.build(path, tmp_path, tmp_path / "out.gds")


def test_port_without_a_connection_fails(built, tmp_path):
    folder, _ = built
    text = (folder / "chargepump.spice").read_text()
    # EN reaches only the switch drive and the divider; with those gates on VDD the port is left unconnected
    cut = "\n".join(line.replace(" EN ", " VDD ") if line.startswith("XM") else line for line in text.splitlines())
    path = tmp_path / "pump.spice"
    path.write_text(cut + "\n")
    with pytest.raises(LayoutError, match="ports with no connection: \\['EN'\\]"):
        layout.build(path, folder, tmp_path / "out.gds")


def test_instance_holds_its_nets():
    instance = Instance("XM1", ["d", "g", "s", "b"], "sg13_hv_nmos", 1.0, 0.45)
    assert instance.nets[1] == "g"


@pytest.mark.parametrize("tracks, fits", [(3, True), (4, False)])
def test_channel_wider_than_its_room_fails(tracks, fits):
    channel = Channel("test")
    channel.y0 = 0
    channel.reserved = 2 * layout.CHANNEL_MARGIN + 2 * layout.TRACK_PITCH    # room for three tracks
    for k in range(tracks):
        channel.add(f"net{k}", 1000 * k, 0)
    if fits:
        channel.check()
    else:
        with pytest.raises(LayoutError, match="channel test needs"):
            channel.check()


QUIET = {"VCTRL", "dummy", "upo", "dno", "x", "xc", "vgp", "vcp", "vcn", "IBIAS", "a1", "a2", "b1", "c1", "c2"}


def neighbours(order):
    return list(zip(order, order[1:]))


def test_built_tracks_keep_switching_nets_away_from_quiet_ones(built):
    _, figures = built
    for name, order in figures["tracks"].items():
        for pair in neighbours(order):
            assert not (set(pair) & layout.SWITCHING and set(pair) & QUIET), (name, pair)
            if "VCTRL" in pair:
                assert set(pair) - {"VCTRL"} <= set(layout.SUPPLIES), (name, pair)
    for pair in neighbours(figures["risers"]):
        assert not (set(pair) & layout.SWITCHING and set(pair) & QUIET), pair
        if "VCTRL" in pair:
            assert set(pair) - {"VCTRL"} <= set(layout.SUPPLIES), pair


@pytest.mark.parametrize("order, expected", [
    (["dummy", "UPB", "VCTRL", "upo"], ["UPB", "VDD", "dummy", "upo", "VSS", "VCTRL"]),
    (["VCTRL", "upo", "UPB", "dummy"], ["UPB", "VDD", "upo", "dummy", "VSS", "VCTRL"]),
    (["upon", "VCTRL"], ["upon", "VDD", "VCTRL"]),
    (["VCTRL", "upon"], ["upon", "VDD", "VCTRL"]),
    (["dummy", "VCTRL"], ["dummy", "VSS", "VCTRL"]),
    (["upon", "dnon", "enb"], ["upon", "dnon", "enb"]),
    (["vgp", "VDD", "upo"], ["vgp", "VDD", "upo"]),
    (["VSS", "upon", "vgp"], ["upon", "VDD", "VSS", "vgp"]),
])
def test_shield_tracks(order, expected):
    assert layout.shielded(order) == expected
    assert layout.channel_height(order) == 2 * layout.CHANNEL_MARGIN + (len(expected) - 1) * layout.TRACK_PITCH


def test_channel_orders_its_stubs_with_shields():
    channel = Channel("test")
    channel.y0 = 0
    for net, x in (("VCTRL", 100), ("UPB", 200), ("dummy", 300)):
        channel.add(net, x, 0)
    assert channel.nets() == ["UPB", "VDD", "dummy", "VSS", "VCTRL"]
    assert channel.shields() == ["VDD", "VSS"]


@pytest.mark.parametrize("nets", [["UPB", "VCTRL", "VDD", "a1", "VSS", "upon"], ["upon", "VSS", "a1", "VDD", "VCTRL", "UPB"]])
def test_riser_order(nets):
    assert layout.riser_order(nets) == ["a1", "VSS", "VCTRL", "VDD", "UPB", "upon"]


def test_top_plate_vias_lie_outside_the_mim(built):
    _, figures = built
    library = gdstk.read_gds(str(figures["gds"]))
    (top,) = library.top_level()
    flat = top.copy("flat").flatten()
    mim = [p for p in flat.polygons if (p.layer, p.datatype) == MIM]
    top_vias = [p for p in flat.polygons if (p.layer, p.datatype) == TOPVIA1]
    assert len(mim) == 2
    assert len(top_vias) == 2   # one for each top plate, outside its MIM (MIM.d)
    for via in top_vias:
        assert not any(plate.contain_any(*via.points) for plate in mim)
