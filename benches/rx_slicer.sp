rx_slicer testbench: data and error samplers, timing, trim and threshold laws, kickback
* ==============================================================================
* rx_slicer.sp  timing, trim and threshold of both slicer variants
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Only the timing slicer (xa) runs from vdd, so that i(vdd) is one slicer's.
vdd    vdd    0  {vdd}
vbench vbench 0  {vdd}
vhi    hi     0  {vdd}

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

* data slicer, trim code 0
xw0 q0 l0 hi win rx_slicer_bench_search span=0.096
xl0 l0 cm ck_src inp0 inn0 ck0 rx_slicer_bench_leg
xs0 inp0 inn0 ck0 0 0 0 0 0 0 q0 qb0 vbench 0 rx_slicer_data
cq0 q0 0 15f

* data slicer, trim code 15
xw1 q1 l1 hi win rx_slicer_bench_search span=0.096
xl1 l1 cm ck_src inp1 inn1 ck1 rx_slicer_bench_leg
xs1 inp1 inn1 ck1 hi hi hi hi 0 0 q1 qb1 vbench 0 rx_slicer_data
cq1 q1 0 15f

* data slicer, trim code 16
xw2 q2 l2 hi win rx_slicer_bench_search span=0.096
xl2 l2 cm ck_src inp2 inn2 ck2 rx_slicer_bench_leg
xs2 inp2 inn2 ck2 0 0 0 0 hi 0 q2 qb2 vbench 0 rx_slicer_data
cq2 q2 0 15f

* data slicer, trim code 31
xw3 q3 l3 hi win rx_slicer_bench_search span=0.096
xl3 l3 cm ck_src inp3 inn3 ck3 rx_slicer_bench_leg
xs3 inp3 inn3 ck3 hi hi hi hi hi 0 q3 qb3 vbench 0 rx_slicer_data
cq3 q3 0 15f

* data slicer, trim code 32
xw4 q4 l4 hi win rx_slicer_bench_search span=0.096
xl4 l4 cm ck_src inp4 inn4 ck4 rx_slicer_bench_leg
xs4 inp4 inn4 ck4 0 0 0 0 0 hi q4 qb4 vbench 0 rx_slicer_data
cq4 q4 0 15f

* data slicer, trim code 33
xw5 q5 l5 hi win rx_slicer_bench_search span=0.096
xl5 l5 cm ck_src inp5 inn5 ck5 rx_slicer_bench_leg
xs5 inp5 inn5 ck5 hi 0 0 0 0 hi q5 qb5 vbench 0 rx_slicer_data
cq5 q5 0 15f

* data slicer, trim code 63
xw6 q6 l6 hi win rx_slicer_bench_search span=0.096
xl6 l6 cm ck_src inp6 inn6 ck6 rx_slicer_bench_leg
xs6 inp6 inn6 ck6 hi hi hi hi hi hi q6 qb6 vbench 0 rx_slicer_data
cq6 q6 0 15f

* error sampler, trim code 0, threshold code 64
xw7 q7 l7 hi win rx_slicer_bench_search span=0.096
xl7 l7 cm ck_src inp7 inn7 ck7 rx_slicer_bench_leg
xs7 inp7 inn7 ck7 0 0 0 0 0 0
+ 0 0 0 0 0 0 hi q7 qb7 vbench 0 rx_slicer
cq7 q7 0 15f

* error sampler, trim code 32, threshold code 64
xw8 q8 l8 hi win rx_slicer_bench_search span=0.096
xl8 l8 cm ck_src inp8 inn8 ck8 rx_slicer_bench_leg
xs8 inp8 inn8 ck8 0 0 0 0 0 hi
+ 0 0 0 0 0 0 hi q8 qb8 vbench 0 rx_slicer
cq8 q8 0 15f

* error sampler, trim code 63, threshold code 64
xw9 q9 l9 hi win rx_slicer_bench_search span=0.096
xl9 l9 cm ck_src inp9 inn9 ck9 rx_slicer_bench_leg
xs9 inp9 inn9 ck9 hi hi hi hi hi hi
+ 0 0 0 0 0 0 hi q9 qb9 vbench 0 rx_slicer
cq9 q9 0 15f

* error sampler, trim code 32, threshold code 0
xw10 q10 l10 hi win rx_slicer_bench_search span=0.8
xl10 l10 cm ck_src inp10 inn10 ck10 rx_slicer_bench_leg
xs10 inp10 inn10 ck10 0 0 0 0 0 hi
+ 0 0 0 0 0 0 0 q10 qb10 vbench 0 rx_slicer
cq10 q10 0 15f

* error sampler, trim code 32, threshold code 127
xw11 q11 l11 hi win rx_slicer_bench_search span=0.8
xl11 l11 cm ck_src inp11 inn11 ck11 rx_slicer_bench_leg
xs11 inp11 inn11 ck11 0 0 0 0 0 hi
+ hi hi hi hi hi hi hi q11 qb11 vbench 0 rx_slicer
cq11 q11 0 15f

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
xa inpa inna cka 0 0 0 0 0 hi qa qba vdd 0 rx_slicer_data
cqa qa 0 15f

* q and clock of the timing slicer about mid-supply
bqm qm 0 v = v(qa) - v(hi)/2
bcm ckm 0 v = v(cka) - v(hi)/2

.control
set num_threads=1
save v(qm) v(ckm) i(vdd) v(xla.ap) v(inpa) v(hi)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
save v(l0) v(l1) v(l2) v(l3) v(l4) v(l5) v(l6) v(l7) v(l8) v(l9) v(l10) v(l11)
tran 20p 28.2n

* ------------------------------------------------------------------------------
* Thresholds
* ------------------------------------------------------------------------------
* Slicers 0 to 6 are data slicers at trim codes 0, 15, 16, 31, 32, 33 and 63.
* Slicers 7 to 9 are error samplers at trim codes 0, 32 and 63 with the
* threshold at 64, and 10 and 11 error samplers at trim code 32 with threshold
* codes 0 and 127. Each q is read 700 ps after edges 11 to 26, and the
* threshold lies between the last level decided 0 and the first decided 1. A
* ramp with no 0 or no 1 has missed the threshold.
let spans = vector(12)*0 + 96
let spans[10] = 800
let spans[11] = 800
let th = vector(12)
let missed = 0
let half = 0.5*v(hi)[0]
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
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
let err_offset_mid_mv = th[8]
let err_trim_lsb_mv   = (th[9] - th[7])/63
let err_trim_low_mv   = th[7] - th[8]
let err_trim_high_mv  = th[9] - th[8]
let err_trim_range_mv = min(-err_trim_low_mv, err_trim_high_mv)
let thr_step_mv       = (th[11] - th[10])/127
let thr_low_mv        = th[10] - th[8]
let thr_high_mv       = th[11] - th[8]
let thr_range_mv      = min(-thr_low_mv, thr_high_mv)
print offset_mid_mv trim_lsb_mv trim_step_max_mv trim_step_min_mv
print trim_step_15_mv trim_step_31_mv trim_step_32_mv
print trim_low_mv trim_high_mv trim_range_mv
print err_offset_mid_mv err_trim_lsb_mv err_trim_low_mv err_trim_high_mv err_trim_range_mv
print thr_step_mv thr_low_mv thr_high_mv thr_range_mv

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
rusage time
.endc
.end
