* Input capacitance of the level shift
* Run from this folder with the kit's .spiceinit: ngspice -b capacitance_lshift.sp
* A and A_N swap levels together at L0 (0.28 V each way), and the charge into
* each pin over its step, less the settled base current before the step up
* to its middle and after it from there, gives its capacitance. The second
* measure integrates the small-signal capacitance along the same path. The
* outputs carry no load: a latch's clock pair hangs on them in use, and its
* share of the input capacitance belongs to the latch's own pins.
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../../cells/clatch_lshift_1.spice
.include ../../cells/clatch_vref_1.spice

.param step = 0
VCC VCC 0 3.0

* bias cell, untrimmed
XBIAS VREF_ADJ VREF VCC 0 clatch_vref_1

* A rising and A_N falling
VA A 0 dc {2.72 + step} ac 1 pwl(0 2.72 100p 2.72 150p 3.0)
VAN A_N 0 dc {3.0 - step} ac 1 180 pwl(0 3.0 100p 3.0 150p 2.72)
X1 A A_N Y Y_N VREF VCC 0 clatch_lshift_1

* VREF pin, fed through its own small-signal source
VHOLD HOLD 0 3.0
VHOLD_N HOLD_N 0 2.72
VR VREF2 VREF dc 0 ac 1
X2 HOLD HOLD_N Y2 Y2_N VREF2 VCC 0 clatch_lshift_1

.control
* charge over the step, less the base current before it up to its middle and after it from there
tran 1p 600p
foreach source va van
  meas tran q_$source integ i($source) from=90p to=400p
  meas tran i0_$source find i($source) at=90p
  meas tran i1_$source find i($source) at=400p
end
let a_charge = abs(q_va - i0_va * 35p - i1_va * 275p) / 0.28 * 1e12
let a_n_charge = abs(q_van - i0_van * 35p - i1_van * 275p) / 0.28 * 1e12
echo "lshift_a_charge_pf = $&a_charge"
echo "lshift_a_n_charge_pf = $&a_n_charge"

* small-signal capacitance at the midpoints of six parts of the step
* A takes +1 and A_N -1, so the signs differ.
setplot const
let a_ac = 0
let a_n_ac = 0
let vref = 0
foreach point 0.023333 0.07 0.116667 0.163333 0.21 0.256667
  alterparam step = $point
  reset
  ac lin 1 1g 1g
  let const.a_ac = const.a_ac - imag(i(VA)) / (2 * pi * 1e9) / 6 * 1e12
  let const.a_n_ac = const.a_n_ac + imag(i(VAN)) / (2 * pi * 1e9) / 6 * 1e12
  let const.vref = -imag(i(VR)) / (2 * pi * 1e9) * 1e12
end
setplot const
echo "lshift_a_ac_pf = $&a_ac"
echo "lshift_a_n_ac_pf = $&a_n_ac"
echo "lshift_vref_pf = $&vref"
.endc
.end
