"""The parts of LEF and DEF that a supply network needs, read strictly.

A statement that we read and cannot understand stops the reader with its file
and line. Sections and statements that carry nothing for the supply network
(signal nets, tracks, rows, obstructions, antenna rules) are skipped whole.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import UcslicesError

TOKEN = re.compile(r'"[^"]*"|[^\s;]+|;')


@dataclass
class Token:
    text: str
    line: int


def tokens(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise UcslicesError(f"{path}: cannot read ({error.strerror})") from None
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        # a # outside a string starts a comment
        body, quoted = [], False
        for char in line:
            if char == '"':
                quoted = not quoted
            if char == "#" and not quoted:
                break
            body.append(char)
        found.extend(Token(match.group(0), number) for match in TOKEN.finditer("".join(body)))
    return found


class Cursor:
    def __init__(self, path):
        self.path = path
        self.items = tokens(path)
        self.index = 0

    def fail(self, message, token=None):
        token = token or (self.items[self.index] if self.index < len(self.items) else None)
        where = f"line {token.line}" if token else "end of file"
        raise UcslicesError(f"{self.path}, {where}: {message}")

    def done(self):
        return self.index >= len(self.items)

    def peek(self, ahead=0):
        index = self.index + ahead
        return self.items[index].text if index < len(self.items) else None

    def take(self):
        if self.done():
            self.fail("the file ends early")
        token = self.items[self.index]
        self.index += 1
        return token.text

    def expect(self, text):
        token = self.items[self.index] if not self.done() else None
        if self.take() != text:
            self.fail(f"expected {text!r}", token)

    def number(self):
        token = self.items[self.index] if not self.done() else None
        text = self.take()
        try:
            return float(text)
        except ValueError:
            self.fail(f"{text!r} is not a number", token)

    def statement(self):
        """Tokens up to the next ';', which is consumed."""
        found = []
        while True:
            text = self.take()
            if text == ";":
                return found
            found.append(text)

    def skip_to_end(self, name):
        """Past the 'END name' that closes a block."""
        while True:
            if self.take() == "END" and self.peek() == name:
                self.take()
                return


def numbers(cursor, texts, count):
    try:
        values = [float(text) for text in texts]
    except ValueError:
        cursor.fail(f"expected {count} numbers, found {' '.join(texts)!r}", cursor.items[cursor.index - 1])
    if len(values) != count:
        cursor.fail(f"expected {count} numbers, found {' '.join(texts)!r}", cursor.items[cursor.index - 1])
    return values


# LEF

@dataclass
class Layer:
    name: str
    kind: str
    direction: str = ""
    rpersq: float = None
    resistance: float = None
    jmax: float = None


@dataclass
class Via:
    name: str
    cut: str = ""
    cuts: int = 0
    pads: dict = field(default_factory=dict)


@dataclass
class Pin:
    name: str
    use: str = "SIGNAL"
    shapes: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    width: float = 0.0
    height: float = 0.0
    origin: tuple = (0.0, 0.0)
    pins: dict = field(default_factory=dict)


@dataclass
class Library:
    layers: dict = field(default_factory=dict)
    order: list = field(default_factory=list)
    vias: dict = field(default_factory=dict)
    macros: dict = field(default_factory=dict)
    sources: list = field(default_factory=list)

    def routing(self, name):
        layer = self.layers.get(name)
        return layer if layer and layer.kind == "ROUTING" else None

    def cut_between(self, lower, upper):
        """The cut layer between two routing layers, by the technology's order."""
        a, b = self.order.index(lower), self.order.index(upper)
        if b != a + 2 or self.layers[self.order[a + 1]].kind != "CUT":
            raise UcslicesError(f"no single cut layer between {lower} and {upper}")
        return self.layers[self.order[a + 1]]


