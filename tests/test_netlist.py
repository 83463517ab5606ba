import re

import pytest

from buttress import cli
from buttress.arrays import netlist, spec

from conftest import ROOT

DEVICE = re.compile(r"^(X\w+) (\S+) (\S+) (\S+) (\S+) (sg13_hv_[np]mos) w=(\S+) l=(\S+) ng=1 m=1$")


def parse(text):
    devices = {}
    for line in text.splitlines():
        if line.startswith("X"):
            match = DEVICE.match(line)
            assert match, line
            name, *nets, model, w, l = match.groups()
            devices[name] = (nets, model, w, l)
    return devices


@pytest.fixture
def arrays():
    return {a.name: a for a in spec.read(ROOT / "sizing" / "pump_arrays.toml")}


def test_up_array_devices(arrays):
    text = netlist.subcircuit(arrays["pump_up_array"])
    assert ".subckt pump_up_array VDD VG VC REF UP" in text
    devices = parse(text)
    # 2 x 6 active units inside a ring of dummies: 5 x 6 sites, two devices each
    assert len(devices) == 60
    dummies = {name: d for name, d in devices.items() if name.startswith("XD")}
    assert len(dummies) == 36
    for name, (nets, model, w, l) in dummies.items():
        drain, gate, source, bulk = nets
        assert drain == source == bulk == "VDD"
        assert gate == ("VG" if name.startswith("XDS") else "VC")
        assert model == "sg13_hv_pmos"
    drains = [nets[0] for name, (nets, *_) in devices.items() if name.startswith("XC")]
    assert sorted(drains) == ["REF"] * 6 + ["UP"] * 6


def test_dn_array_devices(arrays):
    devices = parse(netlist.subcircuit(arrays["pump_dn_array"]))
    # 3 x 12 active units inside a ring of dummies: 8 x 8 sites, two devices each
    assert len(devices) == 2 * 8 * 8
    assert sum(name.startswith("XD") for name in devices) == 2 * (8 * 8 - 36)
    sources = [d for name, d in devices.items() if name.startswith("XS")]
    assert all(nets[2] == nets[3] == "VSS" and nets[1] == "VG" and model == "sg13_hv_nmos" for nets, model, *_ in sources)
    assert all(w == "8.3u" and l == "9.5u" for _, _, w, l in sources)


def test_source_and_cascode_share_a_private_node(arrays):
    devices = parse(netlist.subcircuit(arrays["pump_up_array"]))
    for name, (nets, *_) in devices.items():
        if name.startswith("XS"):
            cascode = devices["XC" + name[2:]][0]
            assert cascode[2] == nets[0] and nets[0].startswith("mid")


def test_missing_spec_fails(tmp_path, capsys):
    assert cli.main(["arrays", str(tmp_path / "absent.toml"), "--out", str(tmp_path), "--netlist-only"]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.spice"))


def test_unknown_array_fails(tmp_path, capsys):
    assert cli.main(["arrays", str(ROOT / "sizing" / "pump_arrays.toml"), "--out", str(tmp_path), "--only", "nokit_array",
                     "--netlist-only"]) == 1
    assert "no array" in capsys.readouterr().err
