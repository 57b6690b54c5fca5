"""Lane core tiled by abutment from the leaf cells' LEF."""

import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import UcslicesError

# LEF lengths are compared on the kit's 5 nm grid
GRID = 0.005
SUPPLIES = ("VDD", "VSS", "VDDH")


class TileError(UcslicesError):
    pass


@dataclass(frozen=True)
class Macro:
    name: str
    kind: str
    width: float
    height: float
    # name to [(layer, (left, bottom, right, top))], OBS under None
    pins: dict
    obstructions: list


@dataclass(frozen=True)
class Placed:
    instance: str
    cell: str
    x: float
    width: float


@dataclass(frozen=True)
class Core:
    cells: list
    width: float
    height: float
    # (net, layer, box) of block ports that meet the core's left edge
    edge_pins: list
    # nets that abutment alone joins, which the router must leave alone
    abutted: list


def read_lef(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TileError(f"{path}: no LEF of {cell} ({error.strerror}), run python -m ucslices build {cell}")
    found = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}$", text, re.M | re.S)
    if not found:
        raise TileError(f"{path}: no MACRO {cell}")
    body = found[1]
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", body, re.M)
    kind = re.search(r"^\s*CLASS (\w+)", body, re.M)
    if not size or not kind:
        raise TileError(f"{path}: {cell} has no SIZE or CLASS")

    pins = {}
    for pin, pin_body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", body, re.M | re.S):
        pins[pin] = _shapes(pin_body, path)
    obs = re.search(r"^  OBS\n(.*?)^  END$", body, re.M | re.S)
    try:
        width, height = float(size[1]), float(size[2])
    except ValueError:
        raise TileError(f"{path}: {cell} has a garbled SIZE") from None
    return Macro(cell, kind[1], width, height, pins, _shapes(obs[1], path) if obs else [])


def _shapes(text, path):
    shapes = []
    layer = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            try:
                box = tuple(float(value) for value in words[1:5])
            except ValueError:
                box = ()
            if len(box) != 4 or words[5:] != [";"] or layer is None:
                raise TileError(f"{path}: garbled LEF line '{line.strip()}'")
            shapes.append((layer, box))
    return shapes


def _same(first, second):
    return abs(first - second) < GRID / 2


def _edge(macro, side):
    """Shapes that touch the left or right edge, as (owner, layer, bottom, top)."""
    x = 0.0 if side == "left" else macro.width
    found = []
    for owner, shapes in [*macro.pins.items(), (None, macro.obstructions)]:
        for layer, (left, bottom, right, top) in shapes:
            if _same(left if side == "left" else right, x):
                found.append((owner, layer, bottom, top))
    return found


def tile(instances, lef_folder, height, ports=(), outside=(), pin_length=0.48):
    """x of every core instance, left to right, with their meeting pins checked.

    ports are the block's ports, outside the nets that cells beyond the core use.
    A port on the core's left edge gets a pin pin_length long.
    """
    macros = {}
    for instance in instances:
        if instance.cell not in macros:
            macros[instance.cell] = read_lef(Path(lef_folder) / f"{instance.cell}.lef", instance.cell)
        macro = macros[instance.cell]
        if macro.kind != "BLOCK":
            raise TileError(f"{instance.cell} is CLASS {macro.kind}, the core takes only blocks")
        if not _same(macro.height, height):
            raise TileError(f"{instance.cell} is {macro.height:g} um high, the lane row {height:g} um")
        missing = sorted(set(instance.pins) - set(macro.pins))
        if missing:
            raise TileError(f"{instance.cell}'s LEF has no pin {', '.join(missing)}")

    placed = []
    x = 0.0
    for index, instance in enumerate(instances):
        if index:
            _meet(instances[index - 1], macros[instances[index - 1].cell], instance, macros[instance.cell])
        width = macros[instance.cell].width
        placed.append(Placed(instance.name, instance.cell, x, width))
        x = round(x + width, 3)

    # block ports on the first cell's left edge, cut to a pin's length
    first = instances[0]
    edge_pins = []
    for pin, layer, bottom, top in _edge(macros[first.cell], "left"):
        net = first.pins.get(pin) if pin else None
        if net in ports and net not in SUPPLIES:
            right = min(box[2] for shape_layer, box in macros[first.cell].pins[pin]
                        if shape_layer == layer and _same(box[0], 0.0) and _same(box[1], bottom))
            edge_pins.append((net, layer, (0.0, bottom, min(right, pin_length), top)))

    users = {}
    for instance in instances:
        for net in filter(None, instance.pins.values()):
            users.setdefault(net, set()).add(instance.name)
    edge_nets = {net for net, _, _ in edge_pins}
    abutted = sorted(net for net, names in users.items()
                     if net not in SUPPLIES and net not in outside
                     and (net in edge_nets or (net not in ports and len(names) > 1)))
    return Core(placed, x, height, edge_pins, abutted)


def _meet(left, left_macro, right, right_macro):
    """Shapes on the shared edge must be pins of one net at the same heights."""
    sides = {left.name: _edge(left_macro, "right"), right.name: _edge(right_macro, "left")}

    def net(instance, owner):
        return instance.pins.get(owner) if owner else None

    def describe(instance, owner, layer, bottom, top):
        what = f"{instance.cell} {owner}" if owner else f"an obstruction of {instance.cell}"
        return f"{what} on {layer} at y {bottom:g} to {top:g} um"

    shared = set(filter(None, left.pins.values())) & set(filter(None, right.pins.values()))
    for one, other in ((left, right), (right, left)):
        for owner, layer, bottom, top in sides[one.name]:
            mine = net(one, owner)
            partners = [(partner, partner_bottom, partner_top)
                        for partner, partner_layer, partner_bottom, partner_top in sides[other.name]
                        if partner_layer == layer and partner_bottom < top and partner_top > bottom]
            for partner, partner_bottom, partner_top in partners:
                if mine is None or net(other, partner) != mine:
                    raise TileError(f"{describe(one, owner, layer, bottom, top)} touches "
                                    f"{describe(other, partner, layer, partner_bottom, partner_top)}")
            if mine in shared and not any(_same(bottom, partner_bottom) and _same(top, partner_top)
                                          for _, partner_bottom, partner_top in partners):
                where = "right" if one is left else "left"
                raise TileError(f"{describe(one, owner, layer, bottom, top)} on the {where} edge "
                                f"meets no {mine} pin of {other.cell} at the same heights")

    # nothing is routed inside the core, so every shared net must meet
    for wanted in sorted(shared):
        if not any(net(left, owner) == wanted for owner, _, _, _ in sides[left.name]):
            raise TileError(f"{left.cell} and {right.cell} share {wanted}, but no pin of it lies "
                            f"on their common edge")
