* Input capacitance of the ECL latches
* Run from this folder with the kit's .spiceinit: ngspice -b capacitance_latch.sp
* Each differential pair of inputs swaps levels together (0.28 V each way),
* and the charge into each pin over its step, less the settled change of its
* base current, gives its capacitance. D and D_N step with the latch
* transparent. CLK and CLK_N step from transparent to hold with D high. The
* second measure integrates the small-signal capacitance along the same paths.
* Levels at tt: L0 is 3.0 V high and 2.72 V low. L1 is taken as VCC - 0.9 V
* high and VCC - 1.18 V low until the level-shift block sets it.
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../../cells/clatch_latch_sym_1.spice
.include ../../cells/clatch_latch_asym_1.spice
.include ../../cells/clatch_vref_1.spice

.param step = 0
VCC VCC 0 3.0

* bias cell, untrimmed
XBIAS VREF_ADJ VREF VCC 0 clatch_vref_1

* static input levels
VHIGH0 HIGH0 0 3.0
VLOW0 LOW0 0 2.72
VHIGH1 HIGH1 0 2.1
VLOW1 LOW1 0 1.82

* D and D_N stepping, CLK high
VSD SD 0 dc {2.72 + step} ac 1 pwl(0 2.72 100p 2.72 150p 3.0)
VSDN SD_N 0 dc {3.0 - step} ac 1 180 pwl(0 3.0 100p 3.0 150p 2.72)
VAD AD 0 dc {2.72 + step} ac 1 pwl(0 2.72 100p 2.72 150p 3.0)
VADN AD_N 0 dc {3.0 - step} ac 1 180 pwl(0 3.0 100p 3.0 150p 2.72)
XSD SD SD_N HIGH1 LOW1 QSD QSD_N VREF VCC 0 clatch_latch_sym_1
XAD AD AD_N HIGH1 LOW1 QAD QAD_N VREF VCC 0 clatch_latch_asym_1

* CLK falling and CLK_N rising, D high
VSC SC 0 dc {2.1 - step} ac 1 pwl(0 2.1 100p 2.1 150p 1.82)
VSCN SC_N 0 dc {1.82 + step} ac 1 180 pwl(0 1.82 100p 1.82 150p 2.1)
VAC AC 0 dc {2.1 - step} ac 1 pwl(0 2.1 100p 2.1 150p 1.82)
VACN AC_N 0 dc {1.82 + step} ac 1 180 pwl(0 1.82 100p 1.82 150p 2.1)
XSC HIGH0 LOW0 SC SC_N QSC QSC_N VREF VCC 0 clatch_latch_sym_1
XAC HIGH0 LOW0 AC AC_N QAC QAC_N VREF VCC 0 clatch_latch_asym_1

* Start the holding latches in the state that D wrote, because the
* cross-coupled pair alone has a balanced operating point as well.
.nodeset v(QSC)=3.0 v(QSC_N)=2.72 v(QAC)=3.0 v(QAC_N)=2.72

* VREF pins, each fed through its own small-signal source
VRS VREFS VREF dc 0 ac 1
VRA VREFA VREF dc 0 ac 1
XSV HIGH0 LOW0 HIGH1 LOW1 QSV QSV_N VREFS VCC 0 clatch_latch_sym_1
XAV HIGH0 LOW0 HIGH1 LOW1 QAV QAV_N VREFA VCC 0 clatch_latch_asym_1

.control
* charge over the step, less the base current before it up to its middle and after it from there
tran 1p 600p
foreach source vsd vsdn vsc vscn vad vadn vac vacn
  meas tran q_$source integ i($source) from=90p to=400p
  meas tran i0_$source find i($source) at=90p
  meas tran i1_$source find i($source) at=400p
