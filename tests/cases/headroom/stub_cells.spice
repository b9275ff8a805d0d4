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
* Holding, the outputs are bistable, with a swing of w under VCC less o.
* They keep the state they start from, and from equal outputs they stay on
* the metastable point, as a real latch can.
.subckt clatch_latch_sym_1 D D_N CLK CLK_N Q Q_N VREF VCC VEE
VDATA data VEE {d3}
VHOLD hold VEE {h3}
VT t VEE {t3}
VS s VEE {s3}
ISUPPLY VCC VEE {i3}
IREF VREF VEE {vref_draw}
BQ Q VEE V = v(clk) > v(clk_n) ? v(d) : v(vcc) - {o3} - {w3} / 2 + {w3} / 2 * tanh(50 * (v(q) - v(q_n)))
BQN Q_N VEE V = v(clk) > v(clk_n) ? v(d_n) : v(vcc) - {o3} - {w3} / 2 + {w3} / 2 * tanh(50 * (v(q_n) - v(q)))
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
BQ Q VEE V = v(clk) > v(clk_n) ? v(d) : v(vcc) - {o4} - {w4} / 2 + {w4} / 2 * tanh(50 * (v(q) - v(q_n)))
BQN Q_N VEE V = v(clk) > v(clk_n) ? v(d_n) : v(vcc) - {o4} - {w4} / 2 + {w4} / 2 * tanh(50 * (v(q_n) - v(q)))
XQD1 Q_N D data VEE stub_npn scale={q4}
XQD2 Q D_N data VEE stub_npn scale={q4}
XQH1 Q_N Q hold VEE stub_npn scale={q4}
XQH2 Q Q_N hold VEE stub_npn scale={q4}
XQC1 data CLK t VEE stub_npn
XQC2 hold CLK_N t VEE stub_npn
XQT t VREF s VEE stub_npn
.ends clatch_latch_asym_1
