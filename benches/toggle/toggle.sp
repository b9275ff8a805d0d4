* Master-slave divide-by-two of two latches
* clatchgen toggle puts in front of these lines the corner's model sections,
* the latch under test as toggle_latch, the bias cell clatch_vref_1 and a
* .param line (vdd freq clock_pp swing follower_nx follower_ma settle window
* points). It runs the deck with the kit's .spiceinit and reads toggle.data.

VCC VCC 0 {vdd}

* bias cell, untrimmed
XBIAS VREF_ADJ VREF VCC 0 clatch_vref_1

* L1 level from a replica follower
* The clock is an ideal sine about the emitter of an npn13G2 follower whose
* base sits at the L0 midpoint, so the L1 level moves with VBE over corner
* and temperature as the level shift's will, and the pins get the stated
* amplitude at every frequency. A follower of Nx=1 at 1 mA in the clock path
* itself passed 0.136 V of 0.28 V at 70 GHz into the asymmetric latches at
* the slow corner, so that run measured the follower and not the latch.
VMID MID 0 {vdd - swing / 2}
XQREPLICA VCC MID REPLICA 0 npn13G2 Nx={follower_nx}
IREPLICA REPLICA 0 {follower_ma * 1m}
EL1 L1 0 REPLICA 0 1

* differential clock, CLK high at the start
VCLK CLK L1 sin(0 {clock_pp / 2} {freq} 0 0 90)
VCLK_N CLK_N L1 sin(0 {-clock_pp / 2} {freq} 0 0 90)

* master, and the slave on the exchanged clock feeding it back
XMASTER Q_N Q CLK CLK_N QM QM_N VREF VCC 0 toggle_latch
XSLAVE QM QM_N CLK_N CLK Q Q_N VREF VCC 0 toggle_latch

* Start with the slave holding Q high. From the balanced operating point
* that the search finds, the loop can stay balanced and never start.
.ic v(q)={vdd} v(q_n)={vdd - swing}

* settling cycles, the judged window and one cycle for its last crossing
.csparam tstep = {1 / (freq * points)}
.csparam tstop = {(settle + window + 1) / freq}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tstep
wrdata toggle.data v(q) v(q_n) v(clk) v(clk_n)
.endc
.end
