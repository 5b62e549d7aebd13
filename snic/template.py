import math
import os
import re
from pathlib import Path

# grid and rows
GRID = 0.005
SITE = 0.48
TRACK = 0.42
TRACKS = 18
HEIGHT = TRACK * TRACKS

# supply rails, on Metal1
RAIL_WIDTH = 0.44
VSS_Y = 0.0
VDD_Y = HEIGHT

# bias tracks, on Metal3 across the whole cell
BIAS_WIDTH = 0.20
VBN_Y = 2 * TRACK
VBP_Y = 16 * TRACK
VDDC_Y = 15 * TRACK

# signal pins, on Metal2 site-centre tracks
PIN_WIDTH = 0.20
PIN_BOTTOM = 5 * TRACK
PIN_TOP = 13 * TRACK

# wells and implants
NWELL_BOTTOM = 12 * TRACK
PSD_EDGE = 12 * TRACK

# converters only: the VDDC well keeps half of NW.b1 (1.8 um) from every cell edge, so that two
# converters stacked across a rail keep their unjoined VDDC wells apart
VDDC_NWELL_MARGIN = 0.90

# taps under the rails, one contact on every site centre but the first and last
CONT_SIZE = 0.16
TAP_HEIGHT = 0.30
PTAP_Y = VSS_Y
NTAP_Y = HEIGHT - 0.24 - TAP_HEIGHT / 2
NTAP_STRAP = 0.26
MIN_SITES = 3

# kit rules that the template and the edge keep-out use (um)
ACTIV_SPACE = 0.21
GATPOLY_SPACE = 0.18
CONT_SPACE = 0.18
METAL1_SPACE = 0.18
METAL1_WIDE_SPACE = 0.22
VIA_SIZE = 0.19
VIA_SPACE = 0.22
METAL2_SPACE = 0.21
METAL3_SPACE = 0.21
PSD_SPACE = 0.31
PSD_ENCLOSURE = 0.03
PSD_NTAP_SPACE = 0.03
NWELL_NTAP_ENCLOSURE = 0.24
NWELL_SPACE = 0.62


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; it must hold ihp-sg13g2")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuntimeError(f"no kit at {kit}")
    return kit


def read_layer_properties(path=None):
    """{'Metal1.drawing': (8, 0), ...} from the kit's KLayout layer properties."""
    path = Path(path) if path else kit_root() / "libs.tech/klayout/tech/sg13g2.lyp"
    text = path.read_text()
    found = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]+)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)(@\d+)?</source>", block)
        if name and source:
            found[name.group(1).strip()] = (int(source.group(1)), int(source.group(2)))
    if not found:
        raise RuntimeError(f"{path} holds no layer with a name and a source")
    return found


_KIT_LAYERS = read_layer_properties()


def kit_layer(name):
    if name not in _KIT_LAYERS:
        raise RuntimeError(f"the kit's sg13g2.lyp has no layer {name}")
    return _KIT_LAYERS[name]


# drawing layers
ACTIV = kit_layer("Activ.drawing")
GATPOLY = kit_layer("GatPoly.drawing")
CONT = kit_layer("Cont.drawing")
METAL1 = kit_layer("Metal1.drawing")
VIA1 = kit_layer("Via1.drawing")
METAL2 = kit_layer("Metal2.drawing")
VIA2 = kit_layer("Via2.drawing")
METAL3 = kit_layer("Metal3.drawing")
NWELL = kit_layer("NWell.drawing")
PSD = kit_layer("pSD.drawing")
BOUNDARY = kit_layer("prBoundary.boundary")

# pin shapes and net labels of each metal
METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3}
PIN = {METAL1: kit_layer("Metal1.pin"), METAL2: kit_layer("Metal2.pin"), METAL3: kit_layer("Metal3.pin")}
TEXT = {METAL1: kit_layer("Metal1.text"), METAL2: kit_layer("Metal2.text"), METAL3: kit_layer("Metal3.text")}
CUTS = {METAL1: CONT, METAL2: VIA1, METAL3: VIA2}


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def sites(width):
    """The number of sites in a width, which must be a whole number of them."""
    count = width / SITE
    if width <= 0 or abs(count - round(count)) > 1e-6:
        raise ValueError(f"a cell width of {width:g} um is not a whole number of {SITE:g} um sites")
    return round(count)


def tap_tracks(count):
    """The site tracks of the tap contacts in a cell of count sites."""
    if count < MIN_SITES:
        raise ValueError(f"a cell of {count} sites has no room for its taps; it needs {MIN_SITES}")
    return range(1, count - 1)


def track_x(index):
    """The centre of Metal2 track index, on a site centre."""
    return SITE / 2 + SITE * index


def nearest_track(x):
    return track_x(max(0, math.floor(x / SITE)))


def margin(spacing):
    """The keep-out from a cell edge for a layer of that spacing rule, so two cells abut."""
    return spacing / 2
