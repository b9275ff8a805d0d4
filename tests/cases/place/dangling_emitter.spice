* A CML buffer with a misspelt emitter net on one side of its pair
.subckt dangling_emitter A A_N Y Y_N VREF VCC VEE
XRL1 VCC Y_N VEE rppd w=3.02u l=2.995u
XRL2 VCC Y VEE rppd w=3.02u l=2.995u
XQ1 Y_N A E VEE npn13G2 Nx=1
XQ2 Y A_N EE VEE npn13G2 Nx=1
XQD E E T VEE npn13G2 Nx=1
XQT T VREF S VEE npn13G2 Nx=1
XRE S VEE VEE rppd w=3.02u l=2.995u
.ends dangling_emitter
