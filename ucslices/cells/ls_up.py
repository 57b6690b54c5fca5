"""ls_up: level shifter, X = A, 1.2 V in, 3.3 V out, X = 0 without VDD."""

from ..layout.canvas import Drawing, TallFrame

PORTS = ["A", "X", "VDD", "VDDH", "VSS"]
BLOCK = False
TALL = True
LEF_PORTS = {
    "A": ("INPUT", "SIGNAL"),
    "X": ("OUTPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VDDH": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}

# The six PMOS need 6.4 um in one string and the island leaves 5.5 um of
# height, so they go in two columns. The two 3 um pull-downs then need NMOS
# columns of 0.75 um on both sides, which 14 sites leave no room for.
SITES = 15

L = 0.45
LONG = {"MP1": 1.0, "MP2": 0.7, "MNW": 1.0}
PMOS_W = 0.30
PULL_DOWN_W = 0.75
MNW_W = 0.30
MN3_W = 0.60

# Gaps between the device columns. The left one holds the diode chain's
# gate contacts and MP2's, the PMOS columns keep two poly end caps apart.
LEFT_GAP = 1.27
PMOS_GAP = 0.54
RIGHT_GAP = 1.40

CHANNEL_Y = 0.62
QB_M2_Y = 1.00
Q_M2_Y = 6.68
TIE_Y = 6.20


def draw(template, frame=None):
    frame = TallFrame(template) if frame is None else frame
    drawing = Drawing("ls_up", template, PORTS)
    width = round(SITES * template.site_width, 3)
    middle = frame.height / 2
    half = L / 2

    # Contact rows. None may sit within a Metal1 space of the middle rail, so
    # the gate across it has a longer diffusion on each side.
    pitch = L + 2 * 0.19
    r2 = round(middle - frame.rail / 2 - 0.18 - 0.08, 3)
    r3 = round(middle + frame.rail / 2 + 0.18 + 0.08, 3)
    r1 = round(r2 - pitch, 3)
    r0 = round(r1 - pitch, 3)
    r4 = round(r3 + pitch, 3)
    r5 = round(r4 + pitch, 3)
    g0, g1, g3, g4 = (round(row + pitch / 2, 3) for row in (r0, r1, r3, r4))
    mp2_y = round(r3 + 0.19 + LONG["MP2"] / 2, 3)
    mp2_top = round(r3 + 2 * 0.19 + LONG["MP2"], 3)
    mp1_y = round(r3 + 0.19 + LONG["MP1"] / 2, 3)
    mp1_top = round(r3 + 2 * 0.19 + LONG["MP1"], 3)
    mnw_y = round(r4 + 0.19 + LONG["MNW"] / 2, 3)
    mnw_top = round(r4 + 2 * 0.19 + LONG["MNW"], 3)

    # columns from the left edge: NMOS clear of the neighbour's well, then the island
    nl_x = round(frame.overhang + frame.well_space + PULL_DOWN_W / 2, 3)
    nl_right = nl_x + PULL_DOWN_W / 2
    pl_left = max(nl_right + LEFT_GAP, frame.margin + frame.well_enclosure)
    pl_x = round(pl_left + PMOS_W / 2, 3)
    pr_x = round(pl_x + PMOS_W + PMOS_GAP, 3)
    pl_right = pl_x + PMOS_W / 2
    pr_left, pr_right = pr_x - PMOS_W / 2, pr_x + PMOS_W / 2
    nr_x = round(pr_right + RIGHT_GAP + PULL_DOWN_W / 2, 3)
    nr_right = nr_x + PULL_DOWN_W / 2
    mn3_left, mn3_right = nr_x - MN3_W / 2, nr_x + MN3_W / 2

    # NL: MN2 (gate VDD, four fingers) and MNW
    nl = drawing.column("sg13g2_hv_nmos", nl_x, [
        ("Q", r0), ("VDD", g0, L, PULL_DOWN_W), ("A", r1), ("VDD", g1, L, PULL_DOWN_W), ("Q", r2),
        ("VDD", middle, L, PULL_DOWN_W), ("A", r3), ("VDD", g3, L, PULL_DOWN_W), ("Q", r4),
        ("QB", mnw_y, LONG["MNW"], MNW_W), ("VSS", mnw_top)], bulk="VSS")
    # PL: diode chain MPS1, MPS2, MPS3 (gate VDD, under the rail), then MP2
    pl = drawing.column("sg13g2_hv_pmos", pl_x, [
        ("VDDH", r0), ("S1", g0, L, PMOS_W), ("S1", r1), ("S2", g1, L, PMOS_W), ("S2", r2),
        ("VDD", middle, L, PMOS_W), ("QB", r3), ("Q", mp2_y, LONG["MP2"], PMOS_W),
        ("VDDH", mp2_top)], bulk="VDDH")
    # PR: MP3 in three fingers, then MP1
    pr = drawing.column("sg13g2_hv_pmos", pr_x, [
        ("X", r0), ("QB", g0, L, PMOS_W), ("VDDH", r1), ("QB", g1, L, PMOS_W), ("X", r2),
        ("QB", middle, L, PMOS_W), ("VDDH", r3), ("QB", mp1_y, LONG["MP1"], PMOS_W),
        ("Q", mp1_top)], bulk="VDDH")
    # NR: MN3, then MN1 in four fingers
    nr = drawing.column("sg13g2_hv_nmos", nr_x, [
        ("X", r0), ("QB", g0, L, MN3_W), ("VSS", r1), ("A", g1, L, PULL_DOWN_W), ("QB", r2),
        ("A", middle, L, PULL_DOWN_W), ("VSS", r3), ("A", g3, L, PULL_DOWN_W), ("QB", r4),
        ("A", g4, L, PULL_DOWN_W), ("VSS", r5)], bulk="VSS")

    # wells and frame
    island = frame.island(width, pl[1] - frame.well_enclosure,
                          TIE_Y + frame.tap / 2 + frame.well_enclosure,
                          left=pl[0] - frame.well_enclosure, right=pr[2] + frame.well_enclosure)
    frame.check_rows(width, island, nmos=[nl, nr], pmos=[pl, pr])
    frame.draw(drawing, width, island)
    frame.vddh_tie(drawing, island, TIE_Y)

    # VDD: MN2's gates on a spine, and MPS3's own gate, both contacted under the rail
    spine = (nl_x - PULL_DOWN_W / 2 - 0.38, nl_x - PULL_DOWN_W / 2 - 0.18)
    drawing.shape("GatPoly", "VDD", spine[0], g0 - half, spine[1], g3 + half)
    drawing.gate_contact("VDD", sum(spine) / 2, middle)
    drawing.shape("GatPoly", "VDD", pl_left - 0.45, middle - half, pl_left, middle + half)
    drawing.gate_contact("VDD", pl_left - 0.30, middle)

    # S1 and S2: each diode's gate up to its drain strip on the left.
    # Metal1 that runs over 1 um beside the rail keeps 0.22 um from it (M1.e).
    s2_y = r2 - 0.04
    drawing.shape("GatPoly", "S1", pl_left - 0.43, g0 - half, pl_left, g0 + half)
    drawing.gate_contact("S1", pl_left - 0.28, g0)
    drawing.shape("Metal1", "S1", pl_left - 0.44, r1 - 0.08, pl_right - 0.02, r1 + 0.08)
    drawing.shape("Metal1", "S1", pl_left - 0.44, g0 - 0.105, pl_left - 0.12, r1 + 0.08)
    drawing.shape("GatPoly", "S2", pl_left - 0.43, g1 - half, pl_left, g1 + half)
    drawing.gate_contact("S2", pl_left - 0.28, g1)
    drawing.shape("Metal1", "S2", pl_left - 0.44, s2_y - 0.08, pl_right - 0.02, s2_y + 0.08)
    drawing.shape("Metal1", "S2", pl_left - 0.44, g1 - 0.105, pl_left - 0.12, s2_y + 0.08)

    # Q: MP2's own gate contact, fed from above on Metal2
    q_gate = (pl_left - 0.33, r3 + 0.64)
    drawing.shape("GatPoly", "Q", q_gate[0] - 0.15, mp2_y - LONG["MP2"] / 2, pl_left,
                  mp2_y + LONG["MP2"] / 2)
    drawing.gate_contact("Q", *q_gate)

    # QB on the left: the drains of MP2 and MPS3 up to MNW's gate contact
    mnw_right = nl_x + MNW_W / 2
    mnw_gate = (nl_x + PULL_DOWN_W / 2 + 0.33, mp2_top + 0.16)
    drawing.shape("GatPoly", "QB", mnw_right, mnw_y - LONG["MNW"] / 2, mnw_gate[0] + 0.15,
                  mnw_y + LONG["MNW"] / 2)
    drawing.gate_contact("QB", *mnw_gate)
    drawing.shape("Metal1", "QB", mnw_gate[0] - 0.10, r3 - 0.04, pl_right - 0.02, r3 + 0.12)
    drawing.shape("Metal1", "QB", mnw_gate[0] - 0.10, r3 - 0.04, mnw_gate[0] + 0.06, mnw_gate[1])
    qb_left_x = round(pl_left - 0.76, 3)

    # MP3: three fingers on a spine, joined to MN3's gate, one contact
    drawing.shape("GatPoly", "QB", pr_right + 0.18, g0 - half, pr_right + 0.38, middle + half)
    drawing.shape("GatPoly", "QB", pr_right, g0 - half, mn3_left, g0 + half)
    mp3_gate = (pr_right + 0.80, g0)
    drawing.gate_contact("QB", *mp3_gate)
    drawing.shape("Metal1", "QB", mp3_gate[0] - 0.08, g0, mp3_gate[0] + 0.08, r2)

    # MP1: own gate contact on MN1's top drain strip
    mp1_gate = (pr_right + 0.30, r4)
    drawing.shape("GatPoly", "QB", pr_right, mp1_y - LONG["MP1"] / 2, mp1_gate[0] + 0.15,
                  mp1_y + LONG["MP1"] / 2)
    drawing.gate_contact("QB", *mp1_gate)
    drawing.shape("Metal1", "QB", mp1_gate[0] - 0.22, r4 - 0.08, nr_x, r4 + 0.08)

    # A: MN1's gates on a spine at the right, contact low for the channel
    a_spine = (mn3_right + 0.36, mn3_right + 0.56)
    for y in (g1, middle, g3, g4):
        drawing.shape("GatPoly", "A", nr_right, y - half, a_spine[1], y + half)
    drawing.shape("GatPoly", "A", a_spine[0], 0.80, a_spine[1], g4 + half)
    a_contact = (sum(a_spine) / 2, 0.95)
    drawing.shape("GatPoly", "A", a_spine[0] - 0.05, a_contact[1] - 0.15, a_spine[1] + 0.05,
                  a_contact[1] + 0.15)
    drawing.cut("Cont", "A", *a_contact)
    drawing.pin("Metal1", "A", a_contact[0] - 0.08, CHANNEL_Y - 0.08, a_contact[0] + 0.08,
                a_contact[1] + 0.13)
    drawing.pin("Metal1", "A", nl_x - 0.145, CHANNEL_Y - 0.08, a_contact[0] + 0.08, CHANNEL_Y + 0.08)

    # A on the left: MN2's sources on Metal2 down to the channel
    drawing.via1_stub("A", nl_x, CHANNEL_Y)
    drawing.pin("Metal1", "A", nl_x - 0.145, CHANNEL_Y - 0.105, nl_x + 0.145, CHANNEL_Y + 0.105)
    drawing.via1_stub("A", nl_x, r1)
    drawing.via1_stub("A", nl_x, r3 + 0.03)
    drawing.shape("Metal1", "A", nl_x - 0.145, r1 - 0.16, nl_x + 0.145, r1 + 0.16)
    drawing.shape("Metal1", "A", nl_x - 0.145, r3 - 0.08, nl_x + 0.145, r3 + 0.24)
    drawing.metal2_line("A", [(nl_x, CHANNEL_Y), (nl_x, r3 + 0.03)])

    # Q: MN2's drains on a bus at the left, then over the top to MP2's gate and MP1's drain
    q_left_x = round(spine[0] + 0.05, 3)
    q_right_x = round(pr_right + 0.30, 3)
    drawing.shape("Metal1", "Q", q_left_x - 0.105, r0 - 0.08, nl_x, r0 + 0.08)
    drawing.shape("Metal1", "Q", q_left_x - 0.105, r2 - 0.12, nl_x, r2 + 0.04)
    drawing.shape("Metal1", "Q", q_left_x - 0.105, r0 - 0.08, q_left_x + 0.105, r2 + 0.04)
    drawing.shape("Metal1", "Q", q_left_x - 0.145, r4 - 0.08, nl_x, r4 + 0.08)
    drawing.via1_stub("Q", q_left_x, r2 - 0.30, m1_along_y=True)
    drawing.via1_stub("Q", q_left_x, r4)
    drawing.shape("Metal1", "Q", pr_left + 0.02, mp1_top - 0.08, q_right_x + 0.145, mp1_top + 0.08)
    drawing.via1_stub("Q", q_right_x, mp1_top)
    drawing.via1_stub("Q", q_gate[0], q_gate[1])
    drawing.metal2_line("Q", [(q_left_x, r2 - 0.30), (q_left_x, Q_M2_Y), (q_right_x, Q_M2_Y),
                              (q_right_x, mp1_top)])
    drawing.metal2_line("Q", [(q_gate[0], Q_M2_Y), (q_gate[0], q_gate[1])])

    # QB across the cell under the island on Metal2
    qb_right_x = round(pr_right + 1.10, 3)
    drawing.shape("Metal1", "QB", mp3_gate[0] - 0.08, r2 - 0.12, nr_x, r2 + 0.04)
    drawing.via1_stub("QB", qb_left_x, r3 + 0.04)
    drawing.via1_stub("QB", qb_right_x, r2 - 0.065)
    drawing.shape("Metal1", "QB", mp3_gate[0] - 0.08, r2 - 0.17, qb_right_x + 0.145, r2 + 0.04)
    drawing.via1_stub("QB", qb_right_x, r4)
    drawing.metal2_line("QB", [(qb_left_x, r3 + 0.04), (qb_left_x, QB_M2_Y), (qb_right_x, QB_M2_Y),
                               (qb_right_x, r4)])

    # X: MP3's drains joined at the right, MN3's drain on the lower strip
    x_bar = (pr_right + 0.24, pr_right + 0.40)
    drawing.shape("Metal1", "X", pr_left + 0.02, r0 - 0.08, nr_x, r0 + 0.08)
    drawing.shape("Metal1", "X", pr_left + 0.02, r2 - 0.08, x_bar[1], r2 + 0.08)
    drawing.shape("Metal1", "X", x_bar[0], r0 - 0.08, x_bar[1], r2 + 0.08)
    drawing.shape("Metal1", "X", x_bar[1], r0 - 0.12, x_bar[1] + 0.80, r0 + 0.12)
    drawing.pin_net("Metal1", "X")

    # VDDH: the sources beside the middle gap and the tie on one Metal2 line, MP2's up to the tie
    vddh_x = round((pl_right + pr_left) / 2, 3)
    drawing.shape("Metal1", "VDDH", pl_right - 0.02, r0 - 0.08, vddh_x + 0.105, r0 + 0.08)
    drawing.shape("Metal1", "VDDH", vddh_x - 0.105, r1 - 0.08, pr_right - 0.02, r1 + 0.08)
    drawing.shape("Metal1", "VDDH", vddh_x - 0.105, r3 - 0.04, pr_right - 0.02, r3 + 0.14)
    drawing.shape("Metal1", "VDDH", pl_x - 0.10, mp2_top, pl_x + 0.10, TIE_Y)
    drawing.shape("Metal1", "VDDH", pl_x - 0.10, TIE_Y - 0.105, vddh_x + 0.145, TIE_Y + 0.08)
    for y in (r0, r1, r3 + 0.065):
        drawing.via1_stub("VDDH", vddh_x, y, m1_along_y=True)
    drawing.via1_stub("VDDH", vddh_x, TIE_Y)
    drawing.metal2_line("VDDH", [(vddh_x, r0), (vddh_x, TIE_Y)])
    frame.track_via(drawing, "VDDH", vddh_x, frame.vddh_y)

    # VSS: MNW's source to the top rail on the left, MN1's to both rails
    bus = (width - 0.26, width - 0.10)
    drawing.shape("Metal1", "VSS", q_left_x - 0.08, mnw_top - 0.08, nl_x, mnw_top + 0.08)
    drawing.shape("Metal1", "VSS", q_left_x - 0.08, mnw_top - 0.08, q_left_x + 0.08, frame.top)
    drawing.shape("Metal1", "VSS", nr_x, r3 - 0.04, bus[1], r3 + 0.12)
    drawing.shape("Metal1", "VSS", nr_x, r5 - 0.08, bus[1], r5 + 0.08)
    drawing.shape("Metal1", "VSS", bus[0], r3 - 0.04, bus[1], frame.top)
    drawing.via1_stub("VSS", nr_x, r1)
    drawing.shape("Metal1", "VSS", nr_x - 0.145, r1 - 0.16, nr_x + 0.145, r1 + 0.16)
    drawing.via1_stub("VSS", nr_x, 0.11)
    drawing.metal2_line("VSS", [(nr_x, 0.11), (nr_x, r1)])

    return drawing, width
