rx_slicer testbench: data and error samplers, timing, trim and threshold laws, kickback
* ==============================================================================
* rx_slicer.sp  timing, trim and threshold of both slicer variants
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Only the timing slicer (xa) runs from vdd, so that i(vdd) is one slicer's.
* The code drivers have their own supply vdig.
vdd    vdd    0  {vdd}
vbench vbench 0  {vdd}
vdig   vdig   0  {vdd}
vhi    hi     0  {vdd}

* level codes of each corner's lane, also as voltages for the printout
.include rx_slicer_levels.inc
vone_tt    one_tt    0 {one_code_tt}
vzero_tt   zero_tt   0 {zero_code_tt}
vone_slow  one_slow  0 {one_code_slow}
vzero_slow zero_slow 0 {zero_code_slow}
vone_fast  one_fast  0 {one_code_fast}
vzero_fast zero_fast 0 {zero_code_fast}

* ------------------------------------------------------------------------------
* Clock and inputs
* ------------------------------------------------------------------------------
* Clock of 40 ps edges through 100 ohm at every slicer. Inputs sit at the pad's
* common mode (vdd - 0.15 V) and each leg has the pad's 25 ohm source. Clock
* edge k crosses mid-supply near 220 + 1000 k ps.
vck  ck_src 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
vwin win 0 pulse(0 1 {wstart} 1p 1p 200p 1n)
vcm  cm 0 {vdd - 0.15}

* ------------------------------------------------------------------------------
* Threshold search
* ------------------------------------------------------------------------------
* Each slicer's level l is moved by its own q while win is high, 730 to 930 ps
* after each clock edge. After edges 0 to 9 the level moves by half its span,
* a quarter and so on, down if q is high and up if it is low (successive
* approximation). With ramp = 1 the level then drops by 1/128 of the span and
* climbs by 1/1024 of the span after each of edges 11 to 25, so that edges 11
* to 26 see a slow ramp that crosses the threshold from below, as a calibration
* vote does with a steady input. A latch that keeps a little of its previous
* decision biases a successive approximation by a different amount at every
* code, and the ramp does not. The pulse win gives the simulator breakpoints,
* so each move is exact.
.param wstart = 0.95n
.subckt rx_slicer_bench_search q l hi win span=0.1 ramp=1
bstep 0 l i = v(win)*1p/201p*span*(floor((time - wstart)/1n) < 10
+ ? (v(q) > v(hi)/2 ? -1 : 1)*pow(2, -floor((time - wstart)/1n) - 1)
+ : ramp*(floor((time - wstart)/1n) < 11 ? -1/128 : (floor((time - wstart)/1n) < 26 ? 1/1024 : 0)))
cl l 0 1p
rl l 0 1e12
.ends rx_slicer_bench_search

.subckt rx_slicer_bench_leg d cm ck inp inn ckin
ep ap cm d 0 0.5
en an cm d 0 -0.5
rp ap inp 25
rn an inn 25
rck ck ckin 100
.ends rx_slicer_bench_leg

* ------------------------------------------------------------------------------
* Code pins
* ------------------------------------------------------------------------------
* Every code pin is driven as the placed logic drives it, by the kit's
* sg13g2_buf_1 with the flow's 10 fF output load, from the digital supply.
.subckt rx_slicer_bench_pin pin vdig bit=0
vcode a 0 {bit*vdd}
xbuf pin a vdig 0 sg13g2_buf_1
cpin pin 0 10f
.ends rx_slicer_bench_pin

