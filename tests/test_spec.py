import pytest

from buttress import kit
from buttress.arrays import spec
from buttress.arrays.spec import SpecError

from conftest import CASES, ROOT

GOOD = {
    "device": "pmos",
    "supply": "VDD",
    "source": {"w": 8.0, "l": 10.0},
    "cascode": {"w": 8.0, "l": 1.0},
    "groups": {"ref": 4, "up": 4},
}


def test_project_arrays_read():
    arrays = {a.name: a for a in spec.read(ROOT / "sizing" / "pump_arrays.toml")}
    assert set(arrays) == {"pump_up_array", "pump_dn_array"}
    assert arrays["pump_up_array"].ports == ["VDD", "VG", "VC", "REF", "UP"]
    assert arrays["pump_dn_array"].ports == ["VSS", "VG", "VC", "REF", "LEG", "DN"]
    assert arrays["pump_dn_array"].model == "sg13_hv_nmos"


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpecError, match="no such file"):
        spec.read(tmp_path / "absent.toml")


def test_garbled_file_fails():
    with pytest.raises(SpecError, match="not valid TOML"):
        spec.read(CASES / "garbled.toml")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("")
    with pytest.raises(SpecError, match="names no array"):
        spec.read(path)


@pytest.mark.parametrize("change, message", [
    ({"device": "bjt"}, "must be one of"),
    ({"supply": "VSS"}, "sits on VDD"),
    ({"source": {"w": 8.0}}, "w and l"),
    ({"source": {"w": -1.0, "l": 1.0}}, "positive"),
    ({"cascode": {"w": "8u", "l": 1.0}}, "positive"),
    ({"groups": {"ref": 0}}, "at least 1"),
    ({"groups": {"vg": 2, "up": 2}}, "clash"),
    ({"colour": "red"}, "unknown keys"),
])
def test_bad_entries_fail(change, message):
    with pytest.raises(SpecError, match=message):
        spec.array_spec("bad", GOOD | change)


def test_missing_key_fails():
    table = dict(GOOD)
    del table["groups"]
    with pytest.raises(SpecError, match="lacks"):
        spec.array_spec("bad", table)


def test_wrong_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root()


def test_missing_kit_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="does not exist"):
        kit.kit_root()