def read_lef(paths, library=None):
    library = library or Library()
    for path in paths:
        cursor = Cursor(path)
        library.sources.append(str(path))
        while not cursor.done():
            # the kit's LEF writes some keywords in mixed case (Via, ViaRULE)
            word = cursor.take().upper()
            if word == "END":
                if cursor.peek() == "LIBRARY":
                    cursor.take()
                    break
                cursor.fail("END outside a block")
            elif word == "LAYER":
                _lef_layer(cursor, library)
            elif word == "VIA":
                _lef_via(cursor, library)
            elif word == "MACRO":
                _lef_macro(cursor, library)
            elif word in ("VIARULE", "SITE", "NONDEFAULTRULE"):
                cursor.skip_to_end(cursor.take())
            elif word in ("PROPERTYDEFINITIONS", "UNITS", "SPACING"):
                cursor.skip_to_end(word)
            elif word == "BEGINEXT":
                while cursor.take() != "ENDEXT":
                    pass
            else:
                cursor.statement()
    return library


def _lef_layer(cursor, library):
    name = cursor.take()
    layer = Layer(name, "")
    while True:
        if cursor.peek() == "END" and cursor.peek(1) == name:
            cursor.take(), cursor.take()
            break
        words = cursor.statement()
        if not words:
            continue
        key = words[0]
        if key == "TYPE":
            layer.kind = words[1]
        elif key == "DIRECTION":
            layer.direction = words[1]
        elif key == "RESISTANCE":
            if words[1:2] == ["RPERSQ"]:
                layer.rpersq = numbers(cursor, words[2:], 1)[0]
            else:
                layer.resistance = numbers(cursor, words[1:], 1)[0]
        elif key == "DCCURRENTDENSITY":
            if words[1:2] != ["AVERAGE"]:
                cursor.fail(f"{name}: DCCURRENTDENSITY {' '.join(words[1:])} is not read")
            # a width table instead of one value would need its own reader
            layer.jmax = numbers(cursor, words[2:], 1)[0]
    if layer.kind in ("ROUTING", "CUT"):
        library.layers[name] = layer
        library.order.append(name)


def _lef_via(cursor, library):
    name = cursor.take()
    via = Via(name)
    if cursor.peek() in ("DEFAULT", "GENERATED"):
        cursor.take()
    layer = None
    while True:
        if cursor.peek() == "END" and cursor.peek(1) == name:
            cursor.take(), cursor.take()
            break
        words = cursor.statement()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            if layer is None:
                cursor.fail(f"via {name}: RECT before LAYER")
            rect = tuple(numbers(cursor, words[1:], 4))
            kind = library.layers.get(layer, Layer(layer, "")).kind
            if kind == "CUT":
                via.cut = layer
                via.cuts += 1
            else:
                via.pads.setdefault(layer, []).append(rect)
    if via.cut:
        library.vias[name] = via


def _lef_macro(cursor, library):
    name = cursor.take()
    macro = Macro(name)
    while True:
        word = cursor.peek()
        if word == "END" and cursor.peek(1) == name:
            cursor.take(), cursor.take()
            break
        if word == "PIN":
            cursor.take()
            pin = _lef_pin(cursor)
            macro.pins[pin.name] = pin
        elif word == "OBS":
            cursor.take()
            _skip_bare_block(cursor)
        else:
            words = cursor.statement()
            if words[:1] == ["SIZE"]:
                if len(words) != 4 or words[2] != "BY":
                    cursor.fail(f"macro {name}: SIZE must read 'SIZE w BY h'")
                macro.width, macro.height = numbers(cursor, [words[1], words[3]], 2)
            elif words[:1] == ["ORIGIN"]:
                macro.origin = tuple(numbers(cursor, words[1:], 2))
    library.macros[name] = macro


def _skip_bare_block(cursor):
    """Past the bare END of an OBS or PORT block."""
    while True:
        if cursor.peek() == "END":
            cursor.take()
            return
        cursor.statement()


