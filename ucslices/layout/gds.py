"""GDS out of a PDKMaster drawing, with the kit's boundary layer."""

import klayout.db as kdb
from pdkmaster.io.klayout import export2db

from c4m.pdk import ihpsg13g2 as pdk

from .lef import BOUNDARY


def write(drawing, width, height, path, name=None):
    """A width of None takes the drawing's extent as the outline, moved to the origin."""
    layout = export2db(drawing.cell, gds_layers=pdk.gds_layers,
                       textgds_layers=pdk.textgds_layers, add_pin_label=True, merge=True)
    layout.dbu = 0.001
    top = layout.cell(drawing.cell.name)
    if name is not None:
        top.name = name

    if width is None:
        extent = top.bbox()
        top.transform(kdb.Trans(-extent.left, -extent.bottom))
        width, height = extent.width() * layout.dbu, extent.height() * layout.dbu

    boundary = layout.layer(*BOUNDARY)
    top.shapes(boundary).insert(kdb.DBox(0, 0, width, height))

    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(str(path), options)
    return layout
