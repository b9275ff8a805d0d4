* CML buffer, 1x tail
.subckt clatch_buf_1 A A_N Y Y_N VREF VCC VEE
XRL1 VCC Y_N VEE rppd w=1e-6 l=0.9e-6
XRL2 VCC Y VEE rppd w=1.0u l=0.9u
XQ1 Y_N A E VEE npn13G2 Nx=1
XQ2 Y A_N E VEE npn13G2 Nx=1
XQD E E T VEE npn13G2 Nx=1
XQT T VREF S VEE npn13G2
+ Nx=1
XRE S VEE VEE rsil w=0.5u l=2u
.ends clatch_buf_1
