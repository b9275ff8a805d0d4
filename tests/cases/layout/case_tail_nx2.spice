* An Nx=2 tail resistor beside the guard ring, as long as a Metal1 space under the VCC rail allows
.subckt case_tail_nx2 A A_N Y Y_N VREF VCC VEE
XRL1 VCC Y_N VEE rppd w=6.2u l=3.3u
XRL2 VCC Y VEE rppd w=6.2u l=3.3u
XQ1 Y_N A E VEE npn13G2 Nx=3
XQ2 Y A_N E VEE npn13G2 Nx=3
XQD E E T VEE npn13G2 Nx=2
XQT T VREF S VEE npn13G2 Nx=2
XRE S VEE VEE rppd w=6.2u l=18.09u
.ends case_tail_nx2
