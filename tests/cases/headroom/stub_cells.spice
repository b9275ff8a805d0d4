* Stand-in cells for the headroom bench test
* Every node of the real cells is held by an ideal source, so each VCE is
* known: the parameters give the pair emitter (e), data pair emitter (d),
* holding pair emitter (h), tail collector (t) and tail emitter (s) voltages.
* Each HBT is a plain Gummel-Poon device named as inside the kit's npn13G2,
* so the bench reads its collector current; the pair's multiplier (q) sets
* that current at the VBE that the held nodes give. Each cell draws its
* tail from VCC, one unit per Nx, and vref_draw a unit from VREF.
* The multiplier m scales the current, because ngspice gave a wrong collector
* current for a large area.
.model stub_model npn is=1e-18 bf=1000
.subckt stub_npn c b e bn scale=1
Qnpn13g2 c b e stub_model m={scale}
.ends stub_npn

* buffers: the outputs follow the inputs
.subckt clatch_buf_1 A A_N Y Y_N VREF VCC VEE
VE e VEE {e1}
VT t VEE {t1}
VS s VEE {s1}
ISUPPLY VCC VEE 1m
IREF VREF VEE {vref_draw}
EY Y VEE A VEE 1
EYN Y_N VEE A_N VEE 1
XQ1 Y_N A e VEE stub_npn scale={q1}
XQ2 Y A_N e VEE stub_npn scale={q1}
XQD e e t VEE stub_npn
XQT t VREF s VEE stub_npn
.ends clatch_buf_1
.subckt clatch_buf_2 A A_N Y Y_N VREF VCC VEE
VE e VEE {e2}
VT t VEE {t2}
VS s VEE {s2}
ISUPPLY VCC VEE 2m
IREF VREF VEE {2 * vref_draw}
EY Y VEE A VEE 1
EYN Y_N VEE A_N VEE 1
XQ1 Y_N A e VEE stub_npn scale={q2}
XQ2 Y A_N e VEE stub_npn scale={q2}
XQD e e t VEE stub_npn
XQT t VREF s VEE stub_npn
.ends clatch_buf_2

* latches: the outputs follow D while CLK is over CLK_N
* Holding, the outputs are bistable, with a swing of w under VCC less o,
* narrowed by u while D stands opposite the held bit.
* They keep the state they start from, and from equal outputs they stay on
* the metastable point, as a real latch can.
.subckt clatch_latch_sym_1 D D_N CLK CLK_N Q Q_N VREF VCC VEE
VDATA data VEE {d3}
VHOLD hold VEE {h3}
VT t VEE {t3}
VS s VEE {s3}
ISUPPLY VCC VEE {i3}
IREF VREF VEE {vref_draw}
BQ Q VEE V = v(clk) > v(clk_n) ? v(d) : v(vcc) - {o3} - {w3} / 2 + ({w3} - v(loss)) / 2 * tanh(50 * (v(q) - v(q_n)))
BQN Q_N VEE V = v(clk) > v(clk_n) ? v(d_n) : v(vcc) - {o3} - {w3} / 2 + ({w3} - v(loss)) / 2 * tanh(50 * (v(q_n) - v(q)))
BLOSS loss VEE V = (v(d) - v(d_n)) * (v(q) - v(q_n)) < 0 ? {u3} : 0
XQD1 Q_N D data VEE stub_npn scale={q3}
XQD2 Q D_N data VEE stub_npn scale={q3}
XQH1 Q_N Q hold VEE stub_npn scale={q3}
XQH2 Q Q_N hold VEE stub_npn scale={q3}
XQC1 data CLK t VEE stub_npn
XQC2 hold CLK_N t VEE stub_npn
XQT t VREF s VEE stub_npn
.ends clatch_latch_sym_1
.subckt clatch_latch_asym_1 D D_N CLK CLK_N Q Q_N VREF VCC VEE
VDATA data VEE {d4}
VHOLD hold VEE {h4}
VT t VEE {t4}
VS s VEE {s4}
ISUPPLY VCC VEE {i4}
IREF VREF VEE {2 * vref_draw}
BQ Q VEE V = v(clk) > v(clk_n) ? v(d) : v(vcc) - {o4} - {w4} / 2 + ({w4} - v(loss)) / 2 * tanh(50 * (v(q) - v(q_n)))
BQN Q_N VEE V = v(clk) > v(clk_n) ? v(d_n) : v(vcc) - {o4} - {w4} / 2 + ({w4} - v(loss)) / 2 * tanh(50 * (v(q_n) - v(q)))
BLOSS loss VEE V = (v(d) - v(d_n)) * (v(q) - v(q_n)) < 0 ? {u4} : 0
XQD1 Q_N D data VEE stub_npn scale={q4}
XQD2 Q D_N data VEE stub_npn scale={q4}
XQH1 Q_N Q hold VEE stub_npn scale={q4}
XQH2 Q Q_N hold VEE stub_npn scale={q4}
XQC1 data CLK t VEE stub_npn
XQC2 hold CLK_N t VEE stub_npn
XQT t VREF s VEE stub_npn
.ends clatch_latch_asym_1

* level shift: Y follows A one VBE down, Y_N follows A_N a further offset
* down, oh5 with A_N high and ol5 with it low. The followers are scaled down
* so that ISUPPLY alone sets the supply current, two units.
.subckt clatch_lshift_1 A A_N Y Y_N VREF VCC VEE
VC1 c1 VEE 1.0
VC2 c2 VEE 1.0
VE1 e1 VEE 0.3
VE2 e2 VEE 0.3
ISUPPLY VCC VEE 2m
IREF VREF VEE {2 * vref_draw}
BY Y VEE V = v(a) - 0.9
BOFS ofs VEE V = v(a_n) - 0.9
BYN Y_N VEE V = v(ofs) - (v(a_n) > v(a) ? {oh5} : {ol5})
XQF1 VCC A Y VEE stub_npn scale=1e-9
XQF2 VCC A_N ofs VEE stub_npn scale=1e-9
XQS1 c1 VREF e1 VEE stub_npn
XQS2 c2 VREF e2 VEE stub_npn
.ends clatch_lshift_1

* bias cell: VREF held at the stand-in's level, every HBT at 0.8 V of VBE
* and 0.8 V to 1.16 V of VCE, each conducting about 0.26 mA
.subckt clatch_vref_1 VREF_ADJ VREF VCC VEE
VOUT VREF VEE 1.157
VB b VEE 0.8
VC2 c2 VEE 0.8
VE2 e2 VEE 0
VC3 c3 VEE 1.157
VG g VEE 1.957
VHD hd VEE 2.2
XQ1 b b VEE VEE stub_npn scale=10
XQ2 c2 b e2 VEE stub_npn scale=10
XQ3 c3 c2 VEE VEE stub_npn scale=10
XQD3 g g c3 VEE stub_npn scale=10
XQH hd g VREF VEE stub_npn scale=10
XQHD VCC VCC hd VEE stub_npn scale=10
.ends clatch_vref_1
