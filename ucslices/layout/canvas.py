"""Cell frame on a c4m-flexcell canvas set from the slice template."""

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

    def net(self, name, external=False):
        if name not in self.nets:
            self.nets[name] = self.circuit.new_net(name=name, external=external)
        return self.nets[name]

    def shape(self, layer, net, left, bottom, right, top):
        box = geo.Rect(left=left, bottom=bottom, right=right, top=top)
        self.layout.add_shape(layer=prims[layer], net=self.net(net) if net else None, shape=box)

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
        self.shape("GatPoly", net, x - half - 0.07, y - half - 0.07, x + half + 0.07, y + half + 0.07)
        self.cut("Cont", net, x, y)
        # wide enough for the Metal1 minimum area and a Via1 on top
        self.shape("Metal1", net, x - 0.22, y - 0.105, x + 0.22, y + 0.105)

    def mos_string(self, device, diffusions, gates, lengths, width, x, y):
        """A row of fingers sharing diffusion, from left to right, centred at y.

        diffusions names the net of each source/drain region, gates the net of
        each finger between them. Returns the x of every diffusion region.
        """
        bulk = "VSS" if device.endswith("nmos") else "VDD"
        specs = []
        for index, (gate, length) in enumerate(zip(gates, lengths)):
            instance = self.circuit.instantiate(
                prims[device], name=f"{device[-4:]}{len(self.circuit.instances)}",
                w=width, l=length)
            self.net(diffusions[index]).childports += instance.ports["sourcedrain1"]
            self.net(diffusions[index + 1]).childports += instance.ports["sourcedrain2"]
            self.net(gate).childports += instance.ports["gate"]
            self.net(bulk).childports += instance.ports["bulk"]
            specs.append(MOSFETInstSpec(inst=instance, contact_left=prims["Cont"],
                                        contact_right=prims["Cont"]))
        string = self.layouter.transistors_layout(trans_specs=specs)
        placed = self.layouter.place(string, origin=geo.Point(x=x, y=y))

        # diffusion centres from the contact columns that were drawn
        centres = set()
        for mask_shape in placed.filter_polygons(mask=prims["Cont"].mask, split=True):
            box = mask_shape.shape.bounds
            centres.add(round((box.left + box.right) / 2, 3))
        return sorted(centres)


class BlockFrame:
    """Rails, straps, taps, wells and bias tracks of an MCML block."""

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
        data = template["data"]
        self.true_y = template.track_y(data["true"])
        self.complement_y = template.track_y(data["complement"])
        self.data_width = data["width"]
        self.data_length = data["length"]

    def draw(self, drawing, width, psd_bottom, psd_top, stacks):
        h = self.height
        half_rail = self.rail / 2
        half_strap = self.strap / 2
        half_tap = self.tap / 2

        # rails and straps
        for net, y in (("VSS", 0.0), ("VDD", h)):
            drawing.pin("Metal1", net, 0.0, y - half_rail, width, y + half_rail)
            drawing.pin("Metal3", net, 0.0, y - half_strap, width, y + half_strap)
            for x in stacks:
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

    def data_pin(self, drawing, net, side, y, width):
        half = self.data_width / 2
        left = 0.0 if side == "left" else width - self.data_length
        drawing.pin("Metal2", net, left, y - half, left + self.data_length, y + half)
