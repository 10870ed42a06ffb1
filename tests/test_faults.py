import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_faults_are_listed():
    names = {path.stem for path in PATCHES}
    config = (ROOT / "signoff" / "chargepump.toml").read_text()
    assert names == {"centroid_swap", "guard_ring_open"}
    for name in names:
        assert f'patch = "tests/faults/{name}.patch"' in config


@pytest.mark.parametrize("path", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_says_it_is_a_test_bug_and_applies_exactly(path):
    assert path.read_text().startswith(f"deliberate test bug: {path.stem}\n")

    # a patch that needs fuzz has drifted from the code it plants its bug in
    result = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "--batch", "-i", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout and "offset" not in result.stdout.lower()
