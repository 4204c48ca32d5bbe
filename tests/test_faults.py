import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CONFIG = ROOT / "signoff" / "ramp12.toml"


def fault_patches():
    faults = tomllib.loads(CONFIG.read_text())["fault"]
    return sorted({fault["patch"] for fault in faults if "patch" in fault})


def applies(patch, root=ROOT):
    """Whether a patch applies with no fuzz, which is stricter than signoff's patch run."""
    if shutil.which("patch") is None:
        pytest.fail("the patch tool is missing")
    found = subprocess.run(["patch", "--dry-run", "--batch", "--fuzz=0", "-p1", "-i", str(patch)], cwd=root,
                           capture_output=True, text=True)
    return found.returncode == 0


@pytest.mark.parametrize("patch", fault_patches())
def test_every_fault_patch_applies_to_the_tree_and_says_it_is_a_test_bug(patch):
    path = ROOT / patch
    assert path.is_file()
    assert path.read_text().splitlines()[0].startswith("Deliberate test bug")
    assert applies(path)


def test_a_patch_whose_context_is_gone_does_not_apply(tmp_path):
    patch = tmp_path / "stale.patch"
    patch.write_text("Deliberate test bug for this test.\n\n"
                     "--- a/pacro/ramp/cells.py\n+++ b/pacro/ramp/cells.py\n"
                     "@@ -1,2 +1,3 @@\n no such first line\n+added\n no such second line\n")
    assert not applies(patch)


def test_a_missing_patch_does_not_apply(tmp_path):
    assert not applies(tmp_path / "none.patch")