def _lef_pin(cursor):
    name = cursor.take()
    pin = Pin(name)
    while True:
        word = cursor.peek()
        if word == "END" and cursor.peek(1) == name:
            cursor.take(), cursor.take()
            return pin
        if word == "PORT":
            cursor.take()
            layer = None
            while cursor.peek() != "END":
                words = cursor.statement()
                if words[:1] == ["LAYER"]:
                    layer = words[1]
                elif words[:1] == ["RECT"]:
                    if layer is None:
                        cursor.fail(f"pin {name}: RECT before LAYER")
                    values = words[1:]
                    if values[:1] == ["MASK"]:
                        values = values[2:]
                    pin.shapes.append((layer, tuple(numbers(cursor, values, 4))))
                elif words[:1] in (["POLYGON"], ["VIA"]) and pin.use in ("POWER", "GROUND"):
                    cursor.fail(f"pin {name}: {words[0]} on a supply pin is not read")
            cursor.take()
        else:
            words = cursor.statement()
            if words[:1] == ["USE"]:
                pin.use = words[1]


# DEF

@dataclass
class Component:
    name: str
    master: str
    x: float
    y: float
    orient: str


@dataclass
class Wire:
    layer: str
    rect: tuple


@dataclass
class ViaUse:
    name: str
    x: float
    y: float


@dataclass
class SpecialNet:
    name: str
    use: str = ""
    connections: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    vias: list = field(default_factory=list)


@dataclass
class BlockPin:
    name: str
    net: str
    use: str = ""
    shapes: list = field(default_factory=list)


@dataclass
class Design:
    name: str = ""
    units: float = 0.0
    vias: dict = field(default_factory=dict)
    components: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)
    source: str = ""


ORIENTS = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")
SKIPPED = {"NETS", "BLOCKAGES", "FILLS", "REGIONS", "GROUPS", "NONDEFAULTRULES", "PROPERTYDEFINITIONS",
           "PINPROPERTIES", "SCANCHAINS", "SLOTS", "STYLES", "BEGINEXT", "COMPONENTMASKSHIFT"}


def read_def(path, library):
    cursor = Cursor(path)
    design = Design(source=str(path))
    while not cursor.done():
        word = cursor.take()
        if word == "END" and cursor.peek() == "DESIGN":
            cursor.take()
            break
        if word == "UNITS":
            words = cursor.statement()
            if words[:2] != ["DISTANCE", "MICRONS"]:
                cursor.fail("UNITS must read 'DISTANCE MICRONS n'")
            design.units = numbers(cursor, words[2:], 1)[0]
        elif word == "DESIGN":
            design.name = cursor.statement()[0]
        elif word == "VIAS":
            _def_section(cursor, "VIAS", lambda: _def_via(cursor, design, library))
        elif word == "COMPONENTS":
            _def_section(cursor, "COMPONENTS", lambda: _def_component(cursor, design))
        elif word == "PINS":
            _def_section(cursor, "PINS", lambda: _def_pin(cursor, design))
        elif word == "SPECIALNETS":
            _def_section(cursor, "SPECIALNETS", lambda: _def_special(cursor, design, library))
        elif word in SKIPPED:
            cursor.skip_to_end(word if word != "BEGINEXT" else "EXT")
        else:
            cursor.statement()
    else:
        cursor.fail("no END DESIGN")
    if not design.units:
        raise UcslicesError(f"{path}: no UNITS DISTANCE MICRONS")
    return design


def _def_section(cursor, name, item):
    cursor.statement()
    while True:
        word = cursor.take()
        if word == "END":
            if cursor.take() != name:
                cursor.fail(f"{name} is not closed by END {name}")
            return
        if word != "-":
            cursor.fail(f"expected '-' or END {name} in {name}, found {word!r}")
        item()


def _scale(cursor, design, texts, count):
    if not design.units:
        cursor.fail("coordinates before UNITS DISTANCE MICRONS")
    return [value / design.units for value in numbers(cursor, texts, count)]


