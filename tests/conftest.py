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
