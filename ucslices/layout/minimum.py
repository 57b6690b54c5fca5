"""Frames of the minimum-rule variants, with a cell's own ties and wells and no slice template."""

import math

from ..errors import UcslicesError
from .canvas import CONT, TAP_PITCH, BlockFrame, TallFrame, _spacing, gate_contact_reach, prims

M1_SPACE = prims["Metal1"].min_space
ACTIV_SPACE = prims["Activ"].min_space
POLY_SPACE = _spacing("Activ", "GatPoly")
WELL_ENCLOSURE = prims["Activ"].min_well_enclosure[0].max()

# The generators keep their Metal1 this far off a rail's edge.
RAIL_CLEARANCE = 0.22

# half the height of a Via1's Metal1 pad, as Drawing.via1 draws it
VIA1_PAD = 0.105

# pSD past a substrate tie's Activ and short of an N+ tie's, as the template's
# frames draw it, and past a PMOS row's Activ. Cnt.g1 keeps pSD 0.09 um off a
# contact on N+ Activ, a rule that PDKMaster does not have.
TIE_IMPLANT = 0.03
CONT_IMPLANT_SPACE = 0.09
PMOS_IMPLANT = prims["Activ"].min_implant_enclosure[0].max()
CONT_ENCLOSURE = prims["Cont"].min_bottom_enclosure[0].max()

# thick oxide past a device's Activ: the gate's own enclosure, the larger one
OXIDE_ENCLOSURE = prims["hvmosgate"].min_gateoxide_enclosure.max()
OXIDE_SPACE = _spacing("Activ", "ThickGateOx")


def _ceil_grid(value, grid=0.005):
    return round(math.ceil(value / grid - 1e-9) * grid, 3)


def _floor_grid(value, grid=0.005):
    return round(math.floor(value / grid + 1e-9) * grid, 3)


def _boxes(drawing, layer):
    """Bounding boxes of every piece of a layer drawn so far."""
    pieces = drawing.layout.filter_polygons(mask=prims[layer].mask, split=True)
    return [(piece.shape.bounds.left, piece.shape.bounds.bottom, piece.shape.bounds.right,
             piece.shape.bounds.top) for piece in pieces]


def _span(boxes):
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def tie(drawing, net, left, right, y, height):
    """Activ tie from left to right at height y, its contacts and a Metal1 strip over its length as the net's pin."""
    half = height / 2
    drawing.shape("Activ", net, left, y - half, right, y + half)
    pitch = TAP_PITCH
    count = int((right - left - 2 * CONT_ENCLOSURE - CONT) / pitch + 1e-6) + 1
    if count < 1:
        raise UcslicesError(f"a {net} tie from {left:g} to {right:g} um holds no contact")
    first = round((left + right) / 2 - (count - 1) * pitch / 2, 3)
    for index in range(count):
        drawing.cut("Cont", net, round(first + index * pitch, 3), y)
    drawing.pin("Metal1", net, left, y - CONT / 2, right, y + CONT / 2)


class MinBlockFrame(BlockFrame):
    """An MCML block's ties and wells around its rows, with no rails, straps or tracks.

    The outline is the extent of the drawing, which the build takes after finish().
    """

    tracks = False

    def __init__(self, template):
        super().__init__(template)
        # The generators keep their Metal1 clear of a rail, so the VSS tie moves up
        # until a via on it is a Metal1 space under that line.
        self.vss_y = _floor_grid(self.rail / 2 + RAIL_CLEARANCE - M1_SPACE - VIA1_PAD)
        self.vdd_y = None
        self.stacks = []

    def draw(self, drawing, width, psd_bottom, psd_top, stacks, vdd_stacks=None):
        """The VDD tie goes over the PMOS row, so psd_top follows it and the argument is not read."""
        rows = _boxes(drawing, "Activ")
        nmos = _span([box for box in rows if box[3] < self.nwell_edge])
        pmos = _span([box for box in rows if box[1] > self.nwell_edge])
        poly = max(box[3] for box in _boxes(drawing, "GatPoly"))
        implant = max(box[3] for box in _boxes(drawing, "pSD"))
        half_tap = self.tap / 2
        self.stacks = stacks

        # substrate tie under the NMOS row
        tie(drawing, "VSS", nmos[0], nmos[2], self.vss_y, self.tap)
        drawing.shape("pSD", None, nmos[0] - TIE_IMPLANT, self.vss_y - half_tap - TIE_IMPLANT,
                      nmos[2] + TIE_IMPLANT, self.vss_y + half_tap + TIE_IMPLANT)

        # NWell tie over the PMOS row, clear of its Activ, its gates' end caps and
        # the implant that the transistors draw around their gates
        self.vdd_y = _ceil_grid(max(pmos[3] + ACTIV_SPACE, poly + POLY_SPACE, pmos[3] + PMOS_IMPLANT + TIE_IMPLANT,
                                    implant + TIE_IMPLANT, implant + CONT_IMPLANT_SPACE + CONT / 2 - half_tap)
                                + half_tap)
        tie(drawing, "VDD", pmos[0], pmos[2], self.vdd_y, self.tap)

        drawing.shape("NWell", "VDD", pmos[0] - WELL_ENCLOSURE, self.nwell_edge, pmos[2] + WELL_ENCLOSURE,
                      self.vdd_y + half_tap + self.overhang)
        drawing.shape("pSD", None, pmos[0] - PMOS_IMPLANT, psd_bottom, pmos[2] + PMOS_IMPLANT,
                      self.vdd_y - half_tap - TIE_IMPLANT)

    def clear_gate_contact(self, y):
        """Lowers the VSS tie, if need be, to keep the kit's spacing to a gate contact centred at height y."""
        self.vss_y = min(self.vss_y, _floor_grid(y - gate_contact_reach() - self.tap / 2))

    def track_via(self, drawing, net, x, y):
        """The net's pin, on the Metal2 where its via to the track would be."""
        drawing.pin("Metal2", net, x - 0.145, y - 0.10, x + 0.145, y + 0.10)

    def finish(self, drawing):
        """Vias from the VSS tie to the generator's Metal2 drops, at the rail stacks they land on."""
        for x in self.stacks:
            if any(layer == "Metal2" and net == "VSS" and box[0] < x < box[2] and box[1] <= self.vss_y <= box[3]
                   for layer, net, box in drawing.boxes):
                drawing.via1("VSS", x, self.vss_y)


