import pytest

from buttress import cli
from buttress.chargepump import merge
from buttress.chargepump.merge import MergeError

from conftest import ROOT

HEAD = ".subckt chargepump A B VDD VSS\n"
TAIL = "Cw0 A B 1.5e-15\n.ends chargepump\n"


def merged(body):
    text, devices, instances = merge.merge(HEAD + body + TAIL)
    return [line for line in text.splitlines() if line.startswith("X")], devices, instances


def test_parallel_devices_become_one_with_their_mean_areas():
    lines, devices, instances = merged(
        "X0 VSS A VSS VSS sg13_hv_nmos ad=2p pd=10u as=6p ps=30u w=8.3u l=9.5u pre_layout=0\n"
        "X1 VSS A VSS VSS sg13_hv_nmos ad=4p pd=20u as=0 ps=0 w=8.3u l=9.5u pre_layout=0\n")
    assert (devices, instances) == (2, 1)
    assert lines == ["X0 VSS A VSS VSS sg13_hv_nmos ad=3e-12 as=3e-12 pd=1.5e-05 ps=1.5e-05 w=8.3e-06 l=9.5e-06 "
                     "pre_layout=0 m=2"]


def test_an_instance_with_m_counts_as_many_devices():
    lines, devices, _ = merged("X0 A B VSS VSS sg13_hv_nmos w=1u l=1u m=3\nX1 A B VSS VSS sg13_hv_nmos w=1u l=1u\n")
    assert devices == 4 and lines[0].endswith("m=4")


@pytest.mark.parametrize("first, second", [
    ("X0 A B VSS VSS sg13_hv_nmos w=1u l=1u", "X1 B A VSS VSS sg13_hv_nmos w=1u l=1u"),      # drain and gate swapped
    ("X1 B A VSS VSS sg13_hv_nmos w=1u l=1u", "X0 A B VSS VSS sg13_hv_nmos w=1u l=1u"),
    ("X0 A B VSS VSS sg13_hv_nmos w=1u l=1u", "X1 A B VSS VSS sg13_hv_nmos w=0.5u l=1u"),    # a half-width unit
    ("X1 A B VSS VSS sg13_hv_nmos w=0.5u l=1u", "X0 A B VSS VSS sg13_hv_nmos w=1u l=1u"),
    ("X0 A B VDD VDD sg13_hv_pmos w=1u l=1u", "X1 A B VDD VDD sg13_hv_nmos w=1u l=1u"),     # other model
])
def test_devices_that_differ_stay_apart(first, second):
    lines, devices, instances = merged(f"{first}\n{second}\n")
    assert (devices, instances) == (2, 2)
    assert [line.split()[0] for line in lines] == [first.split()[0], second.split()[0]]


def test_other_lines_are_kept_in_place():
    text, _, _ = merge.merge(HEAD + "X5 A VSS cap_cmim w=2u l=2u\nX6 A B VSS rppd w=0.5u l=60u\n" + TAIL)
    assert text == HEAD + "X5 A VSS cap_cmim w=2u l=2u\nX6 A B VSS rppd w=0.5u l=60u\n" + TAIL


@pytest.mark.parametrize("body, message", [
    ("X0 A B VSS sg13_hv_nmos w=1u l=1u\n", "3 nets, not 4"),
    ("X0 A B VSS VSS sg13_hv_nmos w=1u\n", "X0 has no l"),
    ("X0 A B VSS VSS sg13_hv_nmos w=1x l=1u\n", "'1x' is not a number"),
    ("X0 A B VSS VSS sg13_hv_nmos w=1u l=1u m=2.5\n", "m=2.5, not a whole number"),
    ("X0 A B VSS VSS sg13_hv_nmos w=1u l=1u stray\n", "'stray' is not a parameter"),
    ("X0 A B VSS VSS sg13_hv_nmos ad=1p w=1u l=1u\nX1 A B VSS VSS sg13_hv_nmos w=1u l=1u\n", "other area parameters"),
])
def test_garbled_devices_fail(body, message):
    with pytest.raises(MergeError, match=message):
        merge.merge(HEAD + body + TAIL)


def test_netlist_without_a_subcircuit_fails():
    with pytest.raises(MergeError, match="no .subckt"):
        merge.merge("X0 A B VSS VSS sg13_hv_nmos w=1u l=1u\n")


def test_missing_file_fails(tmp_path, capsys):
    assert cli.main(["merge", str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")]) == 1
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("text, value", [("2.21p", 2.21e-12), ("13.68u", 13.68e-6), ("1meg", 1e6), ("3.15538m", 3.15538e-3),
                                         ("1e-15", 1e-15), ("0", 0.0)])
def test_spice_numbers(text, value):
    assert merge.number(text) == pytest.approx(value, rel=1e-12)


def test_built_pump_keeps_its_gate_area():
    # Magic's extraction of the built pump against its merged copy: every model keeps its devices and W x L
    magic = ROOT / "build" / "chargepump" / "magic" / "chargepump.spice"
    text, devices, instances = merge.merge(magic.read_text())

    def gate(netlist):
        totals = {}
        for line in netlist.splitlines():
            words = line.split()
            model = next((word for word in words if word in merge.MODELS), None)
            if model is None:
                continue
            values = dict(word.split("=") for word in words[words.index(model) + 1:])
            count = int(values.get("m", 1))
            area = merge.number(values["w"]) * merge.number(values["l"]) * 1e12 * count
            totals[model] = totals.get(model, 0) + area
        return totals

    before, after = gate(magic.read_text()), gate(text)
    assert before.keys() == after.keys()
    for model in before:
        assert after[model] == pytest.approx(before[model], rel=1e-9)
    assert devices == sum(1 for line in magic.read_text().splitlines() if any(m in line.split() for m in merge.MODELS))
    assert instances < devices
