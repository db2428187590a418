Biaxo RX duty detector trips: pin duty at which q toggles, swap low and high

* ==============================================================================
* dutydet_trips.sp  duty detector trips on a ramp of the spacing
* ==============================================================================
* Written by python3 -m biaxo.dutydet --deck benches/dutydet_trips.sp


* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd     vdd     0 {vdd}
vbench  vbench  0 {vdd}

* ------------------------------------------------------------------------------
* Sampler clocks, 1 GHz, through the final stages of rx_clk's buffers
* ------------------------------------------------------------------------------
* cks rises at 0.63 ns + k ns. cksb rises at 0.13 ns + k ns + s(t), high for
* half a period, where s(t) = s0 + rate x t at the sources. Both sources are
* one trapezoid of 60 ps edges, so the pins differ only by their drivers.
.param s0    = 0
.param rate  = 0
.param sw    = 0
.param tin   = 60p
.param icp1  = {vdd/2}
.param icn1  = {vdd/2}
.param icp2  = {vdd/2}
.param icn2  = {vdd/2}
.func high(x) {min(1, max(0, (0.25n + tin/2 - abs(x - floor(x/1n)*1n - 0.5n))/tin))}
bks     ks      0 v = {vdd}*(1 - high(time + 0.62n))
bkb     kb      0 v = {vdd}*(1 - high(time + 0.12n - ({s0} + {rate}*time*1e9)*1e-12))
bshift  shift   0 v = {s0} + {rate}*time*1e9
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

* ck250 at 250 MHz, rising 0.25 ns after cks as rx_clk's divider gives it
vkc     kc      0 pulse({vdd} 0 {0.88n - tin/2} {tin} {tin} {2n - tin} 4n)
xdrc    kc      ck   vbench 0 rx_dutydet_inv wn=1u wp=2u
cck     ck      0 7f

vswap   swap    0 {sw*vdd}

* ------------------------------------------------------------------------------
* Device
* ------------------------------------------------------------------------------
xdut cks cksb ck swap q vdd 0 rx_dutydet
cq      q       0 2f

* Averages on the ramp's lag, plus the 1 GHz ripple of each node at the
* run's start, which the calibration run measures.
.param rp1 = 0
.param rn1 = 0
.param rp2 = 0
.param rn2 = 0
.ic v(xdut.m1p)={icp1 + rp1} v(xdut.m1n)={icn1 + rn1} v(xdut.avp)={icp2 + rp2} v(xdut.avn)={icn2 + rn2}
.ic v(xdut.lq)={(1 - sw)*vdd} v(xdut.lqb)={sw*vdd}
.control
set num_threads=1
option method=gear


* ------------------------------------------------------------------------------
* Calibration of the drivers' skew at s = 0
* ------------------------------------------------------------------------------
* Vectors made before the first run live in the constant plot and outlive
* each run's destroy.
let failed   = 0
let repeated = 0
let garbled  = 0
let vsup     = 0
let half     = 0
let skew     = 0
let value    = 0
let sign     = 0
let start    = 0
let source   = 0
let delta    = 0
let period   = 0
let duty     = 0
let pin_pct  = vector(6)
let src_ps   = vector(6)
let src_end  = vector(6)
let first    = vector(6)
let node     = vector(4)
let ripple   = 0*vector(4)
tran 10p 3.2n
let vsup = mean(v(vdd))
let half = vsup/2
meas tran m_s when v(cks)=$&half rise=2
meas tran m_b when v(cksb)=$&half rise=3
let skew = (m_b - m_s)*1e12 - 500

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
destroy all

* ------------------------------------------------------------------------------
* Run 0: swap 0, locate, rate 0.5000 ps/ns
* ------------------------------------------------------------------------------
let sign = 1 - 2*0
let start = -13.0000
let value = vsup*(0.54 + sign*1.19*(-17.0000)/1000)
alterparam icp1 = $&value
let value = vsup*(0.54 - sign*1.19*(-17.0000)/1000)
alterparam icn1 = $&value
let value = vsup*(0.54 + sign*1.19*(-21.0000)/1000)
alterparam icp2 = $&value
let value = vsup*(0.54 - sign*1.19*(-21.0000)/1000)
alterparam icn2 = $&value
let value = ripple[0]*(1 - 0) + ripple[1]*0
alterparam rp1 = $&value
let value = ripple[1]*(1 - 0) + ripple[0]*0
alterparam rn1 = $&value
let value = ripple[2]*(1 - 0) + ripple[3]*0
alterparam rp2 = $&value
let value = ripple[3]*(1 - 0) + ripple[2]*0
alterparam rn2 = $&value
let source = start - skew

