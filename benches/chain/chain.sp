* Buffer chain: stage delay of clatch_buf_1 at fanout one
* X0 turns the input ramp into a buffer's own edge. X1 to X5 form the chain,
* and X6 loads X5 as every other stage is loaded. The bias cell clatch_vref_1
* feeds VREF. benches/chain/chain.py puts the models, the buffer's netlist and
* the bias cell in front of these lines and reads the waveform that they write.

.param low = {vdd - 0.28}

VCC VCC 0 {vdd}

* bias cell, untrimmed
XBIAS VREF_ADJ VREF VCC 0 clatch_vref_1

* differential L0 edges, rising at 200 ps and falling at 600 ps
VA A0 0 pwl(0 {low} 200p {low} 230p {vdd} 600p {vdd} 630p {low})
VA_N A0_N 0 pwl(0 {vdd} 200p {vdd} 230p {low} 600p {low} 630p {vdd})

X0 A0 A0_N Y0 Y0_N VREF VCC 0 clatch_buf_1
X1 Y0 Y0_N Y1 Y1_N VREF VCC 0 clatch_buf_1
X2 Y1 Y1_N Y2 Y2_N VREF VCC 0 clatch_buf_1
X3 Y2 Y2_N Y3 Y3_N VREF VCC 0 clatch_buf_1
X4 Y3 Y3_N Y4 Y4_N VREF VCC 0 clatch_buf_1
X5 Y4 Y4_N Y5 Y5_N VREF VCC 0 clatch_buf_1
X6 Y5 Y5_N Y6 Y6_N VREF VCC 0 clatch_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1p 1n 0 0.1p
wrdata chain.data v(y0) v(y0_n) v(y1) v(y1_n) v(y2) v(y2_n) v(y3) v(y3_n) v(y4) v(y4_n) v(y5) v(y5_n)
.endc
.end
