rx_slicer testbench: clock-to-q, resolution, trim and threshold laws, current
* ==============================================================================
* rx_slicer.sp  timing, resolution, trim and threshold of the slicer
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
* common mode (vdd - 0.15 V) and each leg has the pad's 25 ohm source.
vck  ck_src 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
vcm  cm 0 {vdd - 0.15}

* timing and resolution: +-10 mV, then +a, -a for a = 5 mV down to 0.05 mV
vda  da 0 pwl(
+ 0 10m 0.7n 10m 0.74n -10m 1.7n -10m 1.74n 10m 2.7n 10m 2.74n -10m 3.7n -10m
+ 3.74n 5m 4.7n 5m 4.74n -5m 5.7n -5m 5.74n 3m 6.7n 3m 6.74n -3m 7.7n -3m
+ 7.74n 2m 8.7n 2m 8.74n -2m 9.7n -2m 9.74n 1.5m 10.7n 1.5m 10.74n -1.5m 11.7n -1.5m
+ 11.74n 1m 12.7n 1m 12.74n -1m 13.7n -1m 13.74n 0.7m 14.7n 0.7m 14.74n -0.7m 15.7n -0.7m
+ 15.74n 0.5m 16.7n 0.5m 16.74n -0.5m 17.7n -0.5m 17.74n 0.3m 18.7n 0.3m 18.74n -0.3m 19.7n -0.3m
+ 19.74n 0.2m 20.7n 0.2m 20.74n -0.2m 21.7n -0.2m 21.74n 0.1m 22.7n 0.1m 22.74n -0.1m 23.7n -0.1m
+ 23.74n 10m 24.7n 10m 24.74n -10m 25.7n -10m 25.74n 10m 26.7n 10m 26.74n -10m
+ )
e1 ap cm dx 0 0.5
e2 an cm dx 0 -0.5
vofs dx da 0

* threshold ramps, linear over 64 clock cycles
vdt0   dt0   0 pulse(-80m  0m    0.22n 64n 1n 1n 200n)
vdt63  dt63  0 pulse(0m    80m   0.22n 64n 1n 1n 200n)
vdt32  dt32  0 pulse(-8m   8m    0.22n 64n 1n 1n 200n)
vdh0   dh0   0 pulse(-400m -40m  0.22n 64n 1n 1n 200n)
vdh127 dh127 0 pulse(40m   400m  0.22n 64n 1n 1n 200n)
e3  t0p   cm dt0   0 0.5
e4  t0n   cm dt0   0 -0.5
e5  t63p  cm dt63  0 0.5
e6  t63n  cm dt63  0 -0.5
e7  t32p  cm dt32  0 0.5
e8  t32n  cm dt32  0 -0.5
e9  h0p   cm dh0   0 0.5
e10 h0n   cm dh0   0 -0.5
e11 h127p cm dh127 0 0.5
e12 h127n cm dh127 0 -0.5

* ------------------------------------------------------------------------------
* Slicers
* ------------------------------------------------------------------------------
* Each q carries a 5 fF deserialiser flop and 10 fF of wire.
rpa ap in_pa 25
rna an in_na 25
rcka ck_src cka 100
xa in_pa in_na cka 0 0 0 0 0 hi 0 0 0 0 0 0 hi
+ qa qba vdd 0 rx_slicer
cqa qa 0 15f

rpt0 t0p in_pt0 25
rnt0 t0n in_nt0 25
rckt0 ck_src ckt0 100
xt0 in_pt0 in_nt0 ckt0 0 0 0 0 0 0 0 0 0 0 0 0 hi
+ qt0 qbt0 vbench 0 rx_slicer
cqt0 qt0 0 15f

rpt63 t63p in_pt63 25
rnt63 t63n in_nt63 25
rckt63 ck_src ckt63 100
xt63 in_pt63 in_nt63 ckt63 hi hi hi hi hi hi 0 0 0 0 0 0 hi
+ qt63 qbt63 vbench 0 rx_slicer
cqt63 qt63 0 15f

rpt32 t32p in_pt32 25
rnt32 t32n in_nt32 25
rckt32 ck_src ckt32 100
xt32 in_pt32 in_nt32 ckt32 0 0 0 0 0 hi 0 0 0 0 0 0 hi
+ qt32 qbt32 vbench 0 rx_slicer
cqt32 qt32 0 15f

