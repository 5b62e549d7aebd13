from snic.layout import route_rows

SITES = None

DEVICES = [
    # name  model           w    l     nf  m  gate contact
    ("MNP", "sg13_lv_nmos", 0.9, 0.13, 2, 1, "none"),
    ("MNT", "sg13_lv_nmos", 3.05, 3.0, 1, 1, "top"),
    ("MNC", "sg13_lv_nmos", 4.0, 4.0, 1, 1, "top"),
    ("MNR", "sg13_lv_nmos", 2.0, 0.5, 1, 1, "top"),
    ("MRF", "sg13_lv_pmos", 1.0, 0.13, 1, 1, "none"),
    ("MRL", "sg13_lv_pmos", 2.0, 0.83, 2, 1, "top"),
    ("MRP", "sg13_lv_nmos", 1.8, 0.13, 4, 1, "none"),
    ("MRT", "sg13_lv_nmos", 6.0, 3.0, 2, 1, "top"),
    ("MS1", "sg13_lv_pmos", 1.0, 0.5, 1, 1, "top"),
    ("MS2", "sg13_lv_pmos", 2.0, 0.5, 2, 1, "top"),
    ("MO1", "sg13_lv_nmos", 2.0, 0.5, 1, 1, "top"),
    ("MO2", "sg13_lv_nmos", 2.0, 0.5, 1, 1, "top"),
    ("MO5", "sg13_lv_nmos", 1.5, 1.0, 1, 1, "top"),
    ("MO3", "sg13_lv_pmos", 4.0, 1.0, 4, 1, "top"),
    ("MO4", "sg13_lv_pmos", 4.0, 1.0, 4, 1, "top"),
    ("MO6", "sg13_lv_pmos", 4.0, 1.0, 4, 1, "top"),
    ("MO7", "sg13_lv_pmos", 4.0, 1.0, 4, 1, "top"),
    ("MO8", "sg13_lv_nmos", 8.0, 1.0, 2, 1, "top"),
    ("MO9", "sg13_lv_nmos", 8.0, 1.0, 2, 1, "top"),
    ("MCD", "sg13_lv_nmos", 12.0, 3.0, 3, 1, "top"),
    ("MCR", "sg13_lv_nmos", 1.0, 0.8, 1, 1, "top"),
    ("MCB", "sg13_lv_nmos", 20.0, 4.8, 5, 1, "top"),
]

# left to right; a number is extra space in um
NMOS_ROW = ["MNC", "MNP", "MNT", "MNR", "MRP", "MRT", "MO1", "MO5", "MO2", "MO8", "MO9", "MCD", "MCR", "MCB"]
PMOS_ROW = [10.0, "MRF", "MRL", "MS1", "MS2", "MO4", "MO7", "MO3", "MO6"]


def draw(cell):
    route_rows(cell, NMOS_ROW, PMOS_ROW, pins=[("IREF", "left", "in")])
