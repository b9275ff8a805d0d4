# Placement by circuit role

from dataclasses import dataclass, field


class PlaceError(ValueError):
    pass


@dataclass
class Roles:
    pair: list = field(default_factory=list)        # two HBTs sharing an emitter net
    diodes: list = field(default_factory=list)      # base tied to collector
    tails: list = field(default_factory=list)       # base on VREF
    loads: list = field(default_factory=list)       # resistor to VCC
    degeneration: list = field(default_factory=list)  # resistor from a tail emitter to VEE


def find_roles(subckt, supply="VCC", ground="VEE", bias="VREF"):
    """Give every device of a CML stage its role, or stop naming the one left over."""
    roles = Roles()
    hbts = [device for device in subckt.devices if device.kind == "npn13G2"]
    resistors = [device for device in subckt.devices if device.kind in ("rsil", "rppd")]

    # classify transistors
    for device in hbts:
        nets = device.nets
        if nets["bn"] != ground:
            raise PlaceError(f"{subckt.path}:{device.line}: {device.name} substrate is on {nets['bn']}, not {ground}")
        if nets["b"] == bias:
            roles.tails.append(device)
        elif nets["b"] == nets["c"]:
            roles.diodes.append(device)
    rest = [device for device in hbts if device not in roles.tails + roles.diodes]
    by_emitter = {}
    for device in rest:
        by_emitter.setdefault(device.nets["e"], []).append(device)
    for emitter, group in by_emitter.items():
        if len(group) == 2:
            roles.pair.extend(group)
        else:
            names = " and ".join(device.name for device in group)
            raise PlaceError(f"{subckt.path}:{group[0].line}: {names}: no differential pair on emitter net "
                             f"{emitter}, which {len(group)} HBT(s) share where a pair has two")

    # classify resistors
    tail_emitters = {device.nets["e"] for device in roles.tails}
    for device in resistors:
        ends = {device.nets["p"], device.nets["n"]}
        if supply in ends:
            roles.loads.append(device)
        elif ground in ends and ends & tail_emitters:
            roles.degeneration.append(device)
        else:
            raise PlaceError(f"{subckt.path}:{device.line}: {device.name} is neither a load (an end on {supply}) "
                             f"nor a tail resistor (from a tail emitter to {ground})")

    # check that this is the one topology drawn so far
    stage = (f"the generator draws one CML stage: one pair, one stack diode, one tail (base on {bias}), "
             "two loads and one tail resistor")
    for found, count, role in ((roles.pair, 2, "pair HBT"), (roles.diodes, 1, "stack diode"),
                               (roles.tails, 1, "tail"), (roles.loads, 2, "load"),
                               (roles.degeneration, 1, "tail resistor")):
        if len(found) > count:
            extra = found[count]
            raise PlaceError(f"{subckt.path}:{extra.line}: {extra.name} is one {role} too many ({len(found)} found); "
                             f"{stage}")
        if len(found) < count:
            raise PlaceError(f"{subckt.path}:{subckt.line}: {subckt.name} has {len(found)} {role}(s) where "
                             f"{count} are needed; {stage}")
    diode, tail = roles.diodes[0], roles.tails[0]
    pair_emitter = roles.pair[0].nets["e"]
    if diode.nets["c"] != pair_emitter or diode.nets["e"] != tail.nets["c"]:
        raise PlaceError(f"{subckt.path}:{diode.line}: stack diode {diode.name} is not between the pair's emitters "
                         f"({pair_emitter}) and the tail collector ({tail.nets['c']})")
    for load in roles.loads:
        if not any(load_net in (q.nets["c"] for q in roles.pair) for load_net in (load.nets["p"], load.nets["n"])):
            raise PlaceError(f"{subckt.path}:{load.line}: load {load.name} reaches no pair collector")
    return roles


def order_pair(roles, ports):
    """Put the pair member driven by the true input on the left."""
    first, second = roles.pair
    if ports.index(first.nets["b"]) > ports.index(second.nets["b"]):
        first, second = second, first
    loads = {}
    for load in roles.loads:
        collector = load.nets["n"] if load.nets["p"] == "VCC" else load.nets["p"]
        loads[collector] = load
    return [first, second], [loads[first.nets["c"]], loads[second.nets["c"]]]
