"""Loader for the slice template that every generator reads."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import KIT
from .errors import UcslicesError

DEFAULT = Path(__file__).with_name("template.toml")

REQUIRED = {
    "": ["kit"],
    "site": ["name", "width", "track"],
    "height": ["row", "tall"],
    "width": ["grid"],
    "rails": ["layer", "width"],
    "pins": ["row_layer", "block_layer"],
    "wells": ["nwell_edge", "nwell_overhang", "psd_edge"],
    "wells.block": ["nwell_edge"],
    "taps": ["substrate", "nwell", "width"],
    "tall": ["middle_nwell_tie", "island_side_margin", "vddh_tie"],
    "tracks": ["layer", "width", "vbn", "vbp", "vddh"],
    "straps": ["layer", "width"],
    "data": ["layer", "true", "complement", "width", "length"],
}

# Lengths are compared on the kit's 5 nm grid.
GRID = 0.005


class TemplateError(UcslicesError):
    pass


def _whole(value, unit):
    count = value / unit
    return abs(count - round(count)) < GRID / unit / 2


@dataclass(frozen=True)
class Template:
    data: dict
    path: Path

    def __getitem__(self, key):
        return self.data[key]

    @property
    def track(self):
        return self.data["site"]["track"]

    @property
    def site_width(self):
        return self.data["site"]["width"]

    @property
    def height(self):
        return self.data["height"]["row"]

    @property
    def tall_height(self):
        return self.data["height"]["tall"]

    @property
    def width_grid(self):
        return self.data["width"]["grid"]

    def tracks(self, height):
        return round(height / self.track)

    def track_y(self, index):
        return round(index * self.track, 3)

    def snap_width(self, width):
        grid = self.width_grid
        return round(math.ceil(width / grid - 1e-9) * grid, 3)


def load(path=DEFAULT):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TemplateError(f"{path}: cannot read template ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: not valid TOML ({error})") from None

    for table, keys in REQUIRED.items():
        node = data
        for part in filter(None, table.split(".")):
            node = node.get(part) if isinstance(node, dict) else None
            if node is None:
                raise TemplateError(f"{path}: missing table [{table}]")
        for key in keys:
            if key not in node:
                where = f"[{table}] " if table else ""
                raise TemplateError(f"{path}: missing key {where}{key}")

    if data["kit"] != KIT:
        raise TemplateError(f"{path}: kit is {data['kit']!r}, this library is for {KIT}")

    track = data["site"]["track"]
    for key in ("row", "tall"):
        height = data["height"][key]
        if not (isinstance(height, (int, float)) and height > 0 and _whole(height, track)):
            raise TemplateError(
                f"{path}: height {key} = {height} um is not a whole number of {track} um tracks")

    grid = data["width"]["grid"]
    site = data["site"]["width"]
    if not (isinstance(grid, (int, float)) and grid > 0 and _whole(grid, site)):
        raise TemplateError(f"{path}: width grid {grid} um is not a multiple of the {site} um site")

    return Template(data=data, path=path)
