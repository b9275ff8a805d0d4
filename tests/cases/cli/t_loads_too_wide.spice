* Loads wide enough for a 2 mA tail over a pair of Nx=1, which stands too narrow for them
.subckt t_loads_too_wide A A_N Y Y_N VREF VCC VEE
XRL1 VCC Y_N VEE rppd w=6.2u l=6.6u
XRL2 VCC Y VEE rppd w=6.2u l=6.6u
XQ1 Y_N A E VEE npn13G2 Nx=1
XQ2 Y A_N E VEE npn13G2 Nx=1
XQD E E T VEE npn13G2 Nx=2
XQT T VREF S VEE npn13G2 Nx=2
XRE S VEE VEE rppd w=6.2u l=6.6u
.ends t_loads_too_wide
