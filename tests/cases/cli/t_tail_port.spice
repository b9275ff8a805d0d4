* The tail node brought out as a port, which the generator has no pin for
.subckt t_tail_port A A_N Y Y_N T VREF VCC VEE
XRL1 VCC Y_N VEE rppd w=3.1u l=3.3u
XRL2 VCC Y VEE rppd w=3.1u l=3.3u
XQ1 Y_N A E VEE npn13G2 Nx=1
XQ2 Y A_N E VEE npn13G2 Nx=1
XQD E E T VEE npn13G2 Nx=1
XQT T VREF S VEE npn13G2 Nx=1
XRE S VEE VEE rppd w=3.1u l=3.3u
.ends t_tail_port