alterparam s0 = $&source
alterparam rate = 0.5000
alterparam sw = 0
reset
tran 10p 88n
let src_end[0] = source + (0.5000)*88
let m_t = -1
meas tran m_q0 find v(q) at=1.5n
meas tran m_t when v(q)=$&half cross=1 from=1.5n
let m_l = m_t
meas tran m_l when v(q)=$&half cross=last from=1.5n
if m_t < 0
  let failed = failed + 1
  let m_t = 1.5n
  let m_l = 1.5n
end
if m_l > m_t
  let repeated = repeated + 1
end
meas tran m_s find v(shift) at=$&m_t
let m_o = -1
let m_b = -1
let m_c = -1
let m_from = m_t - 1.5n
meas tran m_o when v(cks)=$&half rise=1 from=$&m_from
meas tran m_c when v(cks)=$&half rise=2 from=$&m_from
meas tran m_b when v(cksb)=$&half rise=1 from=$&m_o
let period = 0
let duty = 0
if m_o > 0 & m_b > m_o & m_c > m_b
  let period = (m_c - m_o)*1e12
end
if period > 900 & period < 1100
  let duty = 100*(m_b - m_o)/(m_c - m_o) + 100*(0.5000)*(m_t - m_b)*1e9/period
else
  let garbled = garbled + 1
end
let first[0] = m_q0/vsup
let pin_pct[0] = duty
let src_ps[0] = m_s
echo trip run 0 rate 0.5000 q after the first decision $&m_q0 toggle at $&m_t pin duty $&duty % source shift $&m_s ps

meas tran e_a find v(xdut.m1p) at=88n
meas tran e_b find v(xdut.m1n) at=88n
meas tran e_c find v(xdut.avp) at=88n
meas tran e_d find v(xdut.avn) at=88n
let node[0] = e_a
let node[1] = e_b
let node[2] = e_c
let node[3] = e_d
destroy all

* ------------------------------------------------------------------------------
* Run 1: swap 0, down, rate -0.5000 ps/ns, from run 0
* ------------------------------------------------------------------------------
let sign = 1 - 2*0
let start = 10*(pin_pct[0] - 50) + (-7.0000)
let source = start - skew
let delta = source - src_end[0] + (8.0000)
let value = node[0] + vsup*sign*1.19*delta/1000
alterparam icp1 = $&value
let value = node[1] - vsup*sign*1.19*delta/1000
alterparam icn1 = $&value
let delta = source - src_end[0] + (16.0000)
let value = node[2] + vsup*sign*1.19*delta/1000
alterparam icp2 = $&value
let value = node[3] - vsup*sign*1.19*delta/1000
alterparam icn2 = $&value
alterparam rp1 = 0
alterparam rn1 = 0
alterparam rp2 = 0
alterparam rn2 = 0

alterparam s0 = $&source
alterparam rate = -0.5000
alterparam sw = 0
reset
tran 10p 40n
let src_end[1] = source + (-0.5000)*40
let m_t = -1
meas tran m_q0 find v(q) at=1.5n
meas tran m_t when v(q)=$&half cross=1 from=1.5n
let m_l = m_t
meas tran m_l when v(q)=$&half cross=last from=1.5n
if m_t < 0
  let failed = failed + 1
  let m_t = 1.5n
  let m_l = 1.5n
end
if m_l > m_t
  let repeated = repeated + 1
end
meas tran m_s find v(shift) at=$&m_t
let m_o = -1
let m_b = -1
let m_c = -1
let m_from = m_t - 1.5n
meas tran m_o when v(cks)=$&half rise=1 from=$&m_from
meas tran m_c when v(cks)=$&half rise=2 from=$&m_from
meas tran m_b when v(cksb)=$&half rise=1 from=$&m_o
let period = 0
let duty = 0
if m_o > 0 & m_b > m_o & m_c > m_b
  let period = (m_c - m_o)*1e12
end
if period > 900 & period < 1100
  let duty = 100*(m_b - m_o)/(m_c - m_o) + 100*(-0.5000)*(m_t - m_b)*1e9/period
else
  let garbled = garbled + 1
end
let first[1] = m_q0/vsup
let pin_pct[1] = duty
let src_ps[1] = m_s
echo trip run 1 rate -0.5000 q after the first decision $&m_q0 toggle at $&m_t pin duty $&duty % source shift $&m_s ps