def _def_via(cursor, design, library):
    words = cursor.statement()
    name, rest = words[0], words[1:]
    via = Via(name)
    fields = _plus_fields(cursor, rest)
    if "VIARULE" in fields:
        try:
            cut_x, cut_y = _scale(cursor, design, fields["CUTSIZE"], 2)
            bottom, cut, top = fields["LAYERS"]
            space_x, space_y = _scale(cursor, design, fields["CUTSPACING"], 2)
            enclosure = _scale(cursor, design, fields["ENCLOSURE"], 4)
        except (KeyError, ValueError):
            cursor.fail(f"via {name}: VIARULE needs CUTSIZE, LAYERS, CUTSPACING and ENCLOSURE")
        rows, cols = (int(v) for v in numbers(cursor, fields.get("ROWCOL", ["1", "1"]), 2))
        origin = _scale(cursor, design, fields.get("ORIGIN", ["0", "0"]), 2)
        offset = _scale(cursor, design, fields.get("OFFSET", ["0", "0", "0", "0"]), 4)
        if "PATTERN" in fields:
            cursor.fail(f"via {name}: PATTERN is not read")
        unknown = set(fields) - {"VIARULE", "CUTSIZE", "LAYERS", "CUTSPACING", "ENCLOSURE", "ROWCOL",
                                 "ORIGIN", "OFFSET"}
        if unknown:
            cursor.fail(f"via {name}: {', '.join(sorted(unknown))} is not read")
        half_x = (cols * cut_x + (cols - 1) * space_x) / 2
        half_y = (rows * cut_y + (rows - 1) * space_y) / 2
        ox, oy = origin
        via.cut = cut
        via.cuts = rows * cols
        via.pads[bottom] = [(ox + offset[0] - half_x - enclosure[0], oy + offset[1] - half_y - enclosure[1],
                             ox + offset[0] + half_x + enclosure[0], oy + offset[1] + half_y + enclosure[1])]
        via.pads[top] = [(ox + offset[2] - half_x - enclosure[2], oy + offset[3] - half_y - enclosure[3],
                          ox + offset[2] + half_x + enclosure[2], oy + offset[3] + half_y + enclosure[3])]
    else:
        for key, values in fields.items():
            if key != "RECT":
                cursor.fail(f"via {name}: + {key} is not read")
        for values in fields.get("RECT", []):
            layer = values[0]
            values = values[2:] if values[1:2] == ["+"] else values[1:]
            if values[:1] == ["MASK"]:
                values = values[2:]
            corners = [value for value in values if value not in "()"]
            rect = _scale(cursor, design, corners, 4)
            if layer not in library.layers:
                cursor.fail(f"via {name}: layer {layer} is not in the technology LEF")
            if library.layers[layer].kind == "CUT":
                via.cut = layer
                via.cuts += 1
            else:
                via.pads.setdefault(layer, []).append(tuple(rect))
        if not via.cut:
            cursor.fail(f"via {name}: no cut")
    design.vias[name] = via


def _plus_fields(cursor, words):
    """{KEY: values} of '+ KEY values' groups; RECT collects a list of groups."""
    fields = {}
    if words and words[0] != "+":
        cursor.fail(f"expected '+' in {' '.join(words)!r}")
    key, values = None, []
    for word in words + ["+"]:
        if word == "+":
            if key == "RECT":
                fields.setdefault("RECT", []).append(values)
            elif key is not None:
                fields[key] = values
            key, values = None, []
        elif key is None:
            key = word
        else:
            values.append(word)
    return fields


def _def_component(cursor, design):
    words = cursor.statement()
    name, master = words[0], words[1]
    place = None
    index = 2
    while index < len(words):
        if words[index] != "+":
            cursor.fail(f"component {name}: unexpected {words[index]!r}")
        key = words[index + 1]
        if key in ("PLACED", "FIXED", "COVER"):
            x, y = _scale(cursor, design, words[index + 3:index + 5], 2)
            if words[index + 2] != "(" or words[index + 5] != ")" or words[index + 6] not in ORIENTS:
                cursor.fail(f"component {name}: placement must read '( x y ) orient'")
            place = (x, y, words[index + 6])
            index += 7
        elif key in ("SOURCE", "WEIGHT"):
            index += 3
        elif key == "UNPLACED":
            index += 2
        else:
            cursor.fail(f"component {name}: + {key} is not read")
    if place is None:
        cursor.fail(f"component {name} is not placed")
    if place[2] not in ("N", "S", "FN", "FS"):
        cursor.fail(f"component {name}: orientation {place[2]} is not read")
    design.components[name] = Component(name, master, *place)


