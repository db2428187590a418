Biaxo RX duty detector: decisions at 49.5 and 50.5 % and with cksb 30 ps early and late, both swap states

* ==============================================================================
* rx_dutydet.sp  detector decisions at the slicer clock pins
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd     vdd     0 {vdd}
vbench  vbench  0 {vdd}

* ------------------------------------------------------------------------------
* Sampler clocks, 1 GHz, through the final stages of rx_clk's buffers
* ------------------------------------------------------------------------------
* cks rises at 0.63 ns + k ns, high for half the period, so that a run
* starts near the latch's set. cksb is its complement moved by s_src, the
* shift at the sources, which the calibration run corrects for the drivers'
* own skew so that the pins see s. The drivers are rx_clk's last inverters,
* so the pins carry its edges at every corner.
.param s_src = 0
.param sw    = 0
.param icp   = {vdd/2}
.param icn   = {vdd/2}
.param tin   = 60p
vks     ks      0 pulse(0 {vdd} {0.13n - tin/2} {tin} {tin} {0.5n - tin} 1n)
vkb     kb      0 pulse({vdd} 0 {0.13n + s_src*1p - tin/2} {tin} {tin} {0.5n - tin} 1n)
xdrs    ks      cks  vbench 0 rx_dutydet_inv wn=5u wp=16u
xdrb    kb      cksb vbench 0 rx_dutydet_inv wn=3u wp=9.6u

* Samplers on the pins as in the receiver: the even data slicer and the
* error sampler on cks, the odd data slicer on cksb, codes at their middle,
* inputs 4 mV apart at the pad's mean level. They draw from vbench.
vslp    sl_p    0 {vdd - 0.148}
vsln    sl_n    0 {vdd - 0.152}
xsle    sl_p sl_n cks  0 0 0 0 0 vbench qe qeb vbench 0 rx_slicer_data
xslr    sl_p sl_n cks  0 0 0 0 0 vbench 0 0 0 0 0 0 vbench qr qrb vbench 0 rx_slicer
xslo    sl_p sl_n cksb 0 0 0 0 0 vbench qo qob vbench 0 rx_slicer_data
* cks: rx_des 3 fF and wire 10 fF; cksb: wire 10 fF
ccks    cks     0 13f
ccksb   cksb    0 10f

* ck250 at 250 MHz, rising 0.25 ns after cks as rx_clk's divider gives it,
* through rx_clk's ck250 driver
vkc     kc      0 pulse({vdd} 0 {0.88n - tin/2} {tin} {tin} {2n - tin} 4n)
xdrc    kc      ck   vbench 0 rx_dutydet_inv wn=1u wp=2u
cck     ck      0 7f

vswap   swap    0 {sw*vdd}

* ------------------------------------------------------------------------------
* Device
* ------------------------------------------------------------------------------
* the detector's own load on each pin is read through a 0 V source
vins    cks     cks_in  0
vinb    cksb    cksb_in 0
xdut cks_in cksb_in ck swap q vdd 0 rx_dutydet
cq      q       0 2f

* The averages start near their settled values, so that a decision costs a
* few ns where settling from vdd/2 costs about 80 ns. Each side starts at
* vdd x (0.54 +- 1.19 x (D - 0.5)) for a pin duty D, the common mode and
* gain of the averages settled over 80 ns at tt, plus the 1 GHz ripple of
* each node at the run's start, which the calibration run measures.
.param rp1 = 0
.param rn1 = 0
.param rp2 = 0
.param rn2 = 0
.ic v(xdut.m1p)={icp + rp1} v(xdut.avp)={icp + rp2} v(xdut.m1n)={icn + rn1} v(xdut.avn)={icn + rn2}
.ic v(xdut.lq)={(1 - sw)*vdd} v(xdut.lqb)={sw*vdd}

.control
set num_threads=1
option method=gear

* ------------------------------------------------------------------------------
* Calibration of the drivers' skew at s = 0
* ------------------------------------------------------------------------------
* Vectors made before the first run live in the constant plot and outlive
* each run's destroy.
let failed = 0
let vsup   = 0
let half   = 0
let skew   = 0
let hi     = 0
let lo     = 0
let s      = 0
let src    = 0
let w      = 0
let icp0   = 0
let icn0   = 0
let want   = 0
let wrong  = 0
let errors = 0
let point  = 0
let cks_load_ff  = 0
let cksb_load_ff = 0
let duty_pin_pct = 0
let diff_mv = 0
let ripple = 0*vector(4)
let shifts = 0*vector(8)
let swaps  = 0*vector(8)
let shifts[0] = -5
let shifts[1] = 5
let shifts[2] = -30
let shifts[3] = 30
let shifts[4] = -5
let shifts[5] = 5
let shifts[6] = -30
let shifts[7] = 30
let swaps[4] = 1
let swaps[5] = 1
let swaps[6] = 1
let swaps[7] = 1
tran 10p 3.2n
let vsup = mean(v(vdd))
let half = vsup/2
meas tran m_s when v(cks)=$&half rise=2
meas tran m_b when v(cksb)=$&half rise=3
let skew = (m_b - m_s)*1e12 - 500
if m_s < 0 | m_b < 0
  let failed = failed + 1
  let skew = 0