meas tran e_a find v(xdut.m1p) at=40n
meas tran e_b find v(xdut.m1n) at=40n
meas tran e_c find v(xdut.avp) at=40n
meas tran e_d find v(xdut.avn) at=40n
let node[0] = e_a
let node[1] = e_b
let node[2] = e_c
let node[3] = e_d
destroy all

* ------------------------------------------------------------------------------
* Run 2: swap 0, up, rate 0.5000 ps/ns, from run 1
* ------------------------------------------------------------------------------
let sign = 1 - 2*0
let start = 10*(pin_pct[1] - 50) + (7.0000)
let source = start - skew
let delta = source - src_end[1] + (-8.0000)
let value = node[0] + vsup*sign*1.19*delta/1000
alterparam icp1 = $&value
let value = node[1] - vsup*sign*1.19*delta/1000
alterparam icn1 = $&value
let delta = source - src_end[1] + (-16.0000)
let value = node[2] + vsup*sign*1.19*delta/1000
alterparam icp2 = $&value
let value = node[3] - vsup*sign*1.19*delta/1000
alterparam icn2 = $&value
alterparam rp1 = 0
alterparam rn1 = 0
alterparam rp2 = 0
alterparam rn2 = 0

alterparam s0 = $&source
alterparam rate = 0.5000
alterparam sw = 0
reset
tran 10p 40n
let src_end[2] = source + (0.5000)*40
let m_t = -1
meas tran m_q0 find v(q) at=1.5n
meas tran m_t when v(q)=$&half cross=1 from=1.5n
let m_l = m_t
meas tran m_l when v(q)=$&half cross=last from=1.5n
if m_t < 0
  let failed = failed + 1
  let m_t = 1.5n
  let m_l = 1.5n
end
if m_l > m_t
  let repeated = repeated + 1
end
meas tran m_s find v(shift) at=$&m_t
let m_o = -1
let m_b = -1
let m_c = -1
let m_from = m_t - 1.5n
meas tran m_o when v(cks)=$&half rise=1 from=$&m_from
meas tran m_c when v(cks)=$&half rise=2 from=$&m_from
meas tran m_b when v(cksb)=$&half rise=1 from=$&m_o
let period = 0
let duty = 0
if m_o > 0 & m_b > m_o & m_c > m_b
  let period = (m_c - m_o)*1e12
end
if period > 900 & period < 1100
  let duty = 100*(m_b - m_o)/(m_c - m_o) + 100*(0.5000)*(m_t - m_b)*1e9/period
else
  let garbled = garbled + 1
end
let first[2] = m_q0/vsup
let pin_pct[2] = duty
let src_ps[2] = m_s
echo trip run 2 rate 0.5000 q after the first decision $&m_q0 toggle at $&m_t pin duty $&duty % source shift $&m_s ps

meas tran e_a find v(xdut.m1p) at=40n
meas tran e_b find v(xdut.m1n) at=40n
meas tran e_c find v(xdut.avp) at=40n
meas tran e_d find v(xdut.avn) at=40n
let node[0] = e_a
let node[1] = e_b
let node[2] = e_c
let node[3] = e_d
destroy all

* ------------------------------------------------------------------------------
* Run 3: swap 1, locate, rate 0.5000 ps/ns
* ------------------------------------------------------------------------------
let sign = 1 - 2*1
let start = -13.0000
let value = vsup*(0.54 + sign*1.19*(-17.0000)/1000)
alterparam icp1 = $&value
let value = vsup*(0.54 - sign*1.19*(-17.0000)/1000)
alterparam icn1 = $&value
let value = vsup*(0.54 + sign*1.19*(-21.0000)/1000)
alterparam icp2 = $&value
let value = vsup*(0.54 - sign*1.19*(-21.0000)/1000)
alterparam icn2 = $&value
let value = ripple[0]*(1 - 1) + ripple[1]*1
alterparam rp1 = $&value
let value = ripple[1]*(1 - 1) + ripple[0]*1
alterparam rn1 = $&value
let value = ripple[2]*(1 - 1) + ripple[3]*1
alterparam rp2 = $&value
let value = ripple[3]*(1 - 1) + ripple[2]*1
alterparam rn2 = $&value
let source = start - skew

