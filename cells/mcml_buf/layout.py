from snic import template
from snic.layout import BAR_GAP, CONT_ACTIV_SPACE, CONT_HALF, PAD_METAL1, PAD_UPPER, POLY_PAD_HALF, box
from snic.template import ACTIV_SPACE, GATPOLY_SPACE, METAL1, METAL1_SPACE, METAL2, METAL2_SPACE, NWELL_BOTTOM, VBN_Y

# the core of tail, pairs and loads, with a capacitor half on either side
CORE_SITES = 18
SIDE_SITES = 21
SITES = CORE_SITES + 2 * SIDE_SITES

DEVICES = [
    # name  model           w    l     nf  m  gate contact
    ("MT", "sg13_lv_nmos", 6.0, 3.0, 2, 1, "bottom"),
    ("MA", "sg13_lv_nmos", 1.8, 0.13, 4, 1, "none"),
    ("MB", "sg13_lv_nmos", 1.8, 0.13, 4, 1, "none"),
    ("MLA", "sg13_lv_pmos", 2.0, 0.83, 2, 1, "none"),
    ("MLB", "sg13_lv_pmos", 2.0, 0.83, 2, 1, "none"),
    ("MF", "sg13_lv_pmos", 1.0, 0.13, 1, 1, "none"),
    ("MC1", "sg13_lv_nmos", 12.0, 3.0, 3, 1, "top"),
    ("MC2", "sg13_lv_nmos", 12.0, 3.0, 3, 1, "top"),
]

# site tracks of the Metal2 pins, the inputs on the two middle ones
TRACKS = {net: track + SIDE_SITES for net, track in {"A": 8, "A_N": 9, "Y": 12, "Y_N": 13}.items()}

STRIP = 0.26
DRAIN_STRIP = 2 * PAD_METAL1[1]

# Metal1 under each input contact, large enough for the area rule
GATE_PAD = (0.22, 0.41)
GATE_BAR = 0.20
NWELL_NACTIV_SPACE = 0.31
NWELL_PACTIV_ENCLOSURE = 0.31
POLY_ACTIV_SPACE = 0.07

# inner supply, a Metal2 bus between the Y_N run and the VBP stacks' pads
BUS_Y = 6.20
BUS_WIDTH = 0.22
CAP_GATE_STRIP = 0.16
FILTER_GATE_OFFSET = 0.8
PSD_GATE_SPACE = 0.30

# from the middle to each load's inner Activ edge, so that the loads' poly clears the input contacts
LOAD_GAP = 0.30


