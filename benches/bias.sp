* Tail currents set by the bias cell, untrimmed and trimmed
* Three copies of clatch_vref_1 each feed one clatch_buf_1 and one
* clatch_buf_2 with inputs at L0. The first leaves VREF_ADJ open, the second
* ties it to VEE to trim the tails up, and the third holds it at 1.7 V to
* trim them down. Each buffer's supply current gives its tail.
.include $ROOT/cells/clatch_vref_1.spice
.include $ROOT/cells/clatch_buf_1.spice
.include $ROOT/cells/clatch_buf_2.spice

* stated currents of the HBTs in mA
* A test holds these equal to the currents of the pin statement.
.param stated_xq1=0.32 stated_xq2=0.35 stated_xq3=0.23 stated_xqd3=0.23 stated_xqh=1.0 stated_xqhd=1.0

* pass them to the control section
.csparam stated_xq1={stated_xq1}
.csparam stated_xq2={stated_xq2}
.csparam stated_xq3={stated_xq3}
.csparam stated_xqd3={stated_xqd3}
.csparam stated_xqh={stated_xqh}
.csparam stated_xqhd={stated_xqhd}

* The figures come from the end of a 45 ns transient, as in the headroom
* bench, where an operating point search failed at scattered points of the
* sweep. Every source rises from zero over 5 ns and every node has a 1e12 ohm
* shunt. Running on to 90 ns moved no figure by more than 0.1% at tt, at
* -40 C with hbt wcs and 2.85 V, and at 150 C with hbt bcs and 3.15 V.
* The truncation tolerance of 1 (trtol, against ngspice's 7) is the headroom
* bench's, which it needed to carry the bias cell through the rise.
.option rshunt=1e12
VCC VCC 0 pwl(0 0 5n {vdd})

* data levels at L0
VHIGH HIGH 0 pwl(0 0 5n {vdd})
VLOW LOW 0 pwl(0 0 5n {vdd - 0.28})

* bias cells, open and trimmed up and down
* ADJ_OPEN has nothing else on it.
VADJ_UP ADJ_UP 0 0
VADJ_DOWN ADJ_DOWN 0 pwl(0 0 5n 1.7)
XVOPEN ADJ_OPEN VREF_OPEN VCC 0 clatch_vref_1
XVUP ADJ_UP VREF_UP VCC 0 clatch_vref_1
XVDOWN ADJ_DOWN VREF_DOWN VCC 0 clatch_vref_1

* hold the tails' bases low until 5 ns
* Each VHOLD keeps the bases about 1.1 V under VREF until the supply is up,
* so that no tail conducts into a collector with no supply, as VMREF does in
* the headroom bench.
VHOLD_OPEN VREF_OPEN BASE_OPEN pwl(0 1.1 5n 0)
VHOLD_UP VREF_UP BASE_UP pwl(0 1.1 5n 0)
VHOLD_DOWN VREF_DOWN BASE_DOWN pwl(0 1.1 5n 0)

* draw the base current of 16 more unit tails
* As RBLOCK in the roles bench, 11k draws about 100 uA at 1.1 V, 16 unit
* tails at the lowest beta of the sweep.
RBLOCK_OPEN BASE_OPEN 0 11k
RBLOCK_UP BASE_UP 0 11k
RBLOCK_DOWN BASE_DOWN 0 11k

* buffers, each supply through its own meter
VM1_OPEN VCC VCC1_OPEN 0
VM2_OPEN VCC VCC2_OPEN 0
VM1_UP VCC VCC1_UP 0
VM2_UP VCC VCC2_UP 0
VM1_DOWN VCC VCC1_DOWN 0
VM2_DOWN VCC VCC2_DOWN 0
X1OPEN HIGH LOW Y1_OPEN Y1_N_OPEN BASE_OPEN VCC1_OPEN 0 clatch_buf_1
X2OPEN HIGH LOW Y2_OPEN Y2_N_OPEN BASE_OPEN VCC2_OPEN 0 clatch_buf_2
X1UP HIGH LOW Y1_UP Y1_N_UP BASE_UP VCC1_UP 0 clatch_buf_1
X2UP HIGH LOW Y2_UP Y2_N_UP BASE_UP VCC2_UP 0 clatch_buf_2
X1DOWN HIGH LOW Y1_DOWN Y1_N_DOWN BASE_DOWN VCC1_DOWN 0 clatch_buf_1
X2DOWN HIGH LOW Y2_DOWN Y2_N_DOWN BASE_DOWN VCC2_DOWN 0 clatch_buf_2

.control
* settle every cell
option method=gear trtol=1
tran 50p 45n
let last = length(v(vcc)) - 1

* read every value with a sentinel
* A value that can't be read keeps 1e30. Every value must then lie within
* 1e29 either way, which also refuses INF, so one failed reading holds back
* every figure.
set readings = ( )
foreach trim open up down
  let tail1_$trim = 1e30
  let tail2_$trim = 1e30
  let tail1_$trim = i(vm1_$trim)[last] * 1000
  let tail2_$trim = i(vm2_$trim)[last] * 500
  set readings = ( $readings tail1_$trim tail2_$trim )
end
foreach trim up down
  let adj_$trim = 1e30
  let adj_$trim = i(vadj_$trim)[last] * 1e6
  set readings = ( $readings adj_$trim )
end
foreach device xq1 xq2 xq3 xqd3 xqh xqhd
  let ratio_$device = 1e30
  let ratio_$device = @q.xvopen.{$device}.qnpn13g2[ic] * 1000 / stated_$device
  set readings = ( $readings ratio_$device )
end
let vref_v = 1e30
let vref_v = v(vref_open)[last]
set readings = ( $readings vref_v )

* take each trimmed tail over the same buffer's open one
* A ratio keeps its sentinel if the open tail reads zero.
foreach trim up down
  foreach size 1 2
    let trim{$size}_$trim = 1e30
    let trim{$size}_$trim = tail{$size}_$trim / tail{$size}_open
    set readings = ( $readings trim{$size}_$trim )
  end
end

* count the values that are not finite
let unread = 0
foreach reading $readings
  let value = $reading
  let readable = 0
  if value < 1e29 and value > -1e29
    let readable = 1
  end
  if readable = 0
    let unread = unread + 1
  end
end

* refuse a run that stopped before its end
* ngspice keeps the values of a transient that gave up, so they would be
* read at the time it stopped.
let stop = 0
let stop = time[last]
if stop < 44.9e-9
  let unread = unread + 1
end

* pick the worst of the two buffers
let both = vector(2)
let both[0] = tail1_open
let both[1] = tail2_open
let tail_min_ma = vecmin(both)
let tail_max_ma = vecmax(both)
let both[0] = trim1_up
let both[1] = trim2_up
let trim_up_min = vecmin(both)
let both[0] = trim1_down
let both[1] = trim2_down
let trim_down_max = vecmax(both)
let both[0] = abs(adj_up)
let both[1] = abs(adj_down)
let adj_ua_max = vecmax(both)
let ratios = vector(6)
let ratios[0] = ratio_xq1
let ratios[1] = ratio_xq2
let ratios[2] = ratio_xq3
let ratios[3] = ratio_xqd3
let ratios[4] = ratio_xqh
let ratios[5] = ratio_xqhd
let current_ratio_max = vecmax(ratios)

* print the figures
if unread = 0
  echo "tail_min_ma = $&tail_min_ma"
  echo "tail_max_ma = $&tail_max_ma"
  echo "trim_up_min = $&trim_up_min"
  echo "trim_down_max = $&trim_down_max"
  echo "adj_ua_max = $&adj_ua_max"
  echo "current_ratio_max = $&current_ratio_max"
  echo "vref_v = $&vref_v"
else
  echo "bias: no figures, $&unread readings failed"
end
.endc
.end
