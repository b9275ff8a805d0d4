* Symmetric latch with D and CLK exchanged in its subcircuit line
.subckt clatch_latch_sym_1 CLK D_N D CLK_N Q Q_N VREF VCC VEE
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
