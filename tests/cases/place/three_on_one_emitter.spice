* Three HBTs on one emitter net under one tail, a three-way switch
.subckt three_on_one_emitter A B C Y1 Y2 Y3 VREF VCC VEE
XRL1 VCC Y1 VEE rppd w=3.02u l=2.995u
XRL2 VCC Y2 VEE rppd w=3.02u l=2.995u
XRL3 VCC Y3 VEE rppd w=3.02u l=2.995u
XQ1 Y1 A E VEE npn13G2 Nx=1
XQ2 Y2 B E VEE npn13G2 Nx=1
XQ3 Y3 C E VEE npn13G2 Nx=1
XQT E VREF S VEE npn13G2 Nx=1
XRE S VEE VEE rppd w=3.02u l=2.995u
.ends three_on_one_emitter
