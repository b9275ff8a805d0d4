* A unit buffer whose pair has three emitters a side
.subckt case_pair_nx3 A A_N Y Y_N VREF VCC VEE
XRL1 VCC Y_N VEE rppd w=3.1u l=3.3u
XRL2 VCC Y VEE rppd w=3.1u l=3.3u
XQ1 Y_N A E VEE npn13G2 Nx=3
XQ2 Y A_N E VEE npn13G2 Nx=3
XQD E E T VEE npn13G2 Nx=1
XQT T VREF S VEE npn13G2 Nx=1
XRE S VEE VEE rppd w=3.1u l=3.3u
.ends case_pair_nx3
