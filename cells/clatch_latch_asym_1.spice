* Asymmetric ECL D-latch, 2x tail current
* The reading pair XQD1/XQD2 has two emitters a device, so it runs at the
* buffer's 1 mA per emitter. The holding pair XQH1/XQH2 has one, which halves
* the capacitance that it hangs on Q and Q_N. The clock pair, tail and
* loads are those of a 2x stage.
.subckt clatch_latch_asym_1 D D_N CLK CLK_N Q Q_N VREF VCC VEE
XRL1 VCC Q_N VEE rppd w=6.08u l=3.01u
XRL2 VCC Q VEE rppd w=6.08u l=3.01u
XQD1 Q_N D DATA VEE npn13G2 Nx=2
XQD2 Q D_N DATA VEE npn13G2 Nx=2
XQH1 Q_N Q HOLD VEE npn13G2 Nx=1
XQH2 Q Q_N HOLD VEE npn13G2 Nx=1
XQC1 DATA CLK T VEE npn13G2 Nx=2
XQC2 HOLD CLK_N T VEE npn13G2 Nx=2
XQT T VREF S VEE npn13G2 Nx=2
XRE S VEE VEE rppd w=6.08u l=3.01u
.ends clatch_latch_asym_1
