"""Cell frame on a c4m-flexcell canvas set from the slice template."""

import math

from pdkmaster.technology import geometry as geo
from pdkmaster.design import library as lbry, factory as fab
from pdkmaster.design.layout import MOSFETInstSpec

from c4m.flexcell.canvas import StdCellCanvas
from c4m.pdk import ihpsg13g2 as pdk

from ..errors import UcslicesError

prims = pdk.tech.primitives

# Cut sizes and the enclosures we draw around them
CONT = 0.16
VIA = 0.19
TAP_PITCH = 0.36
# poly around a gate contact
POLY_PAD = 0.07


def flexcell_canvas(template, tall=False):
    """The flexcell canvas for our row, used for its layers and rules."""
    rails = template["rails"]["width"]
    wells = template["wells"]
    return StdCellCanvas(
        tech=pdk.tech,
        nmos=prims["sg13g2_lv_nmos"], nmos_min_w=0.15,
        pmos=prims["sg13g2_lv_pmos"], pmos_min_w=0.15,
        cell_height=template.tall_height if tall else template.height,
        cell_horplacement_grid=template.width_grid,
        m1_vssrail_width=rails, m1_vddrail_width=rails,
        well_edge_height=wells["nwell_edge"],
    )


class Drawing:
    """A PDKMaster cell with a circuit, drawn shape by shape on its layouter."""

    def __init__(self, name, template, ports):
        self.template = template
        self.canvas = flexcell_canvas(template)
        library = lbry.Library(name="ucslices", tech=pdk.tech)
        factory = fab.CellFactory(lib=library, cktfab=pdk.cktfab, layoutfab=pdk.layoutfab)
        self.cell = factory.new_cell(name=name)
        self.circuit = self.cell.new_circuit()
        self.layouter = self.cell.new_circuitlayouter()
        self.layout = self.layouter.layout
        self.nets = {}
        for port in ports:
            self.net(port, external=True)
        self.pins = []
        self.boxes = []

    def net(self, name, external=False):
        if name not in self.nets:
            self.nets[name] = self.circuit.new_net(name=name, external=external)
        return self.nets[name]

    def shape(self, layer, net, left, bottom, right, top):
        # PDKMaster only asserts on an empty box, which a template edit can cause
        if not (left < right and bottom < top):
            raise UcslicesError(f"{self.cell.name}: the template leaves no room for the {layer} shape "
                                f"of {net or 'no net'} at {_box((left, bottom, right, top))}")
        box = geo.Rect(left=left, bottom=bottom, right=right, top=top)
        self.layout.add_shape(layer=prims[layer], net=self.net(net) if net else None, shape=box)
        self.boxes.append((layer, net, (left, bottom, right, top)))

    def pin_net(self, layer, net):
        """Pin shapes over every box of net on layer drawn so far."""
        for box in [box for shape_layer, shape_net, box in self.boxes
                    if shape_layer == layer and shape_net == net]:
            self.shape(f"{layer}.pin", net, *box)
            self.pins.append((net, layer, box))

    def pin(self, layer, net, left, bottom, right, top):
        self.shape(layer, net, left, bottom, right, top)
        self.shape(f"{layer}.pin", net, left, bottom, right, top)
        self.pins.append((net, layer, (left, bottom, right, top)))

    def cut(self, layer, net, x, y):
        size = CONT if layer == "Cont" else VIA
        self.shape(layer, net, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, net, x, y, m2_up=0.0, m2_down=0.0):
        """Via1 with Metal1 and Metal2 landing pads, end caps along x."""
        half = VIA / 2
        self.cut("Via1", net, x, y)
        self.shape("Metal1", net, x - half - 0.05, y - half - 0.01, x + half + 0.05, y + half + 0.01)
        self.shape("Metal2", net, x - half - 0.05, y - half - 0.005 - m2_down,
                   x + half + 0.05, y + half + 0.005 + m2_up)

    def via1_stub(self, net, x, y, m1_along_y=False):
        """Via1 with its Metal1 pad only; the Metal2 comes from a line drawn apart."""
        half = VIA / 2
        self.cut("Via1", net, x, y)
        if m1_along_y:
            self.shape("Metal1", net, x - half - 0.01, y - half - 0.05, x + half + 0.01, y + half + 0.05)
        else:
            self.shape("Metal1", net, x - half - 0.05, y - half - 0.01, x + half + 0.05, y + half + 0.01)

    def metal2_line(self, net, points):
        """A 0.20 um Metal2 path through (x, y) points, with via end caps at its ends."""
        half = 0.10
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            left, right = sorted((x0, x1))
            bottom, top = sorted((y0, y1))
            cap_x = 0.05 if x0 != x1 else 0.0
            cap_y = 0.05 if y0 != y1 else 0.0
            self.shape("Metal2", net, left - half - cap_x, bottom - half - cap_y,
                       right + half + cap_x, top + half + cap_y)

    def via2(self, net, x, y, m3_left=0.0, m3_right=0.0):
        half = VIA / 2
        self.cut("Via2", net, x, y)
        self.shape("Metal2", net, x - half - 0.05, y - half - 0.005, x + half + 0.05, y + half + 0.005)
        self.shape("Metal3", net, x - half - 0.05 - m3_left, y - half - 0.005,
                   x + half + 0.05 + m3_right, y + half + 0.005)

    def rail_stack(self, net, x, y):
        """Via1 and Via2 from a Metal1 rail to the Metal3 strap over it."""
        self.via1(net, x, y)
        self.via2(net, x, y)
        # Metal2 minimum area
        self.shape("Metal2", net, x - 0.16, y - 0.25, x + 0.16, y + 0.25)

    def gate_contact(self, net, x, y):
        """Poly pad with one contact and its Metal1 pad."""
        half = CONT / 2
        self.shape("GatPoly", net, x - half - POLY_PAD, y - half - POLY_PAD, x + half + POLY_PAD, y + half + POLY_PAD)
        self.cut("Cont", net, x, y)
        # wide enough for the Metal1 minimum area and a Via1 on top
        self.shape("Metal1", net, x - 0.22, y - 0.105, x + 0.22, y + 0.105)

    def mos_string(self, device, diffusions, gates, lengths, width, x, y, bulk=None,
                   vertical=False, bare=()):
        """A row of fingers sharing diffusion, from left to right, centred at y.

        diffusions names the net of each source/drain region, gates the net of
        each finger between them. width is one finger width or a list of them.
        A vertical string runs upwards from y, centred at x. Diffusions whose
        index is in bare get no contact (series junctions). Returns the centre
        of every contacted diffusion along the string.
        """
        if bulk is None:
            bulk = "VSS" if device.endswith("nmos") else "VDD"
        widths = width if isinstance(width, (list, tuple)) else [width] * len(gates)
        contacts = [None if index in bare else prims["Cont"] for index in range(len(diffusions))]
        specs = []
        for index, (gate, length) in enumerate(zip(gates, lengths)):
            instance = self.circuit.instantiate(
                prims[device], name=f"{device[-4:]}{len(self.circuit.instances)}",
                w=widths[index], l=length)
            self.net(diffusions[index]).childports += instance.ports["sourcedrain1"]
            self.net(diffusions[index + 1]).childports += instance.ports["sourcedrain2"]
            self.net(gate).childports += instance.ports["gate"]
            self.net(bulk).childports += instance.ports["bulk"]
            specs.append(MOSFETInstSpec(inst=instance, contact_left=contacts[index],
                                        contact_right=contacts[index + 1]))
        string = self.layouter.transistors_layout(trans_specs=specs)
        if vertical:
            placed = self.layouter.place(string, origin=geo.Point(x=x, y=y),
                                         rotation=geo.Rotation.R90)
        else:
            placed = self.layouter.place(string, origin=geo.Point(x=x, y=y))

        # diffusion centres from the contact columns that were drawn
        centres = set()
        for mask_shape in placed.filter_polygons(mask=prims["Cont"].mask, split=True):
            box = mask_shape.shape.bounds
            middle = (box.bottom + box.top) / 2 if vertical else (box.left + box.right) / 2
            centres.add(round(middle, 3))
        return sorted(centres)


    def column(self, device, x, parts, bulk):
        """A vertical string of PDKMaster transistors at free heights, centred at x.

        parts runs upwards, alternating diffusions (net, contact y or None) and
        gates (net, centre y, length, width). The diffusions are drawn here, so
        one can be longer than the rules ask, as across the middle rail.
        Returns the Activ box.
        """
        diffusions = parts[0::2]
        gates = parts[1::2]
        if len(diffusions) != len(gates) + 1 or diffusions[0][1] is None or diffusions[-1][1] is None:
            raise UcslicesError(f"{device} column at x = {x} must start and end with a contact")
        for index, (net, y, length, width) in enumerate(gates):
            instance = self.circuit.instantiate(
                prims[device], name=f"{device[-4:]}{len(self.circuit.instances)}", w=width, l=length)
            self.net(diffusions[index][0]).childports += instance.ports["sourcedrain1"]
            self.net(diffusions[index + 1][0]).childports += instance.ports["sourcedrain2"]
            self.net(net).childports += instance.ports["gate"]
            self.net(bulk).childports += instance.ports["bulk"]
            self.layouter.place(instance, origin=geo.Point(x=x, y=y), rotation=geo.Rotation.R90)

        edge = CONT / 2 + 0.07
        space = CONT / 2 + 0.11
        for index, (net, y) in enumerate(diffusions):
            below = gates[index - 1] if index > 0 else None
            above = gates[index] if index < len(gates) else None
            width = min(gate[3] for gate in (below, above) if gate)
            bottom = below[1] + below[2] / 2 if below else y - edge
            top = above[1] - above[2] / 2 if above else y + edge
            if y is not None and ((below and y - space < bottom - 1e-6)
                                  or (above and y + space > top + 1e-6)):
                raise UcslicesError(f"contact of {net} at y = {y} is too close to a gate "
                                    f"of the column at x = {x}")
            self.shape("Activ", net, x - width / 2, bottom, x + width / 2, top)
            if y is not None:
                count = 1 + int((width - 2 * edge + 1e-6) / (CONT + 0.18))
                first = x - (count - 1) * (CONT + 0.18) / 2
                for step in range(count):
                    self.cut("Cont", net, round(first + step * (CONT + 0.18), 3), y)
                self.shape("Metal1", net, first - CONT / 2 - 0.05, y - CONT / 2,
                           first + (count - 1) * (CONT + 0.18) + CONT / 2 + 0.05, y + CONT / 2)

        widest = max(gate[3] for gate in gates)
        low = diffusions[0][1] - edge
        high = diffusions[-1][1] + edge
        if device.endswith("pmos"):
            # pSD past the string's ends, where the gates' own pSD stops short
            self.shape("pSD", None, x - widest / 2 - 0.4, low - 0.18, x + widest / 2 + 0.4, high + 0.18)
        return (x - widest / 2, low, x + widest / 2, high)