def draw(cell):
    width = cell.width
    middle = width / 2
    x_a, x_a_n = template.track_x(TRACKS["A"]), template.track_x(TRACKS["A_N"])
    if abs(x_a + x_a_n - width) > 1e-6:
        raise ValueError("the input pins must sit on the two middle tracks")

    # tail, gate contacts below it with a stack up to VBN over each finger
    tail = cell.draft("MT")
    tail = cell.place("MT", middle, template.RAIL_WIDTH / 2 + METAL1_SPACE - tail.gate(0).bottom)
    for pad in tail.gates:
        stack = cell.bias("VBN", pad.center().x)
        cell.rect(METAL1, box(stack.left, pad.bottom, stack.right, VBN_Y))
    cell.to_vss(tail.sd[0])
    cell.to_vss(tail.sd[-1])

    # pairs, their fingers' ends clear of the tail's poly, sources towards the middle
    pair = cell.draft("MA")
    endcap = pair.activ.bottom - pair.poly.bottom
    bottom = max(tail.activ.top + ACTIV_SPACE, tail.poly.top + POLY_ACTIV_SPACE, tail.poly.top + GATPOLY_SPACE + endcap)
    y = bottom + pair.activ.height() / 2
    if bottom + pair.activ.height() > NWELL_BOTTOM - NWELL_NACTIV_SPACE + 1e-6:
        raise ValueError("the pairs do not fit between the tail and the NWell")
    offset = ACTIV_SPACE / 2 + pair.activ.width() / 2
    left = cell.place("MA", middle - offset, y)
    right = cell.place("MB", middle + offset, y, mirror=True)

    # tail node, a strip under the pairs that the source columns reach down to
    strip_bottom = tail.sd[1].top + METAL1_SPACE
    strip = cell.rect(METAL1, box(left.sd[0].left, strip_bottom, right.sd[-1].right, strip_bottom + STRIP))
    if strip.top > left.sd[1].bottom - METAL1_SPACE + 1e-6:
        raise ValueError("the tail strip comes too close to the drain columns")
    cell.rect(METAL1, box(tail.sd[1].left, tail.sd[1].top, tail.sd[1].right, strip.top))
    for device in (left, right):
        for column in device.sd[0::2]:
            cell.rect(METAL1, box(column.left, strip.bottom, column.right, column.top))

    # inputs, a poly bar over each pair and a contact at its inner end under the pin
    for device, x, net, side in ((left, x_a, "A", "right"), (right, x_a_n, "A_N", "left")):
        cell.gate_bar(device, "top", height=GATE_BAR, **{side: x})
        y_contact = cell.bar_contact_y(device, "top")
        cell.gate_contact(x, y_contact)
        pad = cell.via(x, y_contact, along="x")
        cell.rect(METAL1, box(x - GATE_PAD[0] / 2, pad.bottom, x + GATE_PAD[0] / 2, pad.bottom + GATE_PAD[1]))
        cell.pin(net, TRACKS[net])

    # loads over the pairs, either side of the input contacts, low in the NWell with their tops level
    drafts = {name: cell.draft(name) for name in ("MLA", "MLB")}
    load_top = NWELL_BOTTOM + NWELL_PACTIV_ENCLOSURE + max(draft.activ.height() for draft in drafts.values())
    loads, sources = {}, []
    for name, net, side, mirror in (("MLA", "Y_N", -1, False), ("MLB", "Y", 1, True)):
        activ = drafts[name].activ
        x = middle + side * (LOAD_GAP + activ.width() / 2)
        loads[net] = cell.place(name, x, load_top - activ.height() / 2, mirror=mirror)

    # drains, a strip above each pair's gate bar joining its two drain columns and reaching under its load's
    drain_bottom = left.activ.top + BAR_GAP + GATE_BAR
    drains = {}
    for device, net in ((left, "Y_N"), (right, "Y")):
        odd = device.sd[1::2]
        above = loads[net].sd[1]
        strip_left, strip_right = min(odd[0].left, above.left), max(odd[-1].right, above.right)
        drains[net] = cell.rect(METAL1, box(strip_left, drain_bottom, strip_right, drain_bottom + DRAIN_STRIP))
        for column in odd:
            cell.rect(METAL1, box(column.left, column.bottom, column.right, drain_bottom + DRAIN_STRIP))

    # load gates up to the VBP track from a contact over the inner finger, sources up to the inner supply bus
    for net, device in loads.items():
        drain = device.sd[1]
        cell.rect(METAL1, box(drain.left, drains[net].top, drain.right, drain.bottom))
        cell.gate_bar(device, "top", height=GATE_BAR)
        y_contact = cell.bar_contact_y(device, "top")
        x_gate = device.fingers[0 if net == "Y" else -1].center().x
        gate = cell.gate_contact(x_gate, y_contact)
        stack = cell.bias("VBP", x_gate)
        cell.rect(METAL1, box(gate.left, gate.bottom, gate.right, stack.top))
        for column in (device.sd[0], device.sd[-1]):
            cell.rect(METAL1, box(column.left, column.bottom, column.right, BUS_Y))
            sources.append(cell.via(column.center().x, BUS_Y, along="y", upper_along="x"))

    # outputs, Y straight down onto its strip, Y_N over the input pins' ends in Metal2
    x_y = cell.pin("Y", TRACKS["Y"])
    cell.via(x_y, drains["Y"].center().y, along="x")
    run = template.PIN_TOP + METAL2_SPACE + template.PIN_WIDTH / 2
    x_start = loads["Y_N"].sd[1].center().x
    x_y_n = template.track_x(TRACKS["Y_N"])
    cell.wire(METAL2, [(x_start, run), (x_y_n, run)], width=template.PIN_WIDTH)
    cell.via(x_start, run, along="y", upper_along="x")
    cell.pin("Y_N", TRACKS["Y_N"], reach=run)

    # filter capacitor, a half beside the tail on either side, gates joined on top and up to the bus
    cap = cell.draft("MC1")
    y = template.PTAP_Y + template.TAP_HEIGHT / 2 + template.PSD_ENCLOSURE + PSD_GATE_SPACE - cap.activ.bottom
    filter_gate_y = y + cap.poly.top + GATPOLY_SPACE + POLY_PAD_HALF
    risers = []
    for name, side in (("MC1", -1), ("MC2", 1)):
        x = middle + side * (tail.activ.width() / 2 + ACTIV_SPACE + cap.activ.width() / 2)
        device = cell.place(name, x, y)
        for column in device.sd:
            cell.to_vss(column)
        top = device.gates[0].top
        strip = cell.rect(METAL1, box(device.gates[0].left, top - CAP_GATE_STRIP, device.gates[-1].right, top))
        x_riser = device.gates[len(device.gates) // 2].center().x
        cell.rect(METAL1, box(x_riser - CAP_GATE_STRIP / 2, strip.bottom, x_riser + CAP_GATE_STRIP / 2, BUS_Y))
        risers.append(cell.via(x_riser, BUS_Y, along="y", upper_along="x"))
        if name == "MC2":
            grounded = device.sd[-1]

    # filter PMOS over the right half, source to VDD, drain to the bus, gate down to the capacitor's outer column
    x_gate = grounded.center().x
    bottom = filter_gate_y + CONT_HALF + CONT_ACTIV_SPACE + 0.01
    if bottom < NWELL_BOTTOM + NWELL_PACTIV_ENCLOSURE - 1e-6:
        raise ValueError("the filter PMOS would sit outside the NWell")
    resistor = cell.place("MF", x_gate - FILTER_GATE_OFFSET, bottom + cell.draft("MF").activ.height() / 2)
    cell.gate_bar(resistor, "bottom", right=x_gate + POLY_PAD_HALF, height=GATE_BAR)
    pad = cell.gate_contact(x_gate, filter_gate_y)
    cell.rect(METAL1, box(grounded.left, grounded.top, grounded.right, pad.top))
    cell.bridge_to_vdd(resistor.sd[1])
    drain = resistor.sd[0]
    cell.rect(METAL1, box(drain.left, drain.bottom, drain.right, BUS_Y))
    tap = cell.via(drain.center().x, BUS_Y, along="y", upper_along="x")

    # the bus
    ends = [shape.center().x for shape in risers + sources + [tap]]
    cell.rect(METAL2, box(min(ends) - PAD_UPPER[0], BUS_Y - BUS_WIDTH / 2, max(ends) + PAD_UPPER[0], BUS_Y + BUS_WIDTH / 2))
