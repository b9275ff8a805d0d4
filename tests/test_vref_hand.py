# Bias cell clatch_vref_1 against a hand calculation

import math

import pytest

from clatchgen import netlist
from spice import ROOT, run_ngspice
from test_hand import rppd_ohm

CELL = ROOT / "cells/clatch_vref_1.spice"
VCC = 3.0
AMBIENT = 300.15            # K, 27 C
BOLTZMANN = 1.380649e-23    # J/K
CHARGE = 1.602176634e-19    # C

# npn13G2 model card of the kit at hbt_typ: emission coefficient, and the
# emitter resistance, 7.13 ohm times 4 / Nx
EMISSION = 1.018
EMITTER_OHM_NX4 = 7.13

# The mirror's ratio is that of the two degeneration resistors, 2.002 by the
# rppd formula, because the Nx 2 tail runs at the unit tail's current
# density. It came out at 2.004 at tt. A trial with an Nx 1 tail in
# clatch_buf_2 gave 1.75, so 1% catches that, and a factor of 2 by far.
MIRROR_TOLERANCE = 0.01

# The hand tail current uses the rppd formula for R_E and the VBE that ngspice
# gives a lone npn13G2 at the same current and VCE, and so with the same
# self-heating (11 K at tt). They agreed within 0.2% at tt. 2% catches a VBE
# taken at half or twice the current (18 mV over 280 ohm, 6%), and a missing
# VBE or a factor of 2 by far.
TAIL_TOLERANCE = 0.02

# The delta-VBE relation holds between the junctions. Between the terminals
# each VBE also carries its emitter resistance drop, 8.4 mV in XQ1 and 1.1 mV
# in XQ2 (Nx 8), so the hand value adds them from the model card. What is left
# (base charge, and XQ1 running 2.4 K hotter than XQ2) came to 0.9% at tt.
# 3% catches the drops left out (12%), an area ratio of 4 or 16 in place of 8
# (18 mV, 29%) and a factor of 2 in XR3.
DELTA_TOLERANCE = 0.03


def resistor_ohm(name):
    device = next(device for device in netlist.parse(CELL).devices if device.name == name)
    return rppd_ohm(device.params["w"] * 1e6, device.params["l"] * 1e6)


def buffer_load_ohm(cell):
    device = next(device for device in netlist.parse(ROOT / "cells" / f"{cell}.spice").devices if device.name == "XRE")
    return rppd_ohm(device.params["w"] * 1e6, device.params["l"] * 1e6)


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    # the untrimmed cell of the bias bench with its two buffers and RBLOCK
    work = tmp_path_factory.mktemp("vref")
    (work / "bench.sp").write_text(f"""* bias cell with one clatch_buf_1 and one clatch_buf_2 at tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include {CELL}
.include {ROOT / "cells/clatch_buf_1.spice"}
.include {ROOT / "cells/clatch_buf_2.spice"}
VCC VCC 0 {VCC}
VHIGH HIGH 0 {VCC}
VLOW LOW 0 {VCC - 0.28}
XV ADJ VREF VCC 0 clatch_vref_1
X1 HIGH LOW Y1 Y1_N VREF VCC 0 clatch_buf_1
X2 HIGH LOW Y2 Y2_N VREF VCC 0 clatch_buf_2
RBLOCK VREF 0 11k
.control
op
let vref = v(vref)
let tail_1 = @q.x1.xqt.qnpn13g2[ic]
let tail_2 = @q.x2.xqt.qnpn13g2[ic]
let tail_1_emitter = -@q.x1.xqt.qnpn13g2[ie]
let tail_1_collector = v(x1.t)
let tail_1_rise = v(x1.xqt.t)
let i1 = @q.xv.xq1.qnpn13g2[ic]
let i2 = @q.xv.xq2.qnpn13g2[ic]
let ie1 = -@q.xv.xq1.qnpn13g2[ie]
let ie2 = -@q.xv.xq2.qnpn13g2[ie]
let rise1 = v(xv.xq1.t)
let rise2 = v(xv.xq2.t)
foreach name vref tail_1 tail_2 tail_1_emitter tail_1_collector tail_1_rise i1 i2 ie1 ie2 rise1 rise2
  let value = $name
  echo "$name = $&value"
end
.endc
.end
""")
    print("running ngspice on clatch_vref_1 and its buffers at tt")
    result, figures = run_ngspice(work)
    assert result.returncode == 0, result.stderr[-2000:]
    assert {"vref", "tail_1", "tail_2", "i1", "i2", "rise1", "rise2"} <= set(figures), result.stdout[-2000:]
    return figures


