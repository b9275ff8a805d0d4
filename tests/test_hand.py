# Bench figures against a hand calculation

import os
import re
import shutil
import subprocess
from pathlib import Path

from clatchgen import netlist

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# kit values, resistors_mod.lib and cornerRES.lib (res_typ)
RPPD_SHEET = 260.0          # ohm per square
RPPD_WIDTH_GROWTH = 0.006   # um, weff = w + 0.006 um
RPPD_HEAD = 35e-6           # ohm m, one head is rzspec / w
REFERENCE_MA = 1.0          # the bench's reference branch


def rppd_ohm(width_um, length_um):
    return RPPD_SHEET * length_um / (width_um + RPPD_WIDTH_GROWTH) + 2 * RPPD_HEAD / (width_um * 1e-6)


def run_bench(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    deck = ["* headroom bench on the schematics at tt", ".param vdd=3.0",
            ".lib cornerHBT.lib hbt_typ", ".lib cornerRES.lib res_typ",
            f".include {ROOT / 'cells/clatch_buf_1.spice'}", f".include {ROOT / 'cells/clatch_buf_2.spice'}"]
    deck += (ROOT / "benches/headroom.sp").read_text().splitlines()[1:]
    (tmp_path / "bench.sp").write_text("\n".join(deck) + "\n")
    print("running ngspice on benches/headroom.sp at tt")
    result = subprocess.run([ngspice, "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT),
                                     OMP_NUM_THREADS="1"), timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert {"swing_min", "swing_max", "tail_min_ma", "tail_max_ma"} <= set(figures), result.stdout[-2000:]
    return {name: float(value) for name, value in figures.items()}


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
