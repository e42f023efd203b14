"""Cells of the first release: family, drive and output style of each."""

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
