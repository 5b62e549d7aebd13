import sys

import klayout.db as db

from snic import template

WIDTH = 3 * template.SITE
PORTS = ["A", "VDD", "VSS"]


def build(path, labels=PORTS, stray=None):
    """A three-site block with rails, one Metal2 pin and one inner Metal1 wire; labels names the ports that get a
    label, and stray puts one more label off all metal."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("small_block")

    def put(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def label(net, layer, x, y):
        cell.shapes(layout.layer(*template.TEXT[layer])).insert(db.DText(net, x, y))

    half = template.RAIL_WIDTH / 2
    put(template.BOUNDARY, 0, 0, WIDTH, template.HEIGHT)
    for net, y in (("VSS", template.VSS_Y), ("VDD", template.VDD_Y)):
        put(template.METAL1, 0, y - half, WIDTH, y + half)
        put(template.PIN[template.METAL1], 0, y - half, WIDTH, y + half)
        if net in labels:
            label(net, template.METAL1, WIDTH / 2, y)
    x = template.track_x(1)
    put(template.METAL2, x - 0.1, template.PIN_BOTTOM, x + 0.1, template.PIN_TOP)
    put(template.PIN[template.METAL2], x - 0.1, template.PIN_BOTTOM, x + 0.1, template.PIN_TOP)
    if "A" in labels:
        label("A", template.METAL2, x, 3.0)
    put(template.METAL1, 0.3, 3.0, 1.1, 3.2)
    if stray:
        label(stray, template.METAL2, 0.3, 1.0)
    layout.write(str(path))
    return path


if __name__ == "__main__":
    print(build(sys.argv[1]))
