* Headroom at both ends of the trim range
* Two copies of clatch_vref_1, one with VREF_ADJ at VEE and one with it at
* VEE + 1.7 V, each feed the level shift and both buffers in their two input
* states. A trimmed tail carries more or less current than the cell was
* sized for, so the drops over its resistors move and its VCE with them.
.include $ROOT/cells/clatch_vref_1.spice
.include $ROOT/cells/clatch_buf_1.spice
.include $ROOT/cells/clatch_buf_2.spice
.include $ROOT/cells/clatch_lshift_1.spice

* The figures come from the end of a 45 ns transient, with the sources,
* shunt and integration of the headroom bench, for the same reasons.
.option rshunt=1e12
VCC VCC 0 pwl(0 0 5n {vdd})

* data levels at L0
VHIGH HIGH 0 pwl(0 0 5n {vdd})
VLOW LOW 0 pwl(0 0 5n {vdd - 0.28})

* bias cells trimmed up and down
VADJ_UP ADJ_UP 0 0
VADJ_DOWN ADJ_DOWN 0 pwl(0 0 5n 1.7)
XBUP ADJ_UP VREF_BIAS_UP VCC 0 clatch_vref_1
XBDOWN ADJ_DOWN VREF_BIAS_DOWN VCC 0 clatch_vref_1

* hold the tails' bases low until 5 ns
* As VMREF in the headroom bench, each keeps VREF about 1.1 V under the bias
* cell's output until the supply is up.
VHOLD_UP VREF_BIAS_UP VREF_UP pwl(0 1.1 5n 0)
VHOLD_DOWN VREF_BIAS_DOWN VREF_DOWN pwl(0 1.1 5n 0)

* cells trimmed up, in both input states
X1AU HIGH LOW Y1AU Y1AU_N VREF_UP VCC 0 clatch_buf_1
X1BU LOW HIGH Y1BU Y1BU_N VREF_UP VCC 0 clatch_buf_1
X2AU HIGH LOW Y2AU Y2AU_N VREF_UP VCC 0 clatch_buf_2
X2BU LOW HIGH Y2BU Y2BU_N VREF_UP VCC 0 clatch_buf_2
X5AU HIGH LOW Y5AU Y5AU_N VREF_UP VCC 0 clatch_lshift_1
X5BU LOW HIGH Y5BU Y5BU_N VREF_UP VCC 0 clatch_lshift_1

* cells trimmed down, in both input states
X1AD HIGH LOW Y1AD Y1AD_N VREF_DOWN VCC 0 clatch_buf_1
X1BD LOW HIGH Y1BD Y1BD_N VREF_DOWN VCC 0 clatch_buf_1
X2AD HIGH LOW Y2AD Y2AD_N VREF_DOWN VCC 0 clatch_buf_2
X2BD LOW HIGH Y2BD Y2BD_N VREF_DOWN VCC 0 clatch_buf_2
X5AD HIGH LOW Y5AD Y5AD_N VREF_DOWN VCC 0 clatch_lshift_1
X5BD LOW HIGH Y5BD Y5BD_N VREF_DOWN VCC 0 clatch_lshift_1

.control
* settle every cell
option method=gear trtol=1
tran 50p 45n
let last = length(v(vcc)) - 1

