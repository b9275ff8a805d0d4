* Loads for a 2 mA tail over a pair of Nx=1, twice as wide as the pair's collector pitch, parted over it
.subckt case_wide_loads A A_N Y Y_N VREF VCC VEE
XRL1 VCC Y_N VEE rppd w=6.2u l=3.3u
XRL2 VCC Y VEE rppd w=6.2u l=3.3u
XQ1 Y_N A E VEE npn13G2 Nx=1
XQ2 Y A_N E VEE npn13G2 Nx=1
XQD E E T VEE npn13G2 Nx=2
XQT T VREF S VEE npn13G2 Nx=2
XRE S VEE VEE rppd w=6.2u l=3.3u
.ends case_wide_loads
