* A unit buffer with its tail node brought out as the port T, which gets a pin of its own
.subckt case_tail_port A A_N Y Y_N T VREF VCC VEE
XRL1 VCC Y_N VEE rppd w=3.1u l=3.3u
XRL2 VCC Y VEE rppd w=3.1u l=3.3u
XQ1 Y_N A E VEE npn13G2 Nx=1
XQ2 Y A_N E VEE npn13G2 Nx=1
XQD E E T VEE npn13G2 Nx=1
XQT T VREF S VEE npn13G2 Nx=1
XRE S VEE VEE rppd w=3.1u l=3.3u
.ends case_tail_port
