# CML cell layout

import math
from contextlib import contextmanager
from dataclasses import dataclass, field

import gdstk

from . import devices
from .devices import DeviceError, box, nm
from .place import find_roles, order_pair


# Wiring allowances in nm. They are room for the generator's own wiring,
# not rule values, which all come from the rule table.
SIGNAL_WIDTH = 400      # base and bias stubs
TOP_ZONE = 820          # above TRANS, for the collector via arrays
ROW_CLEARANCE = 1600    # between the VREF rail and the HBT row's substrate ties
LOAD_LANDING = 600      # Metal1 below a load's head, for its via array
PIN_CLEARANCE = 1000    # between the guard ring and the output pins


class LayoutError(ValueError):
    pass


@dataclass
class Drawn:
    name: str
    width: int
    height: int
    library: gdstk.Library
    pins: dict = field(default_factory=dict)        # net -> list of (layer name, box)


class Sizing:
    """Wire widths and cut counts from the electromigration budget."""

    def __init__(self, template):
        budget = template["electromigration"]
        self.budget = budget
        self.factor = budget["tail_spread"] * budget["derating"]

    def width(self, current_ma, layer):
        per_um = self.budget[f"{layer.lower()}_ma_per_um"]
        return nm(current_ma * self.factor / per_um)

    def cuts(self, current_ma, cut):
        per_cut = self.budget["contact_ma" if cut == "Cont" else "via_ma"]
        return math.ceil(current_ma * self.factor / per_cut - 1e-9)


