"""GDS output: one file per cell with its subcells, each written whole."""

import os
import tempfile
from pathlib import Path

import klayout.db as kdb

from .. import sizing_record
from . import stage1


def write_cell(builder, cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".gds", dir=path.parent)
    os.close(handle)
    try:
        builder.layout.write(temporary, options)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def write_all(sizing_path, out_dir):
    """Checks the record, draws every cell, then writes them; a bad record writes nothing."""
    record = sizing_record.load(sizing_path)
    builder, parts = stage1.draw_all(record["devices"])
    written = []
    for name in stage1.CELLS:
        path = Path(out_dir) / f"{name}.gds"
        write_cell(builder, parts[name].cell, path)
        written.append(path)
    return written