rph0 h0p in_ph0 25
rnh0 h0n in_nh0 25
rckh0 ck_src ckh0 100
xh0 in_ph0 in_nh0 ckh0 0 0 0 0 0 hi 0 0 0 0 0 0 0
+ qh0 qbh0 vbench 0 rx_slicer
cqh0 qh0 0 15f

rph127 h127p in_ph127 25
rnh127 h127n in_nh127 25
rckh127 ck_src ckh127 100
xh127 in_ph127 in_nh127 ckh127 0 0 0 0 0 hi hi hi hi hi hi hi hi
+ qh127 qbh127 vbench 0 rx_slicer
cqh127 qh127 0 15f

.control
set num_threads=1
save v(cka) v(qa) v(qt0) v(qt63) v(qt32) v(qh0) v(qh127) i(vdd) v(ap) v(in_pa)
save v(da) v(dt0) v(dt63) v(dt32) v(dh0) v(dh127)
tran 10p 66n
linearize

* ------------------------------------------------------------------------------
* Helpers
* ------------------------------------------------------------------------------
* Samples are 10 ps apart. Clock edge k (k from 0) crosses mid-supply near
* 220 + 1000 k ps, and q is read 900 ps later, just before the next edge.
let vh = vecmax(v(cka))
let half = vh/2

* clock-to-q at 10 mV, rising at edge 2 and falling at edge 3
let tck = 0
let tq = 0
let i = 210
while i < 240
  if v(cka)[i] < half
    if v(cka)[i+1] >= half
      let tck = i + (half - v(cka)[i])/(v(cka)[i+1] - v(cka)[i])
    end
  end
  let i = i + 1
end
let i = 215
while i < 295
  if v(qa)[i] < half
    if v(qa)[i+1] >= half
      let tq = i + (half - v(qa)[i])/(v(qa)[i+1] - v(qa)[i])
    end
  end
  let i = i + 1
end
let rise_ps = 10*(tq - tck)
let tck2 = 0
let tq2 = 0
let i = 310
while i < 340
  if v(cka)[i] < half
    if v(cka)[i+1] >= half
      let tck2 = i + (half - v(cka)[i])/(v(cka)[i+1] - v(cka)[i])
    end
  end
  let i = i + 1
end
let i = 315
while i < 395
  if v(qa)[i] >= half
    if v(qa)[i+1] < half
      let tq2 = i + (v(qa)[i] - half)/(v(qa)[i] - v(qa)[i+1])
    end
  end
  let i = i + 1
end
let fall_ps = 10*(tq2 - tck2)
if tck*tq*tck2*tq2 = 0
  echo "clock-to-q edge not found"
  let clk_to_q_ps = missing_edge
end

* resolution: a pair is resolved when q follows +a then -a
let amps = vector(10)
compose amps values 5 3 2 1.5 1 0.7 0.5 0.3 0.2 0.1
let resolution_mv = 0
let ok = 1
let j = 0
while j < 10
  let kp = 4 + 2*j
  let right = 0
  if v(qa)[kp*100 + 112] > half
    if v(qa)[kp*100 + 212] < half
      let right = 1
    end
  end
  if right = 1
    if ok = 1
      let resolution_mv = amps[j]
    end
  else
    let ok = 0
  end
  let j = j + 1
end
if resolution_mv = 0
  echo "no input resolved"
  let resolution_mv = missing_resolution
end

* thresholds: zeros counted before q goes high on each ramp, from edge 1 so
* that the start-up decision is never counted
let zeros = vector(5)
let zeros = zeros*0
let k = 1
while k < 64
  let index = k*100 + 112
  if v(qt0)[index] < half
    let zeros[0] = zeros[0] + 1
  end
  if v(qt63)[index] < half
    let zeros[1] = zeros[1] + 1
  end
  if v(qt32)[index] < half
    let zeros[2] = zeros[2] + 1
  end
  if v(qh0)[index] < half
    let zeros[3] = zeros[3] + 1
  end
  if v(qh127)[index] < half
    let zeros[4] = zeros[4] + 1
  end
  let k = k + 1
end
if vecmin(zeros)*(63 - vecmax(zeros)) = 0
  echo "a threshold lies outside its ramp"
  let trim_lsb_mv = missing_threshold
