* Stand-in cells for the bias bench test
* VREF_ADJ of the bias stand-in rests at 0.8 V, and draws adj_up at 0 V and
* adj_down at 1.7 V along two straight lines, so that the search at time
* zero meets no step. The stand-in decodes its trim from VREF_ADJ (up under
* 0.4 V, down over 1.2 V) and passes it on as its VREF level: 1.1 V open,
* 1.2 V up and 1.0 V down. Each buffer decodes that level and draws its
* parameter for it from VCC. Every current is a parameter in amperes.
* Each HBT of the bias stand-in is a plain Gummel-Poon device named as inside
* the kit's npn13G2, so the bench reads its collector current. Its emitter
* sink sets that current, and a beta of 1e9 keeps the base current out of it.
.model stub_model npn is=1e-16 bf=1e9
.subckt stub_npn c b e bn
Qnpn13g2 c b e stub_model
.ends stub_npn

* bias cell: VREF and the trim current follow VREF_ADJ
.subckt clatch_vref_1 VREF_ADJ VREF VCC VEE
BADJ VREF_ADJ VEE I = (v(vref_adj) - 0.8) * (v(vref_adj) < 0.8 ? {adj_up} / 0.8 : {adj_down} / 0.9)
BREF VREF VEE V = v(vref_adj) < 0.4 ? 1.2 : (v(vref_adj) > 1.2 ? 1.0 : 1.1)
VBASE base VEE 1.0
VCOLLECTOR collector VEE 2.0
XQ1 collector base e1 VEE stub_npn
XQ2 collector base e2 VEE stub_npn
XQ3 collector base e3 VEE stub_npn
XQD3 collector base ed3 VEE stub_npn
XQH collector base eh VEE stub_npn
XQHD collector base ehd VEE stub_npn
IQ1 e1 VEE {ic_xq1}
IQ2 e2 VEE {ic_xq2}
IQ3 e3 VEE {ic_xq3}
IQD3 ed3 VEE {ic_xqd3}
IQH eh VEE {ic_xqh}
IQHD ehd VEE {ic_xqhd}
.ends clatch_vref_1

* buffers: the supply current follows the trim that VREF carries
.subckt clatch_buf_1 A A_N Y Y_N VREF VCC VEE
BSUPPLY VCC VEE I = v(vref) > 1.15 ? {tail1_up} : (v(vref) < 1.05 ? {tail1_down} : {tail1_open})
RY VCC Y 1k
RYN VCC Y_N 1k
.ends clatch_buf_1
.subckt clatch_buf_2 A A_N Y Y_N VREF VCC VEE
BSUPPLY VCC VEE I = v(vref) > 1.15 ? {tail2_up} : (v(vref) < 1.05 ? {tail2_down} : {tail2_open})
RY VCC Y 1k
RYN VCC Y_N 1k
.ends clatch_buf_2