.subckt rx_slicer_bench_data l q cm ck_src hi win vsl vdig trim=32 span=0.096
xsearch q l hi win rx_slicer_bench_search span={span}
xleg l cm ck_src inp inn ck rx_slicer_bench_leg
xtr0 tr0 vdig rx_slicer_bench_pin bit={floor(trim/1) - 2*floor(trim/2)}
xtr1 tr1 vdig rx_slicer_bench_pin bit={floor(trim/2) - 2*floor(trim/4)}
xtr2 tr2 vdig rx_slicer_bench_pin bit={floor(trim/4) - 2*floor(trim/8)}
xtr3 tr3 vdig rx_slicer_bench_pin bit={floor(trim/8) - 2*floor(trim/16)}
xtr4 tr4 vdig rx_slicer_bench_pin bit={floor(trim/16) - 2*floor(trim/32)}
xtr5 tr5 vdig rx_slicer_bench_pin bit={floor(trim/32) - 2*floor(trim/64)}
xs inp inn ck tr0 tr1 tr2 tr3 tr4 tr5 q qb vsl 0 rx_slicer_data
cq q 0 15f
.ends rx_slicer_bench_data

* The search of an error sampler away from code 64 starts from the nominal
* threshold of its code (3.9 mV a code), so that a span of 0.4 V resolves
* about 0.4 mV and still reaches every corner's law. Its successive
* approximation can end 2 mV from the threshold at slow, which a ramp of a
* narrower span misses. Codes 0 and 127 search from zero over 0.8 V, since a
* search centred on them drives one input above the supply.
.subckt rx_slicer_bench_error d q cm ck_src hi win vsl vdig trim=32 thr=64 span=0.4 guess=1
xsearch q l hi win rx_slicer_bench_search span={span}
vlevel d l {guess*(thr - 64)*3.9m}
xleg d cm ck_src inp inn ck rx_slicer_bench_leg
xtr0 tr0 vdig rx_slicer_bench_pin bit={floor(trim/1) - 2*floor(trim/2)}
xtr1 tr1 vdig rx_slicer_bench_pin bit={floor(trim/2) - 2*floor(trim/4)}
xtr2 tr2 vdig rx_slicer_bench_pin bit={floor(trim/4) - 2*floor(trim/8)}
xtr3 tr3 vdig rx_slicer_bench_pin bit={floor(trim/8) - 2*floor(trim/16)}
xtr4 tr4 vdig rx_slicer_bench_pin bit={floor(trim/16) - 2*floor(trim/32)}
xtr5 tr5 vdig rx_slicer_bench_pin bit={floor(trim/32) - 2*floor(trim/64)}
xth0 th0 vdig rx_slicer_bench_pin bit={floor(thr/1) - 2*floor(thr/2)}
xth1 th1 vdig rx_slicer_bench_pin bit={floor(thr/2) - 2*floor(thr/4)}
xth2 th2 vdig rx_slicer_bench_pin bit={floor(thr/4) - 2*floor(thr/8)}
xth3 th3 vdig rx_slicer_bench_pin bit={floor(thr/8) - 2*floor(thr/16)}
xth4 th4 vdig rx_slicer_bench_pin bit={floor(thr/16) - 2*floor(thr/32)}
xth5 th5 vdig rx_slicer_bench_pin bit={floor(thr/32) - 2*floor(thr/64)}
xth6 th6 vdig rx_slicer_bench_pin bit={floor(thr/64) - 2*floor(thr/128)}
xs inp inn ck tr0 tr1 tr2 tr3 tr4 tr5 th0 th1 th2 th3 th4 th5 th6 q qb vsl 0 rx_slicer
cq q 0 15f
.ends rx_slicer_bench_error

* ------------------------------------------------------------------------------
* Slicers under test
* ------------------------------------------------------------------------------
* data slicers, trim codes 0, 15, 16, 31, 32, 33 and 63
x0 l0 q0 cm ck_src hi win vbench vdig rx_slicer_bench_data trim=0
x1 l1 q1 cm ck_src hi win vbench vdig rx_slicer_bench_data trim=15
x2 l2 q2 cm ck_src hi win vbench vdig rx_slicer_bench_data trim=16
x3 l3 q3 cm ck_src hi win vbench vdig rx_slicer_bench_data trim=31
x4 l4 q4 cm ck_src hi win vbench vdig rx_slicer_bench_data trim=32
x5 l5 q5 cm ck_src hi win vbench vdig rx_slicer_bench_data trim=33
x6 l6 q6 cm ck_src hi win vbench vdig rx_slicer_bench_data trim=63

