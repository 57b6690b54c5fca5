"""ucml_xor2: MCML XOR2, Z = A ^ B, ZN = !Z, with B at CMOS level."""

from ..errors import UcslicesError
from ..layout.canvas import BlockFrame, Drawing

PORTS = ["A", "AN", "B", "BN", "Z", "ZN", "VBN", "VBP", "VDD", "VSS", "FEED", "FEEDN"]
BLOCK = True
LEF_PORTS = {
    "A": ("INPUT", "SIGNAL"),
    "AN": ("INPUT", "SIGNAL"),
    "B": ("INPUT", "SIGNAL"),
    "BN": ("INPUT", "SIGNAL"),
    "Z": ("OUTPUT", "SIGNAL"),
    "ZN": ("OUTPUT", "SIGNAL"),
    "VBN": ("INPUT", "ANALOG"),
    "VBP": ("INPUT", "ANALOG"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
    "FEED": ("INOUT", "SIGNAL"),
    "FEEDN": ("INOUT", "SIGNAL"),
}
# FEED and FEEDN are only the frame's feed-through tracks, so a variant
# drawn without tracks has neither.
TRACK_PORTS = ("FEED", "FEEDN")

# finger widths and lengths; totals match cells/ucml_xor2.cdl
NMOS_W, PAIR_L, SWITCH_L, TAIL_L = 1.0, 0.13, 0.13, 0.5
LOAD_W, LOAD_L = 0.5, 0.13
PAIR_FINGERS, SWITCH_FINGERS, TAIL_FINGERS = 4, 9, 12

# device rows, as centres of the active strips
NMOS_Y = 1.30
PMOS_Y = 3.05
STRING_X = 0.40

# Both top pairs sit at the left, the S2 pair on a string of its own. A's
# fingers meet across the gap between the strings, where their contact
# drops to A's line below AN's.
PAIR_GAP = 1.02

# poly bars above the NMOS row (pairs and switches), below it (tail) and under the loads
NMOS_BAR = (1.93, 2.06)
NMOS_GATE_Y = 2.08
TAIL_BAR = (0.54, 0.67)
TAIL_GATE_Y = 0.52
PMOS_BAR = (2.42, 2.62)
PMOS_GATE_Y = 2.47

# Metal1: the pair sources under the row, the tail node and the drain
# jumpers over it, and ZN's run over the switches and the tail
SOURCE_BUS = (0.44, 0.64)
T_BUS = (2.37, 2.53)
JUMPER = (2.37, 2.53)
ZN_Y = 2.82

# Metal2: A's line under AN's, Z under the VDD strap, and S2's line back
# from the BN switch, which steps up over the feed-through's rungs
A_LINE_Y = 1.67
Z_LINE_Y = 3.35
Z_VIA_Y = 3.23
S2_LINE_Y = 1.26
S2_STEP_Y = 2.10
SWITCH_PIN_TOP = 3.04

# The feed-through is twisted twice, with a Metal2 rung under each Metal3
# jog. FEED_LOW_SHARE is the part of the width that FEED spends on the low
# track, beside VBN.
RUNG_HALF = 0.48
FEED_LOW_SHARE = 0.50

# Metal2 clearance kept by the rungs and S2's steps
CLEAR = 0.21

# The NMOS strings, left to right. The second runs from the S1 pair through
# the B switch, the tail and the BN switch, sharing diffusion at every joint.
# A switch joins a source node to the tail node, so its finger count is odd.
S2_PAIR = "S2 Z S2 Z S2 ZN S2 ZN S2".split()
S2_GROUPS = [("AN", PAIR_FINGERS, PAIR_L), ("A", PAIR_FINGERS, PAIR_L)]
MAIN = ("S1 Z S1 Z S1 ZN S1 ZN S1 "
        "T S1 T S1 T S1 T S1 T "
        "VSS T VSS T VSS T VSS T VSS T VSS T "
        "S2 T S2 T S2 T S2 T S2").split()
MAIN_GROUPS = [("A", PAIR_FINGERS, PAIR_L), ("AN", PAIR_FINGERS, PAIR_L), ("B", SWITCH_FINGERS, SWITCH_L),
               ("VBN", TAIL_FINGERS, TAIL_L), ("BN", SWITCH_FINGERS, SWITCH_L)]


def _string(name, diffusions, plan):
    """Gate nets, lengths and (net, first, last diffusion) of each group of fingers."""
    gates, lengths, groups = [], [], []
    for net, fingers, length in plan:
        groups.append((net, len(gates), len(gates) + fingers))
        gates += [net] * fingers
        lengths += [length] * fingers
    if len(diffusions) != len(gates) + 1:
        raise UcslicesError(f"ucml_xor2: {len(diffusions)} diffusions for {len(gates)} fingers in the {name} string")
    return gates, lengths, groups


def draw(template, frame=None):
    frame = BlockFrame(template) if frame is None else frame
    drawing = Drawing("ucml_xor2", template, PORTS)
    low, high = frame.feed_true_y, frame.feed_complement_y
    if not (frame.vbn_y < low < high < frame.vbp_y) or abs(high - low - template.track) > 1e-6:
        raise UcslicesError(f"ucml_xor2: FEED and FEEDN must be on adjacent tracks between VBN and VBP "
                            f"for their twist, not at {low} um and {high} um")

    # strings
    gates, lengths, p_groups = _string("S2 pair", S2_PAIR, S2_GROUPS)
    px = drawing.mos_string("sg13g2_lv_nmos", S2_PAIR, gates, lengths, NMOS_W, STRING_X, NMOS_Y)
    p_lengths = lengths
    gates, lengths, m_groups = _string("main", MAIN, MAIN_GROUPS)
    mx = drawing.mos_string("sg13g2_lv_nmos", MAIN, gates, lengths, NMOS_W, round(px[-1] + PAIR_GAP, 3),
                            NMOS_Y)
    for name, xs, diffusions in (("S2 pair", px, S2_PAIR), ("main", mx, MAIN)):
        if len(xs) != len(diffusions):
            raise UcslicesError(f"ucml_xor2: {len(xs)} contacted diffusions for {len(diffusions)} drawn "
                                f"in the {name} string")
    b_last = m_groups[2][2]
    tail_first, tail_last = m_groups[3][1:]
    bn_first, bn_last = m_groups[4][1:]

    def columns(xs, diffusions, net, first=0, last=None):
        last = len(diffusions) - 1 if last is None else last
        return [xs[index] for index in range(first, last + 1) if diffusions[index] == net]

    # loads over the S2 pair, drains above its drains
    loads = "VDD Z VDD Z VDD ZN VDD ZN VDD".split()
    lx = drawing.mos_string("sg13g2_lv_pmos", loads, ["VBP"] * 8, [LOAD_L] * 8, LOAD_W, px[0], PMOS_Y)
    if lx != px:
        raise UcslicesError("ucml_xor2: load drains do not line up with the S2 pair's")

    width = template.snap_width(mx[-1] + STRING_X)
    nmos_bottom = NMOS_Y - NMOS_W / 2
    nmos_top = NMOS_Y + NMOS_W / 2
    pmos_bottom = PMOS_Y - LOAD_W / 2
    pmos_top = PMOS_Y + LOAD_W / 2
    frame.check_rows(drawing.canvas, nmos_top, pmos_bottom)

    z_p, zn_p = columns(px, S2_PAIR, "Z"), columns(px, S2_PAIR, "ZN")
    z_m, zn_m = columns(mx, MAIN, "Z", 0, 8), columns(mx, MAIN, "ZN", 0, 8)
    vss = columns(mx, MAIN, "VSS")
    # The VDD rail's stacks stay beyond both ends of Z's Metal2 line, whose
    # Metal2 would come too near theirs.
    stacks = sorted(round(x, 3) for x in z_p + zn_p + z_m + zn_m + vss)
    frame.clear_gate_contact(TAIL_GATE_Y)
    frame.draw(drawing, width, psd_bottom=frame.nwell_edge, psd_top=template.height - 0.18, stacks=stacks,
               vdd_stacks=[px[0], mx[-1]])

    # pair and switch sources down to their buses under the row
    for net, xs in (("S2", columns(px, S2_PAIR, "S2")), ("S1", columns(mx, MAIN, "S1")),
                    ("S2", columns(mx, MAIN, "S2", bn_first))):
        for x in xs:
            drawing.shape("Metal1", net, x - 0.08, SOURCE_BUS[0], x + 0.08, nmos_bottom + 0.05)
        drawing.shape("Metal1", net, xs[0] - 0.08, SOURCE_BUS[0], xs[-1] + 0.08, SOURCE_BUS[1])

    # tail sources straight down to the VSS rail
    for x in vss:
        drawing.shape("Metal1", "VSS", x - 0.08, frame.vss_y, x + 0.08, nmos_bottom + 0.05)

    # tail node up to its bus over the row
    t_columns = columns(mx, MAIN, "T")
    for x in t_columns:
        drawing.shape("Metal1", "T", x - 0.08, nmos_top - 0.05, x + 0.08, T_BUS[1])
    drawing.shape("Metal1", "T", t_columns[0] - 0.08, T_BUS[0], t_columns[-1] + 0.08, T_BUS[1])

    # drains up to the loads over the S2 pair and to jumpers over the row
    for net, xs, top in (("Z", z_p, pmos_top - 0.125), ("ZN", zn_p, pmos_top - 0.125),
                         ("Z", z_m, JUMPER[1]), ("ZN", zn_m, JUMPER[1])):
        for x in xs:
            drawing.shape("Metal1", net, x - 0.08, nmos_bottom + 0.03, x + 0.08, top)
        drawing.shape("Metal1", net, xs[0] - 0.08, JUMPER[0], xs[-1] + 0.08, JUMPER[1])

    # load sources up to the VDD rail
    for x in px[0::2]:
        drawing.shape("Metal1", "VDD", x - 0.08, pmos_bottom + 0.12, x + 0.08, frame.vdd_y)

    # gate bars: AN on each pair, one contact each on a source between its drains
    bars = {}
    for net, first, last in p_groups:
        bars.setdefault(net, []).append((px[first] + _gate_offset(px, first, p_lengths[first]),
                                         px[last] - _gate_offset(px, last - 1, p_lengths[last - 1])))
    for net, first, last in m_groups:
        if net == "VBN":
            continue
        bars.setdefault(net, []).append((mx[first] + _gate_offset(mx, first, lengths[first]),
                                         mx[last] - _gate_offset(mx, last - 1, lengths[last - 1])))
    an_contacts = [px[2], mx[6]]
    for left, right in bars["AN"]:
        drawing.shape("GatPoly", "AN", left, NMOS_BAR[0], right, NMOS_BAR[1])
    for x in an_contacts:
        drawing.gate_contact("AN", x, NMOS_GATE_Y)
    for net, x in (("B", mx[b_last - 1]), ("BN", mx[bn_last - 2])):
        (left, right), = bars[net]
        drawing.shape("GatPoly", net, left, NMOS_BAR[0], right, NMOS_BAR[1])
        drawing.gate_contact(net, x, NMOS_GATE_Y)
        drawing.via1(net, x, NMOS_GATE_Y)
        drawing.pin("Metal2", net, x - 0.145, NMOS_GATE_Y - 0.10, x + 0.145, SWITCH_PIN_TOP)
    b_pin, bn_pin = mx[b_last - 1], mx[bn_last - 2]

    # A: one bar across both strings, with its contact in the gap at A's line
    (a_left, _), (_, a_right) = bars["A"]
    a_x = round((px[-1] + mx[0]) / 2, 3)
    drawing.shape("GatPoly", "A", a_left, NMOS_BAR[0], a_right, NMOS_BAR[1])
    drawing.shape("GatPoly", "A", a_x - 0.15, A_LINE_Y, a_x + 0.15, NMOS_BAR[1])
    drawing.gate_contact("A", a_x, A_LINE_Y)
    drawing.via1("A", a_x, A_LINE_Y)

    # the tail's bar lies under the row, clear of the tail node's bus above it
    left = mx[tail_first] + _gate_offset(mx, tail_first, TAIL_L)
    right = mx[tail_last] - _gate_offset(mx, tail_last - 1, TAIL_L)
    drawing.shape("GatPoly", "VBN", left, TAIL_BAR[0], right, TAIL_BAR[1])
    vbn_x = mx[(tail_first + tail_last) // 2]
    if MAIN[(tail_first + tail_last) // 2] != "T":
        raise UcslicesError("ucml_xor2: the VBN contact must sit below a tail-node diffusion")
    drawing.gate_contact("VBN", vbn_x, TAIL_GATE_Y)
    drawing.via1("VBN", vbn_x, TAIL_GATE_Y, m2_up=frame.vbn_y - TAIL_GATE_Y)
    frame.track_via(drawing, "VBN", vbn_x, frame.vbn_y)

    # One bar under both loads, contact between the Z and ZN loads. AN's line
    # passes under it, so the contact goes straight up to the VBP track, and
    # its Metal2 reaches up between Z's and ZN's vias for the minimum area.
    left = px[0] + _gate_offset(px, 0, LOAD_L)
    right = px[8] - _gate_offset(px, 7, LOAD_L)
    vbp_x = px[4]
    drawing.shape("GatPoly", "VBP", left, PMOS_BAR[0], right, PMOS_BAR[1])
    drawing.gate_contact("VBP", vbp_x, PMOS_GATE_Y)
    drawing.via1("VBP", vbp_x, frame.vbp_y)
    frame.track_via(drawing, "VBP", vbp_x, frame.vbp_y)
    drawing.shape("Metal2", "VBP", vbp_x - 0.145, frame.vbp_y - 0.10, vbp_x + 0.145, frame.vbp_y + 0.40)

    # A: in on the true track, up to its line over the S2 pair
    true_y, complement_y = frame.true_y, frame.complement_y
    frame.data_pin(drawing, "A", "left", true_y, width)
    drawing.shape("Metal2", "A", 0.28, true_y - 0.10, 0.48, A_LINE_Y + 0.10)
    drawing.shape("Metal2", "A", 0.28, A_LINE_Y - 0.10, a_x + 0.145, A_LINE_Y + 0.10)

    # AN: in on the complement track, over both of its gate contacts
    frame.data_pin(drawing, "AN", "left", complement_y, width)
    drawing.shape("Metal2", "AN", 0.0, complement_y - 0.10, an_contacts[-1] + 0.145, complement_y + 0.10)
    for x in an_contacts:
        drawing.via1("AN", x, NMOS_GATE_Y)

    # Z and ZN: Metal2 lines over the pairs, Z's on to the right edge under
    # the VDD strap and ZN's down to Metal1 over the tail node
    for x in (z_p[-1], z_m[-1]):
        drawing.shape("Metal1", "Z", x - 0.08, JUMPER[1] - 0.05, x + 0.08, Z_VIA_Y)
        drawing.via1("Z", x, Z_VIA_Y)
    for x in (zn_p[0], zn_m[-1]):
        drawing.shape("Metal1", "ZN", x - 0.08, JUMPER[1] - 0.05, x + 0.08, ZN_Y + 0.08)
        drawing.via1("ZN", x, ZN_Y)
    drawing.shape("Metal2", "ZN", zn_p[0] - 0.145, ZN_Y - 0.10, zn_m[-1] + 0.145, ZN_Y + 0.10)

    # Without data tracks the outputs keep their pins on the Metal2 that joins
    # both pairs, and with no feed-through S2's line runs straight.
    if not frame.tracks:
        drawing.pin("Metal2", "Z", z_p[-1] - 0.145, Z_LINE_Y - 0.10, z_m[-1] + 0.145, Z_LINE_Y + 0.10)
        drawing.pin("Metal2", "ZN", zn_p[0] - 0.145, ZN_Y - 0.10, zn_m[-1] + 0.145, ZN_Y + 0.10)
        _s2_line(drawing, [(px[-1], S2_LINE_Y), (columns(mx, MAIN, "S2", bn_first)[0], S2_LINE_Y)])
        return drawing, width

    # right edge: Z drops left of the BN pin, ZN right of it
    z_drop = round(bn_pin - 0.145 - CLEAR - 0.10 - 0.30, 3)
    zn_drop = round(width - 0.38, 3)
    if zn_drop - 0.10 < bn_pin + 0.145 + CLEAR - 1e-6:
        raise UcslicesError("ucml_xor2: no room for ZN's drop right of the BN pin")
    drawing.shape("Metal2", "Z", z_p[-1] - 0.145, Z_LINE_Y - 0.10, z_drop + 0.10, Z_LINE_Y + 0.10)
    drawing.shape("Metal2", "Z", z_drop - 0.10, true_y - 0.10, z_drop + 0.10, Z_LINE_Y + 0.10)
    drawing.shape("Metal2", "Z", z_drop - 0.10, true_y - 0.10, width, true_y + 0.10)
    frame.data_pin(drawing, "Z", "right", true_y, width)
    drawing.shape("Metal1", "ZN", zn_m[-1] - 0.08, ZN_Y - 0.08, zn_drop + 0.145, ZN_Y + 0.08)
    drawing.via1("ZN", zn_drop, ZN_Y)
    drawing.shape("Metal2", "ZN", zn_drop - 0.10, complement_y - 0.10, zn_drop + 0.10, ZN_Y + 0.10)
    drawing.shape("Metal2", "ZN", zn_drop - 0.10, complement_y - 0.10, width, complement_y + 0.10)
    frame.data_pin(drawing, "ZN", "right", complement_y, width)

    # feed-through, twisted twice
    s2_end = columns(mx, MAIN, "S2", bn_first)[0]
    rung_keep_out = [(0.0, a_x + 0.145), (b_pin - 0.145, b_pin + 0.145), (s2_end - 0.15, s2_end + 0.15),
                     (z_drop - 0.10, width)]
    step_keep_out = [(0.0, an_contacts[-1] + 0.145), (b_pin - 0.145, b_pin + 0.145)]
    twists = _twist_places(width, rung_keep_out, step_keep_out, s2_end)
    if twists is None:
        raise UcslicesError("ucml_xor2: no room for both twists of the feed-through")
    _feed(drawing, width, twists, low, high)

    # S2: from the S2 pair to the BN switch, stepping over the rungs in its way
    points = [(px[-1], S2_LINE_Y)]
    for x in twists:
        reach = RUNG_HALF + 0.145 + CLEAR + 0.20
        if x - RUNG_HALF - 0.145 - CLEAR <= s2_end + 0.15:
            points += [(x - reach, S2_LINE_Y), (x - reach, S2_STEP_Y),
                       (x + reach, S2_STEP_Y), (x + reach, S2_LINE_Y)]
    points.append((s2_end, S2_LINE_Y))
    _s2_line(drawing, points)

    return drawing, width


def _s2_line(drawing, points):
    """S2's Metal2 line through points, with a via at each end."""
    for x in (points[0][0], points[-1][0]):
        drawing.via1_stub("S2", x, S2_LINE_Y, m1_along_y=True)
    drawing.metal2_line("S2", points)


def _twist_places(width, rung_keep_out, step_keep_out, s2_end):
    """The two jog positions, FEED_LOW_SHARE of the width apart on the low
    track, whose rungs, and S2's steps over them, keep clear of their keep-out
    spans; None if there are none."""
    grid = 0.005
    span = round((1 - FEED_LOW_SHARE) * width, 3)
    rung = RUNG_HALF + 0.145 + CLEAR
    step = RUNG_HALF + 0.145 + 2 * CLEAR + 0.30

    def clear(x):
        if not all(x + rung < left or x - rung > right for left, right in rung_keep_out):
            return False
        if x - rung > s2_end + 0.15:
            return True
        return (x + step + 0.15 + CLEAR < s2_end
                and all(x + step + CLEAR < left or x - step - CLEAR > right for left, right in step_keep_out))

    first = (width - span) / 2
    for count in range(int(width / grid)):
        for x in (first + count * grid, first - count * grid):
            x = round(round(x / grid) * grid, 3)
            if 0.0 < x - step and x + span + rung < width and clear(x) and clear(x + span):
                return x, round(x + span, 3)
    return None


def _feed(drawing, width, twists, low, high):
    """FEED and FEEDN on Metal3, swapping tracks at each twist; the pieces at the edges are the pins."""
    one, two = twists
    half = 0.10
    pieces = {
        "FEED": [(0.0, one + half, low), (one - half, two - RUNG_HALF, high), (two + RUNG_HALF, width, low)],
        "FEEDN": [(0.0, one - RUNG_HALF, high), (one + RUNG_HALF, two + half, low), (two - half, width, high)],
    }
    for net, runs in pieces.items():
        for left, right, y in runs:
            if left == 0.0 or right == width:
                drawing.pin("Metal3", net, left, y - half, right, y + half)
            else:
                drawing.shape("Metal3", net, left, y - half, right, y + half)
    _twist(drawing, jog="FEED", rung="FEEDN", x=one, low=low, high=high)
    _twist(drawing, jog="FEEDN", rung="FEED", x=two, low=low, high=high)


def _twist(drawing, jog, rung, x, low, high):
    """jog steps up from the low track to the high one on Metal3 at x, and rung
    steps down under it on Metal2."""
    drawing.shape("Metal3", jog, x - 0.10, low - 0.10, x + 0.10, high + 0.10)
    before, after = x - RUNG_HALF, x + RUNG_HALF
    drawing.via2(rung, before, high)
    drawing.shape("Metal2", rung, before - 0.10, high - 0.10, after + 0.10, high + 0.10)
    drawing.shape("Metal2", rung, after - 0.10, low - 0.10, after + 0.10, high + 0.10)
    drawing.via2(rung, after, low)


def _gate_offset(nx, index, length):
    """Distance from a diffusion centre to the near edge of the gate beside it."""
    return (nx[index + 1] - nx[index]) / 2 - length / 2