def snap_up(value, step):
    return -(-value // step) * step


def build(subckt, rules, template):
    """Lay out a CML stage: loads, pair, stack diode, tail and tail resistor.

    Every refusal names the netlist file and line, the device and, where
    there is one, the remedy.
    """
    def refuse(device, problem, remedy=""):
        place = (f"{subckt.path}:{device.line}: {device.name}" if device
                 else f"{subckt.path}:{subckt.line}: {subckt.name}")
        raise LayoutError(f"{place}: {problem}" + (f"; {remedy}" if remedy else ""))

    @contextmanager
    def blame(device, remedy="", context=""):
        try:
            yield
        except DeviceError as error:
            refuse(device, f"{context}{error}", remedy)

    roles = find_roles(subckt)
    pair, loads = order_pair(roles, subckt.ports)
    diode, tail = roles.diodes[0], roles.tails[0]
    degeneration = roles.degeneration[0]
    sizing = Sizing(template)
    unit = template["bias"]["unit_tail_ma"]
    tail_ma = unit * tail.params["Nx"]
    layer = rules.layer
    grid = nm(rules.grid)

    site = template["site"]
    height = nm(site["height"])
    site_width = nm(site["width"])
    rails = template["rails"]
    half_rail = nm(rails["VEE"]["width"]) // 2
    vcc_half = nm(rails["VCC"]["width"]) // 2
    pin_layer = template["pins"]["layer"]
    m1_space = nm(rules.value("M1_e"))
    mn_space = nm(rules.value("Mn_e"))
    v1_end = nm(rules.value("V1_c1"))
    vn_end = nm(rules.value("Vn_c1"))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell(subckt.name)
    library.add(top)
    pins = {}

    def pin(net, layer_name, rect):
        pins.setdefault(net, []).append((layer_name, rect))

    # device cells, one per Nx
    device_cells = {}
    for device in (diode, *pair, tail):
        nx = device.params["Nx"]
        if nx not in device_cells:
            with blame(device):
                device_cells[nx] = devices.npn13g2(rules, nx)
            library.add(device_cells[nx])

    # place the HBT row: diode, pair, tail, with shared substrate ties
    row = [diode, pair[0], pair[1], tail]
    stretch = [devices.NPN_STEP * (device.params["Nx"] - 1) for device in row]
    terminals = [devices.npn13g2_terminals(device.params["Nx"]) for device in row]
    tie = terminals[0]["tie"]
    pitch_base = -2 * tie[0] - terminals[0]["tie_width"]
    guard = template["guard"]
    ring = nm(guard["ring_width"])
    margin = snap_up(nm(rules.value("EXTB_c")) + nm(rules.value("Rppd_b")), grid)

    # widths of the tail current path
    m1_wide = sizing.width(tail_ma, "Metal1")
    m2_wide = sizing.width(tail_ma, "Metal2")
    m3_wide = sizing.width(tail_ma, "Metal3")
    via_needed = sizing.cuts(tail_ma, "Via1")

    def collector_stub(collector):
        # Metal1 above a collector bar, as wide as the bar or the tail current asks
        centre = (collector[0] + collector[2]) // 2
        width = max(m1_wide, collector[2] - collector[0])
        return centre - width // 2, centre + width // 2

    # Widen the gap between the diode and the pair until the M1 junction
    # that carries the tail current up to the diode's collector is as wide
    # as the budget asks; the two substrate ties then stand apart.
    diode_emitter_right = terminals[0]["E"][2]
    stub_left = collector_stub(terminals[1]["C"])[0]
    available = stretch[0] + pitch_base + stub_left - m1_space - diode_emitter_right - mn_space
    extra = snap_up(max(0, m1_wide - available), grid)

    # x positions of the device origins, left to right
    xs = []
    x = 0
    for index, device in enumerate(row):
        if index:
            x += stretch[index - 1] + pitch_base + (extra if index == 1 else 0)
        xs.append(x)
    left_tie = xs[0] + tie[0]
    right_tie = xs[-1] + stretch[-1] - tie[0]
    ring_left = left_tie - ring
    ring_right = right_tie + ring

    # resistor sizes from the schematic
    def resistor_cell(device, current_ma):
        width, length = devices.resistor_width_length(device.kind, device.params)
        carried = (f"it carries {current_ma:g} mA ({current_ma * sizing.factor:g} mA with the corner spread and the "
                   "125 C derating); ")
        with blame(device, context=carried):
            cell, heads = devices.resistor(rules, device.kind, width, length, f"{subckt.name}_{device.name}",
                                           needed=sizing.cuts(current_ma, "Cont"))
        library.add(cell)
        return cell, heads, width, length

    load_cells = [resistor_cell(load, tail_ma) for load in loads]

    # Each load stands over its own collector, so the pair's collector pitch
    # bounds how wide the two loads can be.
    centres = [sum(terminals[index]["C"][0::2]) // 2 + xs[index] for index in (1, 2)]
    clearance = max(devices.resistor_clearance(rules, load.kind) for load in loads)
    gap = centres[1] - centres[0] - (load_cells[0][2] + load_cells[1][2]) // 2
    if gap < clearance:
        widest = centres[1] - centres[0] - clearance
        refuse(loads[1], f"the loads stand over the pair's collectors {(centres[1] - centres[0]) / 1000:g} um apart, "
               f"so loads of w={load_cells[0][2] / 1000:g}u and w={load_cells[1][2] / 1000:g}u leave "
               f"{gap / 1000:g} um between them where the kit's rules need {clearance / 1000:g} um",
               f"keep both loads at most {widest / 1000:g} um wide, or give the pair a larger Nx to spread its "
               "collectors")
    degeneration_cell = resistor_cell(degeneration, tail_ma)

    # cell outline: left margin, HBT ring or loads, tail resistor, right margin
    resistor_gap = snap_up(nm(rules.value("npnG2_c")) + nm(rules.value("EXTB_c"))
                           + max(nm(rules.value("Rppd_b")), nm(rules.value("Sal_c"))), grid)
    re_x = ring_right + resistor_gap
    load_spans = [(centre - cell[2] // 2, centre - cell[2] // 2 + cell[2]) for centre, cell in zip(centres, load_cells)]
    right_edge = max(re_x + degeneration_cell[2], load_spans[1][1]) + margin
    origin_shift = snap_up(margin - min(ring_left, load_spans[0][0]), grid)
    width = snap_up(right_edge + origin_shift, site_width)
    shift = origin_shift + (width - (right_edge + origin_shift)) // 2 // grid * grid
    xs = [x + shift for x in xs]
    ring_left += shift
    ring_right += shift
    re_x += shift

    # vertical plan
    vref = template["rails"]["VREF"]
    vref_low = nm(vref["center"] - vref["width"] / 2)
    vref_high = nm(vref["center"] + vref["width"] / 2)
    psd = terminals[0]["psd"]
    band_top = snap_up(vref_high + 2 * mn_space + ROW_CLEARANCE, grid)
    y_device = band_top - psd[1]
    trans_top = y_device + terminals[0]["trans"][3]
    collector_low = y_device + terminals[0]["C"][1]
    top_zone = max(trans_top + TOP_ZONE, collector_low + m1_wide)
    ring_top = top_zone + m1_space
    if ring_top + ring > height - vcc_half:
        problem = (f"the HBT row and its guard reach {(ring_top + ring) / 1000:g} um, above the VCC rail's lower "
                   f"edge at {(height - vcc_half) / 1000:g} um")
        remedy = "raise site.height or lower rails.VREF.center in the template"
        if collector_low + m1_wide > trans_top + TOP_ZONE:
            problem += f", where the Metal1 above each collector is {m1_wide / 1000:g} um tall for the {tail_ma:g} mA tail"
            remedy += f", or lower the Nx of the tail {tail.name}"
        refuse(None, problem, remedy)

    # The loads hang from the VCC rail and the tail resistor from the tail
    # emitter, so each resistor's length must fit above the guard ring or
    # above the substrate tie row.
    load_floor = ring_top + ring + max(resistor_gap, LOAD_LANDING + m1_space)
    load_ys = []
    for load, (load_cell, heads, load_width, load_length) in zip(loads, load_cells):
        head_bottom, head_top = heads
        load_ys.append(height - vcc_half - head_top[3] + (head_top[3] - head_top[1]) // 2)
        bottom = load_ys[-1] + head_bottom[1]
        if bottom < load_floor:
            refuse(load, f"l={load_length / 1000:g}u hangs from the VCC rail down to {bottom / 1000:g} um, past the "
                   f"{load_floor / 1000:g} um that the HBT row's guard ring leaves",
                   f"make l at most {(load_length - (load_floor - bottom)) / 1000:g}u (narrower to keep the "
                   "resistance), or raise site.height in the template")
    re_bottom, re_top = degeneration_cell[1]
    re_y = y_device + terminals[3]["E"][1] - re_top[1] - (re_top[3] - re_top[1])
    re_floor = half_rail - nm(rules.value("npnG2_c")) + resistor_gap
    re_low = re_y + re_bottom[1]
    if re_low < re_floor:
        refuse(degeneration, f"l={degeneration_cell[3] / 1000:g}u hangs from the tail emitter down to "
               f"{re_low / 1000:g} um, past the {re_floor / 1000:g} um that the substrate tie under VEE leaves",
               f"make l at most {(degeneration_cell[3] - (re_floor - re_low)) / 1000:g}u (narrower to keep the "
               "resistance), or raise rails.VREF.center in the template")

    # place devices
    for device, x in zip(row, xs):
        top.add(gdstk.Reference(device_cells[device.params["Nx"]], (x / 1000, y_device / 1000)))

    def at(index, key):
        x1, y1, x2, y2 = terminals[index][key]
        return (xs[index] + x1, y_device + y1, xs[index] + x2, y_device + y2)

    # rails and the substrate tie under VEE
    for net, rect in (("VEE", (0, -half_rail, width, half_rail)), ("VCC", (0, height - vcc_half, width, height + vcc_half)),
                      ("VREF", (0, vref_low, width, vref_high))):
        box(top, layer(f"{rails[net]['layer']}.drawing"), *rect)
        pin(net, rails[net]["layer"], rect)
    tie_enclosure = nm(rules.value("npnG2_c"))
    tie_inset = max(tie_enclosure, snap_up(nm(rules.value("Act_b")) // 2, grid))
    activ_tie = (tie_inset, tie_enclosure, width - tie_inset, half_rail - tie_enclosure)
    box(top, layer("Activ.drawing"), *activ_tie)
    box(top, layer("pSD.drawing"), 0, 0, width, half_rail)
    with blame(None, "the template leaves too little room; widen rails.VEE.width"):
        devices.cut_array(top, rules, "Cont", activ_tie[0] + 2 * m1_space, activ_tie[1],
                          activ_tie[2] - 2 * m1_space, activ_tie[3], nm(rules.value("Cnt_c")),
                          where="the substrate tie under VEE")

    # guard ring: left, right and top sides, joined to the tie under VEE
    # The ring touches the devices' own substrate ties, so it takes their
    # pSD enclosure, and pSD fills the gap above the row.
    sides = [(ring_left, activ_tie[3], ring_left + ring, ring_top + ring),
             (ring_right - ring, activ_tie[3], ring_right, ring_top + ring),
             (ring_left, ring_top, ring_right, ring_top + ring)]
    for x1, y1, x2, y2 in sides:
        box(top, layer("Activ.drawing"), x1, y1, x2, y2)
        box(top, layer("pSD.drawing"), x1 - tie_enclosure, y1, x2 + tie_enclosure, y2 + tie_enclosure)
        box(top, layer("Metal1.drawing"), x1, y1, x2, y2)
    box(top, layer("pSD.drawing"), ring_left - tie_enclosure, y_device + psd[3] - tie_enclosure,
        ring_right + tie_enclosure, ring_top + ring)
    clearance = nm(rules.value("npnG2_e"))
    enclosure = nm(rules.value("Cnt_c"))
    with blame(None, "the template leaves too little room; widen guard.ring_width"):
        devices.cut_array(top, rules, "Cont", ring_left, half_rail + m1_space, ring_left + ring,
                          ring_top - clearance, enclosure, where="the guard ring")
        devices.cut_array(top, rules, "Cont", ring_right - ring, half_rail + m1_space, ring_right,
                          ring_top - clearance, enclosure, where="the guard ring")
        devices.cut_array(top, rules, "Cont", ring_left + ring + clearance, ring_top, ring_right - ring - clearance,
                          ring_top + ring, enclosure, where="the guard ring")

    tail_remedy = (f"it carries the tail's {tail_ma:g} mA ({tail_ma * sizing.factor:g} mA with the corner spread and "
                   f"the 125 C derating), and the stage's wiring has no room for more, so lower the Nx of {tail.name}")

    def via_stack(x1, y1, x2, y2, cuts, needed, where, device=tail, remedy=tail_remedy):
        with blame(device, remedy):
            for cut in cuts:
                devices.cut_array(top, rules, cut, x1, y1, x2, y2, vn_end if cut == "Via2" else v1_end,
                                  needed=needed, where=where)

    # pair emitters to the diode: M2 strap, a via array between the two
    # devices' emitter metal, M1 to the diode's collector and base bars
    diode_emitter = at(0, "E")
    emitter_1, emitter_2 = at(1, "E"), at(2, "E")
    base_1 = at(1, "B")
    junction = (diode_emitter[2] + mn_space, min(base_1[0], collector_stub(at(1, "C"))[0]) - m1_space)
    box(top, layer("Metal2.drawing"), junction[0], emitter_1[1], emitter_2[2], emitter_1[3])
    via_stack(junction[0], emitter_1[1], junction[1], emitter_1[3], ["Via1"], via_needed,
              "the strap from the pair emitters to the stack diode")
    diode_collector, diode_base = at(0, "C"), at(0, "B")
    junction_top = diode_collector[1] + max(m1_wide, diode_collector[3] - diode_collector[1])
    box(top, layer("Metal1.drawing"), junction[0], diode_base[1], junction[1], junction_top)
    box(top, layer("Metal1.drawing"), diode_collector[0], diode_collector[1], junction[1], junction_top)
    box(top, layer("Metal1.drawing"), diode_base[0], diode_base[1], junction[1], diode_base[3])

    # diode emitter to the tail collector over a Metal3 track above the row
    track = (top_zone - m3_wide - vn_end, top_zone)
    if track[0] < trans_top:
        track = (trans_top, trans_top + m3_wide)
    box(top, layer("Metal2.drawing"), diode_emitter[0], diode_emitter[1], diode_emitter[2], top_zone)
    via_stack(diode_emitter[0], trans_top, diode_emitter[2], top_zone, ["Via2"], via_needed,
              "the stack diode's emitter riser")
    tail_collector = at(3, "C")
    stub_box = (collector_stub(tail_collector)[0], tail_collector[1], collector_stub(tail_collector)[1], top_zone)
    box(top, layer("Metal1.drawing"), *stub_box)
    box(top, layer("Metal2.drawing"), stub_box[0], trans_top, stub_box[2], top_zone)
    via_stack(stub_box[0], trans_top, stub_box[2], top_zone, ["Via1", "Via2"], via_needed,
              "the tail collector's riser")
    box(top, layer("Metal3.drawing"), diode_emitter[0], trans_top, stub_box[2], top_zone)

    # tail base to the VREF rail
    tail_base = at(3, "B")
    base_width = SIGNAL_WIDTH
    base_x = (tail_base[0] + tail_base[2]) // 2
    pad = (base_x - base_width, vref_low, base_x + base_width, vref_high)
    box(top, layer("Metal1.drawing"), base_x - base_width // 2, vref_low, base_x + base_width // 2, tail_base[3])
    box(top, layer("Metal1.drawing"), *pad)
    box(top, layer("Metal2.drawing"), *pad)
    via_stack(*pad, ["Via1", "Via2"], 2, "the tail base's landing on VREF", remedy="")

    # pin tracks: the true and complement pins of a pair on adjacent Metal2
    # tracks, just left and right of the pair's centre line
    pitch = nm(template["pins"]["pitch"])
    pin_width = nm(template["pins"]["width"])
    pin_length = nm(template["pins"]["length"])
    pair_centre = (sum(at(1, "B")[0::2]) + sum(at(2, "B")[0::2])) // 4
    tracks = {1: pair_centre // pitch * pitch}
    tracks[2] = tracks[1] + pitch
    via = nm(rules.value("V1_a"))
    pad_half = via // 2 + v1_end

    # pair bases down to their input pins
    pin_bottom = half_rail + mn_space
    levels = {1: pin_bottom + pin_length // 4, 2: pin_bottom + 3 * pin_length // 4}
    for index in (1, 2):
        base = at(index, "B")
        x_mid = (base[0] + base[2]) // 2
        net = row[index].nets["b"]
        track, level = tracks[index], levels[index]
        box(top, layer("Metal1.drawing"), x_mid - base_width // 2, level - pad_half, x_mid + base_width // 2, base[3])
        box(top, layer("Metal1.drawing"), min(x_mid, track - pad_half), level - pad_half,
            max(x_mid, track + pad_half), level + pad_half)
        stub = (track - pin_width // 2, pin_bottom, track + pin_width // 2, pin_bottom + pin_length)
        box(top, layer("Metal2.drawing"), *stub)
        via_stack(track - pad_half, level - pad_half, track + pad_half, level + pad_half, ["Via1"], 1,
                  f"the landing of base {net} on its pin", device=row[index], remedy="")
        pin(net, pin_layer, stub)

    # pair collectors up to their loads
    for index, (load, (load_cell, heads, load_width, load_length)) in zip((1, 2), zip(loads, load_cells)):
        collector = at(index, "C")
        centre = (collector[0] + collector[2]) // 2
        stub_left, stub_right = collector_stub(collector)
        stub_box = (stub_left, collector[1], stub_right, top_zone)
        box(top, layer("Metal1.drawing"), *stub_box)
        riser_width = max(m2_wide, stub_right - stub_left)
        load_x = centre - load_width // 2
        head_bottom, head_top = heads
        load_y = load_ys[index - 1]
        top.add(gdstk.Reference(load_cell, (load_x / 1000, load_y / 1000)))
        head = (load_x + head_bottom[0], load_y + head_bottom[1], load_x + head_bottom[2], load_y + head_bottom[3])
        landing = (head[0], head[1] - LOAD_LANDING, head[2], head[3])
        box(top, layer("Metal1.drawing"), *landing)
        # the riser reaches the load's landing and the output pin's jog, whichever is higher
        level = ring_top + ring + PIN_CLEARANCE + pin_length // 2
        riser = (centre - riser_width // 2, trans_top, centre + riser_width // 2,
                 max(landing[3], level + pin_width // 2))
        box(top, layer("Metal2.drawing"), *riser)
        via_stack(stub_box[0], trans_top, stub_box[2], top_zone, ["Via1"], via_needed,
                  "the collector's riser", device=row[index])
        via_stack(max(landing[0], riser[0]), landing[1], min(landing[2], riser[2]), landing[3], ["Via1"],
                  via_needed, "the landing under its head", device=load)

        # output pin on its track above the guard ring, joined to the riser
        net = row[index].nets["c"]
        stub = (tracks[index] - pin_width // 2, level - pin_length // 2, tracks[index] + pin_width // 2,
                level + pin_length // 2)
        jog = (min(riser[2], stub[0]), level - pin_width // 2, max(riser[0], stub[2]), level + pin_width // 2)
        box(top, layer("Metal2.drawing"), *stub)
        box(top, layer("Metal2.drawing"), *jog)
        pin(net, pin_layer, stub)
        pin(net, pin_layer, jog)
        upper = (load_x + head_top[0], load_y + head_top[1], load_x + head_top[2], load_y + head_top[3])
        box(top, layer("Metal1.drawing"), upper[0], upper[1], upper[2], height - vcc_half)

    # tail emitter across the ring to the tail resistor, which ends on VEE
    tail_emitter = at(3, "E")
    re_cell = degeneration_cell[0]
    top.add(gdstk.Reference(re_cell, (re_x / 1000, re_y / 1000)))
    landing = (re_x + re_top[0], re_y + re_top[1], re_x + re_top[2], tail_emitter[3])
    box(top, layer("Metal1.drawing"), *landing)
    box(top, layer("Metal2.drawing"), tail_emitter[0], tail_emitter[1], landing[2], tail_emitter[3])
    via_stack(landing[0], max(landing[1], tail_emitter[1]), landing[2], tail_emitter[3], ["Via1"], via_needed,
              "the tail resistor's landing", device=degeneration)
    lower = (re_x + re_bottom[0], re_y + re_bottom[1], re_x + re_bottom[2], re_y + re_bottom[3])
    box(top, layer("Metal1.drawing"), lower[0], 0, lower[2], lower[3])

    # every port needs a pin
    for port in subckt.ports:
        if port not in pins:
            refuse(None, f"port {port} gets no pin",
                   "the generator pins the pair's bases and collectors and the rails VCC, VEE and VREF, so drop the "
                   "port or join it to one of those nets")

    # outline and labels
    box(top, layer("prBoundary.boundary"), 0, 0, width, height)
    for net, shapes in pins.items():
        layer_name, rect = shapes[0]
        box(top, layer(f"{layer_name}.pin"), *rect)
        top.add(gdstk.Label(net, ((rect[0] + rect[2]) / 2000, (rect[1] + rect[3]) / 2000),
                            layer=layer(f"{layer_name}.text")[0], texttype=layer(f"{layer_name}.text")[1]))
    return Drawn(subckt.name, width, height, library, pins)

