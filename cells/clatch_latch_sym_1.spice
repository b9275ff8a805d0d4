* Symmetric ECL D-latch, 1x tail current
* Transparent while CLK is high: the clock pair steers the tail into the data
* pair. With CLK low the cross-coupled holding pair keeps Q. The clock
* arrives at L1, one VBE under the data, so the tail sees the supply less two
* VBE and its degeneration and needs no stack diode.
.subckt clatch_latch_sym_1 D D_N CLK CLK_N Q Q_N VREF VCC VEE
XRL1 VCC Q_N VEE rppd w=3.02u l=2.995u
XRL2 VCC Q VEE rppd w=3.02u l=2.995u
XQD1 Q_N D DATA VEE npn13G2 Nx=1
XQD2 Q D_N DATA VEE npn13G2 Nx=1
XQH1 Q_N Q HOLD VEE npn13G2 Nx=1
XQH2 Q Q_N HOLD VEE npn13G2 Nx=1
XQC1 DATA CLK T VEE npn13G2 Nx=1
XQC2 HOLD CLK_N T VEE npn13G2 Nx=1
XQT T VREF S VEE npn13G2 Nx=1
XRE S VEE VEE rppd w=3.02u l=2.995u
.ends clatch_latch_sym_1
