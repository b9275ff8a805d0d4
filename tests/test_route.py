# Gridded router on its own data

import math

import pytest

from clatchgen import cell, route, template
from clatchgen.devices import nm
from clatchgen.rules import RuleTable
from spice import ROOT

AREA = (0, 0, 12000, 12000)
PITCH = 240


@pytest.fixture(scope="module")
def table(table_data):
    return RuleTable(table_data)


@pytest.fixture(scope="module")
def sizing():
    return cell.Sizing(template.load(ROOT / "template/cml.yaml"))


def value(table, key):
    return nm(table.value(key))


def spaces_of(table):
    return (value(table, "M1_e"), value(table, "Mn_e"), value(table, "Mn_e"))


def make_router(table, sizing):
    # the same spaces, narrow width and cut rules as a cell's router
    cut_rules = [route.CutRule(value(table, "V1_a"), value(table, "V1_b1"), value(table, "V1_c"), value(table, "V1_c1")),
                 route.CutRule(value(table, "Vn_a"), value(table, "Vn_b1"), value(table, "Vn_c"), value(table, "Vn_c1"))]
    narrow = max(value(table, "Mn_a"), value(table, "V1_a") + 2 * value(table, "V1_c1"),
                 math.ceil(math.sqrt(table.value("M1_d")) * 1000))
    narrow = -(-narrow // 10) * 10
    return route.Router(AREA, PITCH, spaces_of(table), narrow, cut_rules, sizing, nm(table.grid))


def terminal(router, net, name, layer, rect, **options):
    # a terminal that other nets keep clear of
    router.add_obstacle(layer, rect, net)
    return route.Terminal(name, [(layer, rect)], **options)


def gap(a, b):
    # the larger of the x and y gaps between two rectangles, negative where they overlap
    return max(a[0] - b[2], b[0] - a[2], a[1] - b[3], b[1] - a[3])


def pieces_of(routed, net):
    pieces = [("metal", layer, rect) for layer, rect in routed.wires.get(net.name, [])]
    pieces += [("cut", cut, rect) for cut, rect in routed.cuts.get(net.name, [])]
    first = len(pieces)
    for terminal_ in net.terminals:
        pieces += [("metal", layer, rect) for layer, rect in terminal_.shapes]
    return pieces, range(first, len(pieces))


def assert_joined(routed, net):
    pieces, terminal_pieces = pieces_of(routed, net)
    groups = route.connected(pieces)
    holding = [group for group in groups if group & set(terminal_pieces)]
    print(f"net {net.name}: {len(pieces)} pieces in {len(groups)} groups, terminals in {len(holding)}")
    assert len(holding) == 1, f"net {net.name}: terminals in {len(holding)} separate groups"


def assert_apart(router, routed, nets, obstacles=()):
    # every wire and terminal keeps the layer's space from every other net's and from the obstacles, and every
    # cut the cut space
    metal = {net.name: pieces_of(routed, net)[0] for net in nets}
    metal[None] = [("metal", layer, rect) for layer, rect in obstacles]
    names = sorted(metal, key=str)
    checked = 0
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            for kind_a, layer_a, rect_a in metal[first]:
                for kind_b, layer_b, rect_b in metal[second]:
                    if kind_a != kind_b or layer_a != layer_b:
                        continue
                    space = router.spaces[layer_a] if kind_a == "metal" else router.cut_rules[layer_a].space
                    checked += 1
                    assert gap(rect_a, rect_b) >= space, \
                        f"{kind_a} {layer_a}: {first} {rect_a} and {second} {rect_b} closer than {space} nm"
    print(f"{checked} pairs of shapes of different nets kept apart")
    assert checked > 0


def assert_as_wide_as_asked(router, routed, net, sizing):
    widths = routed.widths[net.name]
    for layer, width in enumerate(widths):
        if net.current_ma > 0:
            assert width >= sizing.width(net.current_ma, route.LAYERS[layer])
        assert width >= router.narrow
    for layer, rect in routed.wires[net.name]:
        across = sorted((rect[2] - rect[0], rect[3] - rect[1]))
        assert widths[layer] in across or across[0] >= widths[layer], (net.name, layer, rect)


# crossing nets

def crossing_nets(router):
    supply = route.Net("SUPPLY", [terminal(router, "SUPPLY", "supply west", 0, (600, 600, 2400, 1800)),
                                  terminal(router, "SUPPLY", "supply east", 0, (9600, 600, 11400, 1800)),
                                  terminal(router, "SUPPLY", "supply north", 0, (5100, 10200, 6900, 11400))],
                       current_ma=1.0)
    across = route.Net("ACROSS", [terminal(router, "ACROSS", "across west", 0, (600, 6000, 1200, 6600)),
                                  terminal(router, "ACROSS", "across east", 0, (10800, 6000, 11400, 6600))])
    up = route.Net("UP", [terminal(router, "UP", "up south", 1, (3000, 3000, 3600, 3600)),
                          terminal(router, "UP", "up north", 1, (3000, 9600, 3600, 10200))], current_ma=0.5)
    return [supply, across, up]


def test_crossing_nets_are_joined_and_kept_apart(table, sizing):
    router = make_router(table, sizing)
    nets = crossing_nets(router)
    routed = router.route(nets)
    for net in nets:
        print(net.name, routed.widths[net.name], len(routed.wires[net.name]), "wires", len(routed.cuts[net.name]),
              "cuts")
        assert routed.wires[net.name]
        assert_joined(routed, net)
        assert_as_wide_as_asked(router, routed, net, sizing)
    assert_apart(router, routed, nets)


@pytest.mark.parametrize("order", [("EAST1", "EAST2"), ("EAST2", "EAST1")])
def test_two_nets_for_one_track_in_both_orders(table, sizing, order):
    # a channel of one narrow track between two blocks: the net routed first takes it, the other goes round
    router = make_router(table, sizing)
    blocks = [(layer, rect) for layer in range(len(route.LAYERS))
              for rect in ((4000, 3000, 8000, 6000), (4000, 7000, 8000, 10000))]
    for layer, rect in blocks:
        router.add_obstacle(layer, rect, "BLOCK")
    nets = {name: route.Net(name, [terminal(router, name, f"{name} west", 0, (600, y, 1200, y + 600)),
                                   terminal(router, name, f"{name} east", 0, (10800, y, 11400, y + 600))])
            for name, y in (("EAST1", 6200), ("EAST2", 7400))}
    for name in order:
        router.route_net(nets[name])
    heights = {}
    for name, net in nets.items():
        assert_joined(router.routed, net)
        rects = [rect for _, rect in router.routed.wires[name]]
        heights[name] = max(rect[3] for rect in rects) - min(rect[1] for rect in rects)
    print(order, heights)
    assert heights[order[0]] < heights[order[1]]
    assert_apart(router, router.routed, list(nets.values()), blocks)


def test_wide_net_gets_a_via_array(table, sizing):
    # 1 mA needs more than one cut a via
    router = make_router(table, sizing)
    net = route.Net("SUPPLY", [terminal(router, "SUPPLY", "low", 0, (600, 600, 3000, 3000)),
                               terminal(router, "SUPPLY", "high", 2, (8400, 8400, 11400, 11400))], current_ma=1.0)
    routed = router.route([net])
    needed = max(sizing.cuts(1.0, name) for name in route.CUTS)
    counts = [sum(1 for cut, _ in routed.cuts["SUPPLY"] if cut == index) for index in range(len(route.CUTS))]
    print(f"{needed} cuts needed a via, placed {counts}")
    assert needed > 1 and min(counts) >= needed
    assert_joined(routed, net)


# widths

def test_given_widths_at_the_current_are_taken_and_one_grid_narrower_refused(table, sizing):
    router = make_router(table, sizing)
    net = route.Net("SUPPLY", [terminal(router, "SUPPLY", "west", 0, (600, 600, 2400, 2400)),
                               terminal(router, "SUPPLY", "east", 0, (9600, 600, 11400, 2400))], current_ma=1.0)
    least = router.widths_for(net)
    print("least widths", least)
    net.widths = least
    assert router.widths_for(net) == least
    for layer in range(len(route.LAYERS)):
        narrower = tuple(width - 5 if index == layer else width for index, width in enumerate(least))
        net.widths = narrower
        with pytest.raises(route.RouteError) as raised:
            router.route_net(net)
        print(raised.value)
        assert f"net SUPPLY: a {narrower[layer] / 1000:g} um wire on {route.LAYERS[layer]} is narrower than the " \
               f"{least[layer] / 1000:g} um that 1 mA asks" in str(raised.value)
    assert "SUPPLY" not in router.routed.wires


# refusals

def walled(router, gap_to_wall):
    # a small Metal1 terminal under sheets of another net on Metal2 and Metal3, ringed on Metal1
    inner = (5900, 5900, 6100, 6100)
    ring = (inner[0] - gap_to_wall, inner[1] - gap_to_wall, inner[2] + gap_to_wall, inner[3] + gap_to_wall)
    for rect in ((ring[0] - 400, ring[1] - 400, ring[2] + 400, ring[1]), (ring[0] - 400, ring[3], ring[2] + 400,
                                                                          ring[3] + 400),
                 (ring[0] - 400, ring[1], ring[0], ring[3]), (ring[2], ring[1], ring[2] + 400, ring[3])):
        router.add_obstacle(0, rect, "WALL")
    for layer in (1, 2):
        router.add_obstacle(layer, (ring[0] - 400, ring[1] - 400, ring[2] + 400, ring[3] + 400), "WALL")
    return route.Net("SHUT", [terminal(router, "SHUT", "SHUT outside", 0, (600, 600, 1200, 1200)),
                              terminal(router, "SHUT", "SHUT inside", 0, inner)])


def test_terminal_without_room_for_a_wire_is_named(table, sizing):
    router = make_router(table, sizing)
    net = walled(router, 100)
    with pytest.raises(route.RouteError) as raised:
        router.route_net(net)
    print(raised.value)
    assert str(raised.value).startswith("net SHUT: terminal SHUT inside has no free place where a ")


def test_terminal_shut_in_is_named(table, sizing):
    router = make_router(table, sizing)
    net = walled(router, 900)
    with pytest.raises(route.RouteError) as raised:
        router.route_net(net)
    print(raised.value)
    assert "net SHUT: no free path joins SHUT inside to SHUT outside" in str(raised.value)


def test_net_of_one_terminal_draws_nothing(table, sizing):
    router = make_router(table, sizing)
    net = route.Net("ALONE", [terminal(router, "ALONE", "alone", 0, (600, 600, 1200, 1200))], current_ma=1.0)
    routed = router.route([net])
    assert routed.wires["ALONE"] == [] and routed.cuts["ALONE"] == []


# the joining judge itself

@pytest.mark.parametrize("cut, joined", [(0, True), (1, False)])
def test_connected_joins_layers_only_through_their_own_cut(cut, joined):
    pieces = [("metal", 0, (0, 0, 1000, 400)), ("metal", 1, (600, 0, 1000, 2000)), ("cut", cut, (700, 100, 890, 290))]
    groups = route.connected(pieces)
    print(groups)
    assert any({0, 1} <= group for group in groups) == joined


def test_connected_keeps_shapes_apart_by_a_grid():
    pieces = [("metal", 0, (0, 0, 1000, 400)), ("metal", 0, (1005, 0, 2000, 400)), ("metal", 0, (1000, 0, 1005, 10))]
    assert sorted(map(sorted, route.connected(pieces[:2]))) == [[0], [1]]
    assert route.connected(pieces) == [{0, 1, 2}]


@pytest.mark.parametrize("shift, fails", [(0, False), (-5, True)])
def test_apart_judge_at_the_space_and_one_grid_closer(table, sizing, shift, fails):
    router = make_router(table, sizing)
    space = router.spaces[1]
    first = route.Net("FIRST", [route.Terminal("first", [(1, (0, 0, 1000, 1000))])])
    second = route.Net("SECOND", [route.Terminal("second", [(1, (1000 + space + shift, 0, 2000 + space, 1000))])])
    if fails:
        with pytest.raises(AssertionError, match="closer than"):
            assert_apart(router, route.Routed(), [first, second])
    else:
        assert_apart(router, route.Routed(), [first, second])


def test_joined_judge_finds_a_missing_piece():
    net = route.Net("N", [route.Terminal("west", [(0, (0, 0, 500, 500))]),
                          route.Terminal("east", [(0, (2000, 0, 2500, 500))])])
    routed = route.Routed(wires={"N": [(0, (400, 100, 1200, 400)), (0, (1200, 100, 2100, 400))]}, cuts={"N": []})
    assert_joined(routed, net)
    routed.wires["N"].pop()
    with pytest.raises(AssertionError, match="separate groups"):
        assert_joined(routed, net)
