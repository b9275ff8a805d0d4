# Gridded router on Metal1 to Metal3

import heapq
import math
from dataclasses import dataclass, field

import numpy

LAYERS = ("Metal1", "Metal2", "Metal3")
CUTS = ("Via1", "Via2")

# Planar step costs per layer, horizontal and vertical: Metal2 runs
# vertically and Metal3 horizontally, and Metal1 is kept for short access.
STEP_COST = ((3, 3), (3, 1), (1, 3))
TURN_COST = 1
VIA_COST = 6
SEARCH_LIMIT = 400000

# The distance guess of the search is weighted past the least step cost,
# which finds a path in a fraction of the steps at the price of one a little
# longer than the cheapest.
HEURISTIC_WEIGHT = 1.5
RETRIES = 8

# side of the square buckets that placed cuts are kept in, nm
BUCKET = 2000

# footprints of a wire at a node: the whole square, or a slice of a straight run
SQUARE, ACROSS, ALONG = "square", "horizontal", "vertical"
DIRECTIONS = {1: ACROSS, 2: ALONG}


class RouteError(ValueError):
    pass


@dataclass
class CutRule:
    size: int
    space: int           # between cuts of one array, the large-array space so any array size holds
    enclosure: int       # on every side
    endcap: int          # on two opposite sides


@dataclass
class Terminal:
    name: str
    shapes: list                 # (layer index, rect) of the net's own drawn metal
    carries: bool = True         # whether the net's current passes through it
    via_from: tuple = (0, 1, 2)  # layers from which a via may land on it


@dataclass
class Net:
    name: str
    terminals: list
    current_ma: float = 0.0
    widths: tuple = None         # per layer, in nm; taken from the current when None


@dataclass
class Routed:
    wires: dict = field(default_factory=dict)   # net -> list of (layer index, rect)
    cuts: dict = field(default_factory=dict)    # net -> list of (cut index, rect)
    widths: dict = field(default_factory=dict)  # net -> widths per layer


def overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def cut_grid(box, rule):
    """Cuts of RULE centred in BOX, at the array pitch."""
    pitch = rule.size + rule.space
    if box[2] - box[0] < rule.size or box[3] - box[1] < rule.size:
        return []
    columns = (box[2] - box[0] - rule.size) // pitch + 1
    rows = (box[3] - box[1] - rule.size) // pitch + 1
    span_x = (columns - 1) * pitch + rule.size
    span_y = (rows - 1) * pitch + rule.size
    x0 = box[0] + (box[2] - box[0] - span_x) // 10 * 5
    y0 = box[1] + (box[3] - box[1] - span_y) // 10 * 5
    return [(x0 + column * pitch, y0 + row * pitch, x0 + column * pitch + rule.size, y0 + row * pitch + rule.size)
            for column in range(columns) for row in range(rows)]


def enclosed(cut, shape, rule):
    """Whether SHAPE encloses CUT by the rule's enclosure, and by its endcap on two opposite sides."""
    left, bottom = cut[0] - shape[0], cut[1] - shape[1]
    right, top = shape[2] - cut[2], shape[3] - cut[3]
    if min(left, bottom, right, top) < rule.enclosure:
        return False
    return min(left, right) >= rule.endcap or min(bottom, top) >= rule.endcap


def touches(piece, rect):
    """Whether PIECE meets RECT along a whole side of the one or the other."""
    across = min(piece[2], rect[2]) - max(piece[0], rect[0])
    up = min(piece[3], rect[3]) - max(piece[1], rect[1])
    return across > 0 and up > 0 and (across >= min(piece[2] - piece[0], rect[2] - rect[0])
                                      or up >= min(piece[3] - piece[1], rect[3] - rect[1]))