* error samplers at threshold code 64, trim codes 0, 31, 32 and 63
x7 l7 q7 cm ck_src hi win vbench vdig rx_slicer_bench_error trim=0 span=0.096
x8 l8 q8 cm ck_src hi win vbench vdig rx_slicer_bench_error trim=31 span=0.096
x9 l9 q9 cm ck_src hi win vbench vdig rx_slicer_bench_error trim=32 span=0.096
x10 l10 q10 cm ck_src hi win vbench vdig rx_slicer_bench_error trim=63 span=0.096

* error samplers at trim code 32 across the threshold's carries
x11 l11 q11 cm ck_src hi win vbench vdig rx_slicer_bench_error thr=0 span=0.8 guess=0
x12 l12 q12 cm ck_src hi win vbench vdig rx_slicer_bench_error thr=31
x13 l13 q13 cm ck_src hi win vbench vdig rx_slicer_bench_error thr=32
x14 l14 q14 cm ck_src hi win vbench vdig rx_slicer_bench_error thr=63
x15 l15 q15 cm ck_src hi win vbench vdig rx_slicer_bench_error thr=65
x16 l16 q16 cm ck_src hi win vbench vdig rx_slicer_bench_error thr=95
x17 l17 q17 cm ck_src hi win vbench vdig rx_slicer_bench_error thr=96
x18 l18 q18 cm ck_src hi win vbench vdig rx_slicer_bench_error thr=127 span=0.8 guess=0

* error samplers at the codes of the lane's '1' and '0' levels
x19 l19 q19 cm ck_src hi win vbench vdig rx_slicer_bench_error thr={one_code_tt}
x20 l20 q20 cm ck_src hi win vbench vdig rx_slicer_bench_error thr={zero_code_tt}
x21 l21 q21 cm ck_src hi win vbench vdig rx_slicer_bench_error thr={one_code_slow}
x22 l22 q22 cm ck_src hi win vbench vdig rx_slicer_bench_error thr={zero_code_slow}
x23 l23 q23 cm ck_src hi win vbench vdig rx_slicer_bench_error thr={one_code_fast}
x24 l24 q24 cm ck_src hi win vbench vdig rx_slicer_bench_error thr={zero_code_fast}

* ------------------------------------------------------------------------------
* Timing slicer
* ------------------------------------------------------------------------------
* A data slicer at the middle code finds its threshold by successive
* approximation, and from edge 12 its input alternates about it.
xwa qa la hi win rx_slicer_bench_search span=0.096 ramp=0
vpat pat 0 pwl(
+ 0 0 11.7n 0 11.74n 1m 12.70n 1m 12.74n -1m 13.70n -1m
+ 13.74n 1m 14.70n 1m 14.74n -1m 15.70n -1m 15.74n 10m 16.70n 10m
+ 16.74n -10m 17.70n -10m 17.74n 10m 18.70n 10m 18.74n -10m 19.70n -10m
+ 19.74n 1m 20.70n 1m 20.74n -1m 21.70n -1m 21.74n 0.5m 22.70n 0.5m
+ 22.74n -0.5m 23.70n -0.5m 23.74n 0.2m 24.70n 0.2m 24.74n -0.2m 25.70n -0.2m
+ 25.74n 0.1m 26.70n 0.1m 26.74n -0.1m 27.70n -0.1m
+ )
bda da 0 v = v(la) + v(pat)
xla da cm ck_src inpa inna cka rx_slicer_bench_leg
xta0 tra0 vdig rx_slicer_bench_pin bit=0
xta1 tra1 vdig rx_slicer_bench_pin bit=0
xta2 tra2 vdig rx_slicer_bench_pin bit=0
xta3 tra3 vdig rx_slicer_bench_pin bit=0
xta4 tra4 vdig rx_slicer_bench_pin bit=0
xta5 tra5 vdig rx_slicer_bench_pin bit=1
xa inpa inna cka tra0 tra1 tra2 tra3 tra4 tra5 qa qba vdd 0 rx_slicer_data
cqa qa 0 15f

