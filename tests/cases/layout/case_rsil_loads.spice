* rsil loads as long as the guard ring's top side, a Metal1 space under the VCC rail, allows
.subckt case_rsil_loads A A_N Y Y_N VREF VCC VEE
XRL1 VCC Y_N VEE rsil w=3.1u l=5.79u
XRL2 VCC Y VEE rsil w=3.1u l=5.79u
XQ1 Y_N A E VEE npn13G2 Nx=1
XQ2 Y A_N E VEE npn13G2 Nx=1
XQD E E T VEE npn13G2 Nx=1
XQT T VREF S VEE npn13G2 Nx=1
XRE S VEE VEE rppd w=3.1u l=3.3u
.ends case_rsil_loads
