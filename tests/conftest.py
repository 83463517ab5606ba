import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "src"))


@pytest.fixture
def kit_env(monkeypatch):
    # The machine's default kit is another one
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def substitute(text, values):
    """Each parameter name=value of the text set to its new value, once."""
    import re

    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    return text


def run_on_standin(tmp_path, bench_text, standin_text, name, figures):
    """A bench with its .include lines replaced by a stand-in pump; returns its printed figures, which
    must be exactly the names of figures."""
    import re

    from buttress.devices import spice

    (tmp_path / "standin.sp").write_text(standin_text)
    deck = re.sub(r"^\.include .*\n", "", bench_text, flags=re.MULTILINE)
    deck = deck.replace(".param vdd=3.3", f".param vdd=3.3\n.include {tmp_path / 'standin.sp'}")
    output = spice.run(deck, tmp_path / "run", name)
    found = {}
    for line in output.splitlines():
        label, equals, number = line.partition(" = ")
        if equals and label.strip() in figures:
            found[label.strip()] = float(number)
    assert sorted(found) == sorted(figures)
    return found
