import sys

import klayout.db as db

from template import BOUNDARY, PSD, TemplateError, read_template


def main(template_path, source, target):
    try:
        template = read_template(template_path)
    except TemplateError as error:
        sys.exit(f"band: {error}")
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    boundary = db.Region(top.shapes(layout.layer(*BOUNDARY)))
    if boundary.count() != 1:
        sys.exit(f"band: {source} has {boundary.count()} boundary shapes, not one")
    box = boundary.bbox()

    # band over the whole cell width, merged with the pSD that magic wrote
    dbu = layout.dbu
    bottom = round(float(template["psd_band_bottom"]) / dbu)
    top_edge = round(float(template["psd_band_top"]) / dbu)
    psd_layer = layout.layer(*PSD)
    psd = db.Region(top.shapes(psd_layer))
    psd.insert(db.Box(box.left, bottom, box.right, top_edge))
    psd.merge()
    top.shapes(psd_layer).clear()
    top.shapes(psd_layer).insert(psd)

    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(target, options)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: band.py TEMPLATE SOURCE TARGET")
    main(*sys.argv[1:])
