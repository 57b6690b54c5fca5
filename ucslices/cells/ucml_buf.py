"""ucml_buf: MCML buffer, Z = A, ZN = !A."""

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

# finger widths and lengths; totals match cells/ucml_buf.cdl. The pair and
# the tail share one NMOS string, so their fingers have one width.
NMOS_W, PAIR_L, TAIL_L = 1.0, 0.13, 0.25
LOAD_W, LOAD_L = 0.5, 0.13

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


def draw(template):
    frame = BlockFrame(template)
    drawing = Drawing("ucml_buf", template, PORTS)

    # one NMOS string: MN1 | tail | MN2, sharing the tail node T at the joints
    diffusions = "T ZN T ZN T VSS T VSS T Z T Z T".split()
    gates = ["A"] * 4 + ["VBN"] * 4 + ["AN"] * 4
    lengths = [PAIR_L] * 4 + [TAIL_L] * 4 + [PAIR_L] * 4
    nx = drawing.mos_string("sg13g2_lv_nmos", diffusions, gates, lengths, NMOS_W,
                            STRING_X, NMOS_Y)

    # loads right above each half of the pair, so drains line up with the NMOS drains
    px_left = drawing.mos_string("sg13g2_lv_pmos", "VDD ZN VDD ZN VDD".split(), ["VBP"] * 4,
                                 [LOAD_L] * 4, LOAD_W, nx[0], PMOS_Y)
    px_right = drawing.mos_string("sg13g2_lv_pmos", "VDD Z VDD Z VDD".split(), ["VBP"] * 4,
                                  [LOAD_L] * 4, LOAD_W, nx[8], PMOS_Y)
    if px_left != nx[0:5] or px_right != nx[8:13]:
        raise UcslicesError("ucml_buf: load drains do not line up with the pair's")

    # the same margin on the right as on the left
    width = template.snap_width(nx[-1] + STRING_X)
    nmos_bottom = NMOS_Y - NMOS_W / 2
    nmos_top = NMOS_Y + NMOS_W / 2
    pmos_bottom = PMOS_Y - LOAD_W / 2
    pmos_top = PMOS_Y + LOAD_W / 2
    frame.check_rows(drawing.canvas, nmos_top, pmos_bottom)
    rail_stacks = [round(x, 3) for x in (nx[1], nx[3], nx[5], nx[7], nx[9], nx[11])]
    frame.draw(drawing, width, psd_bottom=frame.nwell_edge, psd_top=template.height - 0.18,
               stacks=rail_stacks)

    # tail node: strips down to a Metal1 bus under the row
    for x in nx[0::2]:
        drawing.shape("Metal1", "T", x - 0.08, T_BUS[0], x + 0.08, nmos_bottom + 0.05)
    drawing.shape("Metal1", "T", nx[0] - 0.08, T_BUS[0], nx[12] + 0.08, T_BUS[1])

    # tail sources jump the bus on Metal2 to the VSS rail
    for x in (nx[5], nx[7]):
        drawing.via1("VSS", x, 1.00, m2_down=1.00)

    # drains run up to the loads
    for x in (nx[1], nx[3]):
        drawing.shape("Metal1", "ZN", x - 0.08, nmos_bottom + 0.03, x + 0.08, pmos_top - 0.125)
    for x in (nx[9], nx[11]):
        drawing.shape("Metal1", "Z", x - 0.08, nmos_bottom + 0.03, x + 0.08, pmos_top - 0.125)

    # load sources up to the VDD rail
    for x in nx[0:5:2] + nx[8:13:2]:
        drawing.shape("Metal1", "VDD", x - 0.08, pmos_bottom + 0.12, x + 0.08, template.height)

    # gate bars above the NMOS row, one contact per group
    for net, first, last, contact_x in (("A", 0, 4, nx[2]), ("VBN", 4, 8, nx[6]),
                                        ("AN", 8, 12, nx[10])):
        left = nx[first] + _gate_offset(nx, first, lengths[first])
        right = nx[last] - _gate_offset(nx, last - 1, lengths[last - 1])
        drawing.shape("GatPoly", net, left, NMOS_BAR[0], right, NMOS_BAR[1])
        drawing.gate_contact(net, contact_x, NMOS_GATE_Y)

    # one bar under both loads, contact between them over the tail
    left = nx[0] + _gate_offset(nx, 0, LOAD_L)
    right = nx[12] - _gate_offset(nx, 11, LOAD_L)
    drawing.shape("GatPoly", "VBP", left, PMOS_BAR[0], right, PMOS_BAR[1])
    drawing.gate_contact("VBP", nx[5], PMOS_GATE_Y)
    drawing.via1("VBP", nx[5], PMOS_GATE_Y)
    drawing.via2("VBP", nx[5], frame.vbp_y)
    drawing.shape("Metal2", "VBP", nx[5] - 0.20, frame.vbp_y - 0.22, nx[5] + 0.20, frame.vbp_y + 0.18)

    # A: gate contact down to the true data track, out to the left edge
    drawing.via1("A", nx[2], NMOS_GATE_Y, m2_down=NMOS_GATE_Y - frame.true_y)
    drawing.shape("Metal2", "A", 0.0, frame.true_y - 0.10, nx[2] + 0.10, frame.true_y + 0.10)
    frame.data_pin(drawing, "A", "left", frame.true_y, width)

    # VBN: gate contact down to its Metal3 track
    drawing.via1("VBN", nx[6], NMOS_GATE_Y, m2_down=NMOS_GATE_Y - frame.vbn_y)
    drawing.via2("VBN", nx[6], frame.vbn_y)

    # AN: gate contact up to Metal3, across to the left edge, down to its pin
    an_y = frame.complement_y
    drawing.via1("AN", nx[10], NMOS_GATE_Y)
    drawing.via2("AN", nx[10], NMOS_GATE_Y)
    drawing.shape("Metal2", "AN", nx[10] - 0.145, 1.70, nx[10] + 0.145, 2.40)
    drawing.shape("Metal3", "AN", 0.145, NMOS_GATE_Y - 0.105, nx[10] + 0.145, an_y + 0.10)
    drawing.via2("AN", 0.29, an_y)
    drawing.shape("Metal2", "AN", 0.0, an_y - 0.20, 0.48, an_y + 0.20)
    frame.data_pin(drawing, "AN", "left", an_y, width)

    # Z: drains to the true track at the right edge
    for x in (nx[9], nx[11]):
        drawing.via1("Z", x, frame.true_y)
    drawing.shape("Metal2", "Z", nx[9] - 0.145, frame.true_y - 0.10, width, frame.true_y + 0.10)
    frame.data_pin(drawing, "Z", "right", frame.true_y, width)

    # ZN: drains along a Metal2 track over the loads, down to its pin at the right edge
    for x in (nx[1], nx[3]):
        drawing.via1("ZN", x, ZN_TRACK_Y)
    drawing.shape("Metal2", "ZN", nx[1] - 0.145, ZN_TRACK_Y - 0.10, width - 0.28, ZN_TRACK_Y + 0.10)
    drawing.shape("Metal2", "ZN", width - 0.48, an_y - 0.10, width - 0.28, ZN_TRACK_Y + 0.10)
    frame.data_pin(drawing, "ZN", "right", an_y, width)

    return drawing, width


def _gate_offset(nx, index, length):
    """Distance from a diffusion centre to the near edge of the gate beside it."""
    return (nx[index + 1] - nx[index]) / 2 - length / 2
