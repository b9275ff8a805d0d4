* Vref bias cell
* Sets VREF one tail VBE above 0.28 V across a load-size rppd, so every
* unit tail follows the loads' sheet resistance and the swing stays near
* 0.28 V. XQ1 and XQ2 form a delta-VBE cell whose current, with the VBE of
* XQ3 over XR5, flows in XR2; XQ3 holds C2 at its VBE and steers the beta
* helper XQH, which feeds VREF and every tail's base current. XRC takes
* current out of C2 as the supply rises, against the rise of XQ3's current
* through XRG. VREF_ADJ trims the tails through XRA into the reference node
* C2: at VEE it raises them and at VEE + 1.7 V it lowers them by 20% or
* more; left open it leaves them as they are. The diodes XQD3 and XQHD keep
* XQ3 and the helper under the VCE limit.
.subckt clatch_vref_1 VREF_ADJ VREF VCC VEE
XQ1 B B VEE VEE npn13G2 Nx=1
XQ2 C2 B E2 VEE npn13G2 Nx=8
XR3 E2 VEE VEE rppd w=2u l=1.35u
XR1 VREF B VEE rppd w=1u l=4.185u
XR2 VREF C2 VEE rppd w=2.5u l=5.28u
XR5 C2 VEE VEE rppd w=2u l=14.125u
XQ3 C3 C2 VEE VEE npn13G2 Nx=1
XQD3 G G C3 VEE npn13G2 Nx=1
XRGA VCC PULL1 VEE rppd w=1u l=4.85u
XRGB PULL1 PULL2 VEE rppd w=1u l=4.85u
XRGC PULL2 PULL3 VEE rppd w=1u l=4.85u
XRGD PULL3 G VEE rppd w=1u l=4.85u
XQH HD G VREF VEE npn13G2 Nx=1
XQHD VCC VCC HD VEE npn13G2 Nx=1
XRCA VCC COMP1 VEE rppd w=0.7u l=5.21u
XRCB COMP1 COMP2 VEE rppd w=0.7u l=5.21u
XRCC COMP2 COMP3 VEE rppd w=0.7u l=5.21u
XRCD COMP3 COMP4 VEE rppd w=0.7u l=5.21u
XRCE COMP4 COMP5 VEE rppd w=0.7u l=5.21u
XRCF COMP5 COMP6 VEE rppd w=0.7u l=5.21u
XRCG COMP6 COMP7 VEE rppd w=0.7u l=5.21u
XRCH COMP7 COMP8 VEE rppd w=0.7u l=5.21u
XRCI COMP8 COMP9 VEE rppd w=0.7u l=5.21u
XRCJ COMP9 C2 VEE rppd w=0.7u l=5.21u
XRAA VREF_ADJ ADJ1 VEE rppd w=0.7u l=4.705u
XRAB ADJ1 ADJ2 VEE rppd w=0.7u l=4.705u
XRAC ADJ2 C2 VEE rppd w=0.7u l=4.705u
.ends clatch_vref_1

