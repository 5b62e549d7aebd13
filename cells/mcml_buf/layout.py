from snic import template
from snic.layout import BAR_GAP, PAD_METAL1, PAD_UPPER, VIA_HALF, box
from snic.template import GATPOLY, GATPOLY_SPACE, METAL1, METAL1_SPACE, METAL2, VBN_Y, VBP_Y

SITES = 18

DEVICES = [
    # name  model           w    l     nf  m  gate contact
    ("MT", "sg13_lv_nmos", 6.0, 3.0, 2, 1, "bottom"),
    ("MA", "sg13_lv_nmos", 1.8, 0.13, 6, 1, "none"),
    ("MB", "sg13_lv_nmos", 1.8, 0.13, 6, 1, "none"),
    ("MLA", "sg13_lv_pmos", 1.2, 0.5, 2, 1, "none"),
    ("MLB", "sg13_lv_pmos", 1.2, 0.5, 2, 1, "none"),
]

# site tracks of the Metal2 pins, the inputs on the two middle ones
TRACKS = {"A": 8, "A_N": 9, "Y_N": 12, "Y": 13}

STRIP = 0.26
PAIR_BAR = 0.30
INPUT_PAD = 0.22
NWELL_NACTIV_SPACE = 0.31

# Metal2 runs over the pin span on which the outputs cross
CROSS_Y_N = template.PIN_TOP + template.METAL2_SPACE + template.PIN_WIDTH / 2
CROSS_Y = CROSS_Y_N + template.PIN_WIDTH + template.METAL2_SPACE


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

    # pairs, under the NWell by its spacing and kept from the middle for the gate contacts
    pair = cell.draft("MA")
    inner_edge = x_a - VIA_HALF - 0.01 - METAL1_SPACE - (pair.sd[-1].right - pair.activ.right)
    y = template.NWELL_BOTTOM - NWELL_NACTIV_SPACE - pair.activ.height() / 2
    left = cell.place("MA", inner_edge - pair.activ.width() / 2, y)
    right = cell.place("MB", width - inner_edge + pair.activ.width() / 2, y, mirror=True)
    if left.activ.bottom - BAR_GAP - PAIR_BAR < tail.poly.top + GATPOLY_SPACE - 1e-6:
        raise ValueError("the pairs' gate bars come too close to the tail's poly")

    # tail node, a strip under the pairs that the even columns reach down to
    strip_bottom = tail.sd[1].top + METAL1_SPACE
    strip = cell.rect(METAL1, box(left.sd[0].left, strip_bottom, right.sd[-1].right, strip_bottom + STRIP))
    cell.rect(METAL1, box(tail.sd[1].left, tail.sd[1].top, tail.sd[1].right, strip.top))
    for device in (left, right):
        for column in device.sd[0::2]:
            cell.rect(METAL1, box(column.left, strip.bottom, column.right, column.top))

    # inputs, a poly bar under each pair and a contact at its inner end under the pin
    for device, x, net, side in ((left, x_a, "A", "right"), (right, x_a_n, "A_N", "left")):
        bar = cell.gate_bar(device, "bottom", height=PAIR_BAR, **{side: x})
        y_contact = device.activ.center().y
        cell.rect(GATPOLY, box(x - 0.15, bar.bottom, x + 0.15, y_contact + 0.15))
        cell.gate_contact(x, y_contact, along="y")
        cell.pin(net, TRACKS[net])
        pad = cell.via(x, y_contact)
        cell.rect(METAL1, box(pad.left, y_contact - INPUT_PAD, pad.right, y_contact + INPUT_PAD))

    # outputs, the odd columns up to a bar over each pair and the innermost on up to the crossing
    bar_bottom = left.sd[0].top + METAL1_SPACE
    bar_top = bar_bottom + STRIP
    top = CROSS_Y + PAD_UPPER[1]
    for device, inner in ((left, left.sd[5]), (right, right.sd[1])):
        odd = device.sd[1::2]
        cell.rect(METAL1, box(odd[0].left, bar_bottom, odd[-1].right, bar_top))
        for column in odd:
            cell.rect(METAL1, box(column.left, column.bottom, column.right, bar_top))
        cell.rect(METAL1, box(inner.left, bar_top, inner.right, top))

    # loads, crossed over with MLB above MA and MLA above MB, gate bars under the VBP track
    load = cell.draft("MLA")
    reach = load.sd[-1].right - load.activ.center().x
    x = left.sd[5].center().x - PAD_UPPER[0] - METAL1_SPACE - reach
    activ_top = VBP_Y - (cell.bar_contact_y(load, "top") - load.activ.top)
    y = activ_top - load.activ.height() / 2
    load_left = cell.place("MLB", x, y)
    load_right = cell.place("MLA", width - x, y, mirror=True)
    for device in (load_left, load_right):
        cell.gate_bar(device, "top")
        drain = device.sd[1]
        cell.gate_contact(drain.center().x, VBP_Y)
        cell.bias("VBP", drain.center().x)
        cell.rect(METAL1, box(drain.left, CROSS_Y_N - PAD_METAL1[1], drain.right, drain.bottom))
        cell.to_vdd(device.sd[0])
        cell.to_vdd(device.sd[-1])

    # crossing, Y_N over to MLA on the lower run and Y over to MLB on the upper
    for y_run, start, end in ((CROSS_Y_N, left.sd[5], load_right.sd[1]), (CROSS_Y, right.sd[1], load_left.sd[1])):
        x1, x2 = start.center().x, end.center().x
        cell.wire(METAL2, [(x1, y_run), (x2, y_run)], width=template.PIN_WIDTH)
        cell.via(x1, y_run, along="x", upper_along="x")
        cell.via(x2, y_run, along="x", upper_along="x")
    cell.pin("Y_N", TRACKS["Y_N"], reach=CROSS_Y_N)
    x_y = cell.pin("Y", TRACKS["Y"])
    cell.via(x_y, (bar_bottom + bar_top) / 2, along="x")
