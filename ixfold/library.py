"""Cells of the first release: family, drive and output style of each, and the commit they are built from."""

import subprocess
from pathlib import Path

RELEASE = {
    "ixf_icg_8": ("icg", 8, "drain-inner"),
    "ixf_dlh_4": ("dlh", 4, "drain-inner"),
    "ixf_ckmux2_8": ("ckmux2", 8, "drain-inner"),
    "ixf_tap_dh": ("tap", 1, "none"),
    "ixf_icg_4": ("icg", 4, "drain-inner"),
    "ixf_icg_16": ("icg", 16, "drain-inner"),
    "ixf_icgte_8": ("icgte", 8, "drain-inner"),
    "ixf_dll_4": ("dll", 4, "drain-inner"),
    "ixf_dlhr_4": ("dlhr", 4, "drain-inner"),
    "ixf_ckmux2_4": ("ckmux2", 4, "drain-inner"),
}

# cells that each sign-off configuration builds and judges
CONFIGS = {
    "central": ["ixf_tap_dh", "ixf_icg_8", "ixf_dlh_4", "ixf_ckmux2_8"],
}

# the project's tree, parent of the package folder
ROOT = Path(__file__).resolve().parent.parent


class RevisionError(RuntimeError):
    pass


def release_style(family, drive):
    """The output style of the release cell of family and drive, or None where the release has none."""
    for released, size, style in RELEASE.values():
        if (released, size) == (family, drive):
            return style
    return None


def study_name(family, drive, style):
    """ixf_FAMILY_DRIVE_STYLE for a style other than the release's, else None for the family's own name."""
    if style == release_style(family, drive):
        return None
    return f"ixf_{family}_{drive}_{style.replace('-', '_')}"


def commit():
    """Short commit of the project's tree, marked dirty when the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RevisionError(f"cannot read the git commit of {ROOT}: {error}")
    return head.stdout.strip() + (" (dirty)" if status.stdout.strip() else "")
