from snic.layout import route_rows

SITES = None

DEVICES = [
    # name  model           w    l     nf  m  gate contact
    ("MT1", "sg13_lv_nmos", 6.0, 3.0, 2, 1, "top"),
    ("MA1", "sg13_lv_nmos", 7.2, 0.13, 4, 1, "none"),
    ("MAN1", "sg13_lv_nmos", 7.2, 0.13, 4, 1, "none"),
    ("MB1", "sg13_lv_nmos", 5.4, 0.13, 6, 1, "none"),
    ("MBN1", "sg13_lv_nmos", 5.4, 0.13, 6, 1, "none"),
    ("MD1", "sg13_lv_nmos", 5.4, 0.13, 6, 1, "none"),
    ("MDN1", "sg13_lv_nmos", 5.4, 0.13, 6, 1, "none"),
    ("ME1", "sg13_lv_nmos", 5.4, 0.13, 6, 1, "none"),
    ("MEN1", "sg13_lv_nmos", 5.4, 0.13, 6, 1, "none"),
    ("MLA1", "sg13_lv_pmos", 2.0, 0.83, 2, 1, "top"),
    ("MLB1", "sg13_lv_pmos", 2.0, 0.83, 2, 1, "top"),
    ("MT2", "sg13_lv_nmos", 6.0, 3.0, 2, 1, "top"),
    ("MA2", "sg13_lv_nmos", 7.2, 0.13, 4, 1, "none"),
    ("MAN2", "sg13_lv_nmos", 7.2, 0.13, 4, 1, "none"),
    ("MB2", "sg13_lv_nmos", 5.4, 0.13, 6, 1, "none"),
    ("MBN2", "sg13_lv_nmos", 5.4, 0.13, 6, 1, "none"),
    ("MD2", "sg13_lv_nmos", 5.4, 0.13, 6, 1, "none"),
    ("MDN2", "sg13_lv_nmos", 5.4, 0.13, 6, 1, "none"),
    ("ME2", "sg13_lv_nmos", 5.4, 0.13, 6, 1, "none"),
    ("MEN2", "sg13_lv_nmos", 5.4, 0.13, 6, 1, "none"),
    ("MLA2", "sg13_lv_pmos", 2.0, 0.83, 2, 1, "top"),
    ("MLB2", "sg13_lv_pmos", 2.0, 0.83, 2, 1, "top"),
    ("MF1", "sg13_lv_pmos", 1.0, 0.13, 1, 1, "none"),
    ("MF2", "sg13_lv_pmos", 1.0, 0.13, 1, 1, "none"),
    ("MC1", "sg13_lv_nmos", 12.0, 3.0, 3, 1, "top"),
    ("MC2", "sg13_lv_nmos", 12.0, 3.0, 3, 1, "top"),
    ("MC3", "sg13_lv_nmos", 12.0, 3.0, 3, 1, "top"),
    ("MC4", "sg13_lv_nmos", 12.0, 3.0, 3, 1, "top"),
]

# left to right; a number is extra space in um
NMOS_ROW = ["MC1", "MC2", "MC3", "MC4", "MT1", "MA1", "MAN1", "MB1", "MD1", "MBN1", "MDN1", "ME1", "MEN1",
            "MT2", "MA2", "MAN2", "MB2", "MD2", "MBN2", "MDN2", "ME2", "MEN2"]
PMOS_ROW = [62.0, "MF1", "MF2", "MLA1", "MLB1", 40.0, "MLA2", "MLB2"]

# the inputs of the inner gate on the left, each pair side by side; A2 and A2_N hop over A1 and A1_N, so that
# A1 and A1_N take the tracks on either side of VDDF and couple into it equally. The inner gate's output pair is
# named in the layout for probes
PINS = [("A2", "left", "jump"), ("A2_N", "left", "jump"), ("A1", "left", "low"), ("A1_N", "left", "in"),
        ("B", "right", "in"), ("B_N", "right", "low"), ("Y", "right", "p1"), ("Y_N", "right", "p2")]


def draw(cell):
    route_rows(cell, NMOS_ROW, PMOS_ROW, pins=PINS, names=("X", "X_N"))
