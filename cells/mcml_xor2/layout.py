from snic.layout import route_rows

SITES = None

DEVICES = [
    # name  model           w    l     nf  m  gate contact
    ("MT", "sg13_lv_nmos", 6.0, 3.0, 2, 1, "top"),
    ("MA", "sg13_lv_nmos", 7.2, 0.13, 4, 1, "none"),
    ("MAN", "sg13_lv_nmos", 7.2, 0.13, 4, 1, "none"),
    ("MB", "sg13_lv_nmos", 5.4, 0.13, 6, 1, "none"),
    ("MBN", "sg13_lv_nmos", 5.4, 0.13, 6, 1, "none"),
    ("MD", "sg13_lv_nmos", 5.4, 0.13, 6, 1, "none"),
    ("MDN", "sg13_lv_nmos", 5.4, 0.13, 6, 1, "none"),
    ("MLA", "sg13_lv_pmos", 2.0, 0.83, 2, 1, "top"),
    ("MLB", "sg13_lv_pmos", 2.0, 0.83, 2, 1, "top"),
    ("MF", "sg13_lv_pmos", 1.0, 0.13, 1, 1, "none"),
    ("MC1", "sg13_lv_nmos", 12.0, 3.0, 3, 1, "top"),
    ("MC2", "sg13_lv_nmos", 12.0, 3.0, 3, 1, "top"),
]

# left to right; a number is extra space in um
NMOS_ROW = ["MC1", "MC2", "MT", "MA", "MAN", "MB", "MD", "MBN", "MDN"]
PMOS_ROW = [38.0, "MF", "MLA", "MLB"]

# the inputs of A on the left, B and the outputs on the right
PINS = [("A", "left", "low"), ("A_N", "left", "in"),
        ("B", "right", "in"), ("B_N", "right", "low"), ("Y", "right", "p1"), ("Y_N", "right", "p2")]


def draw(cell):
    route_rows(cell, NMOS_ROW, PMOS_ROW, pins=PINS)
