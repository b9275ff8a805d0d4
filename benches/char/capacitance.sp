* Input charge of the CML buffers
* Run from this folder with the kit's .spiceinit: ngspice -b capacitance.sp
* Each input sees a 0.3 V step; capacitance is the charge over the step,
* less the settled change of base current over the window.
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../../cells/clatch_buf_1.spice
.include ../../cells/clatch_buf_2.spice

VCC VCC 0 3.0
IREF VCC VREF 1m
XQREF VREF VREF SREF 0 npn13G2 Nx=1
XRREF SREF 0 0 rppd w=3.1u l=3.3u
VREFP VREF VREFP 0

VA1 A1 0 pwl(0 2.7 100p 2.7 150p 3.0)
VAN1 A1_N 0 3.0
VA2 A2 0 pwl(0 2.7 100p 2.7 150p 3.0)
VAN2 A2_N 0 3.0
X1 A1 A1_N Y1 Y1_N VREFP VCC 0 clatch_buf_1
X2 A2 A2_N Y2 Y2_N VREFP VCC 0 clatch_buf_2

.tran 1p 600p
.control
run
meas tran q1 integ i(VA1) from=90p to=400p
meas tran q2 integ i(VA2) from=90p to=400p
meas tran i1 find i(VA1) at=400p
meas tran i2 find i(VA2) at=400p
let c1 = -(q1 - i1 * 275p) / 0.3
let c2 = -(q2 - i2 * 275p) / 0.3
echo "buf_1_a_pf = $&c1"
echo "buf_2_a_pf = $&c2"
.endc
.end
