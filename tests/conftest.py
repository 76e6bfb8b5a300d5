import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    """A run folder as the sign-off tool lays it out, holding one case under a record's name."""
    def place(case, record):
        shutil.copy(CASES / case, tmp_path / record)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_VDD", "1.8")
        return tmp_path
    return place