* collector-emitter voltage of every HBT
let vce_x1au_xq1 = v(y1au_n) - v(x1au.e)
let vce_x1au_xq2 = v(y1au) - v(x1au.e)
let vce_x1au_xqd = v(x1au.e) - v(x1au.t)
let vce_x1au_xqt = v(x1au.t) - v(x1au.s)
let vce_x1bu_xq1 = v(y1bu_n) - v(x1bu.e)
let vce_x1bu_xq2 = v(y1bu) - v(x1bu.e)
let vce_x1bu_xqd = v(x1bu.e) - v(x1bu.t)
let vce_x1bu_xqt = v(x1bu.t) - v(x1bu.s)
let vce_x2au_xq1 = v(y2au_n) - v(x2au.e)
let vce_x2au_xq2 = v(y2au) - v(x2au.e)
let vce_x2au_xqd = v(x2au.e) - v(x2au.t)
let vce_x2au_xqt = v(x2au.t) - v(x2au.s)
let vce_x2bu_xq1 = v(y2bu_n) - v(x2bu.e)
let vce_x2bu_xq2 = v(y2bu) - v(x2bu.e)
let vce_x2bu_xqd = v(x2bu.e) - v(x2bu.t)
let vce_x2bu_xqt = v(x2bu.t) - v(x2bu.s)
let vce_x5au_xqf1 = v(vcc) - v(y5au)
let vce_x5au_xqf2 = v(vcc) - v(x5au.ofs)
let vce_x5au_xqs1 = v(x5au.c1) - v(x5au.e1)
let vce_x5au_xqs2 = v(x5au.c2) - v(x5au.e2)
let vce_x5bu_xqf1 = v(vcc) - v(y5bu)
let vce_x5bu_xqf2 = v(vcc) - v(x5bu.ofs)
let vce_x5bu_xqs1 = v(x5bu.c1) - v(x5bu.e1)
let vce_x5bu_xqs2 = v(x5bu.c2) - v(x5bu.e2)
let vce_xbup_xq1 = v(xbup.b)
let vce_xbup_xq2 = v(xbup.c2) - v(xbup.e2)
let vce_xbup_xq3 = v(xbup.c3)
let vce_xbup_xqd3 = v(xbup.g) - v(xbup.c3)
let vce_xbup_xqh = v(xbup.hd) - v(vref_bias_up)
let vce_xbup_xqhd = v(vcc) - v(xbup.hd)
let vce_x1ad_xq1 = v(y1ad_n) - v(x1ad.e)
let vce_x1ad_xq2 = v(y1ad) - v(x1ad.e)
let vce_x1ad_xqd = v(x1ad.e) - v(x1ad.t)
let vce_x1ad_xqt = v(x1ad.t) - v(x1ad.s)
let vce_x1bd_xq1 = v(y1bd_n) - v(x1bd.e)
let vce_x1bd_xq2 = v(y1bd) - v(x1bd.e)
let vce_x1bd_xqd = v(x1bd.e) - v(x1bd.t)
let vce_x1bd_xqt = v(x1bd.t) - v(x1bd.s)
let vce_x2ad_xq1 = v(y2ad_n) - v(x2ad.e)
let vce_x2ad_xq2 = v(y2ad) - v(x2ad.e)
let vce_x2ad_xqd = v(x2ad.e) - v(x2ad.t)
let vce_x2ad_xqt = v(x2ad.t) - v(x2ad.s)
let vce_x2bd_xq1 = v(y2bd_n) - v(x2bd.e)
let vce_x2bd_xq2 = v(y2bd) - v(x2bd.e)
let vce_x2bd_xqd = v(x2bd.e) - v(x2bd.t)
let vce_x2bd_xqt = v(x2bd.t) - v(x2bd.s)
let vce_x5ad_xqf1 = v(vcc) - v(y5ad)
let vce_x5ad_xqf2 = v(vcc) - v(x5ad.ofs)
let vce_x5ad_xqs1 = v(x5ad.c1) - v(x5ad.e1)
let vce_x5ad_xqs2 = v(x5ad.c2) - v(x5ad.e2)
let vce_x5bd_xqf1 = v(vcc) - v(y5bd)
let vce_x5bd_xqf2 = v(vcc) - v(x5bd.ofs)
let vce_x5bd_xqs1 = v(x5bd.c1) - v(x5bd.e1)
let vce_x5bd_xqs2 = v(x5bd.c2) - v(x5bd.e2)
let vce_xbdown_xq1 = v(xbdown.b)
let vce_xbdown_xq2 = v(xbdown.c2) - v(xbdown.e2)
let vce_xbdown_xq3 = v(xbdown.c3)
let vce_xbdown_xqd3 = v(xbdown.g) - v(xbdown.c3)
let vce_xbdown_xqh = v(xbdown.hd) - v(vref_bias_down)
let vce_xbdown_xqhd = v(vcc) - v(xbdown.hd)

* instance and device of every HBT, trimmed up and then down
set hbts = ( )
set hbts = ( $hbts x1au xq1 x1au xq2 x1au xqd x1au xqt )
set hbts = ( $hbts x1bu xq1 x1bu xq2 x1bu xqd x1bu xqt )
set hbts = ( $hbts x2au xq1 x2au xq2 x2au xqd x2au xqt )
set hbts = ( $hbts x2bu xq1 x2bu xq2 x2bu xqd x2bu xqt )
set hbts = ( $hbts x5au xqf1 x5au xqf2 x5au xqs1 x5au xqs2 )
set hbts = ( $hbts x5bu xqf1 x5bu xqf2 x5bu xqs1 x5bu xqs2 )
set hbts = ( $hbts xbup xq1 xbup xq2 xbup xq3 xbup xqd3 xbup xqh xbup xqhd )
set hbts = ( $hbts x1ad xq1 x1ad xq2 x1ad xqd x1ad xqt )
set hbts = ( $hbts x1bd xq1 x1bd xq2 x1bd xqd x1bd xqt )
set hbts = ( $hbts x2ad xq1 x2ad xq2 x2ad xqd x2ad xqt )
set hbts = ( $hbts x2bd xq1 x2bd xq2 x2bd xqd x2bd xqt )
set hbts = ( $hbts x5ad xqf1 x5ad xqf2 x5ad xqs1 x5ad xqs2 )
set hbts = ( $hbts x5bd xqf1 x5bd xqf2 x5bd xqs1 x5bd xqs2 )
set hbts = ( $hbts xbdown xq1 xbdown xq2 xbdown xq3 xbdown xqd3 xbdown xqh xbdown xqhd )

* take the highest VCE over every HBT, conducting or idle
* An HBT whose VCE can't be read keeps its sentinel, which holds back every
* figure.
set figures = ( )
let unread = 0
let vce_max = -1e3
let position = 0
foreach item $hbts
  if position = 0
    set stage = $item
    let position = 1
  else
    let position = 0
    let vce = 1e30
    let vce = vce_{$stage}_{$item}[last]
    let vce_{$stage}_$item = vce
    if vce = 1e30
      let unread = unread + 1
    end
    set figures = ( $figures vce_{$stage}_$item )
    if vce > vce_max
      let vce_max = vce
    end
  end
end

* refuse a run that stopped before its end
let stop = 0
let stop = time[last]
if stop < 44.9e-9
  let unread = unread + 1
end

* print every HBT, then the figure
if unread = 0
  foreach figure $figures
    let value = $figure
    echo "$figure = $&value"
  end
  echo "vce_max = $&vce_max"
else
  echo "trim: no figures, $&unread readings failed"
end
.endc
.end