end

* level at the edge before the first high decision and at that edge, averaged
let t_low   = -80 + 80*(zeros[0] + 0.5)/64
let t_high  = 80*(zeros[1] + 0.5)/64
let t_mid   = -8 + 16*(zeros[2] + 0.5)/64
let th_low  = -400 + 360*(zeros[3] + 0.5)/64
let th_high = 40 + 360*(zeros[4] + 0.5)/64

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let clk_to_q_ps   = max(rise_ps, fall_ps)
let clk_to_q_rise_ps = rise_ps
let clk_to_q_fall_ps = fall_ps
let offset_mid_mv = t_mid
let trim_lsb_mv   = (t_high - t_low)/63
let trim_range_mv = min(t_mid - t_low, t_high - t_mid)
let trim_low_mv   = t_low - t_mid
let trim_high_mv  = t_high - t_mid
let thr_step_mv   = (th_high - th_low)/127
let thr_range_mv  = min(t_mid - th_low, th_high - t_mid)
let thr_low_mv    = th_low - t_mid
let thr_high_mv   = th_high - t_mid
let current_ua = -mean(i(vdd)[420,2419])*1e6
let kick_mv = vecmax(abs(v(in_pa)[215,270] - v(ap)[215,270]))*1e3
print clk_to_q_ps clk_to_q_rise_ps clk_to_q_fall_ps resolution_mv
print offset_mid_mv trim_lsb_mv trim_range_mv trim_low_mv trim_high_mv
print thr_step_mv thr_range_mv thr_low_mv thr_high_mv current_ua kick_mv

* ------------------------------------------------------------------------------
* Resolve time at a known offset
* ------------------------------------------------------------------------------
* Two short runs move the timing slicer's input onto the threshold that the
* ramp of the middle code found, scale the first +-10 mV cycles to +-1 mV and
* then keep them at +-10 mV, and time q rising at edge 2 and falling at edge 3,
* after two edges that set the latch's history.
* vofs sits ahead of the gain, so it is divided by it.
* The regeneration time constant follows from the two levels, and gives the
* smallest input that reaches q within the 500 ps of evaluation at half rate.
* An edge of q not found within 850 ps of its clock edge reads 999 ps.
let ofs = t_mid*1e-3
set threshold = "$&ofs"
foreach level 1 10
  let gain = $level/20
  let shift = $threshold/(2*gain)
  alter e1 gain = gain
  alter e2 gain = -gain
  alter vofs dc = shift
  tran 5p 4.1n
  linearize v(cka) v(qa)
  let hr = vecmax(v(cka))/2
  let delays = vector(2)
  let delays = delays*0 + 999
  let k = 2
  while k < 4
    let tck = 0
    let i = 36 + 200*k
    while i < 56 + 200*k
      if v(cka)[i] < hr
        if v(cka)[i+1] >= hr
          let tck = i + (hr - v(cka)[i])/(v(cka)[i+1] - v(cka)[i])
        end
      end
      let i = i + 1
    end
    let found = 0
    let i = 44 + 200*k
    while i < 214 + 200*k
      if found = 0
        if k = 3
          if v(qa)[i] >= hr
            if v(qa)[i+1] < hr
              let delays[0] = 5*(i + (v(qa)[i] - hr)/(v(qa)[i] - v(qa)[i+1]) - tck)
              let found = 1
            end
          end
        else
          if v(qa)[i] < hr
            if v(qa)[i+1] >= hr
              let delays[1] = 5*(i + (hr - v(qa)[i])/(v(qa)[i+1] - v(qa)[i]) - tck)
              let found = 1
            end
          end
        end
      end
      let i = i + 1
    end
    let k = k + 1
  end
  let worst = max(delays[0], delays[1])
  if $level = 1
    set slow1 = "$&worst"
  else
    set slow10 = "$&worst"
  end
end
let clk_to_q_1mv_ps  = $slow1
let clk_to_q_10mv_ps = $slow10
let regen_tau_ps     = (clk_to_q_1mv_ps - clk_to_q_10mv_ps)/ln(10)
let resolve_min_mv   = 10*exp((clk_to_q_10mv_ps - 500)/regen_tau_ps)
print clk_to_q_1mv_ps clk_to_q_10mv_ps regen_tau_ps resolve_min_mv
.endc
.end
