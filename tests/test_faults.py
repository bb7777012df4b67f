import subprocess
import tomllib

import pytest

from tests.conftest import ROOT

with open(ROOT / "signoff" / "picsel.toml", "rb") as handle:
    FAULTS = [fault for fault in tomllib.load(handle).get("fault", []) if "patch" in fault]


def test_faults_are_listed():
    assert len(FAULTS) >= 2


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault["name"])
def test_fault_patch_applies_and_says_so(fault):
    path = ROOT / fault["patch"]
    assert path.read_text().startswith("deliberate test bug"), f"{path} does not open with 'deliberate test bug'"
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