class MinTallFrame(TallFrame):
    """A 3.3 V cell's VDDH island, ties and thick oxide, with no rails, margins or VDDH track.

    The substrate tie stays at the bottom edge, where the generators' VSS wiring
    ends. A second tie goes over the island only if VSS reaches up to it. Ties,
    VDD and oxide are drawn by finish(), once the generator is done.
    """

    tracks = False

    def __init__(self, template):
        super().__init__(template)
        self.top = None

    def check_rows(self, width, island, nmos=(), pmos=()):
        """Device rows against the island only, since the variant has no neighbours."""
        left, bottom, right, top = island
        for box in pmos:
            if min(box[0] - left, right - box[2], box[1] - bottom, top - box[3]) < self.well_enclosure - 1e-6:
                raise UcslicesError(f"PMOS row {box} is less than {self.well_enclosure} um inside "
                                    f"the VDDH island {island}")
        for box in nmos:
            dx = max(left - box[2], box[0] - right, 0.0)
            dy = max(bottom - box[3], box[1] - top, 0.0)
            if math.hypot(dx, dy) < self.well_space - 1e-6:
                raise UcslicesError(f"NMOS row {box} is less than {self.well_space} um from the VDDH island")

    def draw(self, drawing, width, island):
        drawing.shape("NWell", "VDDH", *island)
        highest = max(box[3] for box in _boxes(drawing, "Activ"))
        self.top = _ceil_grid(max(island[3] + self.tap_well_space,
                                  highest + OXIDE_ENCLOSURE + OXIDE_SPACE) + self.tap / 2)

    def vddh_drop(self, drawing, x, y):
        """Via1 at (x, y) and Metal2 to the track's height, where the drops of one x meet."""
        drawing.via1("VDDH", x, y)
        low, high = sorted((y, self.vddh_y))
        drawing.shape("Metal2", "VDDH", x - 0.145, low - 0.105, x + 0.145, high + 0.105)
        self.track_via(drawing, "VDDH", x, self.vddh_y)

    def track_via(self, drawing, net, x, y):
        drawing.pin("Metal2", net, x - 0.145, y - 0.10, x + 0.145, y + 0.10)

    def finish(self, drawing):
        """Ties, the VDD strip and the thick oxide, once the generator has drawn everything."""
        metal = _span(_boxes(drawing, "Metal1"))
        devices = _span(_boxes(drawing, "Activ"))
        half_tap = self.tap / 2

        # substrate ties under the bottom edge and, where VSS reaches it, over the island
        heights = [0.0]
        if any(layer == "Metal1" and net == "VSS" and box[3] >= self.top - 1e-6
               for layer, net, box in drawing.boxes):
            heights.append(self.top)

        # thick oxide over every device and the island's tie, clear of the substrate ties
        oxide = (devices[0] - OXIDE_ENCLOSURE, devices[1] - OXIDE_ENCLOSURE,
                 devices[2] + OXIDE_ENCLOSURE, devices[3] + OXIDE_ENCLOSURE)
        if oxide[1] < half_tap + OXIDE_SPACE - 1e-6 or (
                len(heights) > 1 and oxide[3] > self.top - half_tap - OXIDE_SPACE + 1e-6):
            raise UcslicesError(f"thick oxide from {oxide[1]:g} to {oxide[3]:g} um reaches a substrate tie")
        drawing.shape("ThickGateOx", None, *oxide)

        for y in heights:
            tie(drawing, "VSS", metal[0], metal[2], y, self.tap)
            drawing.shape("pSD", None, metal[0] - TIE_IMPLANT, y - half_tap - TIE_IMPLANT,
                          metal[2] + TIE_IMPLANT, y + half_tap + TIE_IMPLANT)

        # VDD on the middle rail's place, where the generators keep every other net clear
        middle = self.height / 2
        drawing.pin("Metal1", "VDD", metal[0], middle - self.rail / 2, metal[2], middle + self.rail / 2)