def _def_pin(cursor, design):
    words = cursor.statement()
    pin = BlockPin(words[0], "")
    ports, shapes, index = [], [], 1
    while index < len(words):
        if words[index] != "+":
            cursor.fail(f"pin {pin.name}: unexpected {words[index]!r}")
        key = words[index + 1]
        if key == "NET":
            pin.net = words[index + 2]
            index += 3
        elif key == "USE":
            pin.use = words[index + 2]
            index += 3
        elif key == "DIRECTION":
            index += 3
        elif key == "SPECIAL":
            index += 2
        elif key == "PORT":
            if shapes:
                cursor.fail(f"pin {pin.name}: a port's shapes have no placement")
            index += 2
        elif key == "LAYER":
            layer = words[index + 2]
            at = index + 3
            while words[at] in ("MASK", "SPACING", "DESIGNRULEWIDTH"):
                at += 2
            if words[at] != "(" or words[at + 3] != ")" or words[at + 4] != "(" or words[at + 7] != ")":
                cursor.fail(f"pin {pin.name}: LAYER must read 'LAYER name ( x y ) ( x y )'")
            x0, y0 = _scale(cursor, design, words[at + 1:at + 3], 2)
            x1, y1 = _scale(cursor, design, words[at + 5:at + 7], 2)
            shapes.append((layer, (x0, y0, x1, y1)))
            index = at + 8
        elif key in ("PLACED", "FIXED", "COVER"):
            if words[index + 2] != "(" or words[index + 5] != ")" or words[index + 6] not in ORIENTS:
                cursor.fail(f"pin {pin.name}: placement must read '( x y ) orient'")
            x, y = _scale(cursor, design, words[index + 3:index + 5], 2)
            orient = words[index + 6]
            if orient in ("FE", "FW"):
                cursor.fail(f"pin {pin.name}: orientation {orient} is not read")
            for layer, rect in shapes:
                pin.shapes.append((layer, _place_rect(rect, 0.0, 0.0, orient, x, y)))
            shapes = []
            index += 7
        else:
            cursor.fail(f"pin {pin.name}: + {key} is not read")
    if shapes:
        cursor.fail(f"pin {pin.name} has shapes but no placement")
    design.pins.append(pin)


