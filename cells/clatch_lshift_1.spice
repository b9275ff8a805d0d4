* Emitter-follower level shift, L0 in and L1 out
* Each input drives an Nx 1 follower at one unit of current, so Y and Y_N sit
* one VBE under A and A_N. The rppd XROFS in the Y_N follower sets Y_N a
* further 60 mV under Y (1 mA times 60 ohm at tt). Y_N drives the latches'
* CLK_N, their holding side, so the offset shortens the hold phase and
* lengthens the reading phase. The follower current is 0.28 V over a load,
* so the offset is 0.28 V times the ratio of two rppd, 57 mV to 63 mV over
* the sweep. XROFS's length is whole microns, so that a 1.5% longer one
* still lies on the 5 nm grid. Three rppd of 259 ohm, 2.77 loads, in each
* sink's collector keep both sinks' VCE in 0.52 V to 1.33 V.
.subckt clatch_lshift_1 A A_N Y Y_N VREF VCC VEE
XQF1 VCC A Y VEE npn13G2 Nx=1
XQF2 VCC A_N OFS VEE npn13G2 Nx=1
XROFS OFS Y_N VEE rppd w=5.5u l=1u
XRS1A Y S1A VEE rppd w=3.02u l=2.745u
XRS1B S1A S1B VEE rppd w=3.02u l=2.745u
XRS1C S1B C1 VEE rppd w=3.02u l=2.745u
XRS2A Y_N S2A VEE rppd w=3.02u l=2.745u
XRS2B S2A S2B VEE rppd w=3.02u l=2.745u
XRS2C S2B C2 VEE rppd w=3.02u l=2.745u
XQS1 C1 VREF E1 VEE npn13G2 Nx=1
XQS2 C2 VREF E2 VEE npn13G2 Nx=1
XRE1 E1 VEE VEE rppd w=3.02u l=2.995u
XRE2 E2 VEE VEE rppd w=3.02u l=2.995u
.ends clatch_lshift_1