class BlockFrame:
    """Rails, straps, taps, wells and bias tracks of an MCML block."""

    tracks = True

    def check_rows(self, canvas, nmos_top, pmos_bottom):
        """Device rows against the block's NWell edge, by the canvas's well rules."""
        if nmos_top + canvas._min_active_nwell_space > self.nwell_edge + 1e-6:
            raise UcslicesError(f"NMOS row top {nmos_top} um is too close to the NWell edge at "
                                f"{self.nwell_edge} um")
        if self.nwell_edge + canvas._min_active_nwell_enclosure > pmos_bottom + 1e-6:
            raise UcslicesError(f"PMOS row bottom {pmos_bottom} um is too close to the NWell edge at "
                                f"{self.nwell_edge} um")

    def __init__(self, template):
        self.template = template
        self.height = template.height
        self.rail = template["rails"]["width"]
        self.strap = template["straps"]["width"]
        self.tap = template["taps"]["width"]
        self.nwell_edge = template["wells"]["block"]["nwell_edge"]
        self.overhang = template["wells"]["nwell_overhang"]
        self.track_width = template["tracks"]["width"]
        self.vbn_y = template.track_y(template["tracks"]["vbn"])
        self.vbp_y = template.track_y(template["tracks"]["vbp"])
        self.feed_true_y = template.track_y(template["tracks"]["feed_true"])
        self.feed_complement_y = template.track_y(template["tracks"]["feed_complement"])
        data = template["data"]
        self.true_y = template.track_y(data["true"])
        self.complement_y = template.track_y(data["complement"])
        self.data_width = data["width"]
        self.data_length = data["length"]
        self.vss_y = 0.0
        self.vdd_y = self.height

    def draw(self, drawing, width, psd_bottom, psd_top, stacks, vdd_stacks=None):
        """vdd_stacks, if given, places the VDD rail's stacks apart from the VSS rail's."""
        h = self.height
        half_rail = self.rail / 2
        half_strap = self.strap / 2
        half_tap = self.tap / 2

        # rails and straps
        for net, y, xs in (("VSS", 0.0, stacks), ("VDD", h, stacks if vdd_stacks is None else vdd_stacks)):
            drawing.pin("Metal1", net, 0.0, y - half_rail, width, y + half_rail)
            drawing.pin("Metal3", net, 0.0, y - half_strap, width, y + half_strap)
            for x in xs:
                drawing.rail_stack(net, x, y)

        # substrate tie under VSS, NWell tie under VDD
        drawing.shape("Activ", "VSS", 0.0, -half_tap, width, half_tap)
        drawing.shape("pSD", None, -0.065, -half_tap - 0.03, width + 0.065, half_tap + 0.03)
        drawing.shape("Activ", "VDD", 0.0, h - half_tap, width, h + half_tap)
        count = int((width - 0.2) / TAP_PITCH)
        start = (width - (count - 1) * TAP_PITCH) / 2
        for index in range(count):
            x = round(start + index * TAP_PITCH, 3)
            drawing.cut("Cont", "VSS", x, 0.0)
            drawing.cut("Cont", "VDD", x, h)

        # wells and the PMOS implant
        drawing.shape("NWell", "VDD", -self.overhang, self.nwell_edge,
                      width + self.overhang, h + half_tap + self.overhang)
        drawing.shape("pSD", None, -0.065, psd_bottom, width + 0.065, psd_top)

        # bias tracks across the whole block
        half_track = self.track_width / 2
        drawing.pin("Metal3", "VBN", 0.0, self.vbn_y - half_track, width, self.vbn_y + half_track)
        drawing.pin("Metal3", "VBP", 0.0, self.vbp_y - half_track, width, self.vbp_y + half_track)

    def clear_gate_contact(self, y):
        """Checks that a gate contact centred at height y under the NMOS row keeps the kit's spacing to the VSS tie."""
        tie_top = self.vss_y + self.tap / 2
        if y - gate_contact_reach() < tie_top - 1e-6:
            raise UcslicesError(f"a gate contact at {y:g} um is too close to the VSS tie, which ends at {tie_top:g} um")

    def track_via(self, drawing, net, x, y):
        """Via2 from a net's Metal2 up to its Metal3 track at height y."""
        drawing.via2(net, x, y)

    def feed_through(self, drawing, width, true_net, complement_net):
        """The differential feed-through pair on its Metal3 tracks, edge to edge."""
        half = self.track_width / 2
        for net, y in ((true_net, self.feed_true_y), (complement_net, self.feed_complement_y)):
            drawing.pin("Metal3", net, 0.0, y - half, width, y + half)

    def data_pin(self, drawing, net, side, y, width):
        half = self.data_width / 2
        left = 0.0 if side == "left" else width - self.data_length
        drawing.pin("Metal2", net, left, y - half, left + self.data_length, y + half)


