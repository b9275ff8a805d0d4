# Cell library contents

# Pin roles of each cell. Input capacitances are in pF, from
# benches/char/capacitance.sp on the schematics at tt: A and A_N as charge
# over the 0.3 V step, VREF as small-signal capacitance at 1 GHz.
CELLS = {
    "clatch_buf_1": {
        "pins": {
            "A": {"direction": "input", "capacitance": 0.0074, "level": "L0"},
            "A_N": {"direction": "input", "capacitance": 0.0074, "level": "L0"},
            "Y": {"direction": "output", "function": "A", "level": "L0"},
            "Y_N": {"direction": "output", "function": "!A", "level": "L0"},
            "VREF": {"direction": "input", "capacitance": 0.0036, "bias": True},
        },
    },
    "clatch_buf_2": {
        "pins": {
            "A": {"direction": "input", "capacitance": 0.0146, "level": "L0"},
            "A_N": {"direction": "input", "capacitance": 0.0146, "level": "L0"},
            "Y": {"direction": "output", "function": "A", "level": "L0"},
            "Y_N": {"direction": "output", "function": "!A", "level": "L0"},
            "VREF": {"direction": "input", "capacitance": 0.0072, "bias": True},
        },
    },
}

SUPPLIES = {"VCC": "primary_power", "VEE": "primary_ground"}
LEF_DIRECTIONS = {"input": "INPUT", "output": "OUTPUT"}


def view_cell(name, subckt, area_um2):
    """The dict that the Liberty, Verilog and CDL writers take."""
    if name not in CELLS:
        raise KeyError(f"{name}: not in the cell library")
    pins = {pin: {key: value for key, value in info.items() if key != "level"}
            for pin, info in CELLS[name]["pins"].items()}
    return {"name": name, "area": round(area_um2, 4), "ports": list(subckt.ports), "pins": pins,
            "supplies": dict(SUPPLIES), "arcs": []}


def lef_directions(name, subckt):
    pins = CELLS[name]["pins"]
    return {port: (LEF_DIRECTIONS[pins[port]["direction"]] if port in pins else "INOUT") for port in subckt.ports}
