# Bench figures against a hand calculation

from clatchgen import netlist
from spice import ROOT, headroom_deck, run_ngspice

# kit values, resistors_mod.lib and cornerRES.lib (res_typ)
RPPD_SHEET = 260.0          # ohm per square
RPPD_WIDTH_GROWTH = 0.006   # um, weff = w + 0.006 um
RPPD_HEAD = 35e-6           # ohm m, one head is rzspec / w
REFERENCE_MA = 1.0          # the bench's reference branch


def rppd_ohm(width_um, length_um):
    return RPPD_SHEET * length_um / (width_um + RPPD_WIDTH_GROWTH) + 2 * RPPD_HEAD / (width_um * 1e-6)


def run_bench(tmp_path):
    headroom_deck(tmp_path, [ROOT / "cells/clatch_buf_1.spice", ROOT / "cells/clatch_buf_2.spice"])
    print("running ngspice on benches/headroom.sp at tt")
    result, figures = run_ngspice(tmp_path)
    assert result.returncode == 0, result.stderr[-2000:]
    assert {"swing_min", "swing_max", "tail_min_ma", "tail_max_ma"} <= set(figures), result.stdout[-2000:]
    return figures


def test_swing_and_tail_match_hand_calculation(tmp_path):
    # swing is the unit tail times the load; both loads are equal
    subckt = netlist.parse(ROOT / "cells/clatch_buf_1.spice")
    load = next(device for device in subckt.devices if device.name == "XRL1")
    load_ohm = rppd_ohm(load.params["w"] * 1e6, load.params["l"] * 1e6)
    hand_swing = REFERENCE_MA * 1e-3 * load_ohm
    figures = run_bench(tmp_path)
    print(f"load {load_ohm:.1f} ohm, hand swing {hand_swing:.4f} V, bench {figures['swing_min']:.4f} V "
          f"to {figures['swing_max']:.4f} V, tail {figures['tail_min_ma']:.3f} mA")

    # base currents of the pair and the mirror's error take a few percent off
    assert abs(figures["tail_min_ma"] - REFERENCE_MA) / REFERENCE_MA < 0.03
    assert abs(figures["swing_min"] - hand_swing) / hand_swing < 0.03
    assert abs(figures["swing_max"] - hand_swing) / hand_swing < 0.03
