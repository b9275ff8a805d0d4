* Headroom, swing and tail current of every cell
* Each buffer and level shift is placed in its two input states, and each
* latch in six: transparent with D high and low, holding a 1 and a 0, and
* holding a 1 and a 0 against the opposite D with its clock from a level shift.
* One operating point then shows every HBT both on and off. One bias cell
* feeds VREF to all of them, as it feeds a block.

* The cells' schematics are read here until their layouts are extracted.
* signoff drops the bench's own definition of every listed cell and
* simulates its extracted netlist in its place.
.include $ROOT/cells/clatch_latch_sym_1.spice
.include $ROOT/cells/clatch_latch_asym_1.spice
.include $ROOT/cells/clatch_lshift_1.spice
.include $ROOT/cells/clatch_vref_1.spice

* The figures come from the end of a transient, not from an operating point.
* With eight latches and their self-heating, ngspice's operating point search
* failed at scattered points of the sweep, even with gmin and source stepping.
* Every source of the bench rises from zero over 5 ns, so the search at time
* zero has only the bias cell to solve. The run lasts 45 ns, six thermal
* time constants of an npn13G2 (rth times cth, about 5 ns at any Nx) past the
* last change at 14 ns, so the end is the DC point of every HBT that carries
* current.
* The emitter of an idle pair, which only leakage charges, can still lag by
* about a millivolt (0.7 mV in the latch prototype's idle VCE at hbt bcs, res
* wcs, 150 C, 3.15 V, against the operating point). Gear integration and the slow rise
* carried the buffer tails through the rise at -40 C, where the trapezoidal
* rule gave up, and a 1e12 ohm shunt on every node (3 pA at 3 V) helps the
* search at time zero. A truncation tolerance of 1 (trtol, against ngspice's 7)
* carried the bias cell's XQ3 through the rise where the run stopped on a
* timestep too small (hbt wcs, -40 C, 3.15 V, in the roles bench).
.option rshunt=1e12
VCC VCC 0 pwl(0 0 5n {vdd})
XBIAS ADJ VREF_BIAS VCC 0 clatch_vref_1
* VMREF measures the base current that VREF feeds. Until 5 ns it also holds
* VREF about 1.1 V under the bias cell's output, near zero, so that no tail
* conducts into a collector with no supply yet; the search at time zero
* failed on that at 125 C and 150 C.
VMREF VREF_BIAS VREF pwl(0 1.1 5n 0)

* data levels at L0
VHIGH HIGH 0 pwl(0 0 5n {vdd})
VLOW LOW 0 pwl(0 0 5n {vdd - 0.28})

* clock levels at L1
* The latches take fixed clock levels one VBE under L0, vdd - 0.9 V high and
* vdd - 1.18 V low, the levels that signoff drives them with; the level shifts
* below show what the library's own clock path gives.
VCLKHIGH CLKHIGH 0 pwl(0 0 5n {vdd - 0.9})
VCLKLOW CLKLOW 0 pwl(0 0 5n {vdd - 1.18})

* buffers in both input states
VM1A VCC VCC1A 0
VM1B VCC VCC1B 0
VM2A VCC VCC2A 0
VM2B VCC VCC2B 0
X1A HIGH LOW Y1A Y1A_N VREF VCC1A 0 clatch_buf_1
X1B LOW HIGH Y1B Y1B_N VREF VCC1B 0 clatch_buf_1
X2A HIGH LOW Y2A Y2A_N VREF VCC2A 0 clatch_buf_2
X2B LOW HIGH Y2B Y2B_N VREF VCC2B 0 clatch_buf_2

* level shifts in both input states
VM5A VCC VCC5A 0
VM5B VCC VCC5B 0
X5A HIGH LOW Y5A Y5A_N VREF VCC5A 0 clatch_lshift_1
X5B LOW HIGH Y5B Y5B_N VREF VCC5B 0 clatch_lshift_1

* latches transparent with D high and low, then holding a 1 and a 0
* A holding latch is bistable and could rest on its metastable point, where
* the swing reads zero. So the holding latches are written: VWRITE lifts their
* CLK over CLK_N until 8 ns and lets it go by 10 ns. Each keeps the D that
* wrote it.
VM3A VCC VCC3A 0
VM3B VCC VCC3B 0
VM3C VCC VCC3C 0
VM3D VCC VCC3D 0
VM4A VCC VCC4A 0
VM4B VCC VCC4B 0
VM4C VCC VCC4C 0
VM4D VCC VCC4D 0
VWRITE WRITE CLKLOW pwl(0 0 5n 0.6 8n 0.6 10n 0)
X3A HIGH LOW CLKHIGH CLKLOW Q3A Q3A_N VREF VCC3A 0 clatch_latch_sym_1
X3B LOW HIGH CLKHIGH CLKLOW Q3B Q3B_N VREF VCC3B 0 clatch_latch_sym_1
X3C HIGH LOW WRITE CLKHIGH Q3C Q3C_N VREF VCC3C 0 clatch_latch_sym_1
X3D LOW HIGH WRITE CLKHIGH Q3D Q3D_N VREF VCC3D 0 clatch_latch_sym_1
X4A HIGH LOW CLKHIGH CLKLOW Q4A Q4A_N VREF VCC4A 0 clatch_latch_asym_1
X4B LOW HIGH CLKHIGH CLKLOW Q4B Q4B_N VREF VCC4B 0 clatch_latch_asym_1
X4C HIGH LOW WRITE CLKHIGH Q4C Q4C_N VREF VCC4C 0 clatch_latch_asym_1
X4D LOW HIGH WRITE CLKHIGH Q4D Q4D_N VREF VCC4D 0 clatch_latch_asym_1

* latches holding against the opposite D, clocked through the level shift
* In a divider the master holds while its D stands at the opposite value, and
* its clock comes from clatch_lshift_1, whose Y_N sits an offset under Y, so
* the holding clock pair is driven by the swing less the offset. Each level
* shift's A stands high until 8 ns, so that its latches take D, and falls by
* 10 ns; each D keeps the bit that it wrote until 12 ns and turns over by
* 14 ns. Each output drives one clatch_buf_1 input, as in div4_top.
VWCLK WCLK 0 pwl(0 0 5n {vdd} 8n {vdd} 10n {vdd - 0.28})
VWCLKN WCLKN 0 pwl(0 0 5n {vdd - 0.28} 8n {vdd - 0.28} 10n {vdd})
VTURNH TURNH 0 pwl(0 0 5n {vdd} 12n {vdd} 14n {vdd - 0.28})
VTURNL TURNL 0 pwl(0 0 5n {vdd - 0.28} 12n {vdd - 0.28} 14n {vdd})
VM6A VCC VCC6A 0
VM6B VCC VCC6B 0
VM7A VCC VCC7A 0
VM7B VCC VCC7B 0
VM8S VCC VCC8S 0
VM8A VCC VCC8A 0
X8S WCLK WCLKN CLK8S CLK8S_N VREF VCC8S 0 clatch_lshift_1
X8A WCLK WCLKN CLK8A CLK8A_N VREF VCC8A 0 clatch_lshift_1
X6A TURNH TURNL CLK8S CLK8S_N Q6A Q6A_N VREF VCC6A 0 clatch_latch_sym_1
X6B TURNL TURNH CLK8S CLK8S_N Q6B Q6B_N VREF VCC6B 0 clatch_latch_sym_1
X7A TURNH TURNL CLK8A CLK8A_N Q7A Q7A_N VREF VCC7A 0 clatch_latch_asym_1
X7B TURNL TURNH CLK8A CLK8A_N Q7B Q7B_N VREF VCC7B 0 clatch_latch_asym_1
VM9A VCC VCC9A 0
VM9B VCC VCC9B 0
VM9C VCC VCC9C 0
VM9D VCC VCC9D 0
X9A Q6A Q6A_N Y9A Y9A_N VREF VCC9A 0 clatch_buf_1
X9B Q6B Q6B_N Y9B Y9B_N VREF VCC9B 0 clatch_buf_1
X9C Q7A Q7A_N Y9C Y9C_N VREF VCC9C 0 clatch_buf_1
X9D Q7B Q7B_N Y9D Y9D_N VREF VCC9D 0 clatch_buf_1

* a lone load-size rppd at the nominal swing, for the current it should carry
VPROBE PROBE 0 0.28
XRPROBE PROBE 0 0 rppd w=3.02u l=2.995u

.control
* write the holding latches, release them, and settle
option method=gear trtol=1
tran 50p 45n
let last = length(v(vcc)) - 1

* collector-emitter voltage of every HBT
let vce_x1a_xq1 = v(y1a_n) - v(x1a.e)
let vce_x1a_xq2 = v(y1a) - v(x1a.e)
let vce_x1a_xqd = v(x1a.e) - v(x1a.t)
let vce_x1a_xqt = v(x1a.t) - v(x1a.s)
let vce_x1b_xq1 = v(y1b_n) - v(x1b.e)
let vce_x1b_xq2 = v(y1b) - v(x1b.e)
let vce_x1b_xqd = v(x1b.e) - v(x1b.t)
let vce_x1b_xqt = v(x1b.t) - v(x1b.s)
let vce_x2a_xq1 = v(y2a_n) - v(x2a.e)
let vce_x2a_xq2 = v(y2a) - v(x2a.e)
let vce_x2a_xqd = v(x2a.e) - v(x2a.t)
let vce_x2a_xqt = v(x2a.t) - v(x2a.s)
let vce_x2b_xq1 = v(y2b_n) - v(x2b.e)
let vce_x2b_xq2 = v(y2b) - v(x2b.e)
let vce_x2b_xqd = v(x2b.e) - v(x2b.t)
let vce_x2b_xqt = v(x2b.t) - v(x2b.s)
let vce_x3a_xqd1 = v(q3a_n) - v(x3a.data)
let vce_x3a_xqd2 = v(q3a) - v(x3a.data)
let vce_x3a_xqh1 = v(q3a_n) - v(x3a.hold)
let vce_x3a_xqh2 = v(q3a) - v(x3a.hold)
let vce_x3a_xqc1 = v(x3a.data) - v(x3a.t)
let vce_x3a_xqc2 = v(x3a.hold) - v(x3a.t)
let vce_x3a_xqt = v(x3a.t) - v(x3a.s)
let vce_x3b_xqd1 = v(q3b_n) - v(x3b.data)
let vce_x3b_xqd2 = v(q3b) - v(x3b.data)
let vce_x3b_xqh1 = v(q3b_n) - v(x3b.hold)
let vce_x3b_xqh2 = v(q3b) - v(x3b.hold)
let vce_x3b_xqc1 = v(x3b.data) - v(x3b.t)
let vce_x3b_xqc2 = v(x3b.hold) - v(x3b.t)
let vce_x3b_xqt = v(x3b.t) - v(x3b.s)
let vce_x3c_xqd1 = v(q3c_n) - v(x3c.data)
let vce_x3c_xqd2 = v(q3c) - v(x3c.data)
let vce_x3c_xqh1 = v(q3c_n) - v(x3c.hold)
let vce_x3c_xqh2 = v(q3c) - v(x3c.hold)
let vce_x3c_xqc1 = v(x3c.data) - v(x3c.t)
let vce_x3c_xqc2 = v(x3c.hold) - v(x3c.t)
let vce_x3c_xqt = v(x3c.t) - v(x3c.s)
let vce_x3d_xqd1 = v(q3d_n) - v(x3d.data)
let vce_x3d_xqd2 = v(q3d) - v(x3d.data)
let vce_x3d_xqh1 = v(q3d_n) - v(x3d.hold)
let vce_x3d_xqh2 = v(q3d) - v(x3d.hold)
let vce_x3d_xqc1 = v(x3d.data) - v(x3d.t)
let vce_x3d_xqc2 = v(x3d.hold) - v(x3d.t)
let vce_x3d_xqt = v(x3d.t) - v(x3d.s)
let vce_x4a_xqd1 = v(q4a_n) - v(x4a.data)
let vce_x4a_xqd2 = v(q4a) - v(x4a.data)
let vce_x4a_xqh1 = v(q4a_n) - v(x4a.hold)
let vce_x4a_xqh2 = v(q4a) - v(x4a.hold)
let vce_x4a_xqc1 = v(x4a.data) - v(x4a.t)
let vce_x4a_xqc2 = v(x4a.hold) - v(x4a.t)
let vce_x4a_xqt = v(x4a.t) - v(x4a.s)
let vce_x4b_xqd1 = v(q4b_n) - v(x4b.data)
let vce_x4b_xqd2 = v(q4b) - v(x4b.data)
let vce_x4b_xqh1 = v(q4b_n) - v(x4b.hold)
let vce_x4b_xqh2 = v(q4b) - v(x4b.hold)
let vce_x4b_xqc1 = v(x4b.data) - v(x4b.t)
let vce_x4b_xqc2 = v(x4b.hold) - v(x4b.t)
let vce_x4b_xqt = v(x4b.t) - v(x4b.s)
let vce_x4c_xqd1 = v(q4c_n) - v(x4c.data)
let vce_x4c_xqd2 = v(q4c) - v(x4c.data)
let vce_x4c_xqh1 = v(q4c_n) - v(x4c.hold)
let vce_x4c_xqh2 = v(q4c) - v(x4c.hold)
let vce_x4c_xqc1 = v(x4c.data) - v(x4c.t)
let vce_x4c_xqc2 = v(x4c.hold) - v(x4c.t)
let vce_x4c_xqt = v(x4c.t) - v(x4c.s)
let vce_x4d_xqd1 = v(q4d_n) - v(x4d.data)
let vce_x4d_xqd2 = v(q4d) - v(x4d.data)
let vce_x4d_xqh1 = v(q4d_n) - v(x4d.hold)
let vce_x4d_xqh2 = v(q4d) - v(x4d.hold)
let vce_x4d_xqc1 = v(x4d.data) - v(x4d.t)
let vce_x4d_xqc2 = v(x4d.hold) - v(x4d.t)
let vce_x4d_xqt = v(x4d.t) - v(x4d.s)
let vce_x5a_xqf1 = v(vcc5a) - v(y5a)
let vce_x5a_xqf2 = v(vcc5a) - v(x5a.ofs)
let vce_x5a_xqs1 = v(x5a.c1) - v(x5a.e1)
let vce_x5a_xqs2 = v(x5a.c2) - v(x5a.e2)
let vce_x5b_xqf1 = v(vcc5b) - v(y5b)
let vce_x5b_xqf2 = v(vcc5b) - v(x5b.ofs)
let vce_x5b_xqs1 = v(x5b.c1) - v(x5b.e1)
let vce_x5b_xqs2 = v(x5b.c2) - v(x5b.e2)
let vce_x6a_xqd1 = v(q6a_n) - v(x6a.data)
let vce_x6a_xqd2 = v(q6a) - v(x6a.data)
let vce_x6a_xqh1 = v(q6a_n) - v(x6a.hold)
let vce_x6a_xqh2 = v(q6a) - v(x6a.hold)
let vce_x6a_xqc1 = v(x6a.data) - v(x6a.t)
let vce_x6a_xqc2 = v(x6a.hold) - v(x6a.t)
let vce_x6a_xqt = v(x6a.t) - v(x6a.s)
let vce_x6b_xqd1 = v(q6b_n) - v(x6b.data)
let vce_x6b_xqd2 = v(q6b) - v(x6b.data)
let vce_x6b_xqh1 = v(q6b_n) - v(x6b.hold)
let vce_x6b_xqh2 = v(q6b) - v(x6b.hold)
let vce_x6b_xqc1 = v(x6b.data) - v(x6b.t)
let vce_x6b_xqc2 = v(x6b.hold) - v(x6b.t)
let vce_x6b_xqt = v(x6b.t) - v(x6b.s)
let vce_x7a_xqd1 = v(q7a_n) - v(x7a.data)
let vce_x7a_xqd2 = v(q7a) - v(x7a.data)
let vce_x7a_xqh1 = v(q7a_n) - v(x7a.hold)
let vce_x7a_xqh2 = v(q7a) - v(x7a.hold)
let vce_x7a_xqc1 = v(x7a.data) - v(x7a.t)
let vce_x7a_xqc2 = v(x7a.hold) - v(x7a.t)
let vce_x7a_xqt = v(x7a.t) - v(x7a.s)
let vce_x7b_xqd1 = v(q7b_n) - v(x7b.data)
let vce_x7b_xqd2 = v(q7b) - v(x7b.data)
let vce_x7b_xqh1 = v(q7b_n) - v(x7b.hold)
let vce_x7b_xqh2 = v(q7b) - v(x7b.hold)
let vce_x7b_xqc1 = v(x7b.data) - v(x7b.t)
let vce_x7b_xqc2 = v(x7b.hold) - v(x7b.t)
let vce_x7b_xqt = v(x7b.t) - v(x7b.s)
let vce_x8s_xqf1 = v(vcc8s) - v(clk8s)
let vce_x8s_xqf2 = v(vcc8s) - v(x8s.ofs)
let vce_x8s_xqs1 = v(x8s.c1) - v(x8s.e1)
let vce_x8s_xqs2 = v(x8s.c2) - v(x8s.e2)
let vce_x8a_xqf1 = v(vcc8a) - v(clk8a)
let vce_x8a_xqf2 = v(vcc8a) - v(x8a.ofs)
let vce_x8a_xqs1 = v(x8a.c1) - v(x8a.e1)
let vce_x8a_xqs2 = v(x8a.c2) - v(x8a.e2)
let vce_x9a_xq1 = v(y9a_n) - v(x9a.e)
let vce_x9a_xq2 = v(y9a) - v(x9a.e)
let vce_x9a_xqd = v(x9a.e) - v(x9a.t)
let vce_x9a_xqt = v(x9a.t) - v(x9a.s)
let vce_x9b_xq1 = v(y9b_n) - v(x9b.e)
let vce_x9b_xq2 = v(y9b) - v(x9b.e)
let vce_x9b_xqd = v(x9b.e) - v(x9b.t)
let vce_x9b_xqt = v(x9b.t) - v(x9b.s)
let vce_x9c_xq1 = v(y9c_n) - v(x9c.e)
let vce_x9c_xq2 = v(y9c) - v(x9c.e)
let vce_x9c_xqd = v(x9c.e) - v(x9c.t)
let vce_x9c_xqt = v(x9c.t) - v(x9c.s)
let vce_x9d_xq1 = v(y9d_n) - v(x9d.e)
let vce_x9d_xq2 = v(y9d) - v(x9d.e)
let vce_x9d_xqd = v(x9d.e) - v(x9d.t)
let vce_x9d_xqt = v(x9d.t) - v(x9d.s)
let vce_xbias_xq1 = v(xbias.b)
let vce_xbias_xq2 = v(xbias.c2) - v(xbias.e2)
let vce_xbias_xq3 = v(xbias.c3)
let vce_xbias_xqd3 = v(xbias.g) - v(xbias.c3)
let vce_xbias_xqh = v(xbias.hd) - v(vref_bias)
let vce_xbias_xqhd = v(vcc) - v(xbias.hd)

* instance and device of every HBT
set hbts = ( )
set hbts = ( $hbts x1a xq1 x1a xq2 x1a xqd x1a xqt )
set hbts = ( $hbts x1b xq1 x1b xq2 x1b xqd x1b xqt )
set hbts = ( $hbts x2a xq1 x2a xq2 x2a xqd x2a xqt )
set hbts = ( $hbts x2b xq1 x2b xq2 x2b xqd x2b xqt )
set hbts = ( $hbts x3a xqd1 x3a xqd2 x3a xqh1 x3a xqh2 x3a xqc1 x3a xqc2 x3a xqt )
set hbts = ( $hbts x3b xqd1 x3b xqd2 x3b xqh1 x3b xqh2 x3b xqc1 x3b xqc2 x3b xqt )
set hbts = ( $hbts x3c xqd1 x3c xqd2 x3c xqh1 x3c xqh2 x3c xqc1 x3c xqc2 x3c xqt )
set hbts = ( $hbts x3d xqd1 x3d xqd2 x3d xqh1 x3d xqh2 x3d xqc1 x3d xqc2 x3d xqt )
set hbts = ( $hbts x4a xqd1 x4a xqd2 x4a xqh1 x4a xqh2 x4a xqc1 x4a xqc2 x4a xqt )
set hbts = ( $hbts x4b xqd1 x4b xqd2 x4b xqh1 x4b xqh2 x4b xqc1 x4b xqc2 x4b xqt )
set hbts = ( $hbts x4c xqd1 x4c xqd2 x4c xqh1 x4c xqh2 x4c xqc1 x4c xqc2 x4c xqt )
set hbts = ( $hbts x4d xqd1 x4d xqd2 x4d xqh1 x4d xqh2 x4d xqc1 x4d xqc2 x4d xqt )
set hbts = ( $hbts x5a xqf1 x5a xqf2 x5a xqs1 x5a xqs2 )
set hbts = ( $hbts x5b xqf1 x5b xqf2 x5b xqs1 x5b xqs2 )
set hbts = ( $hbts x6a xqd1 x6a xqd2 x6a xqh1 x6a xqh2 x6a xqc1 x6a xqc2 x6a xqt )
set hbts = ( $hbts x6b xqd1 x6b xqd2 x6b xqh1 x6b xqh2 x6b xqc1 x6b xqc2 x6b xqt )
set hbts = ( $hbts x7a xqd1 x7a xqd2 x7a xqh1 x7a xqh2 x7a xqc1 x7a xqc2 x7a xqt )
set hbts = ( $hbts x7b xqd1 x7b xqd2 x7b xqh1 x7b xqh2 x7b xqc1 x7b xqc2 x7b xqt )
set hbts = ( $hbts x8s xqf1 x8s xqf2 x8s xqs1 x8s xqs2 )
set hbts = ( $hbts x8a xqf1 x8a xqf2 x8a xqs1 x8a xqs2 )
set hbts = ( $hbts x9a xq1 x9a xq2 x9a xqd x9a xqt )
set hbts = ( $hbts x9b xq1 x9b xq2 x9b xqd x9b xqt )
set hbts = ( $hbts x9c xq1 x9c xq2 x9c xqd x9c xqt )
set hbts = ( $hbts x9d xq1 x9d xq2 x9d xqd x9d xqt )
set hbts = ( $hbts xbias xq1 xbias xq2 xbias xq3 xbias xqd3 xbias xqh xbias xqhd )

* sort every HBT by its collector current
* The floor applies to HBTs that carry at least 5% of the 1 mA unit tail.
* The rest are idle, such as the off side of a pair or the upper pair of a
* latch whose clock is off, and get their own figure. An HBT whose VCE or
* current can't be read keeps its sentinel, which holds back every figure.
set figures = ( )
let unread = 0
let vce_max = -1e3
let vce_min = 1e3
let idle_vce_min = 1e3
let position = 0
foreach item $hbts
  if position = 0
    set stage = $item
    let position = 1
  else
    let position = 0
    let vce = 1e30
    let current = 1e30
    let vce = vce_{$stage}_{$item}[last]
    let vce_{$stage}_$item = vce
    let current = @q.{$stage}.{$item}.qnpn13g2[ic]
    if vce = 1e30 or current = 1e30
      let unread = unread + 1
    end
    set figures = ( $figures vce_{$stage}_$item )
    if vce > vce_max
      let vce_max = vce
    end
    if current >= 0.05e-3
      if vce < vce_min
        let vce_min = vce
      end
    else
      if vce < idle_vce_min
        let idle_vce_min = vce
      end
    end
  end
end

* single-ended swing of every output
* A latch output's high level is taken from each state that drives it high
* and its low level from each that drives it low.
let swing = vector(44) + 1e30
let swing[0] = v(y1a)[last] - v(y1b)[last]
let swing[1] = v(y1b_n)[last] - v(y1a_n)[last]
let swing[2] = v(y2a)[last] - v(y2b)[last]
let swing[3] = v(y2b_n)[last] - v(y2a_n)[last]
let swing[4] = v(q3a)[last] - v(q3b)[last]
let swing[5] = v(q3a)[last] - v(q3d)[last]
let swing[6] = v(q3c)[last] - v(q3b)[last]
let swing[7] = v(q3c)[last] - v(q3d)[last]
let swing[8] = v(q3b_n)[last] - v(q3a_n)[last]
let swing[9] = v(q3b_n)[last] - v(q3c_n)[last]
let swing[10] = v(q3d_n)[last] - v(q3a_n)[last]
let swing[11] = v(q3d_n)[last] - v(q3c_n)[last]
let swing[12] = v(q4a)[last] - v(q4b)[last]
let swing[13] = v(q4a)[last] - v(q4d)[last]
let swing[14] = v(q4c)[last] - v(q4b)[last]
let swing[15] = v(q4c)[last] - v(q4d)[last]
let swing[16] = v(q4b_n)[last] - v(q4a_n)[last]
let swing[17] = v(q4b_n)[last] - v(q4c_n)[last]
let swing[18] = v(q4d_n)[last] - v(q4a_n)[last]
let swing[19] = v(q4d_n)[last] - v(q4c_n)[last]
let swing[20] = v(q6a)[last] - v(q3b)[last]
let swing[21] = v(q6a)[last] - v(q3d)[last]
let swing[22] = v(q6a)[last] - v(q6b)[last]
let swing[23] = v(q3a)[last] - v(q6b)[last]
let swing[24] = v(q3c)[last] - v(q6b)[last]
let swing[25] = v(q3b_n)[last] - v(q6a_n)[last]
let swing[26] = v(q3d_n)[last] - v(q6a_n)[last]
let swing[27] = v(q6b_n)[last] - v(q6a_n)[last]
let swing[28] = v(q6b_n)[last] - v(q3a_n)[last]
let swing[29] = v(q6b_n)[last] - v(q3c_n)[last]
let swing[30] = v(q7a)[last] - v(q4b)[last]
let swing[31] = v(q7a)[last] - v(q4d)[last]
let swing[32] = v(q7a)[last] - v(q7b)[last]
let swing[33] = v(q4a)[last] - v(q7b)[last]
let swing[34] = v(q4c)[last] - v(q7b)[last]
let swing[35] = v(q4b_n)[last] - v(q7a_n)[last]
let swing[36] = v(q4d_n)[last] - v(q7a_n)[last]
let swing[37] = v(q7b_n)[last] - v(q7a_n)[last]
let swing[38] = v(q7b_n)[last] - v(q4a_n)[last]
let swing[39] = v(q7b_n)[last] - v(q4c_n)[last]
let swing[40] = v(y9a)[last] - v(y9b)[last]
let swing[41] = v(y9b_n)[last] - v(y9a_n)[last]
let swing[42] = v(y9c)[last] - v(y9d)[last]
let swing[43] = v(y9d_n)[last] - v(y9c_n)[last]
let swing_min = vecmin(swing)
let swing_max = vecmax(swing)
* the least swing of each latch held against the opposite D
let swing_opposite_sym = vecmin(swing[20,29])
let swing_opposite_asym = vecmin(swing[30,39])
if swing_max = 1e30
  let unread = unread + 1
end

* refuse a run that stopped before the writes were released and D turned
let released = 1
let released = v(write)[last] - v(clklow)[last]
if abs(released) > 1e-6
  let unread = unread + 1
end
let turned = 1
let turned = abs(v(wclk)[last] - v(low)[last]) + abs(v(turnh)[last] - v(low)[last])
if turned > 1e-6
  let unread = unread + 1
end

* supply current of each cell, per unit of tail
let tail = vector(24) + 1e30
let tail[0] = i(vm1a)[last] * 1000
let tail[1] = i(vm1b)[last] * 1000
let tail[2] = i(vm2a)[last] * 500
let tail[3] = i(vm2b)[last] * 500
let tail[4] = i(vm3a)[last] * 1000
let tail[5] = i(vm3b)[last] * 1000
let tail[6] = i(vm3c)[last] * 1000
let tail[7] = i(vm3d)[last] * 1000
let tail[8] = i(vm4a)[last] * 500
let tail[9] = i(vm4b)[last] * 500
let tail[10] = i(vm4c)[last] * 500
let tail[11] = i(vm4d)[last] * 500
let tail[12] = i(vm5a)[last] * 500
let tail[13] = i(vm5b)[last] * 500
let tail[14] = i(vm6a)[last] * 1000
let tail[15] = i(vm6b)[last] * 1000
let tail[16] = i(vm7a)[last] * 500
let tail[17] = i(vm7b)[last] * 500
let tail[18] = i(vm8s)[last] * 500
let tail[19] = i(vm8a)[last] * 500
let tail[20] = i(vm9a)[last] * 1000
let tail[21] = i(vm9b)[last] * 1000
let tail[22] = i(vm9c)[last] * 1000
let tail[23] = i(vm9d)[last] * 1000
let tail_min_ma = vecmin(tail)
let tail_max_ma = vecmax(tail)
if tail_max_ma = 1e30
  let unread = unread + 1
end

* The tail should follow the loads' sheet resistance: divide it by the
* current that the nominal swing drives through a lone load at this corner.
let follow = tail / (-i(vprobe)[last] * 1000)
let tail_follow_min = vecmin(follow)
let tail_follow_max = vecmax(follow)

* base current that VREF feeds, per mA of tail
* The bench holds 36 units: 10 in the buffers, 6 in the symmetric latches, 12
* in the asymmetric ones and 8 in the level shifts.
let vref_ua_per_ma = i(vmref)[last] * 1e6 / (36 * tail_max_ma)

* DC offset of the level shift: Y_N under Y, high and low
let offset = vector(2) + 1e30
let offset[0] = v(y5a)[last] - v(y5b_n)[last]
let offset[1] = v(y5b)[last] - v(y5a_n)[last]
let lshift_offset_min = vecmin(offset)
let lshift_offset_max = vecmax(offset)
if lshift_offset_max = 1e30
  let unread = unread + 1
end
let lshift_y_drop = v(vcc)[last] - v(y5a)[last]
let lshift_yn_drop = v(vcc)[last] - v(y5b_n)[last]

* print every HBT, then the figures
if unread = 0
  foreach figure $figures
    let value = $figure
    echo "$figure = $&value"
  end
  echo "vce_max = $&vce_max"
  echo "vce_min = $&vce_min"
  echo "idle_vce_min = $&idle_vce_min"
  echo "swing_min = $&swing_min"
  echo "swing_max = $&swing_max"
  echo "swing_opposite_sym = $&swing_opposite_sym"
  echo "swing_opposite_asym = $&swing_opposite_asym"
  echo "tail_min_ma = $&tail_min_ma"
  echo "tail_max_ma = $&tail_max_ma"
  echo "tail_follow_min = $&tail_follow_min"
  echo "tail_follow_max = $&tail_follow_max"
  echo "vref_ua_per_ma = $&vref_ua_per_ma"
  echo "lshift_offset_min = $&lshift_offset_min"
  echo "lshift_offset_max = $&lshift_offset_max"
  echo "lshift_y_drop = $&lshift_y_drop"
  echo "lshift_yn_drop = $&lshift_yn_drop"
else
  echo "headroom: no figures, $&unread readings failed"
end
.endc
.end
