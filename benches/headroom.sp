* Headroom, swing and tail current of the CML buffers
* Each buffer is placed twice with its inputs held in the two states, so one
* operating point shows every HBT both on and off. The reference branch mirrors
* 1 mA into every unit tail, as the fixture of the logic checks does.

VCC VCC 0 {vdd}
IREF VCC VREF 1m
XQREF VREF VREF SREF 0 npn13G2 Nx=1
XRREF SREF 0 0 rppd w=3.1u l=3.3u

VHIGH HIGH 0 {vdd}
VLOW LOW 0 {vdd - 0.3}

VM1A VCC VCC1A 0
VM1B VCC VCC1B 0
VM2A VCC VCC2A 0
VM2B VCC VCC2B 0
X1A HIGH LOW Y1A Y1A_N VREF VCC1A 0 clatch_buf_1
X1B LOW HIGH Y1B Y1B_N VREF VCC1B 0 clatch_buf_1
X2A HIGH LOW Y2A Y2A_N VREF VCC2A 0 clatch_buf_2
X2B LOW HIGH Y2B Y2B_N VREF VCC2B 0 clatch_buf_2

.control
op

* collector-emitter voltage of every HBT, each instance in one input state
let vce_x1a_xq1 = v(y1a_n) - v(x1a.e)
let vce_x1a_xq2 = v(y1a) - v(x1a.e)
let vce_x1a_xqd = v(x1a.e) - v(x1a.t)
let vce_x1a_xqt = v(x1a.t) - v(x1a.s)
let vce_x1b_xq1 = v(y1b_n) - v(x1b.e)
let vce_x1b_xq2 = v(y1b) - v(x1b.e)
let vce_x1b_xqd = v(x1b.e) - v(x1b.t)
let vce_x1b_xqt = v(x1b.t) - v(x1b.s)
let vce_x2a_xq1 = v(y2a_n) - v(x2a.e)
let vce_x2a_xq2 = v(y2a) - v(x2a.e)
let vce_x2a_xqd = v(x2a.e) - v(x2a.t)
let vce_x2a_xqt = v(x2a.t) - v(x2a.s)
let vce_x2b_xq1 = v(y2b_n) - v(x2b.e)
let vce_x2b_xq2 = v(y2b) - v(x2b.e)
let vce_x2b_xqd = v(x2b.e) - v(x2b.t)
let vce_x2b_xqt = v(x2b.t) - v(x2b.s)
let vce = vector(16)
let vce[0] = vce_x1a_xq1
let vce[1] = vce_x1a_xq2
let vce[2] = vce_x1a_xqd
let vce[3] = vce_x1a_xqt
let vce[4] = vce_x1b_xq1
let vce[5] = vce_x1b_xq2
let vce[6] = vce_x1b_xqd
let vce[7] = vce_x1b_xqt
let vce[8] = vce_x2a_xq1
let vce[9] = vce_x2a_xq2
let vce[10] = vce_x2a_xqd
let vce[11] = vce_x2a_xqt
let vce[12] = vce_x2b_xq1
let vce[13] = vce_x2b_xq2
let vce[14] = vce_x2b_xqd
let vce[15] = vce_x2b_xqt
echo "vce_x1a_xq1 = $&vce_x1a_xq1"
echo "vce_x1a_xq2 = $&vce_x1a_xq2"
echo "vce_x1a_xqd = $&vce_x1a_xqd"
echo "vce_x1a_xqt = $&vce_x1a_xqt"
echo "vce_x1b_xq1 = $&vce_x1b_xq1"
echo "vce_x1b_xq2 = $&vce_x1b_xq2"
echo "vce_x1b_xqd = $&vce_x1b_xqd"
echo "vce_x1b_xqt = $&vce_x1b_xqt"
echo "vce_x2a_xq1 = $&vce_x2a_xq1"
echo "vce_x2a_xq2 = $&vce_x2a_xq2"
echo "vce_x2a_xqd = $&vce_x2a_xqd"
echo "vce_x2a_xqt = $&vce_x2a_xqt"
echo "vce_x2b_xq1 = $&vce_x2b_xq1"
echo "vce_x2b_xq2 = $&vce_x2b_xq2"
echo "vce_x2b_xqd = $&vce_x2b_xqd"
echo "vce_x2b_xqt = $&vce_x2b_xqt"
let vce_max = vecmax(vce)
let vce_min = vecmin(vce)

* single-ended swing of every output
let swing = vector(4)
let swing[0] = v(y1a) - v(y1b)
let swing[1] = v(y1b_n) - v(y1a_n)
let swing[2] = v(y2a) - v(y2b)
let swing[3] = v(y2b_n) - v(y2a_n)
let swing_min = vecmin(swing)
let swing_max = vecmax(swing)

* supply current of each buffer, per unit of tail
let tail = vector(4)
let tail[0] = i(vm1a) * 1000
let tail[1] = i(vm1b) * 1000
let tail[2] = i(vm2a) * 500
let tail[3] = i(vm2b) * 500
let tail_min_ma = vecmin(tail)
let tail_max_ma = vecmax(tail)

echo "vce_max = $&vce_max"
echo "vce_min = $&vce_min"
echo "swing_min = $&swing_min"
echo "swing_max = $&swing_max"
echo "tail_min_ma = $&tail_min_ma"
echo "tail_max_ma = $&tail_max_ma"
.endc
.end