@pytest.fixture(scope="module")
def lone_vbe(tmp_path_factory, schematic):
    # one npn13G2 Nx 1 with the unit tail's base, collector and emitter current
    work = tmp_path_factory.mktemp("vbe")
    (work / "bench.sp").write_text(f"""* VBE of one npn13G2 at the unit tail's current and VCE, tt
.lib cornerHBT.lib hbt_typ
VBASE BASE 0 {schematic["vref"]}
VCOLLECTOR COLLECTOR 0 {schematic["tail_1_collector"]}
XQ COLLECTOR BASE EMITTER 0 npn13G2 Nx=1
IEMITTER EMITTER 0 {schematic["tail_1_emitter"]}
.control
op
let vbe = v(base) - v(emitter)
let rise = v(xq.t)
echo "vbe = $&vbe"
echo "rise = $&rise"
.endc
.end
""")
    print(f"running ngspice on one npn13G2 at {schematic['tail_1_emitter'] * 1e3:.4f} mA")
    result, figures = run_ngspice(work)
    assert result.returncode == 0, result.stderr[-2000:]
    assert {"vbe", "rise"} <= set(figures), result.stdout[-2000:]
    return figures


def test_nx2_tail_carries_twice_the_unit_tail(schematic):
    hand = buffer_load_ohm("clatch_buf_1") / buffer_load_ohm("clatch_buf_2")
    ratio = schematic["tail_2"] / schematic["tail_1"]
    print(f"tails {schematic['tail_1'] * 1e3:.4f} mA and {schematic['tail_2'] * 1e3:.4f} mA, "
          f"ratio {ratio:.4f}, resistor ratio {hand:.4f}, hand value 2.0")
    assert ratio == pytest.approx(2.0, rel=MIRROR_TOLERANCE)


def test_unit_tail_is_vref_less_vbe_over_its_resistor(schematic, lone_vbe):
    resistor = buffer_load_ohm("clatch_buf_1")
    hand = (schematic["vref"] - lone_vbe["vbe"]) / resistor
    print(f"VREF {schematic['vref']:.4f} V, VBE {lone_vbe['vbe']:.4f} V, R_E {resistor:.1f} ohm")
    print(f"self-heating {schematic['tail_1_rise']:.2f} K in the tail and {lone_vbe['rise']:.2f} K alone")
    print(f"hand {hand * 1e3:.4f} mA, ngspice {schematic['tail_1_emitter'] * 1e3:.4f} mA")
    assert hand == pytest.approx(schematic["tail_1_emitter"], rel=TAIL_TOLERANCE)


def test_delta_vbe_across_xr3(schematic):
    # VT is taken at the mean temperature of XQ1 and XQ2. Each one's rise
    # over ambient is the voltage of its thermal node, in kelvin.
    rise = (schematic["rise1"] + schematic["rise2"]) / 2
    thermal = BOLTZMANN * (AMBIENT + rise) / CHARGE
    junctions = EMISSION * thermal * math.log(8 * schematic["i1"] / schematic["i2"])
    drops = schematic["ie1"] * EMITTER_OHM_NX4 * 4 - schematic["ie2"] * EMITTER_OHM_NX4 * 4 / 8
    hand = junctions + drops
    across = schematic["i2"] * resistor_ohm("XR3")
    print(f"I1 {schematic['i1'] * 1e3:.4f} mA, I2 {schematic['i2'] * 1e3:.4f} mA, "
          f"rise {schematic['rise1']:.2f} K and {schematic['rise2']:.2f} K")
    print(f"VT ln(8 I1/I2) {thermal * math.log(8 * schematic['i1'] / schematic['i2']) * 1e3:.2f} mV, "
          f"with the emission coefficient {junctions * 1e3:.2f} mV, emitter drops {drops * 1e3:.2f} mV")
    print(f"hand {hand * 1e3:.2f} mV, I2 times XR3 ({resistor_ohm('XR3'):.1f} ohm) {across * 1e3:.2f} mV")
    assert hand == pytest.approx(across, rel=DELTA_TOLERANCE)
