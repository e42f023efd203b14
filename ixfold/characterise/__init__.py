"""Characterisation of cells from their extracted netlists into the Liberty data model."""

from .engine import characterise
from .trials import CharacteriseError

__all__ = ["characterise", "CharacteriseError"]
