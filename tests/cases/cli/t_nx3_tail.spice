* An Nx=3 tail under unit loads, whose heads cannot hold the contacts for 3 mA
.subckt t_nx3_tail A A_N Y Y_N VREF VCC VEE
XRL1 VCC Y_N VEE rppd w=3.1u l=3.3u
XRL2 VCC Y VEE rppd w=3.1u l=3.3u
XQ1 Y_N A E VEE npn13G2 Nx=1
XQ2 Y A_N E VEE npn13G2 Nx=1
XQD E E T VEE npn13G2 Nx=3
XQT T VREF S VEE npn13G2 Nx=3
XRE S VEE VEE rppd w=3.1u l=3.3u
.ends t_nx3_tail