class Router:
    """Routes nets one by one on a grid.

    A net of current I is as wide on each layer as I asks and is routed
    first; signal nets are narrow. A straight run needs only its own slice
    free; a turn, a via and an end need the whole square of the wire's
    width. A piece is free for a net when it keeps the layer's space from
    every other net's shape. Vias join two layers with as many cuts as the
    current asks.
    """

    def __init__(self, area, pitch, spaces, narrow, cut_rules, sizing=None, grid=5):
        self.area = area
        self.pitch = pitch
        self.spaces = spaces
        self.narrow = narrow
        self.cut_rules = cut_rules
        self.sizing = sizing
        self.grid = grid
        self.columns = (area[2] - area[0]) // pitch + 1
        self.rows = (area[3] - area[1]) // pitch + 1
        self.shapes = [[] for _ in LAYERS]          # (rect, net) per layer
        self.routed = Routed()
        self.placed_cuts = {}                       # (net, cut index) -> buckets of cut rects
        self.offsets = {}

    # grid positions
    def x(self, column):
        return self.area[0] + column * self.pitch

    def y(self, row):
        return self.area[1] + row * self.pitch

    def halves(self, kind, width):
        half = width // 2
        return {SQUARE: (half, half), ACROSS: (self.pitch // 2, half), ALONG: (half, self.pitch // 2)}[kind]

    def piece(self, kind, column, row, width):
        half_x, half_y = self.halves(kind, width)
        x, y = self.x(column), self.y(row)
        return (x - half_x, y - half_y, x + half_x, y + half_y)

    def square(self, layer, column, row, width):
        return self.piece(SQUARE, column, row, width)

    def add_obstacle(self, layer, rect, net):
        self.shapes[layer].append((tuple(rect), net))

    # widths from current
    def widths_for(self, net):
        least = []
        needed = self.cuts_needed(net)
        for layer in range(len(LAYERS)):
            required = self.narrow
            if net.current_ma > 0 and self.sizing is not None:
                required = max(required, self.sizing.width(net.current_ma, LAYERS[layer]))
                # room for the via array on either side of the layer
                for cut in (layer - 1, layer):
                    if 0 <= cut < len(CUTS) and needed > 1:
                        required = max(required, self.array_width(self.cut_rules[cut], needed))
            least.append(-(-required // (2 * self.grid)) * 2 * self.grid)
        if net.widths is None:
            return tuple(least)
        for layer, (given, asked) in enumerate(zip(net.widths, least)):
            if given < asked:
                raise RouteError(f"net {net.name}: a {given / 1000:g} um wire on {LAYERS[layer]} is narrower than "
                                 f"the {asked / 1000:g} um that {net.current_ma:g} mA asks")
        return tuple(net.widths)

    def cuts_needed(self, net):
        if net.current_ma <= 0 or self.sizing is None:
            return 1
        return max(self.sizing.cuts(net.current_ma, cut) for cut in CUTS)

    @staticmethod
    def array_width(rule, needed):
        per_line = math.ceil(math.sqrt(needed))
        return per_line * rule.size + (per_line - 1) * rule.space + 2 * rule.endcap

    # free pieces for one net, per layer and footprint
    def free_map(self, net_name, widths):
        maps = []
        for layer, width in enumerate(widths):
            space = self.spaces[layer]
            kinds = {}
            for kind in (SQUARE, ACROSS, ALONG):
                half_x, half_y = self.halves(kind, width)
                blocked = numpy.zeros((self.columns, self.rows), dtype=bool)

                # keep the piece inside the area, half a space from its edge
                low_column = math.ceil((half_x + space // 2) / self.pitch)
                high_column = math.floor((self.area[2] - self.area[0] - half_x - space // 2) / self.pitch)
                low_row = math.ceil((half_y + space // 2) / self.pitch)
                high_row = math.floor((self.area[3] - self.area[1] - half_y - space // 2) / self.pitch)
                blocked[:max(0, low_column), :] = True
                blocked[max(0, high_column + 1):, :] = True
                blocked[:, :max(0, low_row)] = True
                blocked[:, max(0, high_row + 1):] = True

                # block every node whose piece comes within a space of another net
                reach_x, reach_y = half_x + space, half_y + space
                for rect, owner in self.shapes[layer]:
                    if owner == net_name or (isinstance(owner, frozenset) and net_name in owner):
                        continue
                    c1 = math.floor((rect[0] - reach_x - self.area[0]) / self.pitch) + 1
                    c2 = math.ceil((rect[2] + reach_x - self.area[0]) / self.pitch) - 1
                    r1 = math.floor((rect[1] - reach_y - self.area[1]) / self.pitch) + 1
                    r2 = math.ceil((rect[3] + reach_y - self.area[1]) / self.pitch) - 1
                    if c2 < 0 or r2 < 0 or c1 >= self.columns or r1 >= self.rows:
                        continue
                    blocked[max(0, c1):c2 + 1, max(0, r1):r2 + 1] = True
                # nested lists look up faster than numpy in the search loop
                kinds[kind] = (~blocked).tolist()
            maps.append(kinds)
        return maps

    # terminal access
    def access(self, terminal, widths, free, needed):
        """Nodes from which a wire touches TERMINAL, each with the footprints
        that touch it (a square, or the slice of a run) and the cuts that a via
        into it draws. A via needs the square; a planar touch draws no cut."""
        found = {}
        for shape_layer, rect in terminal.shapes:
            for layer in (shape_layer - 1, shape_layer, shape_layer + 1):
                if not 0 <= layer < len(LAYERS) or (layer != shape_layer and layer not in terminal.via_from):
                    continue
                width = widths[layer]
                half = width // 2
                c1 = max(0, math.ceil((rect[0] - half - self.area[0]) / self.pitch))
                c2 = min(self.columns - 1, math.floor((rect[2] + half - self.area[0]) / self.pitch))
                r1 = max(0, math.ceil((rect[1] - half - self.area[1]) / self.pitch))
                r2 = min(self.rows - 1, math.floor((rect[3] + half - self.area[1]) / self.pitch))
                maps = free[layer]
                for column in range(c1, c2 + 1):
                    for row in range(r1, r2 + 1):
                        node = (layer, column, row)
                        if layer == shape_layer:
                            kinds = {kind for kind in (SQUARE, ACROSS, ALONG) if maps[kind][column][row]
                                     and touches(self.piece(kind, column, row, width), rect)}
                            if kinds:
                                old_cuts, old_kinds = found.get(node, ([], set()))
                                found[node] = ([], old_kinds | kinds)
                            continue
                        if node in found or not maps[SQUARE][column][row]:
                            continue
                        cut = min(layer, shape_layer)
                        rule = self.cut_rules[cut]
                        square = self.square(layer, column, row, width)
                        if not overlap(square, rect):
                            continue
                        cuts = [c for c in self.cuts_in(square, rule, needed) if enclosed(c, rect, rule)]
                        if len(cuts) >= needed:
                            found[node] = ([(cut, c) for c in cuts], {SQUARE})
        return found

    def cuts_in(self, square, rule, needed):
        if needed <= 1:
            x = (square[0] + square[2]) // 2 - rule.size // 2
            y = (square[1] + square[3]) // 2 - rule.size // 2
            return [(x, y, x + rule.size, y + rule.size)]
        inner = (square[0] + rule.endcap, square[1] + rule.endcap, square[2] - rule.endcap, square[3] - rule.endcap)
        return cut_grid(inner, rule)

    # one net
    def route_net(self, net):
        widths = self.widths_for(net)
        needed = self.cuts_needed(net)
        free = self.free_map(net.name, widths)
        self.routed.widths[net.name] = widths
        wires = self.routed.wires.setdefault(net.name, [])
        cuts = self.routed.cuts.setdefault(net.name, [])
        terminals = [t for t in net.terminals if t.carries] + [t for t in net.terminals if not t.carries]
        if len(terminals) < 2:
            return
        accesses = []
        for terminal in terminals:
            found = self.access(terminal, widths, free, needed)
            if not found:
                raise RouteError(f"net {net.name}: terminal {terminal.name} has no free place where a "
                                 f"{'/'.join(f'{width / 1000:g}' for width in widths)} um wire on Metal1/2/3 can "
                                 "reach it")
            accesses.append(found)

        # grow a tree from the first terminal, joining the nearest of the rest each time
        tree = dict(accesses[0])
        drawn = set()
        waiting = list(range(1, len(terminals)))
        while waiting:
            targets = {}
            for index in waiting:
                for node, (node_cuts, kinds) in accesses[index].items():
                    if not self.crowded_access(net.name, node_cuts):
                        targets.setdefault(node, (index, node_cuts, kinds))
            sources = {node: value for node, value in tree.items()
                       if node in drawn or not self.crowded_access(net.name, value[0])}
            forbidden = set()
            for _ in range(RETRIES):
                path = self.search(net.name, widths, free, sources, targets, needed, forbidden)
                if path is None:
                    names = ", ".join(terminals[index].name for index in waiting)
                    raise RouteError(f"net {net.name}: no free path joins {names} to {terminals[0].name}")
                crowding = self.crowded_via(net.name, path, widths, needed)
                if crowding is None:
                    break
                forbidden.add(crowding)
            else:
                raise RouteError(f"net {net.name}: every path found put two of its vias too close together")
            start, end = path[0][0], path[-1][0]
            index, end_cuts, end_kinds = targets[end]
            if start not in drawn:
                self.place_cuts(net.name, sources[start][0], cuts)
            self.draw_path(net.name, path, widths, needed, wires, cuts, drawn, sources[start][1], end_kinds, free)
            self.place_cuts(net.name, end_cuts, cuts)
            for node, _ in path:
                layer, column, row = node
                kinds = {SQUARE, ACROSS, ALONG} if free[layer][SQUARE][column][row] else \
                    {kind for kind in (ACROSS, ALONG) if free[layer][kind][column][row]}
                tree[node] = ([], kinds)
            for node, value in accesses[index].items():
                tree.setdefault(node, value)
            waiting.remove(index)

        # other nets keep clear of what was drawn
        for layer, rect in wires:
            self.add_obstacle(layer, rect, net.name)

    def crowded_via(self, net_name, path, widths, needed):
        """The first via of PATH whose cuts crowd a placed cut of the net or
        an earlier via of the path, as (cut, column, row), or None."""
        earlier = {}
        for (node, _), (next_node, _) in zip(path, path[1:]):
            if node[0] == next_node[0]:
                continue
            cut = min(node[0], next_node[0])
            rects = self.via_cuts(cut, node[1], node[2], widths, needed)
            if self.crowded(net_name, cut, rects):
                return (cut, node[1], node[2])
            for rect in rects:
                for other in earlier.get(cut, ()):
                    gap = max(other[0] - rect[2], rect[0] - other[2], other[1] - rect[3], rect[1] - other[3])
                    if other != rect and gap < self.cut_rules[cut].space:
                        return (cut, node[1], node[2])
            earlier.setdefault(cut, []).extend(rects)
        return None

    def crowded_access(self, net_name, node_cuts):
        return any(self.crowded(net_name, cut, [rect]) for cut, rect in node_cuts)

    def search(self, net_name, widths, free, sources, targets, needed, forbidden=()):
        """Cheapest path from any source node to any target node (A*).
        Returns the path as (node, direction) states, direction 0 where the
        wire stands as a square (a start, a via or a turn)."""
        if not targets:
            return None
        stacked = self.narrow >= min(widths)

        def arrives(node, direction, by_via):
            _, cuts, kinds = targets[node]
            if stacked and by_via and cuts:
                return False
            return direction == 0 or DIRECTIONS[direction] in kinds or SQUARE in kinds

        xs = [node[1] for node in targets]
        ys = [node[2] for node in targets]
        box = (min(xs), min(ys), max(xs), max(ys))

        def guess(node):
            dx = max(0, box[0] - node[1], node[1] - box[2])
            dy = max(0, box[1] - node[2], node[2] - box[3])
            return HEURISTIC_WEIGHT * (dx + dy)

        via_free = {}

        def via_allowed(cut, column, row):
            key = (cut, column, row)
            if key not in via_free:
                via_free[key] = key not in forbidden and not self.crowded(
                    net_name, cut, self.via_cuts(cut, column, row, widths, needed))
            return via_free[key]

        heap = []
        best = {}
        parent = {}
        counter = 0
        for node, (node_cuts, kinds) in sources.items():
            starts = [0] if SQUARE in kinds else [direction for direction, kind in DIRECTIONS.items() if kind in kinds]
            for direction in starts:
                state = (node, direction, stacked and bool(node_cuts))
                if node in targets and arrives(node, direction, state[2]) and \
                        not (stacked and node_cuts and targets[node][1]):
                    return [(node, direction)]
                best[state] = 0
                parent[state] = None
                heapq.heappush(heap, (guess(node), 0, counter, state))
                counter += 1
        budget = SEARCH_LIMIT
        while heap:
            estimate, cost, _, state = heapq.heappop(heap)
            if cost > best.get(state, math.inf):
                continue
            node, direction, by_via = state
            if node in targets and parent[state] is not None and arrives(node, direction, by_via):
                path = []
                while state is not None:
                    path.append((state[0], state[1]))
                    state = parent[state]
                path.reverse()
                return path
            budget -= 1
            if budget <= 0:
                raise RouteError(f"net {net_name}: the search gave up after {SEARCH_LIMIT} steps")
            layer, column, row = node
            maps = free[layer]
            square_here = direction == 0 or maps[SQUARE][column][row]
            moves = []
            horizontal, vertical = STEP_COST[layer]
            for step_direction, dc, dr, step in ((1, 1, 0, horizontal), (1, -1, 0, horizontal),
                                                 (2, 0, 1, vertical), (2, 0, -1, vertical)):
                turning = direction not in (0, step_direction)
                if turning and not square_here:
                    continue
                c, r = column + dc, row + dr
                if 0 <= c < self.columns and 0 <= r < self.rows and maps[DIRECTIONS[step_direction]][c][r]:
                    moves.append(((layer, c, r), step_direction, step + (TURN_COST if turning else 0), False))
            if not by_via and maps[SQUARE][column][row]:
                for other in (layer - 1, layer + 1):
                    if not 0 <= other < len(LAYERS) or not free[other][SQUARE][column][row]:
                        continue
                    cut = min(layer, other)
                    if stacked and (column % 2 or row % 2):
                        continue
                    if not via_allowed(cut, column, row):
                        continue
                    moves.append(((other, column, row), 0, VIA_COST, True))
            for next_node, next_direction, step, via in moves:
                next_state = (next_node, next_direction, via and stacked)
                total = cost + step
                if total < best.get(next_state, math.inf):
                    best[next_state] = total
                    parent[next_state] = state
                    heapq.heappush(heap, (total + guess(next_node), total, counter, next_state))
                    counter += 1
        return None

    def via_cuts(self, cut, column, row, widths, needed):
        key = (cut, widths[cut], widths[cut + 1], needed)
        offsets = self.offsets.get(key)
        if offsets is None:
            lower = self.square(cut, 0, 0, widths[cut])
            upper = self.square(cut + 1, 0, 0, widths[cut + 1])
            box = (max(lower[0], upper[0]), max(lower[1], upper[1]), min(lower[2], upper[2]),
                   min(lower[3], upper[3]))
            origin = (self.x(0), self.y(0))
            offsets = [(r[0] - origin[0], r[1] - origin[1], r[2] - origin[0], r[3] - origin[1])
                       for r in self.cuts_in(box, self.cut_rules[cut], needed)]
            self.offsets[key] = offsets
        x, y = self.x(column), self.y(row)
        return [(x + r[0], y + r[1], x + r[2], y + r[3]) for r in offsets]

    def crowded(self, net_name, cut, rects):
        """Whether any of RECTS comes closer than the cut space to a cut of the
        net already placed, without being that very cut."""
        space = self.cut_rules[cut].space
        buckets = self.placed_cuts.get((net_name, cut))
        if not buckets:
            return False
        for rect in rects:
            reach = space + rect[2] - rect[0]
            for bx in range((rect[0] - reach) // BUCKET, (rect[2] + space) // BUCKET + 1):
                for by in range((rect[1] - reach) // BUCKET, (rect[3] + space) // BUCKET + 1):
                    for other in buckets.get((bx, by), ()):
                        if other == rect:
                            continue
                        gap = max(other[0] - rect[2], rect[0] - other[2], other[1] - rect[3], rect[1] - other[3])
                        if gap < space:
                            return True
        return False

    def place_cuts(self, net_name, cuts, all_cuts):
        for cut, rect in cuts:
            if self.crowded(net_name, cut, [rect]):
                raise RouteError(f"net {net_name}: a {CUTS[cut]} cut at ({rect[0] / 1000:g}, {rect[1] / 1000:g}) "
                                 "comes too close to another of the net's cuts")
            buckets = self.placed_cuts.setdefault((net_name, cut), {})
            bucket = buckets.setdefault((rect[0] // BUCKET, rect[1] // BUCKET), [])
            if rect not in bucket:
                bucket.append(rect)
                all_cuts.append((cut, rect))

    def draw_path(self, net_name, path, widths, needed, wires, cuts, drawn, start_kinds, end_kinds, free):
        """Draw a path of (node, direction) states: a run between neighbours on
        one layer, a square at each via and turn, and at each end the piece
        that touches its terminal."""
        moves = []
        for (node, _), (next_node, next_direction) in zip(path, path[1:]):
            moves.append("via" if node[0] != next_node[0] else DIRECTIONS[next_direction])
        for index, (node, direction) in enumerate(path):
            layer, column, row = node
            width = widths[layer]
            before = moves[index - 1] if index > 0 else None
            after = moves[index] if index < len(moves) else None
            if "via" in (before, after) or (before and after and before != after):
                kind = SQUARE
            elif before is None:
                kind = SQUARE if direction == 0 else DIRECTIONS[direction]
            elif after is None:
                kind = before if before in end_kinds else SQUARE
            else:
                kind = before
            wires.append((layer, self.piece(kind, column, row, width)))

            # a lone node is both ends: it also draws the piece that meets the far terminal
            if before is None and after is None and kind not in end_kinds:
                wires.append((layer, self.piece(SQUARE, column, row, width)))
            drawn.add(node)
            if after and after != "via":
                next_column, next_row = path[index + 1][0][1:]
                x1, x2 = sorted((self.x(column), self.x(next_column)))
                y1, y2 = sorted((self.y(row), self.y(next_row)))
                half = width // 2
                wires.append((layer, (x1, y1 - half, x2, y2 + half) if after == ACROSS else
                              (x1 - half, y1, x2 + half, y2)))
            if after == "via":
                cut = min(layer, path[index + 1][0][0])
                placed = self.via_cuts(cut, column, row, widths, needed)
                if len(placed) < needed:
                    raise RouteError(f"net {net_name}: a via from {LAYERS[cut]} to {LAYERS[cut + 1]} holds "
                                     f"{len(placed)} cuts where {needed} are needed")
                self.place_cuts(net_name, [(cut, rect) for rect in placed], cuts)

    def route(self, nets):
        """Route every net, those with current first and the largest current
        first, then the signal nets; return the wires and cuts of each."""
        order = sorted(nets, key=lambda net: (-net.current_ma, net.name))
        for net in order:
            self.route_net(net)
        return self.routed


def connected(pieces):
    """Group ("metal", layer, rect) and ("cut", cut index, rect) pieces into
    connected sets: shapes of one layer that touch or overlap, and cuts that
    join the two layers that enclose them. Returns sets of piece indices."""
    parent = list(range(len(pieces)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    def join(a, b):
        parent[find(a)] = find(b)

    for a, (kind_a, layer_a, rect_a) in enumerate(pieces):
        for b in range(a):
            kind_b, layer_b, rect_b = pieces[b]
            touching = (rect_a[0] <= rect_b[2] and rect_b[0] <= rect_a[2] and rect_a[1] <= rect_b[3]
                        and rect_b[1] <= rect_a[3])
            if not touching:
                continue
            if kind_a == kind_b == "metal" and layer_a == layer_b:
                join(a, b)
            elif kind_a == "cut" and kind_b == "metal" and layer_b in (layer_a, layer_a + 1) and overlap(rect_a, rect_b):
                join(a, b)
            elif kind_b == "cut" and kind_a == "metal" and layer_a in (layer_b, layer_b + 1) and overlap(rect_a, rect_b):
                join(a, b)
    groups = {}
    for index in range(len(pieces)):
        groups.setdefault(find(index), set()).add(index)
    return list(groups.values())