alterparam s0 = $&source
alterparam rate = 0.5000
alterparam sw = 1
reset
tran 10p 88n
let src_end[3] = source + (0.5000)*88
let m_t = -1
meas tran m_q0 find v(q) at=1.5n
meas tran m_t when v(q)=$&half cross=1 from=1.5n
let m_l = m_t
meas tran m_l when v(q)=$&half cross=last from=1.5n
if m_t < 0
  let failed = failed + 1
  let m_t = 1.5n
  let m_l = 1.5n
end
if m_l > m_t
  let repeated = repeated + 1
end
meas tran m_s find v(shift) at=$&m_t
let m_o = -1
let m_b = -1
let m_c = -1
let m_from = m_t - 1.5n
meas tran m_o when v(cks)=$&half rise=1 from=$&m_from
meas tran m_c when v(cks)=$&half rise=2 from=$&m_from
meas tran m_b when v(cksb)=$&half rise=1 from=$&m_o
let period = 0
let duty = 0
if m_o > 0 & m_b > m_o & m_c > m_b
  let period = (m_c - m_o)*1e12
end
if period > 900 & period < 1100
  let duty = 100*(m_b - m_o)/(m_c - m_o) + 100*(0.5000)*(m_t - m_b)*1e9/period
else
  let garbled = garbled + 1
end
let first[3] = m_q0/vsup
let pin_pct[3] = duty
let src_ps[3] = m_s
echo trip run 3 rate 0.5000 q after the first decision $&m_q0 toggle at $&m_t pin duty $&duty % source shift $&m_s ps

meas tran e_a find v(xdut.m1p) at=88n
meas tran e_b find v(xdut.m1n) at=88n
meas tran e_c find v(xdut.avp) at=88n
meas tran e_d find v(xdut.avn) at=88n
let node[0] = e_a
let node[1] = e_b
let node[2] = e_c
let node[3] = e_d
destroy all

* ------------------------------------------------------------------------------
* Run 4: swap 1, down, rate -0.5000 ps/ns, from run 3
* ------------------------------------------------------------------------------
let sign = 1 - 2*1
let start = 10*(pin_pct[3] - 50) + (-7.0000)
let source = start - skew
let delta = source - src_end[3] + (8.0000)
let value = node[0] + vsup*sign*1.19*delta/1000
alterparam icp1 = $&value
let value = node[1] - vsup*sign*1.19*delta/1000
alterparam icn1 = $&value
let delta = source - src_end[3] + (16.0000)
let value = node[2] + vsup*sign*1.19*delta/1000
alterparam icp2 = $&value
let value = node[3] - vsup*sign*1.19*delta/1000
alterparam icn2 = $&value
alterparam rp1 = 0
alterparam rn1 = 0
alterparam rp2 = 0
alterparam rn2 = 0

alterparam s0 = $&source
alterparam rate = -0.5000
alterparam sw = 1
reset
tran 10p 40n
let src_end[4] = source + (-0.5000)*40
let m_t = -1
meas tran m_q0 find v(q) at=1.5n
meas tran m_t when v(q)=$&half cross=1 from=1.5n
let m_l = m_t
meas tran m_l when v(q)=$&half cross=last from=1.5n
if m_t < 0
  let failed = failed + 1
  let m_t = 1.5n
  let m_l = 1.5n
end
if m_l > m_t
  let repeated = repeated + 1
end
meas tran m_s find v(shift) at=$&m_t
let m_o = -1
let m_b = -1
let m_c = -1
let m_from = m_t - 1.5n
meas tran m_o when v(cks)=$&half rise=1 from=$&m_from
meas tran m_c when v(cks)=$&half rise=2 from=$&m_from
meas tran m_b when v(cksb)=$&half rise=1 from=$&m_o
let period = 0
let duty = 0
if m_o > 0 & m_b > m_o & m_c > m_b
  let period = (m_c - m_o)*1e12
end
if period > 900 & period < 1100
  let duty = 100*(m_b - m_o)/(m_c - m_o) + 100*(-0.5000)*(m_t - m_b)*1e9/period
else
  let garbled = garbled + 1
end
let first[4] = m_q0/vsup
let pin_pct[4] = duty
let src_ps[4] = m_s
echo trip run 4 rate -0.5000 q after the first decision $&m_q0 toggle at $&m_t pin duty $&duty % source shift $&m_s ps

meas tran e_a find v(xdut.m1p) at=40n
meas tran e_b find v(xdut.m1n) at=40n
meas tran e_c find v(xdut.avp) at=40n
meas tran e_d find v(xdut.avn) at=40n
let node[0] = e_a
let node[1] = e_b
let node[2] = e_c
let node[3] = e_d
destroy all

