from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


class GdsError(Exception):
    pass


def read_top(path, cell=None):
    path = Path(path)
    try:
        with path.open("rb") as file:
            head = file.read(4)
    except OSError as err:
        raise GdsError(f"{path}: {err.strerror}") from None
    # KLayout guesses the format, and could take some other file for an empty layout
    if head != GDS_HEADER:
        raise GdsError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise GdsError(f"{path}: unreadable GDS, {err}") from None

    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise GdsError(f"{path}: no cell {cell}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = " ".join(sorted(top.name for top in tops)) or "none"
            raise GdsError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
        top = tops[0]
    ghosts = [layout.cell(index).name for index in top.called_cells() if layout.cell(index).is_ghost_cell()]
    if ghosts:
        raise GdsError(f"{path}: {top.name} places cells that the file does not hold: {' '.join(sorted(ghosts))}")
    # a cell dies with its layout, which Python holds only through the caller
    return layout, top
