* Clock-to-Q delay of one latch, a second route to its toggle rate
* A master-slave divider by two toggles while each latch passes its data in
* half a clock period, so 1 / (2 tcq) estimates the toggle rate. The test
* copies the latch as latch.spice and the bias cell as bias.spice beside
* this deck.
* D is held high and Q starts low. CLK rises through CLK_N in 3 ps, about
* the slope of the sine clock near the toggle limit, and Q drives the input
* of a second latch as in a divider.
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include latch.spice
.include bias.spice
.temp 27
.param vdd=3.0 swing=0.28 clock_pp=0.28 rise=3p

VCC VCC 0 {vdd}

* bias cell, untrimmed
XBIAS VREF_ADJ VREF VCC 0 clatch_vref_1

* L1 level from an npn13G2 follower at 1 mA, with the clock edge about it
VMID MID 0 {vdd - swing / 2}
XQREPLICA VCC MID REPLICA 0 npn13G2 Nx=1
IREPLICA REPLICA 0 1m
EL1 L1 0 REPLICA 0 1
VCLK CLK L1 pwl(0 {-clock_pp / 2} 50p {-clock_pp / 2} {50p + rise} {clock_pp / 2})
VCLK_N CLK_N L1 pwl(0 {clock_pp / 2} 50p {clock_pp / 2} {50p + rise} {-clock_pp / 2})

* latch under test, holding Q low until the edge, and its load
VD D 0 {vdd}
VD_N D_N 0 {vdd - swing}
XLATCH D D_N CLK CLK_N Q Q_N VREF VCC 0 clatch_latch_sym_1
XLOAD Q Q_N CLK_N CLK QL QL_N VREF VCC 0 clatch_latch_sym_1
.ic v(q)={vdd - swing} v(q_n)={vdd}

.control
set num_threads=1
tran 0.05p 150p
meas tran clock_edge when v(clk)=v(clk_n) cross=1
meas tran output_edge when v(q)=v(q_n) cross=1
let tcq = output_edge - clock_edge
let tcq_ps = tcq * 1e12
let estimate_ghz = 1 / (2 * tcq) / 1e9
echo "tcq_ps = $&tcq_ps"
echo "estimate_ghz = $&estimate_ghz"
.endc
.end
