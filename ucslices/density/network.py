"""Resistive model of one supply net and its DC solution.

Every shape is a one-dimensional conductor along its long side. Shapes of one
layer whose cross-sections overlap form a track, whose width at each point is
the union of their cross-sections, so a cell's rail pin under the router's
followpin rail counts once. Nodes sit on the tracks wherever a via, a load, a
feed or a crossing shape touches them, and a segment runs between neighbouring
nodes of a track. Crossing tracks of one layer meet in a node at the middle of
their overlap.
"""

from dataclasses import dataclass, field

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from ..errors import UcslicesError

EPSILON = 1e-6

# Temperature coefficients of the metal sheet resistances, 1/K, about 27 C
# (SG13G2 Process Specification, section 2.13). The via resistances have none.
TC1 = {"Metal1": 3400e-6, "Metal2": 3500e-6, "Metal3": 3500e-6, "Metal4": 3500e-6, "Metal5": 3500e-6,
       "TopMetal1": 3700e-6, "TopMetal2": 3800e-6}
REFERENCE_C = 27.0


@dataclass
class Link:
    """A via or a cell's own via stack between two layers."""
    lower: str
    lower_point: tuple
    upper: str
    upper_point: tuple
    resistance: float
    limit_ma: float
    label: str


@dataclass
class Load:
    layer: str
    point: tuple
    current: float
    label: str


@dataclass
class Network:
    net: str
    shapes: list = field(default_factory=list)
    links: list = field(default_factory=list)
    loads: list = field(default_factory=list)
    feeds: list = field(default_factory=list)

    def shape(self, layer, rect, label):
        x0, y0, x1, y1 = rect
        if x1 - x0 <= EPSILON or y1 - y0 <= EPSILON:
            return
        self.shapes.append((layer, (x0, y0, x1, y1), label))


@dataclass
class Segment:
    net: str
    layer: str
    start: tuple
    end: tuple
    width: float
    current_ma: float
    limit_ma: float
    kind: str = "wire"
    label: str = ""

    @property
    def ratio(self):
        return abs(self.current_ma) / self.limit_ma


@dataclass
class Solution:
    net: str
    segments: list
    drops: list
    floating: int


class Track:
    def __init__(self, layer, horizontal):
        self.layer = layer
        self.horizontal = horizontal
        self.rects = []
        self.low = self.high = 0.0
        self.positions = set()

    def axial(self, rect):
        return (rect[0], rect[2]) if self.horizontal else (rect[1], rect[3])

    def cross(self, rect):
        return (rect[1], rect[3]) if self.horizontal else (rect[0], rect[2])

    def along(self, point):
        return point[0] if self.horizontal else point[1]

    def contains(self, point):
        x, y = point
        return any(r[0] - EPSILON <= x <= r[2] + EPSILON and r[1] - EPSILON <= y <= r[3] + EPSILON
                   for r in self.rects)

    def where(self, position):
        middle = (self.low + self.high) / 2
        return (position, middle) if self.horizontal else (middle, position)

    def pieces(self, start, end):
        """(length, width) of each stretch from start to end with a constant cross-section."""
        cuts = {start, end}
        for rect in self.rects:
            for value in self.axial(rect):
                if start < value < end:
                    cuts.add(value)
        cuts = sorted(cuts)
        found = []
        for a, b in zip(cuts, cuts[1:]):
            middle = (a + b) / 2
            spans = sorted(self.cross(rect) for rect in self.rects
                           if self.axial(rect)[0] - EPSILON <= middle <= self.axial(rect)[1] + EPSILON)
            width, reach = 0.0, None
            for low, high in spans:
                if reach is None or low > reach:
                    width += high - low
                    reach = high
                elif high > reach:
                    width += high - reach
                    reach = high
            found.append((b - a, width))
        return found