* ------------------------------------------------------------------------------
* Run 5: swap 1, up, rate 0.5000 ps/ns, from run 4
* ------------------------------------------------------------------------------
let sign = 1 - 2*1
let start = 10*(pin_pct[4] - 50) + (7.0000)
let source = start - skew
let delta = source - src_end[4] + (-8.0000)
let value = node[0] + vsup*sign*1.19*delta/1000
alterparam icp1 = $&value
let value = node[1] - vsup*sign*1.19*delta/1000
alterparam icn1 = $&value
let delta = source - src_end[4] + (-16.0000)
let value = node[2] + vsup*sign*1.19*delta/1000
alterparam icp2 = $&value
let value = node[3] - vsup*sign*1.19*delta/1000
alterparam icn2 = $&value
alterparam rp1 = 0
alterparam rn1 = 0
alterparam rp2 = 0
alterparam rn2 = 0

alterparam s0 = $&source
alterparam rate = 0.5000
alterparam sw = 1
reset
tran 10p 40n
let src_end[5] = source + (0.5000)*40
let m_t = -1
meas tran m_q0 find v(q) at=1.5n
meas tran m_t when v(q)=$&half cross=1 from=1.5n
let m_l = m_t
meas tran m_l when v(q)=$&half cross=last from=1.5n
if m_t < 0
  let failed = failed + 1
  let m_t = 1.5n
  let m_l = 1.5n
end
if m_l > m_t
  let repeated = repeated + 1
end
meas tran m_s find v(shift) at=$&m_t
let m_o = -1
let m_b = -1
let m_c = -1
let m_from = m_t - 1.5n
meas tran m_o when v(cks)=$&half rise=1 from=$&m_from
meas tran m_c when v(cks)=$&half rise=2 from=$&m_from
meas tran m_b when v(cksb)=$&half rise=1 from=$&m_o
let period = 0
let duty = 0
if m_o > 0 & m_b > m_o & m_c > m_b
  let period = (m_c - m_o)*1e12
end
if period > 900 & period < 1100
  let duty = 100*(m_b - m_o)/(m_c - m_o) + 100*(0.5000)*(m_t - m_b)*1e9/period
else
  let garbled = garbled + 1
end
let first[5] = m_q0/vsup
let pin_pct[5] = duty
let src_ps[5] = m_s
echo trip run 5 rate 0.5000 q after the first decision $&m_q0 toggle at $&m_t pin duty $&duty % source shift $&m_s ps

meas tran e_a find v(xdut.m1p) at=40n
meas tran e_b find v(xdut.m1n) at=40n
meas tran e_c find v(xdut.avp) at=40n
meas tran e_d find v(xdut.avn) at=40n
let node[0] = e_a
let node[1] = e_b
let node[2] = e_c
let node[3] = e_d
destroy all

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* q must start on the side that the ramp leaves: low with swap low on the way
* up, and so on.
if first[0] > 0.2 | first[1] < 0.8 | first[2] > 0.2 | first[3] < 0.8 | first[4] > 0.2 | first[5] < 0.8
  echo dutydet trips: q started on the wrong side in a run
  quit 1
end
if failed > 0
  echo dutydet trips: q did not toggle in $&failed of 6 runs
  quit 1
end
if repeated > 0
  echo dutydet trips: q toggled more than once in $&repeated runs
  quit 1
end
if garbled > 0
  echo dutydet trips: the pin edges at the toggle were not found in $&garbled runs
  quit 1
end
let trip_straight_pct   = (pin_pct[1] + pin_pct[2])/2
let trip_swapped_pct    = (pin_pct[4] + pin_pct[5])/2
let chopped_offset_pct  = abs((trip_straight_pct + trip_swapped_pct)/2 - 50)
let source_straight_pct = 50 + (src_ps[1] + src_ps[2])/20
let source_swapped_pct  = 50 + (src_ps[4] + src_ps[5])/20
let source_offset_pct   = abs((source_straight_pct + source_swapped_pct)/2 - 50)
let lag_ps  = 10*(pin_pct[2] - pin_pct[1] + pin_pct[5] - pin_pct[4])/4
let skew_ps = skew
print trip_straight_pct trip_swapped_pct chopped_offset_pct source_straight_pct source_swapped_pct source_offset_pct lag_ps skew_ps
.endc

.end
