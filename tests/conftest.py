import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture
def table_text():
    return (ROOT / "tech" / "sg13g2_hv.toml").read_text()


@pytest.fixture
def write_table(tmp_path):
    def write(text):
        path = tmp_path / "table.toml"
        path.write_text(text)
        return path
    return write