* q and clock of the timing slicer about mid-supply
bqm qm 0 v = v(qa) - v(hi)/2
bcm ckm 0 v = v(cka) - v(hi)/2

.control
set num_threads=1
save v(qm) v(ckm) i(vdd) v(xla.ap) v(inpa) v(hi)
save v(one_tt) v(zero_tt) v(one_slow) v(zero_slow) v(one_fast) v(zero_fast)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12)
save v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24)
save v(l0) v(l1) v(l2) v(l3) v(l4) v(l5) v(l6) v(l7) v(l8) v(l9) v(l10) v(l11) v(l12)
save v(l13) v(l14) v(l15) v(l16) v(l17) v(l18) v(l19) v(l20) v(l21) v(l22) v(l23) v(l24)
tran 20p 28.2n

* ------------------------------------------------------------------------------
* Thresholds
* ------------------------------------------------------------------------------
* Slicers 0 to 6 are data slicers at trim codes 0, 15, 16, 31, 32, 33 and 63,
* and 7 to 10 error samplers at trim codes 0, 31, 32 and 63 with the threshold
* at 64. Slicers 11 to 18 are error samplers at trim code 32 and threshold
* codes 0, 31, 32, 63, 65, 95, 96 and 127, and 19 to 24 at the codes of the
* '1' and '0' levels of the lanes at tt, slow and fast. Each q is read 700 ps
* after edges 11 to 26, and the threshold lies between the last level decided
* 0 and the first decided 1. A ramp with no 0 or no 1 has missed the threshold.
let count = 25
let spans = vector(count)*0 + 400
let spans[0] = 96
let spans[1] = 96
let spans[2] = 96
let spans[3] = 96
let spans[4] = 96
let spans[5] = 96
let spans[6] = 96
let spans[7] = 96
let spans[8] = 96
let spans[9] = 96
let spans[10] = 96
let spans[11] = 800
let spans[18] = 800
let th = vector(count)
let missed = 0
let half = 0.5*v(hi)[0]
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  meas tran start$k find v(l$k) at=11.5n
  let zeros = 0
  let e = 11
  while e < 27
    let tq = e*1n + 0.92n
    meas tran vq find v(q$k) at=$&tq
    if vq < half
      let zeros = zeros + 1
    end
    let e = e + 1
  end
  if zeros = 0
    let missed = 1
  end
  if zeros = 16
    let missed = 1
  end
  let th[$k] = 1000*start$k + spans[$k]/1024*(zeros - 0.5)
end
if missed = 1
  echo "a threshold lies outside its ramp"
  let trim_lsb_mv = missing_threshold
end

* data slicer trim
let steps = vector(3)
let steps[0] = th[2] - th[1]
let steps[1] = th[4] - th[3]
let steps[2] = th[5] - th[4]
let offset_mid_mv     = th[4]
let trim_lsb_mv       = (th[6] - th[0])/63
let trim_step_max_mv  = max(vecmax(steps), trim_lsb_mv)
let trim_step_min_mv  = min(vecmin(steps), trim_lsb_mv)
let trim_step_15_mv   = steps[0]
let trim_step_31_mv   = steps[1]
let trim_step_32_mv   = steps[2]
let trim_low_mv       = th[0] - th[4]
let trim_high_mv      = th[6] - th[4]
let trim_range_mv     = min(-trim_low_mv, trim_high_mv)

* error sampler trim and threshold
let err_offset_mid_mv = th[9]
let err_trim_lsb_mv   = (th[10] - th[7])/63
let err_trim_low_mv   = th[7] - th[9]
let err_trim_high_mv  = th[10] - th[9]
let err_trim_range_mv = min(-err_trim_low_mv, err_trim_high_mv)
let thr_step_mv       = (th[18] - th[11])/127
let thr_low_mv        = th[11] - th[9]
let thr_high_mv       = th[18] - th[9]
let thr_range_mv      = min(-thr_low_mv, thr_high_mv)

