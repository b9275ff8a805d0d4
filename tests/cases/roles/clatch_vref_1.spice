* Bias cell stand-in for the roles bench test
* The stand-in prototypes hold their nodes with ideal sources, against which
* the real bias cell's loop found no operating point. This one sets VREF with
* ideal parts: 0.28 V across a load-size rppd, copied into a diode-connected
* npn13G2 over a tail-size rppd and buffered onto VREF.
.subckt clatch_vref_1 VREF_ADJ VREF VCC VEE
VSET SET VEE 0.28
XRSET SET SENSE VEE rppd w=3.02u l=2.995u
VSENSE SENSE VEE 0
FREF VCC DIODE VSENSE 1
XQREF DIODE DIODE SREF VEE npn13G2 Nx=1
XRREF SREF VEE VEE rppd w=3.02u l=2.995u
EREF VREF VEE DIODE VEE 1
RADJ VREF_ADJ VEE 1e9
.nodeset v(DIODE)=1.1
.ends clatch_vref_1