def _tracks(shapes, library):
    groups = {}
    for layer, rect, _ in shapes:
        width, height = rect[2] - rect[0], rect[3] - rect[1]
        if abs(width - height) <= EPSILON:
            horizontal = library.layers[layer].direction != "VERTICAL"
        else:
            horizontal = width > height
        groups.setdefault((layer, horizontal), []).append(rect)

    tracks = []
    for (layer, horizontal), rects in groups.items():
        probe = Track(layer, horizontal)
        rects.sort(key=probe.cross)
        current = None
        for rect in rects:
            low, high = probe.cross(rect)
            if current is None or low > current.high + EPSILON:
                current = Track(layer, horizontal)
                current.low, current.high = low, high
                tracks.append(current)
            current.rects.append(rect)
            current.high = max(current.high, high)
    return tracks


class _Nodes:
    """Nodes on tracks, with zero-resistance merges."""

    def __init__(self):
        self.parent = {}

    def add(self, track_index, position):
        key = (track_index, round(position, 6))
        self.parent.setdefault(key, key)
        return key

    def find(self, key):
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def merge(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[rb] = ra


def _attach(tracks, nodes, layer, point, what):
    """Node of every track of the layer that holds the point, merged into one."""
    found = [index for index, track in enumerate(tracks) if track.layer == layer and track.contains(point)]
    if not found:
        raise UcslicesError(f"{what} at ({point[0]:.3f}, {point[1]:.3f}) lies on no {layer} shape of the net")
    keys = []
    for index in found:
        position = tracks[index].along(point)
        tracks[index].positions.add(round(position, 6))
        keys.append(nodes.add(index, position))
    for key in keys[1:]:
        nodes.merge(keys[0], key)
    return keys[0]


def _crossings(tracks, nodes):
    for i, a in enumerate(tracks):
        for j in range(i + 1, len(tracks)):
            b = tracks[j]
            if a.layer != b.layer or a.horizontal == b.horizontal:
                continue
            for ra in a.rects:
                for rb in b.rects:
                    x0, y0 = max(ra[0], rb[0]), max(ra[1], rb[1])
                    x1, y1 = min(ra[2], rb[2]), min(ra[3], rb[3])
                    if x0 > x1 + EPSILON or y0 > y1 + EPSILON:
                        continue
                    point = ((x0 + x1) / 2, (y0 + y1) / 2)
                    for track_index, track in ((i, a), (j, b)):
                        track.positions.add(round(track.along(point), 6))
                    nodes.merge(nodes.add(i, a.along(point)), nodes.add(j, b.along(point)))


def sheet_resistance(library, layer, temp):
    rpersq = library.layers[layer].rpersq
    if rpersq is None:
        raise UcslicesError(f"{layer} has no RESISTANCE RPERSQ in the technology LEF")
    if layer not in TC1:
        raise UcslicesError(f"no temperature coefficient is known for {layer}")
    return rpersq * (1 + TC1[layer] * (temp - REFERENCE_C))


def wire_limit_ma(library, layer, width):
    jmax = library.layers[layer].jmax
    if jmax is None:
        raise UcslicesError(f"{layer} has no DCCURRENTDENSITY AVERAGE in the technology LEF")
    return jmax * width


def solve(network, library, temp):
    if not network.feeds:
        raise UcslicesError(f"{network.net}: no block pin feeds the net")
    tracks = _tracks(network.shapes, library)
    nodes = _Nodes()

    # connection points
    ends = []
    for link in network.links:
        lower = _attach(tracks, nodes, link.lower, link.lower_point, f"{network.net} {link.label}")
        upper = _attach(tracks, nodes, link.upper, link.upper_point, f"{network.net} {link.label}")
        ends.append((lower, upper, link))
    loads = [(_attach(tracks, nodes, load.layer, load.point, f"{network.net} load {load.label}"), load)
             for load in network.loads]
    fixed = []
    for layer, rect, label in network.feeds:
        centre = ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)
        fixed.append(_attach(tracks, nodes, layer, centre, f"{network.net} feed {label}"))
    _crossings(tracks, nodes)

    # feeds also hold every node that lies under a pin shape
    for index, track in enumerate(tracks):
        for position in track.positions:
            point = track.where(position)
            for layer, rect, _ in network.feeds:
                if layer == track.layer and rect[0] - EPSILON <= point[0] <= rect[2] + EPSILON \
                        and rect[1] - EPSILON <= point[1] <= rect[3] + EPSILON:
                    fixed.append(nodes.add(index, position))

    # wire segments between neighbouring nodes
    segments = []
    for index, track in enumerate(tracks):
        rsq = sheet_resistance(library, track.layer, temp)
        positions = sorted(track.positions)
        for a, b in zip(positions, positions[1:]):
            pieces = track.pieces(a, b)
            if any(width <= EPSILON for _, width in pieces):
                continue
            resistance = sum(rsq * length / width for length, width in pieces)
            width = min(width for _, width in pieces)
            if resistance <= 0:
                nodes.merge(nodes.add(index, a), nodes.add(index, b))
                continue
            segments.append((nodes.add(index, a), nodes.add(index, b), resistance,
                             Segment(network.net, track.layer, track.where(a), track.where(b), width, 0.0,
                                     wire_limit_ma(library, track.layer, width))))
    for lower, upper, link in ends:
        segments.append((lower, upper, link.resistance,
                         Segment(network.net, f"{link.lower}-{link.upper}", link.lower_point, link.upper_point,
                                 0.0, 0.0, link.limit_ma, kind="via", label=link.label)))

    # nodal equations, one index per merged node
    roots = sorted({nodes.find(key) for key in nodes.parent})
    index_of = {root: i for i, root in enumerate(roots)}
    count = len(roots)
    rows, cols, values = [], [], []
    for a, b, resistance, _ in segments:
        i, j = index_of[nodes.find(a)], index_of[nodes.find(b)]
        if i == j:
            continue
        g = 1.0 / resistance
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        values += [g, g, -g, -g]
    matrix = coo_matrix((values, (rows, cols)), shape=(count, count)).tocsr()
    injected = np.zeros(count)
    for key, load in loads:
        injected[index_of[nodes.find(key)]] += load.current
    held = np.zeros(count, dtype=bool)
    for key in fixed:
        held[index_of[nodes.find(key)]] = True

    # islands: one with a load and no feed cannot be solved
    _, labels = connected_components(matrix != 0, directed=False)
    fed = set(labels[held])
    unfed = [load.label for key, load in loads
             if labels[index_of[nodes.find(key)]] not in fed and load.current > 0]
    if unfed:
        shown = ", ".join(sorted(set(unfed))[:5])
        raise UcslicesError(f"{network.net}: {len(unfed)} loads have no path to a feed ({shown})")
    active = np.isin(labels, list(fed)) & ~held
    floating = int(np.sum(~np.isin(labels, list(fed))))

    # drop below the feed on VDD, rise above it on VSS
    drop = np.zeros(count)
    free = np.flatnonzero(active)
    if free.size:
        reduced = matrix[free][:, free]
        drop[free] = spsolve(reduced.tocsc(), injected[free])
        if not np.all(np.isfinite(drop)):
            raise UcslicesError(f"{network.net}: the network has no unique solution")

    results = []
    for a, b, resistance, segment in segments:
        i, j = index_of[nodes.find(a)], index_of[nodes.find(b)]
        segment.current_ma = abs(drop[i] - drop[j]) / resistance * 1e3
        results.append(segment)
    drops = [(drop[index_of[nodes.find(key)]], load) for key, load in loads]
    return Solution(network.net, results, drops, floating)


def largest(segments):
    """The segment with the greatest ratio of current to its limit."""
    if not segments:
        raise UcslicesError("no segment to judge")
    best = segments[0]
    for segment in segments[1:]:
        if segment.ratio > best.ratio:
            best = segment
    return best


def worst_drop(drops):
    if not drops:
        raise UcslicesError("no load to judge the drop at")
    return max(drops, key=lambda pair: pair[0])
