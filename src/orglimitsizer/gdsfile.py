"""One cell of a GDS file, read with a reason for every way it can fail."""

from __future__ import annotations

import os

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"


class GdsError(Exception):
    pass


def load(path, cell_name: str) -> tuple[db.Layout, db.Cell]:
    path = str(path)
    if not os.path.exists(path):
        raise GdsError(f"no such file {path}")
    if not os.path.isfile(path):
        raise GdsError(f"{path} is not a file")
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise GdsError(f"cannot open {path}: {error.strerror}") from None
    if not head:
        raise GdsError(f"{path} is empty")
    if head != GDS_HEADER and head[:2] != GZIP_MAGIC:
        raise GdsError(f"{path} is not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).removesuffix(" in Layout.read")
        raise GdsError(f"cannot read {path}: {reason}") from None

    cell = layout.cell(cell_name)
    if cell is None:
        raise GdsError(f"no cell {cell_name} in {path}")
    return layout, cell