* ------------------------------------------------------------------------------
* Carries
* ------------------------------------------------------------------------------
* Each carry step is in units of its law's mean step. A law that reverses
* between any two of the codes measured is not rising (figure 0).
let trim_carry_15     = steps[0]/trim_lsb_mv
let trim_carry_31     = steps[1]/trim_lsb_mv
let trim_carry_max    = max(trim_carry_15, trim_carry_31)
let trim_carry_min    = min(trim_carry_15, trim_carry_31)
let err_trim_carry    = (th[9] - th[8])/err_trim_lsb_mv
let thr_carry_31      = (th[13] - th[12])/thr_step_mv
let thr_carry_63      = (th[9] - th[14])/thr_step_mv
let thr_carry_95      = (th[17] - th[16])/thr_step_mv
let thr_carry_max     = max(max(thr_carry_31, thr_carry_63), thr_carry_95)
let thr_carry_min     = min(min(thr_carry_31, thr_carry_63), thr_carry_95)

* laws in code order, threshold code 64 taken from slicer 9
let trim_law = th[0,6]
let err_trim_law = vector(4)
let err_trim_law[0] = th[7]
let err_trim_law[1] = th[8]
let err_trim_law[2] = th[9]
let err_trim_law[3] = th[10]
let thr_law = vector(9)
let thr_law[0] = th[11]
let thr_law[1] = th[12]
let thr_law[2] = th[13]
let thr_law[3] = th[14]
let thr_law[4] = th[9]
let thr_law[5] = th[15]
let thr_law[6] = th[16]
let thr_law[7] = th[17]
let thr_law[8] = th[18]
let trim_rising     = vecmin(trim_law[1,6] - trim_law[0,5]) gt 0
let err_trim_rising = vecmin(err_trim_law[1,3] - err_trim_law[0,2]) gt 0
let thr_rising      = vecmin(thr_law[1,8] - thr_law[0,7]) gt 0
let thr_0_mv   = thr_law[0]
let thr_31_mv  = thr_law[1]
let thr_32_mv  = thr_law[2]
let thr_63_mv  = thr_law[3]
let thr_64_mv  = thr_law[4]
let thr_65_mv  = thr_law[5]
let thr_95_mv  = thr_law[6]
let thr_96_mv  = thr_law[7]
let thr_127_mv = thr_law[8]

* ------------------------------------------------------------------------------
* Threshold at the lane's levels
* ------------------------------------------------------------------------------
* The logic centres vref where the two level codes add up to 128, so the mean
* of their thresholds about that of code 64 is how far vref lies from the
* centre of the eye on this law.
let thr_one_tt_mv      = th[19]
let thr_zero_tt_mv     = th[20]
let thr_one_slow_mv    = th[21]
let thr_zero_slow_mv   = th[22]
let thr_one_fast_mv    = th[23]
let thr_zero_fast_mv   = th[24]
let thr_centre_tt_mv   = (th[19] + th[20])/2 - th[9]
let thr_centre_slow_mv = (th[21] + th[22])/2 - th[9]
let thr_centre_fast_mv = (th[23] + th[24])/2 - th[9]
let one_code_tt    = v(one_tt)[0]
let zero_code_tt   = v(zero_tt)[0]
let one_code_slow  = v(one_slow)[0]
let zero_code_slow = v(zero_slow)[0]
let one_code_fast  = v(one_fast)[0]
let zero_code_fast = v(zero_fast)[0]

print offset_mid_mv trim_lsb_mv trim_step_max_mv trim_step_min_mv
print trim_step_15_mv trim_step_31_mv trim_step_32_mv
print trim_low_mv trim_high_mv trim_range_mv
print err_offset_mid_mv err_trim_lsb_mv err_trim_low_mv err_trim_high_mv err_trim_range_mv
print thr_step_mv thr_low_mv thr_high_mv thr_range_mv
print trim_carry_15 trim_carry_31 trim_carry_max trim_carry_min trim_rising
print err_trim_carry err_trim_rising
print thr_carry_31 thr_carry_63 thr_carry_95 thr_carry_max thr_carry_min thr_rising
print thr_0_mv thr_31_mv thr_32_mv thr_63_mv thr_64_mv
print thr_65_mv thr_95_mv thr_96_mv thr_127_mv
print one_code_tt zero_code_tt one_code_slow zero_code_slow one_code_fast zero_code_fast
print thr_one_tt_mv thr_zero_tt_mv thr_one_slow_mv thr_zero_slow_mv thr_one_fast_mv thr_zero_fast_mv
print thr_centre_tt_mv thr_centre_slow_mv thr_centre_fast_mv

