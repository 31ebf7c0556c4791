# ---------------------------------------------------------------------------
# test_faults.py  planted-fault patches still apply to the sources
# ---------------------------------------------------------------------------
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = ROOT / "signoff" / "hrm8.toml"
FAULTS  = tomllib.loads(CONFIG.read_text()).get("fault", [])


def test_faults_are_listed():
    assert len(FAULTS) >= 2


@pytest.mark.parametrize("fault", FAULTS, ids=[f["name"] for f in FAULTS])
def test_patch_says_so_and_applies(fault):
    patch = ROOT / fault["patch"]
    first = patch.read_text().splitlines()[0]
    assert first.startswith("deliberate test bug")
    # git apply reads the work tree, so a patch that no longer fits the
    # drawing code shows here and not first in the sign-off's copy
    done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
