# ----------------------------------------------------------------------
# build.py  write the GDS of each cell
# ----------------------------------------------------------------------

import importlib
from pathlib import Path

import klayout.db as db

from arcsize.layout import kit
from arcsize.netlist import render


def build_cell(cell, sizes, outdir):
    try:
        module = importlib.import_module(f"arcsize.layout.{cell}")
    except ModuleNotFoundError:
        raise render.RenderError(f"no layout generator for cell '{cell}'") from None
    layout = kit.new_layout()
    top = module.draw(layout, sizes[cell])
    if top.name != cell:
        raise render.RenderError(f"generator for '{cell}' drew top cell '{top.name}'")
    target = Path(outdir) / f"{cell}.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    # write to a temporary name first, so a failed draw loses nothing
    # name the format, which the .partial suffix hides from KLayout
    partial = target.with_suffix(".gds.partial")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(partial), options)
    partial.replace(target)
    return target


def build_all(outdir, sizes_path, cells=render.DRAWN):
    sizes = render.load_sizes(sizes_path)
    return [build_cell(cell, sizes, outdir) for cell in cells]