def _def_special(cursor, design, library):
    words = cursor.statement()
    net = SpecialNet(words[0])
    index = 1
    while index < len(words) and words[index] == "(":
        end = words.index(")", index)
        if end != index + 3:
            cursor.fail(f"net {net.name}: a connection must read '( instance pin )'")
        net.connections.append((words[index + 1], words[index + 2]))
        index = end + 1
    while index < len(words):
        if words[index] != "+":
            cursor.fail(f"net {net.name}: unexpected {words[index]!r}")
        key = words[index + 1]
        if key == "USE":
            net.use = words[index + 2]
            index += 3
        elif key in ("SOURCE", "WEIGHT", "VOLTAGE", "ORIGINAL", "PATTERN"):
            index += 3
        elif key == "FIXEDBUMP":
            index += 2
        elif key in ("ROUTED", "FIXED", "COVER"):
            index = _def_routing(cursor, design, library, net, words, index + 2)
        elif key == "RECT":
            layer = words[index + 2]
            at = index + 3
            if words[at:at + 1] == ["+"]:
                at += 2
            if words[at] != "(" or words[at + 3] != ")" or words[at + 4] != "(" or words[at + 7] != ")":
                cursor.fail(f"net {net.name}: RECT must read 'RECT layer ( x y ) ( x y )'")
            x0, y0 = _scale(cursor, design, words[at + 1:at + 3], 2)
            x1, y1 = _scale(cursor, design, words[at + 5:at + 7], 2)
            net.wires.append(Wire(layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
            index = at + 8
        else:
            cursor.fail(f"net {net.name}: + {key} is not read")
    design.nets[net.name] = net


def _def_routing(cursor, design, library, net, words, index):
    """One ROUTED group with its NEW parts; returns the index after it."""
    while True:
        layer = words[index]
        if layer not in library.layers:
            cursor.fail(f"net {net.name}: layer {layer!r} is not in the technology LEF")
        width = _scale(cursor, design, [words[index + 1]], 1)[0]
        index += 2
        while index < len(words) and words[index] == "+" and words[index + 1] in ("SHAPE", "STYLE", "MASK"):
            if words[index + 1] == "STYLE":
                cursor.fail(f"net {net.name}: + STYLE is not read")
            index += 3
        last = None
        while index < len(words) and words[index] not in ("NEW", "+"):
            word = words[index]
            if word == "(":
                if ")" not in words[index:]:
                    cursor.fail(f"net {net.name}: a point is not closed")
                end = words.index(")", index)
                body = words[index + 1:end]
                if len(body) not in (2, 3):
                    cursor.fail(f"net {net.name}: a point must read '( x y [ext] )'")
                x = last[0] if body[0] == "*" and last else None
                y = last[1] if body[1] == "*" and last else None
                x = x if x is not None else _scale(cursor, design, body[:1], 1)[0]
                y = y if y is not None else _scale(cursor, design, body[1:2], 1)[0]
                extension = _scale(cursor, design, body[2:3], 1)[0] if len(body) == 3 else 0.0
                point = (x, y)
                if last is not None:
                    net.wires.append(Wire(layer, _path_rect(cursor, net.name, last, point, width, extension)))
                last = point
                index = end + 1
            else:
                via = design.vias.get(word) or library.vias.get(word)
                if via is None:
                    cursor.fail(f"net {net.name}: via {word!r} is defined neither in VIAS nor in the LEF")
                if last is None:
                    cursor.fail(f"net {net.name}: via {word} has no point")
                if index + 1 < len(words) and words[index + 1] in ORIENTS:
                    if words[index + 1] != "N":
                        cursor.fail(f"net {net.name}: via {word} in orientation {words[index + 1]} is not read")
                    index += 1
                if words[index + 1:index + 2] == ["DO"]:
                    cursor.fail(f"net {net.name}: via arrays (DO) are not read")
                net.vias.append(ViaUse(word, *last))
                index += 1
        if index < len(words) and words[index] == "NEW":
            index += 1
            continue
        return index


def _path_rect(cursor, name, start, end, width, extension):
    if start[0] != end[0] and start[1] != end[1]:
        cursor.fail(f"net {name}: a wire from {start} to {end} is not horizontal or vertical")
    half = width / 2
    x0, x1 = sorted((start[0], end[0]))
    y0, y1 = sorted((start[1], end[1]))
    if y0 == y1:
        return (x0 - extension, y0 - half, x1 + extension, y1 + half)
    return (x0 - half, y0 - extension, x1 + half, y1 + extension)


def _place_point(x, y, orient, width, height):
    """A point of a master of the given size, in its placed frame before the offset."""
    return {
        "N": (x, y), "S": (width - x, height - y), "FN": (width - x, y), "FS": (x, height - y),
        "W": (height - y, x), "E": (y, width - x),
    }[orient]


def _place_rect(rect, width, height, orient, x, y):
    x0, y0 = _place_point(rect[0], rect[1], orient, width, height)
    x1, y1 = _place_point(rect[2], rect[3], orient, width, height)
    return (x + min(x0, x1), y + min(y0, y1), x + max(x0, x1), y + max(y0, y1))


def place_macro_rect(rect, macro, component):
    """A rectangle of a master's LEF in block coordinates."""
    ox, oy = macro.origin
    shifted = (rect[0] + ox, rect[1] + oy, rect[2] + ox, rect[3] + oy)
    return _place_rect(shifted, macro.width, macro.height, component.orient, component.x, component.y)


def place_macro_point(point, macro, component):
    ox, oy = macro.origin
    x, y = _place_point(point[0] + ox, point[1] + oy, component.orient, macro.width, macro.height)
    return (component.x + x, component.y + y)
