* Loads of 6.6 um for a 2 mA tail, too tall for the guard ring under the VCC rail
.subckt t_loads_too_tall A A_N Y Y_N VREF VCC VEE
XRL1 VCC Y_N VEE rppd w=6.2u l=6.6u
XRL2 VCC Y VEE rppd w=6.2u l=6.6u
XQ1 Y_N A E VEE npn13G2 Nx=1
XQ2 Y A_N E VEE npn13G2 Nx=1
XQD E E T VEE npn13G2 Nx=2
XQT T VREF S VEE npn13G2 Nx=2
XRE S VEE VEE rppd w=6.2u l=6.6u
.ends t_loads_too_tall
