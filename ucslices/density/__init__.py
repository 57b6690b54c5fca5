"""DC current density and rail drop of a routed block's VDD and VSS.

The special-net wires and vias of the block's DEF, the supply pin shapes of
its cells and the via stacks inside each cell between those shapes are solved
as one resistive network per net, fed at the block's supply pins, with each
cell drawing its DC current from a currents table. Every wire segment and via
is then held to the kit's DC limit for its layer.
"""

import csv
import os
from pathlib import Path

from .. import KIT
from ..errors import UcslicesError
from . import lefdef
from .network import Link, Load, Network, TC1, REFERENCE_C, largest, sheet_resistance, solve, worst_drop

ROOT = Path(__file__).resolve().parents[2]

# a cell's supply current is spread over its lowest pin shape, one point a site
SITE = 0.48

# cuts closer than this belong to one stack
STACK_REACH = 0.5


def kit_lef():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise UcslicesError("PDK_ROOT is not set")
    return Path(pdk_root) / KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


def read_currents(path):
    """{(cell, pin): amperes} from a CSV with the columns cell, pin and current_ua."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise UcslicesError(f"{path}: cannot read ({error.strerror})") from None
    rows = [(number, line) for number, line in enumerate(lines, 1) if line.strip() and not line.startswith("#")]
    if not rows or [field.strip() for field in rows[0][1].split(",")] != ["cell", "pin", "current_ua"]:
        raise UcslicesError(f"{path}: the first row must be 'cell,pin,current_ua'")
    currents = {}
    for number, line in rows[1:]:
        fields = [field.strip() for field in next(csv.reader([line]))]
        if len(fields) != 3 or not fields[0] or not fields[1]:
            raise UcslicesError(f"{path}, line {number}: expected cell,pin,current_ua, found {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise UcslicesError(f"{path}, line {number}: {fields[2]!r} is not a current in uA") from None
        if not value >= 0 or value == float("inf"):
            raise UcslicesError(f"{path}, line {number}: a current must be finite and not negative")
        key = (fields[0], fields[1])
        if key in currents:
            raise UcslicesError(f"{path}, line {number}: {fields[0]} {fields[1]} is given twice")
        currents[key] = value * 1e-6
    return currents


class CellStacks:
    """Via stacks inside each cell between the shapes of one supply pin, from the cell's GDS."""

    def __init__(self, pattern):
        self.pattern = pattern
        self.found = {}

    def __call__(self, macro, pin, library):
        key = (macro.name, pin.name)
        if key not in self.found:
            self.found[key] = self._read(macro, pin, library)
        return self.found[key]

    def _read(self, macro, pin, library):
        import klayout.db as kdb
        from c4m.pdk import ihpsg13g2 as pdk

        layers = sorted({layer for layer, _ in pin.shapes if library.routing(layer)}, key=library.order.index)
        low, high = layers[0], layers[-1]
        cut_layers = library.order[library.order.index(low) + 1:library.order.index(high):2]

        path = Path(str(self.pattern).format(cell=macro.name))
        if not path.is_file():
            raise UcslicesError(f"{path} is missing; {macro.name} pin {pin.name} has shapes on {', '.join(layers)} "
                                "and its via stacks come from its GDS")
        layout = kdb.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise UcslicesError(f"{path}: {error}") from None
        top = layout.cell(macro.name)
        if top is None:
            raise UcslicesError(f"{path} has no cell {macro.name}")
        dbu = layout.dbu

        # cuts inside the overlap of the lowest and highest pin shapes
        bands = []
        for layer_a, a in pin.shapes:
            for layer_b, b in pin.shapes:
                if layer_a == low and layer_b == high:
                    box = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
                    if box[0] < box[2] and box[1] < box[3]:
                        bands.append(box)
        cuts = []
        for cut in cut_layers:
            if cut not in pdk.gds_layers:
                raise UcslicesError(f"no GDS layer is known for {cut}")
            index = layout.find_layer(*pdk.gds_layers[cut])
            if index is None:
                continue
            for box in _shapes(top, index):
                x, y = (box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu
                if any(b[0] <= x <= b[2] and b[1] <= y <= b[3] for b in bands):
                    cuts.append((cut, x, y))

        # cuts within STACK_REACH of each other make one stack
        stacks = []
        for cut, x, y in sorted(cuts, key=lambda item: (item[1], item[2])):
            for stack in stacks:
                if any(abs(x - sx) <= STACK_REACH and abs(y - sy) <= STACK_REACH for _, sx, sy in stack):
                    stack.append((cut, x, y))
                    break
            else:
                stacks.append([(cut, x, y)])
        found = []
        for stack in stacks:
            counts = {cut: sum(1 for item in stack if item[0] == cut) for cut in cut_layers}
            x = sum(item[1] for item in stack) / len(stack)
            y = sum(item[2] for item in stack) / len(stack)
            if not all(counts.values()):
                short = ", ".join(cut for cut, count in counts.items() if not count)
                raise UcslicesError(f"{macro.name}: the {pin.name} stack at ({x:.3f}, {y:.3f}) um has no {short} cut")
            found.append(((x, y), counts))
        if not found:
            raise UcslicesError(f"{path}: no via stack joins {macro.name}'s {pin.name} shapes on {low} and {high}")
        return low, high, found


def _shapes(cell, index):
    """Boxes of every shape on one layer, flattened, in database units."""
    boxes = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        boxes.append(iterator.shape().bbox().transformed(iterator.trans()))
        iterator.next()
    return boxes


def build(design, library, net_name, currents, stacks, site=SITE):
    """The Network of one special net: wires, vias, cell pins, cell stacks, loads and feeds."""
    special = design.nets.get(net_name)
    if special is None:
        raise UcslicesError(f"{design.source}: no special net {net_name}")
    network = Network(net_name)

    # special wires and vias
    for wire in special.wires:
        if not library.routing(wire.layer):
            raise UcslicesError(f"{design.source}: net {net_name} has a wire on {wire.layer}, not a routing layer")
        network.shape(wire.layer, wire.rect, "special")
    for use in special.vias:
        via = design.vias.get(use.name) or library.vias[use.name]
        pads = sorted(via.pads, key=library.order.index)
        if len(pads) != 2:
            raise UcslicesError(f"via {use.name} has pads on {', '.join(pads) or 'no layer'}, not on two")
        lower, upper = pads
        cut = library.cut_between(lower, upper)
        if cut.name != via.cut:
            raise UcslicesError(f"via {use.name} has cuts on {via.cut}, between {lower} and {upper}")
        points = []
        for layer in pads:
            for rect in via.pads[layer]:
                network.shape(layer, (rect[0] + use.x, rect[1] + use.y, rect[2] + use.x, rect[3] + use.y), "via")
            rect = via.pads[layer][0]
            points.append((use.x + (rect[0] + rect[2]) / 2, use.y + (rect[1] + rect[3]) / 2))
        network.links.append(Link(lower, points[0], upper, points[1], _cut_ohms(cut, via.cuts),
                                  _cut_limit(cut, via.cuts), f"{use.name} at ({use.x:g}, {use.y:g})"))

    # cell supply pins: shapes, stacks and loads
    members = _members(design, library, special)
    missing = sorted({(component.master, pin) for component, pin in members
                      if (component.master, pin) not in currents})
    if missing:
        shown = ", ".join(f"{cell} {pin}" for cell, pin in missing)
        raise UcslicesError(f"no current is given for {shown}")
    for component, pin_name in members:
        macro = library.macros[component.master]
        pin = macro.pins[pin_name]
        label = f"{component.name}/{pin_name}"
        placed = []
        for layer, rect in pin.shapes:
            if not library.routing(layer):
                continue
            shape = lefdef.place_macro_rect(rect, macro, component)
            network.shape(layer, shape, label)
            placed.append((layer, shape))
        if not placed:
            raise UcslicesError(f"{component.master} pin {pin_name} has no shape on a routing layer")
        layers = sorted({layer for layer, _ in placed}, key=library.order.index)
        if len(layers) > 1:
            low, high, found = stacks(macro, pin, library)
            cut_layers = library.order[library.order.index(low) + 1:library.order.index(high):2]
            for point, counts in found:
                at = lefdef.place_macro_point(point, macro, component)
                ohms = sum(_cut_ohms(library.layers[cut], counts[cut]) for cut in cut_layers)
                limit = min(_cut_limit(library.layers[cut], counts[cut]) for cut in cut_layers)
                network.links.append(Link(low, at, high, at, ohms, limit, f"{label} stack at ({at[0]:.2f}, {at[1]:.2f})"))

        # loads on the lowest layer's shapes, a point a site
        current = currents[(component.master, pin_name)]
        lowest = [shape for layer, shape in placed if layer == layers[0]]
        points = []
        for rect in lowest:
            width, height = rect[2] - rect[0], rect[3] - rect[1]
            length = max(width, height)
            count = max(1, round(length / site))
            for step in range(count):
                share = (step + 0.5) / count
                if width >= height:
                    point = (rect[0] + share * width, (rect[1] + rect[3]) / 2)
                else:
                    point = ((rect[0] + rect[2]) / 2, rect[1] + share * height)
                points.append((point, length / count))
        total = sum(weight for _, weight in points)
        for point, weight in points:
            network.loads.append(Load(layers[0], point, current * weight / total, label))

    # Cells flipped onto a shared rail draw their stacks at the same places, and
    # a cut drawn twice is still one cut, so a repeated via counts once.
    unique = {}
    for link in network.links:
        key = (link.lower, link.upper, round(link.lower_point[0], 3), round(link.lower_point[1], 3),
               round(link.upper_point[0], 3), round(link.upper_point[1], 3))
        unique.setdefault(key, link)
    network.links = list(unique.values())

    # feeds
    for pin in design.pins:
        if pin.net == net_name:
            for layer, rect in pin.shapes:
                network.feeds.append((layer, rect, pin.name))
    return network


def _members(design, library, special):
    """(component, pin) of every cell supply pin on the net."""
    members = []
    for instance, pin in special.connections:
        if instance == "PIN":
            continue
        if instance == "*":
            chosen = [component for component in design.components.values()
                      if pin in _macro(library, component).pins]
        else:
            if instance not in design.components:
                raise UcslicesError(f"{design.source}: net {special.name} names {instance}, which is not placed")
            chosen = [design.components[instance]]
        for component in chosen:
            macro = _macro(library, component)
            if pin not in macro.pins:
                raise UcslicesError(f"{component.master} has no pin {pin}")
            if (component, pin) not in members:
                members.append((component, pin))
    return members


def _macro(library, component):
    try:
        return library.macros[component.master]
    except KeyError:
        raise UcslicesError(f"no LEF was read for {component.master} ({component.name})") from None


def _cut_ohms(layer, count):
    if layer.resistance is None:
        raise UcslicesError(f"{layer.name} has no RESISTANCE in the technology LEF")
    return layer.resistance / count


def _cut_limit(layer, count):
    # The kit's LEF gives the cut layers' limits per cut, as its process
    # specification does, not per um2 of cut as LEF would read them.
    if layer.jmax is None:
        raise UcslicesError(f"{layer.name} has no DCCURRENTDENSITY AVERAGE in the technology LEF")
    return layer.jmax * count


def check(def_path, lefs, currents_paths, nets=("VDD", "VSS"), gds="build/gds/{cell}.gds", temp=125.0,
          report=None, out=print):
    """Solve each net and print its figures; returns (segments, drops, over) and raises on a missing input."""
    if isinstance(currents_paths, (str, Path)):
        currents_paths = [currents_paths]
    for path in [def_path, *lefs, *currents_paths]:
        if not Path(path).is_file():
            raise UcslicesError(f"{path} is missing")
    library = lefdef.read_lef(lefs)
    design = lefdef.read_def(def_path, library)
    currents = {}
    for path in currents_paths:
        for key, value in read_currents(path).items():
            if key in currents:
                raise UcslicesError(f"{path}: {key[0]} {key[1]} is given in another currents file too")
            currents[key] = value
    stacks = CellStacks(gds)

    used = sorted({layer for layer in library.order if library.layers[layer].kind == "ROUTING"
                   and library.layers[layer].rpersq is not None and layer in TC1}, key=library.order.index)
    out(f"{design.name}: {Path(def_path).name}, currents from {', '.join(str(path) for path in currents_paths)}")
    out(f"sheet resistance from {lefs[0]} at {REFERENCE_C:g} C, scaled to {temp:g} C:")
    for layer in used:
        data = library.layers[layer]
        out(f"  {layer}: {data.rpersq:g} ohm/sq, {sheet_resistance(library, layer, temp):.4f} ohm/sq "
            f"at {temp:g} C, limit {data.jmax:g} mA/um")
    cuts = [layer for layer in library.order if library.layers[layer].kind == "CUT"
            and library.layers[layer].resistance is not None and library.layers[layer].jmax is not None]
    out("  " + ", ".join(f"{cut}: {library.layers[cut].resistance:g} ohm, {library.layers[cut].jmax:g} mA a cut"
                         for cut in cuts))

    segments, drops = [], {}
    for net in nets:
        solution = solve(build(design, library, net, currents, stacks), library, temp)
        segments += solution.segments
        drop, load = worst_drop(solution.drops)
        total = sum(item.current for _, item in solution.drops)
        drops[net] = (drop, load)
        wires = sum(1 for segment in solution.segments if segment.kind == "wire")
        out(f"{net}: {wires} wire segments, {len(solution.segments) - wires} vias, {total * 1e3:.3f} mA, "
            f"worst drop {drop * 1e3:.3f} mV at {load.label} ({load.point[0] + 0:.2f}, {load.point[1] + 0:.2f})")

    if report:
        _write(report, segments)
        out(f"wrote {report}")
    worst = largest(segments)
    out(f"largest ratio {worst.ratio:.3f}: {_describe(worst)}")
    over = [segment for segment in segments if segment.ratio > 1.0]
    for segment in sorted(over, key=lambda item: -item.ratio):
        out(f"over the limit: {segment.ratio:.3f}, {_describe(segment)}")
    return segments, drops, over


def _describe(segment):
    where = (f"({segment.start[0]:.2f}, {segment.start[1]:.2f}) to ({segment.end[0]:.2f}, {segment.end[1]:.2f})"
             if segment.kind == "wire" else segment.label)
    size = f"{segment.width:g} um wide" if segment.kind == "wire" else "via"
    return (f"{segment.net} {segment.layer} {where}, {size}, "
            f"{segment.current_ma:.4f} mA of {segment.limit_ma:.4f} mA")


def _write(path, segments):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["net", "kind", "layer", "x0_um", "y0_um", "x1_um", "y1_um", "width_um",
                         "current_ma", "limit_ma", "ratio", "label"])
        for segment in segments:
            writer.writerow([segment.net, segment.kind, segment.layer,
                             f"{segment.start[0]:.3f}", f"{segment.start[1]:.3f}",
                             f"{segment.end[0]:.3f}", f"{segment.end[1]:.3f}", f"{segment.width:g}",
                             f"{segment.current_ma:.6f}", f"{segment.limit_ma:.6f}", f"{segment.ratio:.6f}",
                             segment.label])
