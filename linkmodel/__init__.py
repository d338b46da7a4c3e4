from .blocks import BlockError, characterise, corner_header
from .link import Codes, Link
from .spectra import ModelError

__all__ = ["BlockError", "Codes", "Link", "ModelError", "characterise", "corner_header"]
