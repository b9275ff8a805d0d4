* A unit buffer with its tail straight under the pair, no stack diode between
.subckt case_no_stack_diode A A_N Y Y_N VREF VCC VEE
XRL1 VCC Y_N VEE rppd w=3.02u l=2.995u
XRL2 VCC Y VEE rppd w=3.02u l=2.995u
XQ1 Y_N A E VEE npn13G2 Nx=1
XQ2 Y A_N E VEE npn13G2 Nx=1
XQT E VREF S VEE npn13G2 Nx=1
XRE S VEE VEE rppd w=3.02u l=2.995u
.ends case_no_stack_diode
