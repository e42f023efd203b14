import subprocess
import tomllib
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
FAULTS = REPOSITORY / "tests" / "faults"
CONFIG = REPOSITORY / "signoff" / "central.toml"
PATCHES = sorted(FAULTS.glob("*.patch"))


def _entries():
    return tomllib.loads(CONFIG.read_text()).get("fault", [])


def _header(patch):
    """Comment lines before the first diff."""
    lines = []
    for line in patch.read_text().splitlines():
        if not line.startswith("#"):
            break
        lines.append(line)
    return lines


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(patch):
    header = _header(patch)
    assert header, f"{patch.name} does not begin with comment lines"
    assert "deliberate test bug" in header[0].lower()
    assert patch.read_text().splitlines()[len(header)].startswith("diff --git ")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_the_tree(patch):
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=REPOSITORY,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_has_one_fault_entry(patch):
    path = patch.relative_to(REPOSITORY).as_posix()
    entries = [entry for entry in _entries() if entry.get("patch") == path]
    assert len(entries) == 1, f"{path} is named by {len(entries)} [[fault]] entries"
    assert entries[0].get("build")
    assert entries[0].get("fails")


def test_fault_patches_exist():
    named = [entry["patch"] for entry in _entries() if "patch" in entry]
    assert [path for path in named if not (REPOSITORY / path).is_file()] == []
