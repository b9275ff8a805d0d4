* A CML pair that hangs from a resistor instead of a current source
* No HBT has its base on VREF, so nothing sets the pair's current.
.subckt pair_without_tail A A_N Y Y_N VCC VEE
XRL1 VCC Y_N VEE rppd w=3.02u l=2.995u
XRL2 VCC Y VEE rppd w=3.02u l=2.995u
XQ1 Y_N A E VEE npn13G2 Nx=1
XQ2 Y A_N E VEE npn13G2 Nx=1
XRE E VEE VEE rppd w=3.02u l=2.995u
.ends pair_without_tail
