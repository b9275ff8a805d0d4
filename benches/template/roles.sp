* Headroom of every HBT role of the template
.include $ROOT/cells/clatch_vref_1.spice
.include $ROOT/benches/template/buffer.sp
.include $ROOT/benches/template/latch.sp
.include $ROOT/benches/template/follower.sp
.include $ROOT/benches/template/vref.sp
.include $ROOT/benches/template/outpair.sp

* bias every stage but the reference prototype from the library's bias cell
* The figures come from the end of a transient, as in benches/headroom.sp,
* because the operating point search failed at scattered points of the
* sweep. Every source rises from zero over 5 ns, VHOLD keeps VREF near zero
* until then, and the run settles for seven thermal time constants.
* The truncation tolerance of 1 (trtol, against ngspice's 7) carried the
* bias cell's XQ3 through the rise at hbt wcs, -40 C, 3.15 V, where the run
* stopped on a timestep too small.
VCC VCC 0 pwl(0 0 5n {vdd})
XBIAS ADJ VREF_BIAS VCC 0 clatch_vref_1
VHOLD VREF_BIAS VREF pwl(0 1.1 5n 0)

* drive the buffers at L0
VHIGH HIGH 0 pwl(0 0 5n {vdd})
VLOW LOW 0 pwl(0 0 5n {vdd - 0.28})

* run the buffers in both input states
* The first buffer gives the L0 levels of the stages below.
XB1 HIGH LOW L0H L0L VREF VCC 0 template_buffer
XB2 LOW HIGH B2Y B2Y_N VREF VCC 0 template_buffer

* shift L0 to L1
XF1 L0H L1H VREF VCC 0 template_follower
XF2 L0L L1L VREF VCC 0 template_follower

* run latches transparent with D high and low, then holding Q high and low
* A holding latch is bistable, so the holding latches are written first:
* VWRITE lifts their CLK over CLK_N until 8 ns and lets it go by 10 ns.
XL1 L0H L0L L1H L1L Q_XL1 QN_XL1 VREF VCC 0 template_latch
XL2 L0L L0H L1H L1L Q_XL2 QN_XL2 VREF VCC 0 template_latch
VWRITE WRITE L1L pwl(0 0 5n 0.6 8n 0.6 10n 0)
XL3 L0H L0L WRITE L1H Q_XL3 QN_XL3 VREF VCC 0 template_latch
XL4 L0L L0H WRITE L1H Q_XL4 QN_XL4 VREF VCC 0 template_latch

* drive the output pairs from the followers
XO1 L1H L1L Y_XO1 YN_XO1 VREF VCC 0 template_outpair
XO2 L1L L1H Y_XO2 YN_XO2 VREF VCC 0 template_outpair

* bias the library buffer from the reference prototype
* RBLOCK draws the base current of 16 more unit tails at the lowest beta of
* the sweep, 6.2 uA each, about 99 uA at 1.1 V. It is a resistor, so that no
* ideal current source pulls on VREFV while the operating point is searched.
XV VREFV VCC 0 template_vref
XLIB B2Y B2Y_N LIBY LIBY_N VREFV VCC 0 clatch_buf_1
RBLOCK VREFV 0 11k

* Tie every node to ground through 1 Tohm, 3 pA at 3 V, to help the
* operating point search. Without it the search failed at isolated points
* of the sweep (hbt typ, res wcs, 125 C, 3.15 V, for one).
.option rshunt=1e12

.control
* write the holding latches, then release them
option method=gear trtol=1
tran 50p 45n
let last = length(v(vcc)) - 1

* list the role, instance, device, collector and emitter of every HBT
set hbts = ( buffer xb1 xq1 l0l xb1.e  buffer xb1 xq2 l0h xb1.e )
set hbts = ( $hbts buffer xb2 xq1 b2y_n xb2.e  buffer xb2 xq2 b2y xb2.e )
foreach stage xb1 xb2
  set hbts = ( $hbts buffer $stage xqd {$stage}.e {$stage}.t  buffer $stage xqt {$stage}.t {$stage}.s )
end
set hbts = ( $hbts follower xf1 xqf vcc l1h  follower xf2 xqf vcc l1l )
foreach stage xf1 xf2
  set hbts = ( $hbts follower $stage xqs {$stage}.c {$stage}.s )
end
foreach stage xl1 xl2 xl3 xl4
  set hbts = ( $hbts latch $stage xqd1 qn_$stage {$stage}.data  latch $stage xqd2 q_$stage {$stage}.data )
  set hbts = ( $hbts latch $stage xqh1 qn_$stage {$stage}.hold  latch $stage xqh2 q_$stage {$stage}.hold )
  set hbts = ( $hbts latch $stage xqc1 {$stage}.data {$stage}.t  latch $stage xqc2 {$stage}.hold {$stage}.t )
  set hbts = ( $hbts latch $stage xqt {$stage}.t {$stage}.s )
end
foreach stage xo1 xo2
  set hbts = ( $hbts outpair $stage xqd1 yn_$stage {$stage}.c1  outpair $stage xqd2 y_$stage {$stage}.c2 )
  set hbts = ( $hbts outpair $stage xq1 {$stage}.c1 {$stage}.e  outpair $stage xq2 {$stage}.c2 {$stage}.e )
  set hbts = ( $hbts outpair $stage xqt {$stage}.e {$stage}.s )
end
set hbts = ( $hbts vref xv xqref xv.c xv.s  vref xv xqh xv.d vrefv  vref xv xqd vcc xv.d )

* clear the figures of every role
foreach role buffer latch follower vref outpair
  let {$role}_count = 0
  let {$role}_conducting = 0
  let {$role}_idle = 0
  let {$role}_vce_max = 0
  let {$role}_vce_min = 0
  let {$role}_idle_vce_min = 0
end

* judge every HBT's VCE by role, the floor only at 0.05 mA or more
* A net or device that can't be read leaves its sentinel in place, which
* holds back every figure.
set figures = ( )
let unread = 0
let position = 0
foreach item $hbts
  let slot = position - 5 * floor(position / 5)
  let position = position + 1
  if slot = 0
    set role = $item
  end
  if slot = 1
    set stage = $item
  end
  if slot = 2
    set device = $item
  end
  if slot = 3
    set collector = $item
  end
  if slot = 4
    let vce = 1e30
    let current = 1e30
    let vce = v($collector)[last] - v($item)[last]
    let current = @q.{$stage}.{$device}.qnpn13g2[ic]
    if vce = 1e30 or current = 1e30
      let unread = unread + 1
    end
    let vce_{$stage}_$device = vce
    set figures = ( $figures vce_{$stage}_$device )
    let count = {$role}_count
    let highest = {$role}_vce_max
    if count = 0 or vce > highest
      let {$role}_vce_max = vce
    end
    let {$role}_count = count + 1
    if current >= 50e-6
      let count = {$role}_conducting
      let lowest = {$role}_vce_min
      if count = 0 or vce < lowest
        let {$role}_vce_min = vce
      end
      let {$role}_conducting = count + 1
    else
      let count = {$role}_idle
      let lowest = {$role}_idle_vce_min
      if count = 0 or vce < lowest
        let {$role}_idle_vce_min = vce
      end
      let {$role}_idle = count + 1
    end
  end
end

* refuse a run that stopped before the write was released
let released = 1
let released = v(write)[last] - v(l1l)[last]
if abs(released) > 1e-6
  let unread = unread + 1
end

* take the single-ended latch swing across the two states
let swing = vector(4) + 1e30
let swing[0] = v(q_xl1)[last] - v(q_xl2)[last]
let swing[1] = v(qn_xl2)[last] - v(qn_xl1)[last]
let swing[2] = v(q_xl3)[last] - v(q_xl4)[last]
let swing[3] = v(qn_xl4)[last] - v(qn_xl3)[last]
let latch_swing_min = vecmin(swing)
let highest = vecmax(swing)
if highest = 1e30
  let unread = unread + 1
end

* print every HBT, then each role's extremes
* The idle floor is printed only for a role that has idle HBTs.
if unread = 0
  foreach figure $figures
    let value = $figure
    echo "$figure = $&value"
  end
  foreach role buffer latch follower vref outpair
    let count = {$role}_count
    if count > 0
      let value = {$role}_vce_max
      echo "{$role}_vce_max = $&value"
    end
    let count = {$role}_conducting
    if count > 0
      let value = {$role}_vce_min
      echo "{$role}_vce_min = $&value"
    end
    let count = {$role}_idle
    if count > 0
      let value = {$role}_idle_vce_min
      echo "{$role}_idle_vce_min = $&value"
    end
  end
  echo "latch_swing_min = $&latch_swing_min"
else
  echo "roles: no figures, $&unread readings failed"
end
.endc
.end
