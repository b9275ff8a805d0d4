* A single-ended common-emitter stage with an emitter resistor
* XQA is no pair, tail, stack diode or follower.
.subckt common_emitter A Y VCC VEE
XRL VCC Y VEE rppd w=3.02u l=2.995u
XQA Y A E VEE npn13G2 Nx=1
XRE E VEE VEE rppd w=3.02u l=2.995u
.ends common_emitter
