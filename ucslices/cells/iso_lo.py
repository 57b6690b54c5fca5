"""iso_lo: isolation cell, X = A & !ISO, powered from VDDH."""

from ..errors import UcslicesError
from ..layout.canvas import Drawing, TallFrame

PORTS = ["A", "ISO", "X", "VDD", "VDDH", "VSS"]
BLOCK = False
TALL = True
LEF_PORTS = {
    "A": ("INPUT", "SIGNAL"),
    "ISO": ("INPUT", "SIGNAL"),
    "X": ("OUTPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VDDH": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}

SITES = 13
L = 0.45
MN1_W, MN_W = 0.42, 0.56
MP1_W, MP_W = 0.84, 0.90

# columns: MN1 left of the island, the PMOS string in it, MN2 and MN3 right of it
LEFT_X = 1.14
RIGHT_X = 5.10

# The PMOS string puts its uncontacted series node N1 under the middle rail,
# so that no contact has to sit below the rail's Metal1.
PMOS_START = 2.185
RIGHT_START = 1.355
TIE_GAP = 0.255

# poly from the PMOS gates to MN3 (inner) and MN2 (outer), right of the island
INNER = (3.93, 4.13)
OUTER = (4.31, 4.61)
CONTACT_X = 4.46
A_CONTACT_X = 2.00


def draw(template, frame=None):
    frame = TallFrame(template) if frame is None else frame
    drawing = Drawing("iso_lo", template, PORTS)
    width = round(SITES * template.site_width, 3)
    middle = width / 2

    # PMOS string: AN | A | VDDH | ISO | N1 | AN | X
    py = drawing.mos_string("sg13g2_hv_pmos", ["AN", "VDDH", "N1", "X"], ["A", "ISO", "AN"],
                            [L] * 3, [MP1_W, MP_W, MP_W], middle, PMOS_START, bulk="VDDH",
                            vertical=True, bare={2})
    an_y, vddh_y, x_y = py
    gate_a = an_y + 0.415
    gate_iso = vddh_y + 0.415
    gate_an = x_y - 0.415

    # MN1 in line with MP1, sharing its gate bar and its AN strip
    ly = drawing.mos_string("sg13g2_hv_nmos", ["AN", "VSS"], ["A"], [L], MN1_W,
                            LEFT_X, PMOS_START, vertical=True)
    # MN3 and MN2 on the right: VSS | ISO | X | AN | VSS
    ry = drawing.mos_string("sg13g2_hv_nmos", ["VSS", "X", "VSS"], ["ISO", "AN"], [L, L], MN_W,
                            RIGHT_X, RIGHT_START, vertical=True)
    if ly != [an_y, vddh_y] or ry[1:] != [an_y, vddh_y]:
        raise UcslicesError("iso_lo: NMOS diffusions do not line up with the PMOS string")
    gate_iso_n = ry[0] + 0.415
    gate_an_n = ry[1] + 0.415

    # rows and wells
    tie_y = x_y + 0.15 + TIE_GAP + frame.tap / 2
    pmos = (middle - MP_W / 2, an_y - 0.15, middle + MP_W / 2, x_y + 0.15)
    island = frame.island(width, pmos[1] - frame.well_enclosure,
                          tie_y + frame.tap / 2 + frame.well_enclosure)
    nmos = [(LEFT_X - MN1_W / 2, an_y - 0.15, LEFT_X + MN1_W / 2, vddh_y + 0.15),
            (RIGHT_X - MN_W / 2, ry[0] - 0.15, RIGHT_X + MN_W / 2, ry[2] + 0.15)]
    frame.check_rows(width, island, nmos=nmos, pmos=[pmos])
    frame.draw(drawing, width, island)
    frame.vddh_tie(drawing, island, tie_y)

    # A: one bar over MN1 and MP1, contact between them
    half = L / 2
    drawing.shape("GatPoly", "A", LEFT_X - MN1_W / 2 - 0.18, gate_a - half,
                  pmos[2] + 0.18, gate_a + half)
    drawing.gate_contact("A", A_CONTACT_X, gate_a)
    drawing.shape("Metal1", "A", A_CONTACT_X - 0.16, gate_a - 0.105, A_CONTACT_X + 0.16, vddh_y + 0.285)

    # ISO: MP2's gate out to the inner poly and down to MN3
    drawing.shape("GatPoly", "ISO", pmos[2], gate_iso - half, INNER[1], gate_iso + half)
    drawing.shape("GatPoly", "ISO", INNER[0], gate_iso_n - half, INNER[1], gate_iso + half)
    drawing.shape("GatPoly", "ISO", INNER[0], gate_iso_n - half, RIGHT_X - MN_W / 2,
                  gate_iso_n + half)
    drawing.gate_contact("ISO", CONTACT_X, gate_iso_n)
    drawing.shape("Metal1", "ISO", CONTACT_X - 0.16, 0.60, CONTACT_X + 0.16, gate_iso_n + 0.105)

    # AN: MP3's gate out to the outer poly and down to MN2, fed from the AN strip
    drawing.shape("GatPoly", "AN", pmos[2], gate_an - half, OUTER[1], gate_an + half)
    drawing.shape("GatPoly", "AN", OUTER[0], gate_an_n - half, OUTER[1], gate_an + half)
    drawing.shape("GatPoly", "AN", OUTER[0], gate_an_n - half, RIGHT_X - MN_W / 2,
                  gate_an_n + half)
    drawing.gate_contact("AN", CONTACT_X, gate_an_n)
    drawing.shape("Metal1", "AN", LEFT_X - 0.13, an_y - 0.08, CONTACT_X + 0.08, an_y + 0.08)
    drawing.shape("Metal1", "AN", CONTACT_X - 0.08, an_y - 0.08, CONTACT_X + 0.08, gate_an_n)

    # VSS strips out to a bus on each side, down to the bottom rail
    drawing.shape("Metal1", "VSS", 0.40, vddh_y - 0.08, LEFT_X + 0.13, vddh_y + 0.08)
    drawing.shape("Metal1", "VSS", 0.40, 0.0, 0.56, vddh_y + 0.08)
    for y in (ry[0], ry[2]):
        drawing.shape("Metal1", "VSS", RIGHT_X - 0.13, y - 0.08, width - 0.48, y + 0.08)
    drawing.shape("Metal1", "VSS", width - 0.64, 0.0, width - 0.48, ry[2] + 0.08)

    # X: MN2/MN3 drain up on Metal2 to the PMOS drain strip, pin on the left.
    # A frame without tracks (the minimum-rule variant) gets no stub up to 6.40 um.
    drawing.via1("X", RIGHT_X, ry[1], m2_up=x_y - ry[1])
    drawing.shape("Metal1", "X", RIGHT_X - 0.145, ry[1] - 0.16, RIGHT_X + 0.145, ry[1] + 0.16)
    drawing.via1("X", RIGHT_X, x_y)
    drawing.shape("Metal1", "X", 0.90, x_y - 0.08, RIGHT_X + 0.145, x_y + 0.08)
    drawing.shape("Metal1", "X", 0.90, x_y - 0.08, 1.30, 6.40 if frame.tracks else x_y + 0.08)

    # VDDH: MP1/MP2 source and the tie, both down to the track
    frame.vddh_drop(drawing, middle, vddh_y)
    frame.vddh_drop(drawing, middle, tie_y)

    for net in ("A", "ISO", "X"):
        drawing.pin_net("Metal1", net)
    return drawing, width
