# Bench figures against a hand calculation

from clatchgen import netlist
from spice import ROOT, headroom_deck, run_ngspice

# kit values, resistors_mod.lib and cornerRES.lib (res_typ)
RPPD_SHEET = 260.0          # ohm per square
RPPD_WIDTH_GROWTH = 0.006   # um, weff = w + 0.006 um
RPPD_HEAD = 35e-6           # ohm m, one head is rzspec / w
SWING = 0.28                # the nominal swing that the bias cell holds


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
    # The bias sets 0.28 V across a load-size rppd, so the unit tail is the
    # swing over one load, and the swing is the set voltage itself.
    subckt = netlist.parse(ROOT / "cells/clatch_buf_1.spice")
    load = next(device for device in subckt.devices if device.name == "XRL1")
    load_ohm = rppd_ohm(load.params["w"] * 1e6, load.params["l"] * 1e6)
    hand_tail_ma = SWING / load_ohm * 1000
    figures = run_bench(tmp_path)
    print(f"load {load_ohm:.1f} ohm, hand tail {hand_tail_ma:.4f} mA, bench {figures['tail_min_ma']:.4f} mA to "
          f"{figures['tail_max_ma']:.4f} mA, swing {figures['swing_min']:.4f} V to {figures['swing_max']:.4f} V")

    # base currents of the pair and the mirror's error take a few percent off
    for figure in ("tail_min_ma", "tail_max_ma"):
        assert abs(figures[figure] - hand_tail_ma) / hand_tail_ma < 0.03
    for figure in ("swing_min", "swing_max"):
        assert abs(figures[figure] - SWING) / SWING < 0.03
