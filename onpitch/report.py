"""Pieces of the Markdown reports that the project's studies write."""

import os
from pathlib import Path

from onpitch.spec import ROOT


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header),
            *("| " + " | ".join(row) + " |" for row in rows), ""]


def shown(path: Path) -> str:
    """A path as a committed file may name it, relative to the project or to $PDK_ROOT."""
    path = Path(path).resolve()
    bases = [(ROOT.resolve(), "")]
    if os.environ.get("PDK_ROOT"):
        bases.append((Path(os.environ["PDK_ROOT"]).resolve(), "$PDK_ROOT/"))
    for base, prefix in bases:
        if path.is_relative_to(base):
            return prefix + str(path.relative_to(base))
    return path.name
