"""ucml_dly: MCML delay cell, Z = A, ZN = !A, delay set by FAST and SLOW."""

from ..errors import UcslicesError
from ..layout.canvas import BlockFrame, Drawing

PORTS = ["A", "AN", "FAST", "FASTN", "SLOW", "SLOWN", "Z", "ZN", "VBN", "VBP", "VDD", "VSS"]
BLOCK = True
LEF_PORTS = {
    "A": ("INPUT", "SIGNAL"),
    "AN": ("INPUT", "SIGNAL"),
    "FAST": ("INPUT", "SIGNAL"),
    "FASTN": ("INPUT", "SIGNAL"),
    "SLOW": ("INPUT", "SIGNAL"),
    "SLOWN": ("INPUT", "SIGNAL"),
    "Z": ("OUTPUT", "SIGNAL"),
    "ZN": ("OUTPUT", "SIGNAL"),
    "VBN": ("INPUT", "ANALOG"),
    "VBP": ("INPUT", "ANALOG"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}

# ucml_buf's finger sizes
NMOS_W, PAIR_L, TAIL_L = 1.0, 0.13, 0.5
LOAD_W, LOAD_L = 0.5, 0.13

# device rows, as centres of the active strips
NMOS_Y = 1.30
PMOS_Y = 3.05

# poly bars over the NMOS row and under the PMOS row, with their contacts
NMOS_BAR = (1.93, 2.06)
NMOS_GATE_Y = 2.08
PMOS_BAR = (2.42, 2.62)
PMOS_GATE_Y = 2.57

# Metal1 bus under the NMOS row, and the Via1 that lifts a tail source over it
BUS = (0.44, 0.64)
JUMP_Y = 1.00

# Metal2 lines: one between the gate contacts and the loads, one over the loads,
# and a short one inside the NMOS row
LOW_Y = 2.55
HIGH_Y = 3.05
ROW_Y = 1.45

# Metal3 tracks free of the template's own, in site tracks from the bottom edge
MIDDLE_TRACK = 4
TOP_TRACK = 7

# a gate contact beyond the end of its string, from the last diffusion
END = 0.50
# more room where two end contacts face each other
FACING = 0.70

LEFT_MARGIN = 1.60
GAP = 1.02
STRING_GAP = 0.80
RIGHT_MARGIN = 1.20

# Metal2 under a data pin, long enough for the Metal2 minimum area
PIN_M2 = 0.74

# A/AN and Z/ZN cross the cell as twisted pairs on the data tracks, so that
# each net spends about half its run beside each bias track. At a twist one
# net jogs on Metal3, the other steps across on Metal2 under the jog, and the
# net on the middle track hops under the jog on Metal2. The inputs twist once;
# the outputs twist twice, OUTPUT_SHARE of their run apart. The shares trim
# the split.
INPUT_SHARE = 0.50
OUTPUT_SHARE = 0.522
# the rung's ends from the jog, on its high and its low track
NEAR = 0.48
FAR = 0.92
HOP = 0.46
SPACE = 0.21


def draw(template, frame=None):
    frame = BlockFrame(template) if frame is None else frame
    drawing = Drawing("ucml_dly", template, PORTS)
    height = template.height
    true_y, complement_y = frame.true_y, frame.complement_y
    middle_y = template.track_y(MIDDLE_TRACK)
    top_y = template.track_y(TOP_TRACK)
    used = {template["tracks"]["vbn"], template["tracks"]["vbp"],
            template["data"]["true"], template["data"]["complement"]}
    if {MIDDLE_TRACK, TOP_TRACK} & used:
        raise UcslicesError("ucml_dly: its inner Metal3 tracks clash with the template's tracks")

    nmos_bottom = NMOS_Y - NMOS_W / 2
    nmos_top = NMOS_Y + NMOS_W / 2
    pmos_bottom = PMOS_Y - LOAD_W / 2
    pmos_top = PMOS_Y + LOAD_W / 2
    frame.check_rows(drawing.canvas, nmos_top, pmos_bottom)
    wires = Wires(drawing, frame, nmos_bottom, pmos_bottom, pmos_top)

    # first stage of the slow path, on its own tail node TM
    first = Group(drawing, "TM AN M AN TM VBN VSS VBN TM VBN VSS VBN TM VBN VSS VBN TM A MN A TM",
                  LEFT_MARGIN)
    g = first.x
    load_m = wires.loads("VDD M VDD", g[0])
    load_mn = wires.loads("VDD MN VDD", g[8])
    if load_m != g[0:3] or load_mn != g[8:11]:
        raise UcslicesError("ucml_dly: first stage load drains do not line up with the pair's")

    # second stage of the slow path
    slow = Group(drawing, "CS MN Z MN CS MN Z MN CS M ZN M CS M ZN M CS", g[10] + GAP)
    s = slow.x

    # fast path, with the output loads over it
    fast = Group(drawing, "CF A ZN A CF A ZN A CF AN Z AN CF AN Z AN CF", s[8] + STRING_GAP)
    f = fast.x
    load_out = wires.loads("VDD ZN VDD ZN VDD Z VDD Z VDD", f[0])
    if load_out != f:
        raise UcslicesError("ucml_dly: output load drains do not line up with the fast pair's")

    # Half tails, each steered by its lower pair. The switches share the tail
    # node's diffusions, so each control gate is one run of fingers at a string end.
    half_one = Group(drawing, "TA FAST CF FAST TA FAST CF FAST TA VBN VSS VBN TA VBN VSS VBN TA VBN VSS "
                              "VBN TA FASTN CS FASTN TA FASTN CS FASTN TA", f[8] + 2 * END)
    a = half_one.x
    half_two = Group(drawing, "TB SLOWN CF SLOWN TB SLOWN CF SLOWN TB VBN VSS VBN TB VBN VSS VBN TB VBN VSS "
                              "VBN TB SLOW CS SLOW TB SLOW CS SLOW TB", a[-1] + 2 * END + FACING)
    b = half_two.x
    width = template.snap_width(b[-1] + END + RIGHT_MARGIN)

    # frame, with rail stacks on every tail source
    jumps = first.where("VSS") + half_one.where("VSS") + half_two.where("VSS")
    frame.draw(drawing, width, psd_bottom=frame.nwell_edge, psd_top=height - 0.18,
               stacks=[round(x, 3) for x in jumps])
    for x in jumps:
        drawing.via1("VSS", x, JUMP_Y, m2_down=JUMP_Y - frame.vss_y)

    # common nodes on the Metal1 bus under each string
    wires.bus("TM", g[0::2])
    wires.bus("CS", s[0::2])
    wires.bus("CF", f[0::2])
    wires.bus("TA", half_one.where("TA"))
    wires.bus("TB", half_two.where("TB"))

    # load sources up to the VDD rail
    for x in (g[0], g[2], g[8], g[10]) + tuple(f[0::2]):
        drawing.shape("Metal1", "VDD", x - 0.08, pmos_bottom + 0.12, x + 0.08, frame.vdd_y)

    # drains up to their loads
    wires.drain("M", g[1])
    wires.drain("MN", g[9])
    for x in (f[1], f[3]):
        wires.drain("ZN", x)
    for x in (f[5], f[7]):
        wires.drain("Z", x)

    # second stage drains up to the Metal2 lines that join them to the loads
    for x in (s[1], s[3]):
        drawing.shape("Metal1", "Z", x - 0.08, nmos_bottom + 0.03, x + 0.08, HIGH_Y + 0.145)
        drawing.via1_stub("Z", x, HIGH_Y, m1_along_y=True)
    for x in (s[5], s[7]):
        drawing.shape("Metal1", "ZN", x - 0.08, nmos_bottom + 0.03, x + 0.08, LOW_Y + 0.145)
        drawing.via1_stub("ZN", x, LOW_Y, m1_along_y=True)
    for x in (f[5], f[7]):
        drawing.via1_stub("Z", x, HIGH_Y, m1_along_y=True)
    for x in (f[1], f[3]):
        drawing.via1_stub("ZN", x, LOW_Y, m1_along_y=True)
    drawing.metal2_line("Z", [(s[1], HIGH_Y), (f[7], HIGH_Y)])
    drawing.metal2_line("ZN", [(s[5], LOW_Y), (f[7], LOW_Y)])

    # Both inputs rise to their tracks at AN's first stage contact and leave
    # them at A's fast pair contact, so that A and AN run alike on Metal3.
    # AN then reaches its own contact on Metal2. Without data tracks, each
    # input's pin is the least Metal2 left of its rise.
    an_x = first.end_contact("AN", left=True)
    for net, y in (("A", true_y), ("AN", complement_y)):
        if frame.tracks:
            drawing.shape("Metal2", net, 0.0, y - 0.10, an_x + 0.145, y + 0.10)
            frame.data_pin(drawing, net, "left", y, width)
        else:
            drawing.pin("Metal2", net, an_x + 0.145 - PIN_M2, y - 0.10, an_x + 0.145, y + 0.10)
        drawing.via2(net, an_x, y)
    drawing.via1("AN", an_x, NMOS_GATE_Y)
    a_x = first.end_contact("A", left=False)
    fast.contact("A", 2)
    wires.lift("A", f[2], complement_y)
    fast.contact("AN", 6)
    drawing.via2("AN", f[2], true_y)
    drawing.via1("AN", f[6], NMOS_GATE_Y)
    drawing.shape("Metal2", "AN", f[2] - 0.145, true_y - 0.10, f[6] + 0.145, true_y + 0.10)
    drawing.shape("Metal2", "AN", f[6] - 0.145, true_y - 0.10, f[6] + 0.145, NMOS_GATE_Y + 0.10)

    # Both outputs rise to their tracks at Z's outer drain, ZN from its Metal2
    # line, and come down to the pins at the right edge. Without data tracks
    # their pins stay where they would rise.
    drawing.via1_stub("Z", f[7], true_y, m1_along_y=True)
    frame.track_via(drawing, "Z", f[7], true_y)
    drawing.shape("Metal2", "Z", f[7] - 0.145, true_y - 0.40, f[7] + 0.145, true_y + 0.10)
    frame.track_via(drawing, "ZN", f[7], complement_y)
    drawing.shape("Metal2", "ZN", f[7] - 0.145, complement_y - 0.10, f[7] + 0.145, LOW_Y + 0.10)
    if frame.tracks:
        for net, y in (("Z", true_y), ("ZN", complement_y)):
            drawing.via2(net, width - 0.29, y)
            drawing.shape("Metal2", net, width - PIN_M2, y - 0.10, width, y + 0.10)
            frame.data_pin(drawing, net, "right", y, width)

    # M: from its drain up to the middle track, and down to the second stage's contact
    wires.stack("M", g[1], middle_y)
    slow.contact("M", 6)
    wires.drop("M", s[6], middle_y)

    # MN: along the low Metal2 line to the second stage's MN contact
    drawing.via1_stub("MN", g[9], LOW_Y, m1_along_y=True)
    slow.contact("MN", 2)
    drawing.via1("MN", s[2], NMOS_GATE_Y)
    drawing.metal2_line("MN", [(g[9], LOW_Y), (s[2], LOW_Y), (s[2], NMOS_GATE_Y)])

    # CS: up to the middle track at the second stage and at both half tails
    cs_columns = [s[8]] + half_one.where("CS") + half_two.where("CS")
    for x in cs_columns:
        wires.stack("CS", x, middle_y)

    # CF: a short Metal2 line into the first half tail, then Metal3 on the top track
    drawing.via1_stub("CF", f[8], ROW_Y, m1_along_y=True)
    drawing.via1_stub("CF", a[1], ROW_Y, m1_along_y=True)
    drawing.metal2_line("CF", [(f[8], ROW_Y), (a[1], ROW_Y)])
    switched = half_one.where("CF") + half_two.where("CF")
    for x in switched:
        drawing.shape("Metal1", "CF", x - 0.08, nmos_bottom + 0.03, x + 0.08, top_y + 0.145)
        wires.stack("CF", x, top_y, down=0.20, up=0.10)
    drawing.shape("Metal3", "CF", switched[0] - 0.145, top_y - 0.10, switched[-1] + 0.145, top_y + 0.10)

    # tail bias: one contact a string, down to the VBN track
    vbn_columns = []
    for group, index in ((first, 4), (half_one, 6), (half_two, 6)):
        x = group.contact("VBN", index)
        drawing.via1("VBN", x, NMOS_GATE_Y, m2_down=NMOS_GATE_Y - frame.vbn_y)
        frame.track_via(drawing, "VBN", x, frame.vbn_y)
        vbn_columns.append(x)

    # controls: a contact at each end of the half tails, with its Metal2 pin
    for group, net, left in ((half_one, "FAST", True), (half_one, "FASTN", False),
                             (half_two, "SLOWN", True), (half_two, "SLOW", False)):
        x = group.end_contact(net, left=left)
        drawing.via1_stub(net, x, NMOS_GATE_Y)
        drawing.pin("Metal2", net, x - 0.20, NMOS_GATE_Y - 0.30, x + 0.20, NMOS_GATE_Y + 0.10)

    # gate bars, once every end contact is placed
    for group in (first, slow, fast, half_one, half_two):
        group.bars()

    # load bias: one bar over each load group, contact where no drain passes
    vbp_columns = [g[6], round(f[8] + END, 3)]
    wires.load_bar(load_m + load_mn, vbp_columns[0], frame.vbp_y)
    wires.load_bar(load_out, vbp_columns[1], frame.vbp_y)

    # Without the bias tracks each bias joins its contacts on a Metal3 line of
    # its own, at its track's height.
    if not frame.tracks:
        for net, xs, y in (("VBN", vbn_columns, frame.vbn_y), ("VBP", vbp_columns, frame.vbp_y)):
            for x in xs:
                drawing.via2(net, x, y)
            _run(drawing, net, xs[0] - 0.145, xs[-1] + 0.145, y)

    # the twists, where their Metal2 and Metal3 clear everything drawn so far
    low, high = true_y, complement_y
    input_start, input_end = an_x, f[2]
    output_start, output_end = f[7], width - 0.29
    # A's first stage contact takes its Via1 up at the complement track's
    # height, so that the middle net's hop can pass under it
    drawing.via1("A", a_x, high)
    a_reach = ("Metal2", "A", (a_x - 0.145, high - 0.10, a_x + 0.60, high + 0.10))
    inputs = _place(drawing, input_start + INPUT_SHARE * (input_end - input_start), "A", "AN", "M", low, high,
                    middle_y, [a_reach])
    if inputs is None:
        raise UcslicesError("ucml_dly: no room for the twist of the input pair")
    t = inputs[0]
    if not g[1] + HOP < t < s[6] - HOP:
        raise UcslicesError("ucml_dly: a twist lies outside the run of the net on its middle track")
    if frame.tracks:
        span = OUTPUT_SHARE * (output_end - output_start)
        first_twist = _place(drawing, output_start + (output_end - output_start - span) / 2, "Z", "ZN", "CS", low,
                             high, middle_y)
        second_twist = None
        if first_twist is not None:
            second_twist = _place(drawing, first_twist[0] + span, "ZN", "Z", "CS", low, high, middle_y,
                                  _twist_shapes(*first_twist, "Z", "ZN", "CS", low, high, middle_y))
        if second_twist is None:
            raise UcslicesError("ucml_dly: no room for both twists of the output pair")
        u, v = first_twist[0], second_twist[0]
        if not cs_columns[0] + HOP < u < v < cs_columns[-1] - HOP:
            raise UcslicesError("ucml_dly: a twist lies outside the run of the net on its middle track")

    # A/AN: A up to the complement track, AN down to the true track
    _twist(drawing, *inputs, "A", "AN", "M", low, high, middle_y)
    a_end, a_start = _breaks(*inputs, "A", "AN")["A"]
    an_end, an_start = _breaks(*inputs, "A", "AN")["AN"]
    _run(drawing, "A", input_start - 0.145, a_end, low)
    _run(drawing, "A", a_start, input_end + 0.145, high)
    _run(drawing, "AN", input_start - 0.145, an_end, high)
    _run(drawing, "AN", an_start, input_end + 0.145, low)
    _run(drawing, "M", g[1] - 0.145, t - HOP, middle_y)
    _run(drawing, "M", t + HOP, s[6] + 0.145, middle_y)

    # A's first stage contact from A's rung, or else from its high track
    rung_high, rung_low = _ends(t, True)
    if inputs[1] == "A" and rung_low < a_x < rung_high + 1.0:
        drawing.shape("Metal2", "A", rung_high, high - 0.10, max(a_x, rung_high) + 0.145, high + 0.10)
    elif a_x > max(a_end, a_start) + 0.30:
        drawing.via2("A", a_x, high)
        drawing.shape("Metal2", "A", *a_reach[2])
    else:
        raise UcslicesError("ucml_dly: A's first stage contact is not under A's high track or its rung")

    # without data tracks the outputs keep their pins where they rise, and CS runs whole
    if not frame.tracks:
        _run(drawing, "CS", cs_columns[0] - 0.145, cs_columns[-1] + 0.145, middle_y)
        return drawing, width

    # Z/ZN: Z up and back down, ZN down and back up
    _twist(drawing, *first_twist, "Z", "ZN", "CS", low, high, middle_y)
    _twist(drawing, *second_twist, "ZN", "Z", "CS", low, high, middle_y)
    one, two = _breaks(*first_twist, "Z", "ZN"), _breaks(*second_twist, "ZN", "Z")
    _run(drawing, "Z", output_start - 0.145, one["Z"][0], low)
    _run(drawing, "Z", one["Z"][1], two["Z"][0], high)
    _run(drawing, "Z", two["Z"][1], output_end + 0.145, low)
    _run(drawing, "ZN", output_start - 0.145, one["ZN"][0], high)
    _run(drawing, "ZN", one["ZN"][1], two["ZN"][0], low)
    _run(drawing, "ZN", two["ZN"][1], output_end + 0.145, high)
    _run(drawing, "CS", cs_columns[0] - 0.145, u - HOP, middle_y)
    _run(drawing, "CS", u + HOP, v - HOP, middle_y)
    _run(drawing, "CS", v + HOP, cs_columns[-1] + 0.145, middle_y)

    return drawing, width


def _ends(x, rung_goes_up):
    """x of the rung's vias on its high and its low track."""
    return (x + NEAR, x - FAR) if rung_goes_up else (x - NEAR, x + FAR)


def _twist_shapes(x, rung, up, down, middle, low, high, middle_y):
    """(layer, net, box) of a twist at x, where up goes from the low track to
    the high one and down the other way, and rung is the one that steps on Metal2."""
    jog = down if rung == up else up
    high_x, low_x = _ends(x, rung == up)
    shapes = [("Metal3", jog, (x - 0.10, low - 0.10, x + 0.10, high + 0.10)),
              ("Metal2", rung, (min(high_x, low_x) - 0.10, high - 0.10, max(high_x, low_x) + 0.10, high + 0.10)),
              ("Metal2", rung, (low_x - 0.10, low - 0.10, low_x + 0.10, high + 0.10)),
              ("Metal2", middle, (x - HOP - 0.145, middle_y - 0.10, x + HOP + 0.145, middle_y + 0.10))]
    for net, via_x, y in ((rung, high_x, high), (rung, low_x, low), (middle, x - HOP, middle_y),
                          (middle, x + HOP, middle_y)):
        shapes += [(layer, net, (via_x - 0.145, y - 0.10, via_x + 0.145, y + 0.10))
                   for layer in ("Metal2", "Metal3")]
    return shapes


def _breaks(x, rung, up, down):
    """For up and down, where the Metal3 run left of the twist ends and the one right of it starts."""
    high_x, low_x = _ends(x, rung == up)
    if rung == up:
        return {up: (low_x, high_x), down: (x + 0.10, x - 0.10)}
    return {up: (x + 0.10, x - 0.10), down: (high_x, low_x)}


def _place(drawing, target, up, down, middle, low, high, middle_y, keep=()):
    """(x, rung) of the twist nearest target, with either net as the rung,
    whose shapes keep SPACE from every other net's Metal2 and Metal3 drawn so
    far and from keep; None if there is none."""
    grid = 0.005
    drawn = [(layer, net, box) for layer, net, box in drawing.boxes if layer in ("Metal2", "Metal3")]
    drawn += list(keep)
    for step in range(int(6.0 / grid)):
        for x in (target + step * grid, target - step * grid):
            x = round(round(x / grid) * grid, 3)
            for rung in (up, down):
                shapes = _twist_shapes(x, rung, up, down, middle, low, high, middle_y)
                if all(_apart(box, other) for layer, net, box in shapes
                       for other_layer, other_net, other in drawn if other_layer == layer and other_net != net):
                    return x, rung
    return None


def _apart(one, two):
    dx = max(two[0] - one[2], one[0] - two[2], 0.0)
    dy = max(two[1] - one[3], one[1] - two[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5 >= SPACE - 1e-6


def _twist(drawing, x, rung, up, down, middle, low, high, middle_y):
    for layer, net, box in _twist_shapes(x, rung, up, down, middle, low, high, middle_y):
        drawing.shape(layer, net, *box)
    high_x, low_x = _ends(x, rung == up)
    for net, via_x, y in ((rung, high_x, high), (rung, low_x, low), (middle, x - HOP, middle_y),
                          (middle, x + HOP, middle_y)):
        drawing.cut("Via2", net, via_x, y)


def _run(drawing, net, left, right, y):
    drawing.shape("Metal3", net, left, y - 0.10, right, y + 0.10)


class Group:
    """One NMOS string, written as alternating diffusion and gate nets, left to right."""

    def __init__(self, drawing, text, x):
        names = text.split()
        self.drawing = drawing
        self.diffusions = names[0::2]
        self.gates = names[1::2]
        self.lengths = [TAIL_L if gate == "VBN" else PAIR_L for gate in self.gates]
        self.x = drawing.mos_string("sg13g2_lv_nmos", self.diffusions, self.gates, self.lengths,
                                    NMOS_W, round(x, 3), NMOS_Y)
        self.contacts = {}

    def where(self, net):
        """x of every diffusion of net."""
        return [x for x, name in zip(self.x, self.diffusions) if name == net]

    def edge(self, finger, side):
        """x of one side of a finger's gate."""
        middle = (self.x[finger] + self.x[finger + 1]) / 2
        return middle - self.lengths[finger] / 2 if side == "left" else middle + self.lengths[finger] / 2

    def runs(self):
        """(net, first finger, last finger) of each run of fingers sharing a gate."""
        found = []
        for index, gate in enumerate(self.gates):
            if found and found[-1][0] == gate:
                found[-1][2] = index
            else:
                found.append([gate, index, index])
        return found

    def bars(self):
        for net, first, last in self.runs():
            left = self.contacts.get((net, "left"), self.edge(first, "left"))
            right = self.contacts.get((net, "right"), self.edge(last, "right"))
            self.drawing.shape("GatPoly", net, min(left, self.edge(first, "left")), NMOS_BAR[0],
                               max(right, self.edge(last, "right")), NMOS_BAR[1])

    def contact(self, net, index):
        """A gate contact over diffusion index, inside the run of net."""
        self.drawing.gate_contact(net, self.x[index], NMOS_GATE_Y)
        return self.x[index]

    def end_contact(self, net, left):
        """A gate contact beyond the string's left or right end, for the run at that end."""
        x = round(self.x[0] - END, 3) if left else round(self.x[-1] + END, 3)
        run = self.runs()[0 if left else -1]
        if run[0] != net:
            raise UcslicesError(f"ucml_dly: the {'left' if left else 'right'} end of a string is "
                                f"{run[0]}, not {net}")
        self.contacts[(net, "left" if left else "right")] = x
        self.drawing.gate_contact(net, x, NMOS_GATE_Y)
        return x


class Wires:
    """Routing patterns shared by the strings of ucml_dly."""

    def __init__(self, drawing, frame, nmos_bottom, pmos_bottom, pmos_top):
        self.drawing = drawing
        self.frame = frame
        self.nmos_bottom = nmos_bottom
        self.pmos_bottom = pmos_bottom
        self.pmos_top = pmos_top

    def loads(self, text, x):
        diffusions = text.split()
        count = len(diffusions) - 1
        return self.drawing.mos_string("sg13g2_lv_pmos", diffusions, ["VBP"] * count,
                                       [LOAD_L] * count, LOAD_W, x, PMOS_Y)

    def bus(self, net, xs):
        for x in xs:
            self.drawing.shape("Metal1", net, x - 0.08, BUS[0], x + 0.08, self.nmos_bottom + 0.05)
        self.drawing.shape("Metal1", net, xs[0] - 0.08, BUS[0], xs[-1] + 0.08, BUS[1])

    def drain(self, net, x):
        self.drawing.shape("Metal1", net, x - 0.08, self.nmos_bottom + 0.03, x + 0.08,
                           self.pmos_top - 0.125)

    def stack(self, net, x, y, down=0.30, up=0.0):
        """Via1 and Via2 on a Metal1 strip, up to a Metal3 track."""
        self.drawing.via1_stub(net, x, y, m1_along_y=True)
        self.drawing.via2(net, x, y)
        self.drawing.shape("Metal2", net, x - 0.145, y - 0.10 - down, x + 0.145, y + 0.10 + up)

    def lift(self, net, x, y):
        """From a gate contact up to a Metal3 track just above it."""
        self.drawing.via1(net, x, NMOS_GATE_Y)
        self.drawing.via2(net, x, y)
        self.drawing.shape("Metal2", net, x - 0.145, NMOS_GATE_Y - 0.38, x + 0.145, y + 0.10)

    def drop(self, net, x, y):
        """From a Metal3 track down to the gate contact at x."""
        self.drawing.via2(net, x, y)
        self.drawing.via1(net, x, NMOS_GATE_Y)
        low, high = sorted((y, NMOS_GATE_Y))
        self.drawing.shape("Metal2", net, x - 0.145, low - 0.10, x + 0.145, high + 0.10)

    def load_bar(self, xs, contact_x, vbp_y):
        """VBP bar under the loads whose diffusions are at xs, its contact and the stack to the VBP track."""
        left = min(xs[0] + (xs[1] - xs[0]) / 2 - LOAD_L / 2, contact_x)
        right = max(xs[-1] - (xs[-1] - xs[-2]) / 2 + LOAD_L / 2, contact_x)
        self.drawing.shape("GatPoly", "VBP", left, PMOS_BAR[0], right, PMOS_BAR[1])
        self.drawing.gate_contact("VBP", contact_x, PMOS_GATE_Y)
        self.drawing.via1("VBP", contact_x, PMOS_GATE_Y)
        self.frame.track_via(self.drawing, "VBP", contact_x, vbp_y)
        self.drawing.shape("Metal2", "VBP", contact_x - 0.20, vbp_y - 0.10, contact_x + 0.20, vbp_y + 0.28)
