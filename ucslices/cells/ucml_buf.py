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

# Metal2 rung of a twist in the output pair, and half the distance between its vias
RUNG_Y = 1.68
RUNG_HALF = 0.48

# share of the crossing that Z spends on the upper track, beside VBP. Past one
# half, it offsets ZN's Metal2 over the loads and Z's under them.
Z_HIGH_SHARE = 0.54

# half the length of AN's Metal3 hop over A's gate contact
HOP_HALF = 0.50


def draw(template, name="ucml_buf", frame=None):
    if name not in DRIVES:
        raise UcslicesError(f"{name} is not a drive of ucml_buf, expected one of {', '.join(DRIVES)}")
    drive = DRIVES[name]
    pair, tail = PAIR_FINGERS * drive, TAIL_FINGERS * drive
    frame = BlockFrame(template) if frame is None else frame
    drawing = Drawing(name, template, PORTS)

    # one NMOS string: MN1 | MN2 | tail, sharing the tail node T at every even diffusion
    diffusions = ["T"] + ["ZN", "T"] * (pair // 2) + ["Z", "T"] * (pair // 2) + ["VSS", "T"] * (tail // 2)
    gates = ["A"] * pair + ["AN"] * pair + ["VBN"] * tail
    lengths = [PAIR_L] * (2 * pair) + [TAIL_L] * tail
    nx = drawing.mos_string("sg13g2_lv_nmos", diffusions, gates, lengths, NMOS_W,
                            STRING_X, NMOS_Y)
    last = len(nx) - 1
    boundary = 2 * pair
    drains = {"ZN": nx[1:pair:2], "Z": nx[pair + 1:boundary:2], "VSS": nx[boundary + 1:last:2]}

    # loads right above the pair, so drains line up with the NMOS drains
    loads = ["VDD"] + ["ZN", "VDD"] * (pair // 2) + ["Z", "VDD"] * (pair // 2)
    px = drawing.mos_string("sg13g2_lv_pmos", loads, ["VBP"] * (2 * pair), [LOAD_L] * (2 * pair), LOAD_W,
                            nx[0], PMOS_Y)
    if px != nx[:boundary + 1]:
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
        drawing.via1("VSS", x, 1.00, m2_down=1.00 - frame.vss_y)

    # drains run up to the loads
    for net in ("ZN", "Z"):
        for x in drains[net]:
            drawing.shape("Metal1", net, x - 0.08, nmos_bottom + 0.03, x + 0.08, pmos_top - 0.125)

    # load sources up to the VDD rail
    for x in nx[0:boundary + 1:2]:
        drawing.shape("Metal1", "VDD", x - 0.08, pmos_bottom + 0.12, x + 0.08, frame.vdd_y)

    # gate bars above the NMOS row, one contact per group
    contacts = {"A": nx[pair // 2], "AN": nx[pair + pair // 2], "VBN": nx[boundary + tail // 2]}
    for net, first, end in (("A", 0, pair), ("AN", pair, boundary), ("VBN", boundary, last)):
        left = nx[first] + _gate_offset(nx, first, lengths[first])
        right_edge = nx[end] - _gate_offset(nx, end - 1, lengths[end - 1])
        drawing.shape("GatPoly", net, left, NMOS_BAR[0], right_edge, NMOS_BAR[1])
        drawing.gate_contact(net, contacts[net], NMOS_GATE_Y)

    # one bar under the loads, its contact over the first tail source
    vbp_x = drains["VSS"][0]
    left = nx[0] + _gate_offset(nx, 0, LOAD_L)
    drawing.shape("GatPoly", "VBP", left, PMOS_BAR[0], vbp_x + 0.15, PMOS_BAR[1])
    drawing.gate_contact("VBP", vbp_x, PMOS_GATE_Y)
    drawing.via1("VBP", vbp_x, PMOS_GATE_Y)
    frame.track_via(drawing, "VBP", vbp_x, frame.vbp_y)
    drawing.shape("Metal2", "VBP", vbp_x - 0.20, frame.vbp_y - 0.22, vbp_x + 0.20, frame.vbp_y + 0.18)

    # VBN: gate contact down to its Metal3 track
    vbn_x = contacts["VBN"]
    drawing.via1("VBN", vbn_x, NMOS_GATE_Y, m2_down=NMOS_GATE_Y - frame.vbn_y)
    frame.track_via(drawing, "VBN", vbn_x, frame.vbn_y)

    low, high = frame.true_y, frame.complement_y

    # A: along the true track to its gate contact
    a_x, an_x = contacts["A"], contacts["AN"]
    drawing.shape("Metal2", "A", 0.0, low - 0.10, a_x + 0.10, low + 0.10)
    drawing.via1("A", a_x, NMOS_GATE_Y, m2_down=NMOS_GATE_Y - low)
    frame.data_pin(drawing, "A", "left", low, width)

    # AN: along the complement track, under A's contact on Metal3 at mid height
    hop = (a_x - HOP_HALF, a_x + HOP_HALF)
    drawing.shape("Metal2", "AN", 0.0, high - 0.10, hop[0], high + 0.10)
    for x in hop:
        drawing.via2("AN", x, high)
        drawing.shape("Metal3", "AN", x - 0.10, RUNG_Y - 0.10, x + 0.10, high)
    drawing.shape("Metal3", "AN", hop[0] - 0.10, RUNG_Y - 0.10, hop[1] + 0.10, RUNG_Y + 0.10)
    drawing.shape("Metal2", "AN", hop[1], high - 0.10, an_x, high + 0.10)
    drawing.via1("AN", an_x, NMOS_GATE_Y, m2_up=high - NMOS_GATE_Y)
    drawing.shape("Metal2", "AN", an_x - 0.25, NMOS_GATE_Y - 0.15, an_x + 0.25, high + 0.15)
    frame.data_pin(drawing, "AN", "left", high, width)

    # Z and ZN gather their drains on Metal2 and rise to Metal3 at the tail's first diffusion
    rise_x = nx[boundary]
    for x in drains["Z"]:
        drawing.via1("Z", x, low)
    drawing.shape("Metal2", "Z", drains["Z"][0] - 0.145, low - 0.10, rise_x, low + 0.10)
    frame.track_via(drawing, "Z", rise_x, low)
    for x in drains["ZN"]:
        drawing.via1("ZN", x, ZN_TRACK_Y)
    drawing.shape("Metal2", "ZN", drains["ZN"][0] - 0.145, ZN_TRACK_Y - 0.10, rise_x + 0.10, ZN_TRACK_Y + 0.10)
    drawing.shape("Metal2", "ZN", rise_x - 0.10, high, rise_x + 0.10, ZN_TRACK_Y + 0.10)
    frame.track_via(drawing, "ZN", rise_x, high)

    # without data tracks the outputs keep their pins on the drains' Metal2
    if not frame.tracks:
        return drawing, width

    # Z and ZN cross the tail on Metal3 as a pair, on the data tracks' heights,
    # twisted twice so that each spends half its length beside each bias
    # track. One output beside VBN alone moved the bias at every edge, and the
    # falls of the stage stretched by a half.
    # The pair's Metal3 stops 0.215 um short of the right edge, so that it keeps
    # its spacing to ucml_xor2's feed-through tracks, which run edge to edge.
    end = width - 0.36
    length = end - rise_x
    jogs = _twist_places(rise_x + (1 - Z_HIGH_SHARE) * length / 2, Z_HIGH_SHARE * length,
                         drains["VSS"], (vbn_x, vbp_x), rise_x, end)
    if jogs is None:
        raise UcslicesError(f"{name}: no room in the tail for both twists of the output pair")
    twists = list(jogs)
    _twist(drawing, jog="Z", rung="ZN", x=twists[0], low=low, high=high)
    _twist(drawing, jog="ZN", rung="Z", x=twists[1], low=low, high=high)
    _run(drawing, "Z", rise_x, twists[0] + 0.10, low)
    _run(drawing, "ZN", rise_x, twists[0] - RUNG_HALF, high)
    _run(drawing, "Z", twists[0] - 0.10, twists[1] - RUNG_HALF, high)
    _run(drawing, "ZN", twists[0] + RUNG_HALF, twists[1] + 0.10, low)
    _run(drawing, "Z", twists[1] + RUNG_HALF, end, low)
    _run(drawing, "ZN", twists[1] - 0.10, end, high)

    # right edge: down to the pins
    for net, y in (("Z", low), ("ZN", high)):
        drawing.via2(net, end, y)
        drawing.shape("Metal2", net, width - 0.76, y - 0.10, width, y + 0.10)
        frame.data_pin(drawing, net, "right", y, width)

    return drawing, width


def _twist_places(first, span, sources, risers, left, right):
    """Jog positions near first and first + span whose rung vias clear the tail
    sources' jumpers, the bias risers and the pair's ends; None if there are none."""
    grid = 0.005

    def clear(x):
        before, after = x - RUNG_HALF, x + RUNG_HALF
        return (all(abs(after - source) >= 0.5 for source in sources)
                and all(riser < before - 0.56 or riser > after + 0.56 for riser in risers)
                and before - 0.5 > left and after + 0.5 < right)

    def nearest(target, lowest):
        steps = int(round(span / grid)) + 1
        for step in range(steps):
            for x in (target + step * grid, target - step * grid):
                x = round(round(x / grid) * grid, 3)
                if x >= lowest and clear(x):
                    return x
        return None

    one = nearest(first, left)
    if one is None:
        return None
    two = nearest(one + span, one + 2 * RUNG_HALF + 0.5)
    return None if two is None else (one, two)


def _run(drawing, net, left, right, y):
    """A Metal3 run of the input pair."""
    drawing.shape("Metal3", net, left, y - 0.10, right, y + 0.10)


def _twist(drawing, jog, rung, x, low, high):
    """jog steps up from the low track to the high one on Metal3 at x, and rung
    steps down under it on Metal2."""
    drawing.shape("Metal3", jog, x - 0.10, low - 0.10, x + 0.10, high + 0.10)
    before, after = x - RUNG_HALF, x + RUNG_HALF
    drawing.via2(rung, before, high)
    drawing.metal2_line(rung, [(before, high), (before, RUNG_Y), (after, RUNG_Y), (after, low)])
    drawing.via2(rung, after, low)


def _gate_offset(nx, index, length):
    """Distance from a diffusion centre to the near edge of the gate beside it."""
    return (nx[index + 1] - nx[index]) / 2 - length / 2
