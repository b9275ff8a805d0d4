* Stand-in cells for the trim bench test
* The bias stand-in decodes its trim from VREF_ADJ (up under 0.4 V, down over
* 1.2 V) and passes it on as its VREF level, 1.2 V up and 1.0 V down. Every
* other stand-in reads that level, and one node of each takes the parameter
* for its trim, so that each copy's highest VCE is set on its own: the bias
* cell's c3 (XQ3), each buffer's tail collector t (XQT and XQD) and the level
* shift's sink collectors c1 and c2 (XQS1, XQS2). Every other node is fixed.
* With A low, a level shift's follower XQF1 sees 0.28 V + 0.9 V, the highest
* VCE of the fixed nodes.

* bias cell
.subckt clatch_vref_1 VREF_ADJ VREF VCC VEE
BREF VREF VEE V = v(vref_adj) < 0.4 ? 1.2 : (v(vref_adj) > 1.2 ? 1.0 : 1.1)
VB b VEE 0.8
VC2 c2 VEE 0.8
VE2 e2 VEE 0
BC3 c3 VEE V = v(vref) > 1.1 ? {c3_up} : {c3_down}
BG g VEE V = v(c3) + 0.8
BHD hd VEE V = v(vref) + 0.9
.ends clatch_vref_1

* buffers: the outputs follow the inputs
.subckt clatch_buf_1 A A_N Y Y_N VREF VCC VEE
VE e VEE 2.1
BT t VEE V = v(vref) > 1.1 ? {t1_up} : {t1_down}
VS s VEE 0.3
EY Y VEE A VEE 1
EYN Y_N VEE A_N VEE 1
.ends clatch_buf_1
.subckt clatch_buf_2 A A_N Y Y_N VREF VCC VEE
VE e VEE 2.1
BT t VEE V = v(vref) > 1.1 ? {t2_up} : {t2_down}
VS s VEE 0.3
EY Y VEE A VEE 1
EYN Y_N VEE A_N VEE 1
.ends clatch_buf_2

* level shift: Y follows A one VBE down, Y_N follows A_N 60 mV further down
.subckt clatch_lshift_1 A A_N Y Y_N VREF VCC VEE
BY Y VEE V = v(a) - 0.9
BOFS ofs VEE V = v(a_n) - 0.9
BYN Y_N VEE V = v(ofs) - 0.06
BC1 c1 VEE V = v(vref) > 1.1 ? {c1_up} : {c1_down}
BC2 c2 VEE V = v(vref) > 1.1 ? {c2_up} : {c2_down}
VE1 e1 VEE 0.3
VE2 e2 VEE 0.3
.ends clatch_lshift_1
