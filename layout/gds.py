from pathlib import Path

import klayout.db as db

HEADER = b"\x00\x06\x00\x02"


def read(path, cell, error):
    """The layout of a GDS file that holds the named cell; anything else raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != HEADER:
            raise error(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path}: unreadable GDS: {str(failure).splitlines()[0]}")
    if not layout.has_cell(cell):
        raise error(f"{path}: no cell {cell}")
    return layout
