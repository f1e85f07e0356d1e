import subprocess

import pytest

from entry_points import ROOT


@pytest.mark.parametrize("name", sorted(p.name for p in (ROOT / "tests" / "faults").glob("*.patch")))
def test_every_fault_patch_applies_without_fuzz(name):
    """A patch that needs fuzz may land on other lines than its comment says."""
    path = ROOT / "tests" / "faults" / name
    result = subprocess.run(["patch", "-p1", "--dry-run", "-F", "0", "-i", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout and "offset" not in result.stdout
