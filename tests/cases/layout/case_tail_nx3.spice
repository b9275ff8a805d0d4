* An Nx=3 tail under loads as long as the guard ring's top side, a Metal1 space under the VCC rail, allows
.subckt case_tail_nx3 A A_N Y Y_N VREF VCC VEE
XRL1 VCC Y_N VEE rppd w=9.3u l=5.63u
XRL2 VCC Y VEE rppd w=9.3u l=5.63u
XQ1 Y_N A E VEE npn13G2 Nx=6
XQ2 Y A_N E VEE npn13G2 Nx=6
XQD E E T VEE npn13G2 Nx=3
XQT T VREF S VEE npn13G2 Nx=3
XRE S VEE VEE rppd w=9.3u l=5.0u
.ends case_tail_nx3
