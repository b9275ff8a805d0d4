* Symmetric latch whose tail names a device that the kit does not have
* ngspice stops on it, which the toggle tests take as a failed run.
.subckt clatch_latch_sym_1 D D_N CLK CLK_N Q Q_N VREF VCC VEE
XRL1 VCC Q_N VEE rppd w=3.02u l=2.995u
XRL2 VCC Q VEE rppd w=3.02u l=2.995u
XQD1 Q_N D DATA VEE npn13G2 Nx=1
XQD2 Q D_N DATA VEE npn13G2 Nx=1
XQH1 Q_N Q HOLD VEE npn13G2 Nx=1
XQH2 Q Q_N HOLD VEE npn13G2 Nx=1
XQC1 DATA CLK T VEE npn13G2 Nx=1
XQC2 HOLD CLK_N T VEE npn13G2 Nx=1
XQT T VREF S VEE npn13nokit Nx=1
XRE S VEE VEE rppd w=3.02u l=2.995u
.ends clatch_latch_sym_1
