* CML buffer with an emitter-follower output stage, not one of the library's
* The outputs sit one VBE under the collectors, each follower sunk by its own
* unit current source.
.subckt case_follower_buf A A_N Y Y_N VREF VCC VEE
XRL1 VCC C_N VEE rppd w=3.02u l=2.995u
XRL2 VCC C VEE rppd w=3.02u l=2.995u
XQ1 C_N A E VEE npn13G2 Nx=1
XQ2 C A_N E VEE npn13G2 Nx=1
XQD E E T VEE npn13G2 Nx=1
XQT T VREF S VEE npn13G2 Nx=1
XRE S VEE VEE rppd w=3.02u l=2.995u
XQF1 VCC C Y VEE npn13G2 Nx=1
XQF2 VCC C_N Y_N VEE npn13G2 Nx=1
XQS1 Y VREF S1 VEE npn13G2 Nx=1
XQS2 Y_N VREF S2 VEE npn13G2 Nx=1
XRS1 S1 VEE VEE rppd w=3.02u l=2.995u
XRS2 S2 VEE VEE rppd w=3.02u l=2.995u
.ends case_follower_buf