end

* ripple at the start phase: the mean of the node at 2 and 3 ns, where a
* linear drift cancels, less its mean over that period
meas tran r_a find v(xdut.m1p) at=2n
meas tran r_b find v(xdut.m1p) at=3n
meas tran r_m avg v(xdut.m1p) from=2n to=3n
let ripple[0] = (r_a + r_b)/2 - r_m
meas tran r_a find v(xdut.m1n) at=2n
meas tran r_b find v(xdut.m1n) at=3n
meas tran r_m avg v(xdut.m1n) from=2n to=3n
let ripple[1] = (r_a + r_b)/2 - r_m
meas tran r_a find v(xdut.avp) at=2n
meas tran r_b find v(xdut.avp) at=3n
meas tran r_m avg v(xdut.avp) from=2n to=3n
let ripple[2] = (r_a + r_b)/2 - r_m
meas tran r_a find v(xdut.avn) at=2n
meas tran r_b find v(xdut.avn) at=3n
meas tran r_m avg v(xdut.avn) from=2n to=3n
let ripple[3] = (r_a + r_b)/2 - r_m

* detector load, charge over swing on the rising edges at 1.63 and 2.13 ns
meas tran m_qs integ i(vins) from=1.5n to=1.9n
meas tran m_qb integ i(vinb) from=2.0n to=2.4n
let cks_load_ff  = 1e15*m_qs/vsup
let cksb_load_ff = 1e15*m_qb/vsup
destroy all

* ------------------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------------------
* q is read after the decisions of the ck edges at 0.88 and 4.88 ns. A point is
* wrong if either reading is wrong or q sits between the rails.
let hi = 0.8*vsup
let lo = 0.2*vsup
while point < 8
  let s = shifts[point]
  let src = s - skew
  let w = swaps[point]
  alterparam s_src = $&src
  alterparam sw = $&w

  let icp0 = vsup*(0.54 + 1.19*s/1000)
  let icn0 = vsup*(0.54 - 1.19*s/1000)
  if w > 0
    let icp0 = vsup*(0.54 - 1.19*s/1000)
    let icn0 = vsup*(0.54 + 1.19*s/1000)
  end
  alterparam icp = $&icp0
  alterparam icn = $&icn0

  * swap high puts the p side where the n side was
  let icp0 = ripple[0]*(1 - w) + ripple[1]*w
  let icn0 = ripple[1]*(1 - w) + ripple[0]*w
  alterparam rp1 = $&icp0
  alterparam rn1 = $&icn0
  let icp0 = ripple[2]*(1 - w) + ripple[3]*w
  let icn0 = ripple[3]*(1 - w) + ripple[2]*w
  alterparam rp2 = $&icp0
  alterparam rn2 = $&icn0
  reset

  * decision run
  tran 10p 5.6n
  meas tran m_s when v(cks)=$&half rise=2
  meas tran m_b when v(cksb)=$&half rise=3
  meas tran m_s2 when v(cks)=$&half rise=3
  let duty_pin_pct = 100*(m_b - m_s)/(m_s2 - m_s)
  meas tran q1 find v(q) at=4.8n
  meas tran q2 find v(q) at=5.6n
  meas tran d0 find v(xdut.avp) at=4.88n
  meas tran d1 find v(xdut.avn) at=4.88n
  let diff_mv = 1e3*(d0 - d1)
  let want = 1
  if s < 0
    let want = 0
  end
  if w > 0
    let want = 1 - want
  end
  let wrong = 0
  if q1 > lo & q1 < hi | q2 > lo & q2 < hi
    let wrong = 1
  end
  if want > 0 & (q1 < hi | q2 < hi)
    let wrong = 1
  end
  if want < 1 & (q1 > lo | q2 > lo)
    let wrong = 1
  end
  let errors = errors + wrong
  echo point $&point shift $&s swap $&w pin duty $&duty_pin_pct q $&q1 $&q2 expected $&want diff $&diff_mv mV
  print duty_pin_pct diff_mv
  destroy all
  let point = point + 1
end

if failed > 0
  echo rx_dutydet bench: calibration measurements failed
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let skew_ps = skew
let ripple_mv = 1e3*ripple[0]
print skew_ps ripple_mv cks_load_ff cksb_load_ff errors
.endc

.end