end
let sym_d_charge = abs(q_vsd - i0_vsd * 35p - i1_vsd * 275p) / 0.28 * 1e12
let sym_d_n_charge = abs(q_vsdn - i0_vsdn * 35p - i1_vsdn * 275p) / 0.28 * 1e12
let sym_clk_charge = abs(q_vsc - i0_vsc * 35p - i1_vsc * 275p) / 0.28 * 1e12
let sym_clk_n_charge = abs(q_vscn - i0_vscn * 35p - i1_vscn * 275p) / 0.28 * 1e12
let asym_d_charge = abs(q_vad - i0_vad * 35p - i1_vad * 275p) / 0.28 * 1e12
let asym_d_n_charge = abs(q_vadn - i0_vadn * 35p - i1_vadn * 275p) / 0.28 * 1e12
let asym_clk_charge = abs(q_vac - i0_vac * 35p - i1_vac * 275p) / 0.28 * 1e12
let asym_clk_n_charge = abs(q_vacn - i0_vacn * 35p - i1_vacn * 275p) / 0.28 * 1e12
echo "latch_sym_d_charge_pf = $&sym_d_charge"
echo "latch_sym_d_n_charge_pf = $&sym_d_n_charge"
echo "latch_sym_clk_charge_pf = $&sym_clk_charge"
echo "latch_sym_clk_n_charge_pf = $&sym_clk_n_charge"
echo "latch_asym_d_charge_pf = $&asym_d_charge"
echo "latch_asym_d_n_charge_pf = $&asym_d_n_charge"
echo "latch_asym_clk_charge_pf = $&asym_clk_charge"
echo "latch_asym_clk_n_charge_pf = $&asym_clk_n_charge"

* small-signal capacitance at the midpoints of six parts of the step
* The true pins take +1 and the complements -1, so the signs differ.
setplot const
let sym_d_ac = 0
let sym_d_n_ac = 0
let sym_clk_ac = 0
let sym_clk_n_ac = 0
let asym_d_ac = 0
let asym_d_n_ac = 0
let asym_clk_ac = 0
let asym_clk_n_ac = 0
let sym_vref = 0
let asym_vref = 0
foreach point 0.023333 0.07 0.116667 0.163333 0.21 0.256667
  alterparam step = $point
  reset
  ac lin 1 1g 1g
  let const.sym_d_ac = const.sym_d_ac - imag(i(VSD)) / (2 * pi * 1e9) / 6 * 1e12
  let const.sym_d_n_ac = const.sym_d_n_ac + imag(i(VSDN)) / (2 * pi * 1e9) / 6 * 1e12
  let const.sym_clk_ac = const.sym_clk_ac - imag(i(VSC)) / (2 * pi * 1e9) / 6 * 1e12
  let const.sym_clk_n_ac = const.sym_clk_n_ac + imag(i(VSCN)) / (2 * pi * 1e9) / 6 * 1e12
  let const.asym_d_ac = const.asym_d_ac - imag(i(VAD)) / (2 * pi * 1e9) / 6 * 1e12
  let const.asym_d_n_ac = const.asym_d_n_ac + imag(i(VADN)) / (2 * pi * 1e9) / 6 * 1e12
  let const.asym_clk_ac = const.asym_clk_ac - imag(i(VAC)) / (2 * pi * 1e9) / 6 * 1e12
  let const.asym_clk_n_ac = const.asym_clk_n_ac + imag(i(VACN)) / (2 * pi * 1e9) / 6 * 1e12
  let const.sym_vref = -imag(i(VRS)) / (2 * pi * 1e9) * 1e12
  let const.asym_vref = -imag(i(VRA)) / (2 * pi * 1e9) * 1e12
end
setplot const
echo "latch_sym_d_ac_pf = $&sym_d_ac"
echo "latch_sym_d_n_ac_pf = $&sym_d_n_ac"
echo "latch_sym_clk_ac_pf = $&sym_clk_ac"
echo "latch_sym_clk_n_ac_pf = $&sym_clk_n_ac"
echo "latch_asym_d_ac_pf = $&asym_d_ac"
echo "latch_asym_d_n_ac_pf = $&asym_d_n_ac"
echo "latch_asym_clk_ac_pf = $&asym_clk_ac"
echo "latch_asym_clk_n_ac_pf = $&asym_clk_n_ac"
echo "latch_sym_vref_pf = $&sym_vref"
echo "latch_asym_vref_pf = $&asym_vref"
.endc
.end
