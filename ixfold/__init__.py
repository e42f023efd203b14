"""Ixfold: double-height clock gates, latches and clock muxes for IHP SG13G2."""

from .cell import Cell, CellError, ckmux2, dlh, icg, tap
from .template import Template, TemplateError

__all__ = ["Cell", "CellError", "Template", "TemplateError", "ckmux2", "dlh", "icg", "tap"]
