"""ucml_buf and its second drive ucml_buf2: MCML buffer, Z = A, ZN = !A."""

from ..errors import UcslicesError
from ..layout.canvas import BlockFrame, Drawing

PORTS = ["A", "AN", "Z", "ZN", "VBN", "VBP", "VDD", "VSS"]
BLOCK = True
LEF_PORTS = {
    "A": ("INPUT", "SIGNAL"),
    "AN": ("INPUT", "SIGNAL"),
    "Z": ("OUTPUT", "SIGNAL"),
    "ZN": ("OUTPUT", "SIGNAL"),
    "VBN": ("INPUT", "ANALOG"),
    "VBP": ("INPUT", "ANALOG"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}

# drive of each cell, which multiplies every finger count
DRIVES = {"ucml_buf": 1, "ucml_buf2": 2}

# finger widths, lengths and counts at drive 1; totals match cells/ucml_buf*.cdl.
# The pair and the tail share one NMOS string, so their fingers have one width.
# The tail's fingers are those of the bias mirror's diode, 12 against its 5.
NMOS_W, PAIR_L, TAIL_L = 1.0, 0.13, 0.5
LOAD_W, LOAD_L = 0.5, 0.13
PAIR_FINGERS, TAIL_FINGERS = 4, 12

# device rows, as centres of the active strips
NMOS_Y = 1.30
PMOS_Y = 3.05
STRING_X = 0.40

# poly bars over the NMOS row and under the PMOS row, with their contacts
NMOS_BAR = (1.93, 2.06)
NMOS_GATE_Y = 2.08
PMOS_BAR = (2.42, 2.62)
PMOS_GATE_Y = 2.57
T_BUS = (0.44, 0.64)
ZN_TRACK_Y = 3.05
AN_RUN_Y = 1.68


def draw(template, name="ucml_buf"):
    if name not in DRIVES:
        raise UcslicesError(f"{name} is not a drive of ucml_buf, expected one of {', '.join(DRIVES)}")
    drive = DRIVES[name]
    pair, tail = PAIR_FINGERS * drive, TAIL_FINGERS * drive
    frame = BlockFrame(template)
    drawing = Drawing(name, template, PORTS)

    # one NMOS string: MN1 | tail | MN2, sharing the tail node T at every even diffusion
    diffusions = ["T"] + ["ZN", "T"] * (pair // 2) + ["VSS", "T"] * (tail // 2) + ["Z", "T"] * (pair // 2)
    gates = ["A"] * pair + ["VBN"] * tail + ["AN"] * pair
    lengths = [PAIR_L] * pair + [TAIL_L] * tail + [PAIR_L] * pair
    nx = drawing.mos_string("sg13g2_lv_nmos", diffusions, gates, lengths, NMOS_W,
                            STRING_X, NMOS_Y)
    last = len(nx) - 1
    right = pair + tail
    drains = {"ZN": nx[1:pair:2], "VSS": nx[pair + 1:right:2], "Z": nx[right + 1:last:2]}

    # loads right above each half of the pair, so drains line up with the NMOS drains
    px_left = drawing.mos_string("sg13g2_lv_pmos", ["VDD"] + ["ZN", "VDD"] * (pair // 2), ["VBP"] * pair,
                                 [LOAD_L] * pair, LOAD_W, nx[0], PMOS_Y)
    px_right = drawing.mos_string("sg13g2_lv_pmos", ["VDD"] + ["Z", "VDD"] * (pair // 2), ["VBP"] * pair,
                                  [LOAD_L] * pair, LOAD_W, nx[right], PMOS_Y)
    if px_left != nx[0:pair + 1] or px_right != nx[right:]:
        raise UcslicesError(f"{name}: load drains do not line up with the pair's")

    # the same margin on the right as on the left
    width = template.snap_width(nx[-1] + STRING_X)
    nmos_bottom = NMOS_Y - NMOS_W / 2
    nmos_top = NMOS_Y + NMOS_W / 2
    pmos_bottom = PMOS_Y - LOAD_W / 2
    pmos_top = PMOS_Y + LOAD_W / 2
    frame.check_rows(drawing.canvas, nmos_top, pmos_bottom)
    rail_stacks = [round(x, 3) for x in nx[1::2]]
    frame.draw(drawing, width, psd_bottom=frame.nwell_edge, psd_top=template.height - 0.18,
               stacks=rail_stacks)

    # tail node: strips down to a Metal1 bus under the row
    for x in nx[0::2]:
        drawing.shape("Metal1", "T", x - 0.08, T_BUS[0], x + 0.08, nmos_bottom + 0.05)
    drawing.shape("Metal1", "T", nx[0] - 0.08, T_BUS[0], nx[last] + 0.08, T_BUS[1])

    # tail sources jump the bus on Metal2 to the VSS rail
    for x in drains["VSS"]:
        drawing.via1("VSS", x, 1.00, m2_down=1.00)

    # drains run up to the loads
    for net in ("ZN", "Z"):
        for x in drains[net]:
            drawing.shape("Metal1", net, x - 0.08, nmos_bottom + 0.03, x + 0.08, pmos_top - 0.125)

    # load sources up to the VDD rail
    for x in nx[0:pair + 1:2] + nx[right::2]:
        drawing.shape("Metal1", "VDD", x - 0.08, pmos_bottom + 0.12, x + 0.08, template.height)

    # gate bars above the NMOS row, one contact per group
    contacts = {"A": nx[pair // 2], "VBN": nx[pair + tail // 2], "AN": nx[right + pair // 2]}
    for net, first, end in (("A", 0, pair), ("VBN", pair, right), ("AN", right, last)):
        left = nx[first] + _gate_offset(nx, first, lengths[first])
        right_edge = nx[end] - _gate_offset(nx, end - 1, lengths[end - 1])
        drawing.shape("GatPoly", net, left, NMOS_BAR[0], right_edge, NMOS_BAR[1])
        drawing.gate_contact(net, contacts[net], NMOS_GATE_Y)

    # one bar under both loads, contact between them over the tail
    vbp_x = drains["VSS"][0]
    left = nx[0] + _gate_offset(nx, 0, LOAD_L)
    right_edge = nx[last] - _gate_offset(nx, last - 1, LOAD_L)
    drawing.shape("GatPoly", "VBP", left, PMOS_BAR[0], right_edge, PMOS_BAR[1])
    drawing.gate_contact("VBP", vbp_x, PMOS_GATE_Y)
    drawing.via1("VBP", vbp_x, PMOS_GATE_Y)
    drawing.via2("VBP", vbp_x, frame.vbp_y)
    drawing.shape("Metal2", "VBP", vbp_x - 0.20, frame.vbp_y - 0.22, vbp_x + 0.20, frame.vbp_y + 0.18)

    # A: gate contact down to the true data track, out to the left edge
    a_x = contacts["A"]
    drawing.via1("A", a_x, NMOS_GATE_Y, m2_down=NMOS_GATE_Y - frame.true_y)
    drawing.shape("Metal2", "A", 0.0, frame.true_y - 0.10, a_x + 0.10, frame.true_y + 0.10)
    frame.data_pin(drawing, "A", "left", frame.true_y, width)

    # VBN: gate contact down to its Metal3 track
    vbn_x = contacts["VBN"]
    drawing.via1("VBN", vbn_x, NMOS_GATE_Y, m2_down=NMOS_GATE_Y - frame.vbn_y)
    drawing.via2("VBN", vbn_x, frame.vbn_y)

    # AN: gate contact down to Metal3, across to the left edge, up to its pin.
    # The Metal3 run keeps to the middle between the VBN and VBP tracks, since
    # next to VBP it coupled 3 fF into the bias.
    an_x = contacts["AN"]
    an_y = frame.complement_y
    drawing.via1("AN", an_x, NMOS_GATE_Y)
    drawing.shape("Metal2", "AN", an_x - 0.145, AN_RUN_Y - 0.105, an_x + 0.145, 2.40)
    drawing.via2("AN", an_x, AN_RUN_Y)
    drawing.shape("Metal3", "AN", 0.145, AN_RUN_Y - 0.105, an_x + 0.145, AN_RUN_Y + 0.105)
    drawing.shape("Metal3", "AN", 0.145, AN_RUN_Y - 0.105, 0.435, an_y + 0.10)
    drawing.via2("AN", 0.29, an_y)
    drawing.shape("Metal2", "AN", 0.0, an_y - 0.20, 0.48, an_y + 0.20)
    frame.data_pin(drawing, "AN", "left", an_y, width)

    # Z: drains to the true track at the right edge
    for x in drains["Z"]:
        drawing.via1("Z", x, frame.true_y)
    drawing.shape("Metal2", "Z", drains["Z"][0] - 0.145, frame.true_y - 0.10, width, frame.true_y + 0.10)
    frame.data_pin(drawing, "Z", "right", frame.true_y, width)

    # ZN: drains along a Metal2 track over the loads, down to its pin at the right edge
    for x in drains["ZN"]:
        drawing.via1("ZN", x, ZN_TRACK_Y)
    drawing.shape("Metal2", "ZN", drains["ZN"][0] - 0.145, ZN_TRACK_Y - 0.10, width - 0.28, ZN_TRACK_Y + 0.10)
    drawing.shape("Metal2", "ZN", width - 0.48, an_y - 0.10, width - 0.28, ZN_TRACK_Y + 0.10)
    frame.data_pin(drawing, "ZN", "right", an_y, width)

    return drawing, width


def _gate_offset(nx, index, length):
    """Distance from a diffusion centre to the near edge of the gate beside it."""
    return (nx[index + 1] - nx[index]) / 2 - length / 2
