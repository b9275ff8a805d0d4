* Emitter-follower level shift, L0 in and L1 out
* Each input drives an Nx 1 follower at about one unit of current, so Y and
* Y_N sit one VBE under A and A_N. The rppd XROFS in the Y_N follower sets
* Y_N a further 60 mV under Y. Y_N drives the latches' CLK_N, their holding
* side, so the offset shortens the hold phase and lengthens the reading
* phase. XROFS's length is whole microns, so that a 1.5% longer one still
* lies on the 5 nm grid.
* Each follower's current splits between a sink on VREF and a bleed to VEE
* (XRB), both under three rppd of 259 ohm (XRS) that keep the sink's VCE
* under the limit. The trim of the bias cell moves the sink's current and
* not the bleed's, so the drop over XRS, and with it the sink's VCE, moves
* less when the tails are trimmed down. XRE is 1.5 loads long, so that sink
* and bleed together draw about 0.28 V over a load.
* The bleed's upper rppd takes the sink's collector current that the
* generator sizes every resistor on that net for; its lower one carries the
* bleed's 0.43 mA at most (trimmed down, 150 C, 3.15 V) and is 1 um wide.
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
XRE1 E1 VEE VEE rppd w=3.02u l=4.5u
XRE2 E2 VEE VEE rppd w=3.02u l=4.5u
XRB1A C1 BLEED1 VEE rppd w=3.02u l=2.745u
XRB1B BLEED1 VEE VEE rppd w=1u l=15.5u
XRB2A C2 BLEED2 VEE rppd w=3.02u l=2.745u
XRB2B BLEED2 VEE VEE rppd w=1u l=15.5u
.ends clatch_lshift_1
