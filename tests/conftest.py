import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def kit():
    """The kit's standard-cell library folder; a missing kit fails the tests that need it."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's LEF and GDS cannot be read")
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    if not path.is_dir():
        pytest.fail(f"no standard-cell library at {path}")
    return path