* ------------------------------------------------------------------------------
* Timing about the threshold
* ------------------------------------------------------------------------------
* The timing slicer sees +-1 mV at edges 12 to 15 and +-10 mV at edges 16 to
* 19, with q timed rising at edges 14 and 18 and falling at 15 and 19, after
* two edges that set the latch's history. An edge of q more than 900 ps after
* its clock edge is missing. Then +a, -a for a = 1, 0.5, 0.2 and 0.1 mV, at
* edges 20 to 27.
let delays = vector(4)
let edges = vector(4)
compose edges values 14 15 18 19
foreach j 0 1 2 3
  let t0 = edges[$j]*1n + 0.1n
  meas tran ck$j when v(ckm)=0 rise=1 td=$&t0
end
let t0 = 14.1n
meas tran q0 when v(qm)=0 rise=1 td=$&t0
let t0 = 15.1n
meas tran q1 when v(qm)=0 fall=1 td=$&t0
let t0 = 18.1n
meas tran q2 when v(qm)=0 rise=1 td=$&t0
let t0 = 19.1n
meas tran q3 when v(qm)=0 fall=1 td=$&t0
let delays[0] = (q0 - ck0)*1e12
let delays[1] = (q1 - ck1)*1e12
let delays[2] = (q2 - ck2)*1e12
let delays[3] = (q3 - ck3)*1e12
if vecmax(delays) > 900
  echo "clock-to-q edge not found"
  let clk_to_q_ps = missing_edge
end
let clk_to_q_1mv_ps  = max(delays[0], delays[1])
let clk_to_q_10mv_ps = max(delays[2], delays[3])
let clk_to_q_rise_ps = delays[2]
let clk_to_q_fall_ps = delays[3]
let clk_to_q_ps      = clk_to_q_10mv_ps
let regen_tau_ps     = (clk_to_q_1mv_ps - clk_to_q_10mv_ps)/ln(10)
let resolve_min_mv   = 10*exp((clk_to_q_10mv_ps - 500)/regen_tau_ps)

* resolution: the smallest a decided as +a after -a and as -a after +a,
* together with every larger one, read 850 ps after each edge
let amps = vector(4)
compose amps values 1 0.5 0.2 0.1
let resolution_mv = 0
let ok = 1
foreach j 0 1 2 3
  let tp = (20 + 2*$j)*1n + 1.07n
  let tn = tp + 1n
  meas tran qp$j find v(qm) at=$&tp
  meas tran qn$j find v(qm) at=$&tn
  if qp$j > 0
    if qn$j < 0
      if ok = 1
        let resolution_mv = amps[$j]
      end
    else
      let ok = 0
    end
  else
    let ok = 0
  end
end
if resolution_mv = 0
  echo "no input resolved"
  let resolution_mv = missing_resolution
end

* Current over edges 16 to 19. The kickback is the largest excursion at the
* inp pin behind its 25 ohm over the same four periods, so that it includes
* the reset edge, which falls on the other data slicer's sampling edge.
meas tran supply avg i(vdd) from=16.2n to=20.2n
let current_ua = -supply*1e6
let kick = v(inpa) - v(xla.ap)
meas tran kick_max max kick from=16.2n to=20.2n
meas tran kick_min min kick from=16.2n to=20.2n
let kick_mv = 1000*max(kick_max, -kick_min)
print clk_to_q_ps clk_to_q_rise_ps clk_to_q_fall_ps clk_to_q_1mv_ps clk_to_q_10mv_ps
print regen_tau_ps resolve_min_mv resolution_mv current_ua kick_mv
rusage totiter traniter tranpoints time
.endc
.end
