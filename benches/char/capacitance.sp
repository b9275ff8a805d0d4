* Input capacitance of the CML buffers
* Run from this folder with the kit's .spiceinit: ngspice -b capacitance.sp
* A and A_N swap levels together (0.28 V each way). The transient takes the
* charge into A over the step, less the settled change of base current. The
* second measure integrates the small-signal capacitance along the same path.
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../../cells/clatch_buf_1.spice
.include ../../cells/clatch_buf_2.spice
.include ../../cells/clatch_vref_1.spice

.param step = 0
VCC VCC 0 3.0

* bias cell, untrimmed
XBIAS VREF_ADJ VREF VCC 0 clatch_vref_1

VA1 A1 0 dc {2.72 + step} ac 1 pwl(0 2.72 100p 2.72 150p 3.0)
VAN1 A1_N 0 dc {3.0 - step} ac 1 180 pwl(0 3.0 100p 3.0 150p 2.72)
VA2 A2 0 dc {2.72 + step} ac 1 pwl(0 2.72 100p 2.72 150p 3.0)
VAN2 A2_N 0 dc {3.0 - step} ac 1 180 pwl(0 3.0 100p 3.0 150p 2.72)
X1 A1 A1_N Y1 Y1_N VREF VCC 0 clatch_buf_1
X2 A2 A2_N Y2 Y2_N VREF VCC 0 clatch_buf_2

* VREF pins, each fed through its own small-signal source
VHOLD HOLD 0 3.0
VHOLD_N HOLD_N 0 2.72
VR3 VREF3 VREF dc 0 ac 1
VR4 VREF4 VREF dc 0 ac 1
X3 HOLD HOLD_N Y3 Y3_N VREF3 VCC 0 clatch_buf_1
X4 HOLD HOLD_N Y4 Y4_N VREF4 VCC 0 clatch_buf_2

.control
* charge over the step
tran 1p 600p
meas tran q1 integ i(VA1) from=90p to=400p
meas tran q2 integ i(VA2) from=90p to=400p
meas tran i1 find i(VA1) at=400p
meas tran i2 find i(VA2) at=400p
let charge_1 = -(q1 - i1 * 275p) / 0.28 * 1e12
let charge_2 = -(q2 - i2 * 275p) / 0.28 * 1e12
echo "buf_1_charge_pf = $&charge_1"
echo "buf_2_charge_pf = $&charge_2"

* small-signal capacitance at the midpoints of six parts of the step
setplot const
let ac_1 = 0
let ac_2 = 0
let vref_1 = 0
let vref_2 = 0
foreach point 0.023333 0.07 0.116667 0.163333 0.21 0.256667
  alterparam step = $point
  reset
  ac lin 1 1g 1g
  let const.ac_1 = const.ac_1 - imag(i(VA1)) / (2 * pi * 1e9) / 6 * 1e12
  let const.ac_2 = const.ac_2 - imag(i(VA2)) / (2 * pi * 1e9) / 6 * 1e12
  let const.vref_1 = -imag(i(VR3)) / (2 * pi * 1e9) * 1e12
  let const.vref_2 = -imag(i(VR4)) / (2 * pi * 1e9) * 1e12
end
setplot const
echo "buf_1_ac_pf = $&ac_1"
echo "buf_2_ac_pf = $&ac_2"
echo "buf_1_vref_pf = $&vref_1"
echo "buf_2_vref_pf = $&vref_2"
.endc
.end
