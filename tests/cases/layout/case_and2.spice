* Two-level CML AND/NAND gate, not one of the library's
* B steers the tail at L1, A the upper pair at L0 on the B side. Y is A and B.
.subckt case_and2 A A_N B B_N Y Y_N VREF VCC VEE
XRL1 VCC Y_N VEE rppd w=3.02u l=2.995u
XRL2 VCC Y VEE rppd w=3.02u l=2.995u
XQA1 Y_N A AB VEE npn13G2 Nx=1
XQA2 Y A_N AB VEE npn13G2 Nx=1
XQB1 AB B T VEE npn13G2 Nx=1
XQB2 Y B_N T VEE npn13G2 Nx=1
XQT T VREF S VEE npn13G2 Nx=1
XRE S VEE VEE rppd w=3.02u l=2.995u
.ends case_and2