class TallFrame:
    """Rails, substrate taps, thick oxide and the VDDH island of an 18-track row cell."""

    tracks = True

    def __init__(self, template):
        tall = template["tall"]
        if tall["middle_nwell_tie"] is not False:
            raise UcslicesError("template [tall] middle_nwell_tie must be false, since a tie under "
                                "the middle rail would short VDD to VDDH through the island")
        if tall["vddh_tie"] != "island only":
            raise UcslicesError(f"template [tall] vddh_tie is {tall['vddh_tie']!r}, "
                                f"only 'island only' is drawn")
        self.template = template
        self.height = template.tall_height
        self.top = self.height
        self.rail = template["rails"]["width"]
        self.tap = template["taps"]["width"]
        self.margin = tall["island_side_margin"]
        wells = template["wells"]
        self.overhang = wells["nwell_overhang"]
        # kit neighbours bring a VDD NWell to the middle rail from both rows
        self.neighbour_well = (wells["nwell_edge"], self.height - wells["nwell_edge"])
        self.track_width = template["tracks"]["width"]
        self.vddh_y = template.track_y(template["tracks"]["vddh"])

        # thick-oxide rules of the kit, as PDKMaster has them
        activ = prims["Activ"]
        oxide = prims["ThickGateOx"]
        self.well_enclosure = activ.min_well_enclosure4oxide[oxide][0].max()
        self.well_space = activ.min_substrate_enclosure4oxide[oxide].max()
        self.oxide_enclosure = activ.min_oxide_enclosure[0].max()
        self.tap_well_space = _spacing("NWell", "Activ")
        # two cells' oxide must be apart or merged, and it keeps off the taps
        self.oxide_inset = _ceil_grid(max(oxide.min_space / 2,
                                          self.tap / 2 + _spacing("Activ", "ThickGateOx")))

    def island(self, width, bottom, top, left=None, right=None):
        """The VDDH NWell box, by default as wide as the side margins allow."""
        if width - 2 * self.margin < prims["NWell"].min_width - 1e-6:
            raise UcslicesError(f"a {width} um cell leaves no VDDH island between its "
                                f"{self.margin} um side margins")
        low = self.tap / 2 + self.tap_well_space
        if bottom < low - 1e-6 or top > self.height - low + 1e-6:
            raise UcslicesError(f"VDDH island from {bottom} to {top} um reaches the substrate taps")
        left = self.margin if left is None else left
        right = width - self.margin if right is None else right
        return (left, bottom, right, top)

    def check_rows(self, width, island, nmos=(), pmos=()):
        """Device rows, as Activ boxes, against the island and the neighbours' wells."""
        left, bottom, right, top = island
        if left < self.margin - 1e-6 or right > width - self.margin + 1e-6:
            raise UcslicesError(f"VDDH island {left} to {right} um breaks the {self.margin} um "
                                f"side margin of a {width} um cell")
        inset = self.oxide_inset + self.oxide_enclosure
        for kind, boxes in (("NMOS", nmos), ("PMOS", pmos)):
            for box in boxes:
                if (box[0] < inset - 1e-6 or box[2] > width - inset + 1e-6
                        or box[1] < inset - 1e-6 or box[3] > self.height - inset + 1e-6):
                    raise UcslicesError(f"{kind} row {_box(box)} is less than {inset} um "
                                        f"inside the cell, so its thick oxide would reach a neighbour")
        enclosure = self.well_enclosure
        for box in pmos:
            if (box[0] - left < enclosure - 1e-6 or right - box[2] < enclosure - 1e-6
                    or box[1] - bottom < enclosure - 1e-6 or top - box[3] < enclosure - 1e-6):
                raise UcslicesError(f"PMOS row {_box(box)} is less than {enclosure} um inside "
                                    f"the VDDH island {_box(island)}")
        low, high = self.neighbour_well
        wells = [("the VDDH island", island),
                 ("the left neighbour's NWell", (-1.0, low, self.overhang, high)),
                 ("the right neighbour's NWell", (width - self.overhang, low, width + 1.0, high))]
        for box in nmos:
            for name, well in wells:
                if _distance(box, well) < self.well_space - 1e-6:
                    raise UcslicesError(f"NMOS row {_box(box)} is less than {self.well_space} um "
                                        f"from {name}")

    def draw(self, drawing, width, island):
        h = self.height
        half_rail = self.rail / 2
        half_tap = self.tap / 2

        # rails, VSS at both edges and VDD through the middle
        for net, y in (("VSS", 0.0), ("VDD", h / 2), ("VSS", h)):
            drawing.pin("Metal1", net, 0.0, y - half_rail, width, y + half_rail)

        # Substrate ties under both VSS rails. The pSD ends at the side edges, so the
        # tie stops one Activ space short of them to clear a kit neighbour's tie.
        site = self.template.site_width
        end = prims["Activ"].min_space
        for y in (0.0, h):
            drawing.shape("Activ", "VSS", end, y - half_tap, width - end, y + half_tap)
            drawing.shape("pSD", None, 0.0, y - half_tap - 0.03, width, y + half_tap + 0.03)
            for index in range(1, round(width / site) - 1):
                drawing.cut("Cont", "VSS", round((index + 0.5) * site, 3), y)

        # thick oxide over every device, the island and its tie
        inset = self.oxide_inset
        drawing.shape("ThickGateOx", None, inset, inset, width - inset, h - inset)
        drawing.shape("NWell", "VDDH", *island)

        # VDDH track across the cell
        half_track = self.track_width / 2
        drawing.pin("Metal3", "VDDH", 0.0, self.vddh_y - half_track, width, self.vddh_y + half_track)

    def vddh_tie(self, drawing, island, y):
        """N+ tie across the island at height y, with its Metal1 strip."""
        left = island[0] + self.well_enclosure
        right = island[2] - self.well_enclosure
        half = self.tap / 2
        drawing.shape("Activ", "VDDH", left, y - half, right, y + half)
        count = max(1, int((right - left - 0.14 + 0.18) / 0.34))
        pitch = 0.34
        start = (left + right) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            drawing.cut("Cont", "VDDH", round(start + index * pitch, 3), y)
        drawing.shape("Metal1", "VDDH", left + 0.02, y - 0.08, right - 0.02, y + 0.08)
        return (left, y - half, right, y + half)

    def track_via(self, drawing, net, x, y):
        drawing.via2(net, x, y)

    def vddh_drop(self, drawing, x, y):
        """Via1 at (x, y) and Metal2 to a Via2 on the VDDH track."""
        drawing.via1("VDDH", x, y)
        drawing.via2("VDDH", x, self.vddh_y)
        low, high = sorted((y, self.vddh_y))
        drawing.shape("Metal2", "VDDH", x - 0.145, low - 0.105, x + 0.145, high + 0.105)


def gate_contact_reach():
    """How far below its centre a gate contact must stay clear of Activ: the
    contact's own space to Activ, or its poly pad's."""
    return max(CONT / 2 + _spacing("Cont", "Activ"), CONT / 2 + POLY_PAD + _spacing("Activ", "GatPoly"))


def _spacing(first, second):
    for rule in pdk.tech.primitives:
        if type(rule).__name__ == "Spacing":
            names = {prim.name for prim in rule.primitives1} | {prim.name for prim in rule.primitives2}
            if names == {first, second}:
                return rule.min_space
    raise UcslicesError(f"the kit's technology has no spacing rule from {first} to {second}")


def _ceil_grid(value, grid=0.005):
    return round(math.ceil(value / grid - 1e-9) * grid, 3)


def _box(box):
    return "(" + ", ".join(f"{value:g}" for value in box) + ")"


def _distance(first, second):
    dx = max(second[0] - first[2], first[0] - second[2], 0.0)
    dy = max(second[1] - first[3], first[1] - second[3], 0.0)
    return math.hypot(dx, dy)
