"""The onpitch KLayout library: MOS stack, row-cell frame, slice frame, ntap1 and ptap1."""

from onpitch.pcells.library import LIBRARY_NAME, register

__all__ = ["LIBRARY_NAME", "register"]
